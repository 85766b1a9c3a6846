PYTHON ?= python3

.PHONY: models test bench signoff

models:
	$(PYTHON) -m wavestc models

test:
	$(PYTHON) -m pytest -q tests

bench:
	$(PYTHON) -m wavestc bench

signoff:
	signoff run signoff/wavestc.toml
