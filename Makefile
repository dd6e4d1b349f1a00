# argsizer: build every design from source, test, sign off

PYTHON3 ?= python3
VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python
ARGSIZER := $(abspath $(VENV))/bin/argsizer
HAND_SIZES := tests/cases/hand_sizes.json
DESIGNS := hub16x8 hub8x8

# Import the package from this tree, not from wherever the venv's editable
# install points: signoff plants each fault in a copy of the project, and
# the copy must run its own patched sources
export PYTHONPATH := $(CURDIR)

all: $(DESIGNS)

# Install the package and its test tools into a project venv
$(VENV)/installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Size each tile from its specification
SIZER_SOURCES := $(wildcard argsizer/*.py argsizer/cells/*.py argsizer/data/*.json)
build/sizes/%.json: specs/%.toml $(VENV)/installed $(SIZER_SOURCES)
	$(ARGSIZER) size --spec $< --out $@

# Compile each tile from its sizes, then run its leaf scripts and tiler
hub16x8: build/sizes/hub16x8.json
	$(ARGSIZER) compile --words 16 --bits 8 --sizes build/sizes/hub16x8.json --out build/hub16x8
	$(MAKE) -C build/hub16x8 PYTHON=$(PYTHON)

# hub8x8 takes its pattern deck and its copy of the sizer deck from its own
# netlist, since the committed decks are those of hub16x8
hub8x8: build/sizes/hub8x8.json
	$(ARGSIZER) compile --words 8 --bits 8 --sizes build/sizes/hub8x8.json --out build/hub8x8
	$(MAKE) -C build/hub8x8 PYTHON=$(PYTHON)
	$(PYTHON3) benches/make_pattern.py --tile build/hub8x8
	$(PYTHON3) benches/deck_for_tile.py benches/sizer.sp --tile build/hub8x8

test: $(VENV)/installed
	$(PYTHON) -m pytest -v

# Race study on the leaf netlists, one run folder per corner
RACE_CORNERS := tt:mos_tt:27:3.30 ss:mos_ss:85:2.97 ff:mos_ff:-40:3.63
race: hub16x8
	@for corner in $(RACE_CORNERS); do \
	  set -- $$(echo $$corner | tr : ' '); \
	  folder=build/race/$$1; mkdir -p $$folder; \
	  cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$folder/.spiceinit; \
	  echo 'set num_threads=1' >> $$folder/.spiceinit; \
	  printf '.lib cornerMOShv.lib %s\n.temp %s\n.param vdd=%s\n.include %s\n.include %s\n' \
	    $$2 $$3 $$4 $(CURDIR)/build/hub16x8/tspc_set_first.spice \
	    $(CURDIR)/build/hub16x8/tspc_clear_first.spice > $$folder/setup.sp; \
	  cp benches/race.sp $$folder/race.sp; \
	  echo "race study at $$1"; \
	  (cd $$folder && PDK=ihp-sg13g2 ngspice -b race.sp > race.log 2>&1) || { tail $$folder/race.log; exit 1; }; \
	  grep -q '^race_errors_within_gate_delay = ' $$folder/race.log || { echo "race study at $$1 printed no verdict"; exit 1; }; \
	  grep -E '^(gate_delay_ps|race)' $$folder/race.log; \
	done

signoff: all
	signoff run signoff/hub16x8.toml
	signoff run signoff/hub8x8.toml

# Drawn checks of the layout size cases and of hub8x8, each with a
# configuration written into its build folder
CASES := $(basename $(notdir $(wildcard tests/cases/layout_*.json)))
drawn-cases: $(VENV)/installed
	@mkdir -p build/cases
	@for case in $(CASES) hub8x8; do \
	  if [ $$case = hub8x8 ]; then tile=hub8x8; words=8; sizes=$(HAND_SIZES); \
	  else tile=hub16x8; words=16; sizes=tests/cases/$$case.json; fi; \
	  out=build/cases/$$case/$$tile; \
	  $(ARGSIZER) compile --words $$words --bits 8 --sizes $$sizes --out $$out > /dev/null || exit 1; \
	  $(MAKE) -s -C $$out PYTHON=$(PYTHON) > /dev/null || exit 1; \
	  printf 'include = "signoff/%s.limits.toml"\nname = "%s"\n[[cell]]\nname = "%s"\nlayout = "%s/%s.gds"\nschematic = "%s/%s.spice"\n' \
	    $$tile $$tile $$tile $$out $$tile $$out $$tile > build/cases/$$case.toml; \
	  echo "$$case: $$(signoff run build/cases/$$case.toml --only drawn | tail -1)"; \
	done

clean:
	rm -rf build

.PHONY: all test signoff race drawn-cases clean $(DESIGNS)
