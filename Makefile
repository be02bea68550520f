# islbleed build and checks

VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/islbleed.toml
ACTIVATE := . $(VENV)/bin/activate

.PHONY: all venv test demo blocks signoff check pending clean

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

# one-corner block testbenches, run while designing
blocks: venv
	mkdir -p build/blocks
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit build/blocks/.spiceinit
	cd build/blocks && for block in bias if_buffer core; do \
		echo "block $$block"; \
		ngspice -b ../../benches/blocks/$$block.sp > $$block.log 2>&1 || exit 1; \
		grep -E '^[a-z_0-9]+ = ' $$block.log; \
	done
	$(PYTHON) benches/blocks/core.py build/blocks

signoff: venv
	$(ACTIVATE) && signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
