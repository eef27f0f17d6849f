# zapadfailsafe

CELLS := clamp_vdd clamp_esdbus iosafe_in padrow_in
# cells with ESD diodes, which Magic can't extract (extraction = "kpex" in zapadfailsafe/cells.py)
KPEX_CELLS := clamp_vdd iosafe_in padrow_in
# Rows of abutted blocks get no resistive netlist, because the wiring network is drawn for one
# block at a time and the stress benches take the blocks one by one.
ROW_CELLS := padrow_in
MAGIC_CELLS := $(filter-out $(KPEX_CELLS),$(CELLS))
CONFIG := signoff/zapadfailsafe.toml

VENV := .venv
PYTHON := $(VENV)/bin/python
KPEX := $(VENV)/bin/kpex
PYTHON312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12 /usr/bin/python3.12 /usr/local/bin/python3.12))
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(MAGIC_CELLS:%=build/extracted/%.spice) $(KPEX_CELLS:%=build/pex/%.spice)
REDUCED := $(CELLS:%=build/reduced/%.spice)
RESISTIVE := $(patsubst %,build/resistive/%.spice,$(filter-out $(ROW_CELLS),$(CELLS)))
NETWORK_SOURCES := zapadfailsafe/network.py zapadfailsafe/wiring.py zapadfailsafe/layout/wiring.py
LAYOUT_SOURCES := $(filter-out zapadfailsafe/reduce.py zapadfailsafe/timed.py $(NETWORK_SOURCES), \
	$(wildcard zapadfailsafe/*.py zapadfailsafe/layout/*.py)) $(CELLS:%=cells/%.spice)

# Every step prints its wall time and core-minutes, and when ZAPAD_STEPS names a file (as .ci/run
# does), it records them there for the table of steps.
TIMED := python3 $(dir $(abspath $(firstword $(MAKEFILE_LIST))))zapadfailsafe/timed.py
# make test runs its steps side by side on this many cores. GNU nproc reads OMP_NUM_THREADS as a
# limit, so that is left out.
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

.PHONY: all setup build extract blocks test tests pytest rowtests stress check clean lock

all: build

# Python 3.12 environment with gdsfactory, through uv
setup: $(VENV)/.done

# Refuse a linked environment, because venv --clear would empty the one that it points to.
$(VENV)/.done: requirements.txt requirements-nodeps.txt
	@test ! -L $(VENV) || { echo "error: $(VENV) is a link; make setup would clear the environment it points to"; exit 1; }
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
	$(TIMED) "build $*" $(PYTHON) -m zapadfailsafe build $*

extract: $(EXTRACTED) $(REDUCED) $(RESISTIVE)

# every netlist but the rows', which only signoff reads
BLOCKS := $(filter-out $(ROW_CELLS),$(CELLS))
blocks: $(filter-out $(ROW_CELLS:%=build/pex/%.spice),$(EXTRACTED)) $(BLOCKS:%=build/reduced/%.spice) $(RESISTIVE)

# Extract with the reduced var empty, because [library] names the reduced netlist as the extracted
# one and signoff extract refuses a netlist that isn't written yet.
build/extracted/%.spice: build/gds/%.gds
	$(TIMED) "signoff extract $*" signoff extract -D reduced= $(CONFIG) $*

# Extract the cells with ESD diodes by klayout-pex, in one run folder a cell and on one thread.
# The old netlist is removed first, so that a run that fails or writes nothing leaves none behind.
# Its log goes to build/pex/CELL.log, whose tail is printed when the run fails.
$(KPEX_CELLS:%=build/pex/%.spice): build/pex/%.spice: build/gds/%.gds cells/%.spice
	rm -rf build/pex/$* $@
	mkdir -p build/pex
	@echo "klayout-pex $*: log in build/pex/$*.log"
	@$(TIMED) "klayout-pex $*" sh -c '$(KPEX) extract --pdk $(PDK) --2.5D --gds $< --schematic cells/$*.spice \
		--cell $* --out-dir build/pex/$* --out-netlist $@ --threads 1 --mode CC > build/pex/$*.log 2>&1' \
		|| { tail -40 build/pex/$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "error: klayout-pex wrote no netlist $@" >&2; rm -f $@; exit 1; }

# merge the fingers and diodes for the benches
$(MAGIC_CELLS:%=build/reduced/%.spice): build/reduced/%.spice: build/extracted/%.spice
$(KPEX_CELLS:%=build/reduced/%.spice): build/reduced/%.spice: build/pex/%.spice
$(REDUCED): zapadfailsafe/reduce.py zapadfailsafe/cells.py
	$(TIMED) "reduce $(@F:.spice=)" $(PYTHON) -m zapadfailsafe reduce $(@F:.spice=)

# join each block's lumped wiring resistance, drawn again from its generator, to its reduced netlist
$(RESISTIVE): build/resistive/%.spice: build/reduced/%.spice build/gds/%.gds $(NETWORK_SOURCES)
	$(TIMED) "network $*" $(PYTHON) -m zapadfailsafe network $*

# The tests are spread over the cores by pytest-xdist, a test file to a worker, so that each
# file's module fixtures run once and each worker keeps to the run folders of its own files.
# pytest and the stress rows run at a lower priority, because the row's klayout-pex run beside
# them is the longest step. The three pytest runs of make test write no cache, to avoid
# overwriting each other's.
PYTEST := nice -n 10 $(PYTHON) -m pytest -q -p no:cacheprovider
pytest: $(VENV)/.done build blocks
	$(TIMED) pytest $(PYTEST) -n $(JOBS) --dist loadfile -m "not row" tests --ignore=tests/test_stress_rows.py

# the tests that read a row's extraction
rowtests: $(VENV)/.done build/reduced/padrow_in.spice
	$(TIMED) "row tests" $(PYTEST) -m row tests --ignore=tests/test_stress_rows.py

# the stress and clamp rows on the resistive netlists, which signoff does not simulate
stress: $(VENV)/.done build blocks
	$(TIMED) "stress rows" $(PYTEST) -s tests/test_stress_rows.py

tests: pytest stress

check: build extract
	$(TIMED) "signoff run" signoff run $(CONFIG)

# Every test and signoff run, side by side. The row's layout, its klayout-pex run (over ten
# minutes on one thread) and signoff run (its DRC on one thread) make the longest chain, so the
# row's extraction is named first and starts as soon as its layout is written; the blocks, pytest
# and the stress rows run beside it. -k runs every step that can run after one fails, and make
# still fails. --output-sync prints each step's output whole when it ends.
test: $(VENV)/.done
	$(MAKE) -k -j$(JOBS) --output-sync=target --no-print-directory build/pex/padrow_in.spice pytest stress \
		rowtests check

clean:
	rm -rf build
