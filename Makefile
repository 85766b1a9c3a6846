PYTHON ?= python3
CONFIGURATION ?= signoff/wavestc.toml

# Python environment
# The environment is kept under the home folder, because signoff copies the whole tree for every planted fault.
# Its name carries the interpreter version and a hash of pyproject.toml, so clones with the same dependencies share
# it and a change of either gets a fresh one.
python_version := $(shell $(PYTHON) -c 'import sys; print("%d.%d" % sys.version_info[:2])')
project_hash := $(shell sha256sum pyproject.toml | cut -c1-12)
VENV ?= $(HOME)/.cache/wavestc/python$(python_version)-$(project_hash)
installed := $(VENV)/installed

.PHONY: models test ibis-check bench signoff signoff-sample left-out lengths

# The corners and cells of CONFIGURATION; CI gives its sample, signoff/wavestc_sample.toml
models: $(installed)
	$(VENV)/bin/python -m wavestc --configuration $(CONFIGURATION) models

test: $(installed)
	$(VENV)/bin/python -m pytest -q tests

# Written files of the last make models, read again by pyibis-ami and eda-ibis-parser
ibis-check: $(installed)
	$(VENV)/bin/python -m wavestc --configuration $(CONFIGURATION) ibis-check

bench: $(installed)
	$(VENV)/bin/python -m wavestc bench

# The benches and fault builds run python3 from PATH
signoff: $(installed)
	PATH="$(VENV)/bin:$$PATH" signoff run signoff/wavestc.toml

signoff-sample: $(installed)
	PATH="$(VENV)/bin:$$PATH" signoff run signoff/wavestc_sample.toml

left-out: $(installed)
	$(VENV)/bin/python -m wavestc --configuration $(CONFIGURATION) left-out

lengths: $(installed)
	$(VENV)/bin/python -m wavestc lengths

# Dependencies only
# The project itself is not installed, because python -m wavestc run from the root of a tree (or of a signoff copy)
# imports that tree's package ahead of site-packages.
$(installed):
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	    print(*project["dependencies"], *project["optional-dependencies"]["test"], sep="\n")' > $(VENV)/requirements.txt
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@
