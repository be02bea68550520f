# islbleed build and checks

VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/islbleed.toml
ACTIVATE := . $(VENV)/bin/activate

.PHONY: all venv test demo signoff check pending clean

all: venv

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest
	$(PYTHON) -m pip install --quiet -e .
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# main job on the typical corner
demo: venv
	$(ACTIVATE) && signoff sim $(CONFIG) function --corner tt

signoff: venv
	$(ACTIVATE) && signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
