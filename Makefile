PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/vco.toml

.PHONY: deps chain test signoff char codes layout layout-png crossings datasheet-png

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# main job: chain bench at tt, VCO frequency and divider ratio
chain: deps layout
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: layout
	$(SIGNOFF) run $(CONFIG)

# characterisation outside CI, run folders in build/char/
# varactor C-V, swing-averaged C, vvar, frequency plan, gate-to-well stress, start-up noise seed
char: deps
	$(PYTHON) bench/char/char.py all

# bias code sweep at ss_cold, then the code table at the fast corners and crossings
codes: deps
	$(PYTHON) bench/char/char.py codes --codes 0,1,2,3,4 --jobs 4
	$(PYTHON) bench/char/char.py codecheck --corner ss_cold,ff_hot,ff_cold_1v89,ff_hot_1v71 --jobs 4

# the benches of signoff/vco.toml but idd (a tt row) once at each crossing of bench/crossings.toml,
# outside CI, the five crossings side by side and each one's benches in turn
CROSSINGS = ss_hot_1v71 ff_hot_1v71 ff_cold_1v89 ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES = chain startup tune kvco stress pushing

crossings: deps layout
	@$(MAKE) --no-print-directory -j $(words $(CROSSINGS)) $(addprefix crossing-,$(CROSSINGS))

crossing-%:
	@mkdir -p build/crossings; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  log=build/crossings/$*-$$bench.log; \
	  $(SIGNOFF) sim bench/crossings.toml $$bench --corner $* --samples 0 -j 1 \
	    --out build/crossings/$*/$$bench > $$log 2>&1 || { status=1; echo "$* $$bench: failed, see $$log"; }; \
	  grep -E "^(row|$$bench )" $$log || true; \
	done; exit $$status

# drawn cells into build/gds/, which tank.toml checks
layout: deps
	$(PYTHON) layout/draw.py

layout-png: deps
	$(PYTHON) layout/draw.py vco_core --png doc/core_layout.png
	$(PYTHON) layout/draw.py vco_varactor --png doc/varactor_layout.png
	$(PYTHON) layout/draw.py vco_bank --png doc/bank_layout.png

# datasheet plots in doc/ from the runs of `make signoff`, or RUNS=another run folder
datasheet-png: deps
	$(PYTHON) doc/plots.py $(RUNS)
