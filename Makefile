PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/vco.toml

.PHONY: deps chain test signoff logic flow band-search tables char codes layout lef top-wiring layout-png crossings datasheet-png \
	phase-noise-band model-codes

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
# outside CI, the six crossings side by side and each one's benches in turn
CROSSINGS = ss_hot_1v71 ff_hot_1v71 ff_cold_1v89 ff_cold_1v71 ss_cold_rc_low ff_hot_rc_high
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

# tuning_ends of signoff/macro.toml at the same six crossings, outside CI, as one table with the
# runs in build/macro_crossings/. MACRO_FLAGS=--schematic runs the schematic while the macro has
# no layout.
MACRO_CROSSINGS_RUNS ?= build/macro_crossings
MACRO_JOBS ?= $(words $(CROSSINGS))
MACRO_FLAGS ?=
empty :=
space := $(empty) $(empty)
comma := ,

.PHONY: macro-crossings
macro-crossings: deps layout
	@status=0; \
	$(SIGNOFF) sim bench/macro/crossings.toml tuning_ends --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	  --samples 0 -j $(MACRO_JOBS) $(MACRO_FLAGS) --out $(MACRO_CROSSINGS_RUNS) \
	  > $(MACRO_CROSSINGS_RUNS).log 2>&1 || { status=1; echo "a row missed or a run failed, see $(MACRO_CROSSINGS_RUNS).log"; }; \
	$(PYTHON) measure/tuning_ends.py table $(MACRO_CROSSINGS_RUNS)/spec/tuning_ends || status=1; \
	exit $$status

# the model outside CI at the three corners, one at a time, with the configuration's drawn cells
# phase-noise estimate at 2.400, 2.44 and 2.4835 GHz, printed as one table
SWEEP_CORNERS = tt,ss_cold,ff_hot
BAND_RUNS ?= build/phase_noise_band
CODES_RUNS ?= build/model_codes

phase-noise-band: deps layout
	$(SIGNOFF) sim bench/model_sweeps.toml model_band --corner $(SWEEP_CORNERS) --samples 0 -j 1 \
	  --out $(BAND_RUNS)
	$(PYTHON) model/sweeps.py table $(BAND_RUNS)/spec/model_band

# band 3 at vtune 0.85 V and every bias code, model against oscillator runs, as
# model_codes.csv in each corner's run folder and doc/model_codes.png
model-codes: deps layout
	$(SIGNOFF) sim bench/model_sweeps.toml model_codes --corner $(SWEEP_CORNERS) --samples 0 -j 1 \
	  --out $(CODES_RUNS)
	$(PYTHON) model/sweeps.py table $(CODES_RUNS)/spec/model_codes
	$(PYTHON) doc/model_codes.py $(CODES_RUNS)/spec/model_codes

# drawn cells into build/gds/, which tank.toml checks
layout: deps
	$(PYTHON) layout/draw.py

# bench/top_wiring.sp from the extraction of the macro and of its leaves
top-wiring: deps layout
	$(SIGNOFF) extract signoff/macro.toml gotailless_vco
	$(SIGNOFF) extract signoff/tank.toml vco_core vco_varactor vco_bank vco_buffer
	$(PYTHON) layout/top_wiring.py

# abstract view of the macro for integration, build/lef/gotailless_vco.lef
lef: layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/lef.tcl gotailless_vco

layout-png: deps
	$(PYTHON) layout/draw.py vco_core --png doc/core_layout.png
	$(PYTHON) layout/draw.py vco_varactor --png doc/varactor_layout.png
	$(PYTHON) layout/draw.py vco_bank --png doc/bank_layout.png
	$(PYTHON) layout/draw.py vco_vref --png doc/vref_layout.png
	$(PYTHON) layout/draw.py vco_bias_dac --png doc/bias_dac_layout.png
	$(PYTHON) layout/draw.py vco_buffer --png doc/buffer_layout.png
	$(PYTHON) layout/draw.py gotailless_vco --png doc/macro_layout.png --width 1100

# datasheet plots in doc/ from the runs of `make signoff`, or RUNS=another run folder
datasheet-png: deps
	$(PYTHON) doc/plots.py $(RUNS)

# band search: the Icarus bench and reset test around the model's tables, and the stock flow, in
# build/logic/ and build/flow/
logic:
	bash bench/logic/run.sh tb_band_search build/logic
	bash bench/logic/run.sh tb_reset build/logic

flow:
	bash flow/run.sh build/flow

# the search closed on the macro's extraction at the three corners, side by side, about 20 minutes
band-search: deps layout
	$(SIGNOFF) sim signoff/macro.toml band_search_closed --corner tt,ss_cold,ff_hot -j 3 \
	  --out build/band_search

# the logic bench's tables from a model run folder, MODEL_RUNS=.../spec/model RUN="the run's name"
tables: deps
	$(PYTHON) model/table.py $(MODEL_RUNS) --run "$(RUN)"
