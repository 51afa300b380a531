#!/usr/bin/env bash
# Band search logic benches under Icarus, in $SIGNOFF_DIR or the folder given
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/logic}}
mkdir -p "$work"
cd "$root"

sources=(rtl/vco_band_search.sv bench/logic/vco_model.sv)
flags=(-g2012 -Wall -Wno-timescale -I bench/logic/tables)
status=0

for bench in tb_band_search tb_reset; do
  if ! iverilog "${flags[@]}" -o "$work/$bench.vvp" "${sources[@]}" "bench/logic/$bench.sv" \
      > "$work/$bench.build.log" 2>&1; then
    cat "$work/$bench.build.log" >&2
    echo "$bench: iverilog failed" >&2
    status=1
    continue
  fi

  if ! vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1; then
    tail -20 "$work/$bench.log" >&2
    echo "$bench: vvp failed" >&2
    status=1
    continue
  fi

  # A bench that ran prints its closing figure last. Failing cases are listed above the figures.
  grep '^FAIL ' "$work/$bench.log" || true
  grep -E '^[a-z_]+ = [-0-9.]+$' "$work/$bench.log"
  if ! grep -qE '^band_search_(failures|unknowns) = [0-9]+$' "$work/$bench.log"; then
    echo "$bench: no closing figure in $work/$bench.log" >&2
    status=1
  fi
done

exit $status
