# zapadfailsafe

CELLS := clamp_vdd clamp_esdbus
CONFIG := signoff/zapadfailsafe.toml

VENV := .venv
PYTHON := $(VENV)/bin/python
PYTHON312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12 /usr/bin/python3.12 /usr/local/bin/python3.12))
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
REDUCED := $(CELLS:%=build/reduced/%.spice)
LAYOUT_SOURCES := $(filter-out zapadfailsafe/reduce.py,$(wildcard zapadfailsafe/*.py zapadfailsafe/layout/*.py)) \
	$(CELLS:%=cells/%.spice)

.PHONY: all setup build extract test pytest check clean lock

all: build

# Python 3.12 environment with gdsfactory, through uv
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt requirements-nodeps.txt
	@test -n "$(PYTHON312)" || { echo "error: Python 3.12 not found; set PYTHON312"; exit 1; }
	$(PYTHON312) -m venv --clear $(VENV)
	$(PYTHON) -m pip install -q uv==0.13.15
	UV_PYTHON_DOWNLOADS=never $(VENV)/bin/uv pip install -q -p $(PYTHON) -r requirements.txt
	UV_PYTHON_DOWNLOADS=never $(VENV)/bin/uv pip install -q -p $(PYTHON) --no-deps -r requirements-nodeps.txt
	touch $@

# pin the environment again from requirements.in
lock:
	$(VENV)/bin/uv pip compile -q -p 3.12 requirements.in -o requirements.txt

build: $(GDS)

build/gds/%.gds: $(VENV)/.done $(LAYOUT_SOURCES)
	$(PYTHON) -m zapadfailsafe build $*

extract: $(EXTRACTED) $(REDUCED)

# Extract with the reduced var empty, because [library] names the reduced netlist as the extracted
# one and signoff extract refuses a netlist that isn't written yet.
build/extracted/%.spice: build/gds/%.gds
	signoff extract -D reduced= $(CONFIG) $*

# merge the fingers for the benches
build/reduced/%.spice: build/extracted/%.spice zapadfailsafe/reduce.py
	$(PYTHON) -m zapadfailsafe reduce $*

pytest: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

check: build extract
	signoff run $(CONFIG)

test: pytest check

clean:
	rm -rf build
