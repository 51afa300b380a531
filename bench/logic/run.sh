#!/usr/bin/env bash
# Band search logic bench under Icarus: run.sh tb_band_search|tb_reset [folder], in $SIGNOFF_DIR by default
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
bench=${1:?usage: run.sh tb_band_search|tb_reset [folder]}
work=${2:-${SIGNOFF_DIR:-$root/build/logic}}
case "$bench" in
  tb_band_search) figure=band_search_failures ;;
  tb_reset) figure=band_search_unknowns ;;
  *) echo "run.sh: unknown bench $bench" >&2; exit 2 ;;
esac
mkdir -p "$work"
cd "$root"

# under signoff, the macro it runs must carry the pins that the logic drives
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
  python3 bench/logic/pins.py "$SIGNOFF_NETLIST"
fi

sources=(rtl/vco_band_search.sv bench/logic/vco_model.sv "bench/logic/$bench.sv")
flags=(-g2012 -Wall -Wno-timescale -I bench/logic/tables)

if ! iverilog "${flags[@]}" -o "$work/$bench.vvp" "${sources[@]}" > "$work/$bench.build.log" 2>&1; then
  cat "$work/$bench.build.log" >&2
  echo "$bench: iverilog failed" >&2
  exit 1
fi

if ! vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1; then
  tail -20 "$work/$bench.log" >&2
  echo "$bench: vvp failed" >&2
  exit 1
fi

# Failing cases are listed above the figures. A bench that ran prints its closing figure last.
grep '^FAIL ' "$work/$bench.log" || true
grep -E '^[a-z_]+ = [-0-9.]+$' "$work/$bench.log"
if ! grep -qE "^$figure = [0-9]+$" "$work/$bench.log"; then
  echo "$bench: no $figure in $work/$bench.log" >&2
  exit 1
fi
