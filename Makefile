PYTHON ?= python3

.PHONY: chain test signoff

# the main job: chain bench at tt, VCO frequency and divider ratio
chain:
	signoff sim signoff/vco.toml chain --corner tt

test:
	$(PYTHON) -m pytest -q tests/test_chain.py

signoff:
	signoff run signoff/vco.toml
