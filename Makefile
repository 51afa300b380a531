PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/vco.toml

.PHONY: deps chain test signoff char codes

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# main job: chain bench at tt, VCO frequency and divider ratio
chain: deps
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# characterisation outside CI, run folders in build/char/
# varactor C-V, swing-averaged C, vvar, frequency plan, gate-to-well stress, start-up noise seed
char: deps
	$(PYTHON) bench/char/char.py all

# bias code sweep at ss_cold, then the code table at the fast corners and crossings
codes: deps
	$(PYTHON) bench/char/char.py codes --codes 0,1,2,3,4 --jobs 4
	$(PYTHON) bench/char/char.py codecheck --corner ss_cold,ff_hot,ff_cold_1v89,ff_hot_1v71 --jobs 4
