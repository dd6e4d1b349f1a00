# argsizer: build every design from source, test, sign off

PYTHON3 ?= python3
VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python
ARGSIZER := $(abspath $(VENV))/bin/argsizer
SIZES := specs/hand_sizes.json
DESIGNS := hub16x8

all: $(DESIGNS)

# Install the package and its test tools into a project venv
$(VENV)/installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Compile each tile, then run its leaf scripts and tiler
hub16x8: $(VENV)/installed
	$(ARGSIZER) compile --words 16 --bits 8 --sizes $(SIZES) --out build/hub16x8
	$(MAKE) -C build/hub16x8 PYTHON=$(PYTHON)

test: $(VENV)/installed
	$(PYTHON) -m pytest -v

signoff: all
	signoff run signoff/hub16x8.toml

clean:
	rm -rf build

.PHONY: all test signoff clean $(DESIGNS)
