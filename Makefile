# ============================================================================
# Makefile    ViaLatch: generator, cells, views, tests and sign-off
# ============================================================================

PYTHON  ?= python3
JOBS    ?= $(shell nproc)
VENV    := build/venv
PY      := $(VENV)/bin/python
GEN     := build/gen/vialatch-gen
ENUM    := build/gen/vialatch-enum
BUILT   := build/gen/.built
CELLS   := vi_tap vi_fill_1 vi_fill_2 vi_tie vi_inv_1
GDS     := $(CELLS:%=build/gds/%.gds)
SMALL   := vi_tie vi_inv_1
CASES   := $(basename $(notdir $(wildcard tests/cases/placement/*.spice)))
SMALL_ROUTED := case_latch8 case_inverter_pair case_one_column_pin case_mux2_tg
REPORTS := $(CASES:%=build/cases/solve/%.json) $(SMALL_ROUTED:%=build/cases/solve/%.json)
# Routing cases of this step, routed in Metal1 and poly and judged in CI
ROUTED  := case_nand2 case_split_stacks case_one_column_pin case_inverter_pair case_mux2_tg
CASE_SITES := 10
# Width routed first: the kit cell's, the reference layout's, or a stated one
KIT_vi_tie              := sg13g2_tiehi
KIT_vi_inv_1            := sg13g2_inv_1
KIT_case_nand2          := sg13g2_nand2_1
KIT_case_one_column_pin := sg13g2_or2_1
# Two sg13g2_buf_1 side by side
TARGET_case_inverter_pair := 8
# "Reference Layouts of the Routing Cases", section 2
TARGET_case_mux2_tg     := 6
SOURCES := $(wildcard gen/src/*.cpp gen/include/vialatch/*.h gen/tests/*.cpp gen/tests/*.h gen/enum/*.cpp gen/enum/*.h gen/enum/tests/*.cpp) gen/CMakeLists.txt

.PHONY: all venv gen gen-tools cells readback prove prove-cases placement-reports cases signoff test ctest pytest clean

all: signoff

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

gen: $(BUILT)

# The two programs alone, for the fault rebuilds
gen-tools: $(VENV)/.installed
	cmake -S gen -B build/gen -DZ3_ROOT=$$($(PY) -c 'import os, z3; print(os.path.dirname(z3.__file__))') > build/cmake.out
	cmake --build build/gen -j $(JOBS) --target vialatch-gen vialatch-enum

# A build folder copied from elsewhere keeps a CMake cache of its old place
$(BUILT): $(VENV)/.installed $(SOURCES)
	@if [ -f build/gen/CMakeCache.txt ] && \
	    ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)/gen' build/gen/CMakeCache.txt; then \
	  rm -rf build/gen; fi
	cmake -S gen -B build/gen -DZ3_ROOT=$$($(PY) -c 'import os, z3; print(os.path.dirname(z3.__file__))') > build/cmake.out
	cmake --build build/gen -j $(JOBS)
	touch $@

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

cells: $(GDS)

build/gds/%.gds build/lef/%.lef build/solve/%.json: cells/%.spice tech/template.json $(BUILT)
	$(GEN) --cell $* --schematic $< --template tech/template.json --out build $(if $(KIT_$*),--kit-cell $(KIT_$*))

readback: $(GDS) $(VENV)/.installed
	$(PY) -m char.readback --template tech/template.json $(GDS)

# ----------------------------------------------------------------------------
# Placement optimum against the enumerator
# ----------------------------------------------------------------------------

build/cases/solve/%.json: tests/cases/placement/%.spice tech/template.json $(BUILT)
	$(GEN) --placement-only --cell $* --schematic $< --template tech/template.json --out build/cases

build/cases/solve/%.json: tests/cases/routing/%.spice tech/template.json $(BUILT)
	$(GEN) --placement-only --cell $* --schematic $< --template tech/template.json --out build/cases

placement-reports: $(BUILT)
	for cell in $(SMALL); do \
	  $(GEN) --placement-only --cell $$cell --schematic cells/$$cell.spice --template tech/template.json --out build || exit 1; \
	done

# Library cells: placement optimum, routed width and LEF size
prove: $(BUILT) $(SMALL:%=build/solve/%.json) $(REPORTS)
	@status=0; \
	for cell in $(SMALL); do \
	  $(ENUM) --template tech/template.json --cell $$cell --schematic cells/$$cell.spice \
	    --report build/solve/$$cell.json --lef build/lef/$$cell.lef || status=1; \
	done; \
	for cell in $(CASES); do \
	  $(ENUM) --template tech/template.json --cell $$cell --schematic tests/cases/placement/$$cell.spice \
	    --report build/cases/solve/$$cell.json || status=1; \
	done; \
	for cell in $(SMALL_ROUTED); do \
	  $(ENUM) --template tech/template.json --cell $$cell --schematic tests/cases/routing/$$cell.spice \
	    --report build/cases/solve/$$cell.json || status=1; \
	done; \
	exit $$status

# Routed cases of 8 transistors or fewer, after make cases
prove-cases: $(BUILT)
	@status=0; \
	for cell in $(filter-out case_nand2 case_split_stacks,$(ROUTED)); do \
	  $(ENUM) --template tech/template.json --cell $$cell --schematic tests/cases/routing/$$cell.spice \
	    --report build/routing/solve/$$cell.json --lef build/routing/lef/$$cell.lef || status=1; \
	done; \
	for cell in case_nand2 case_split_stacks; do \
	  $(ENUM) --template tech/template.json --cell $$cell --schematic tests/cases/placement/$$cell.spice \
	    --report build/routing/solve/$$cell.json --lef build/routing/lef/$$cell.lef || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Routing cases, judged by signoff/cases.toml
# ----------------------------------------------------------------------------

# Each case is routed first at its target width and then from its placement
# optimum up, to at most CASE_SITES. A case that does not route leaves no
# layout, so signoff fails its items; its rows in signoff/pending hold the
# measured reason
cases: $(ROUTED:%=build/routing/gds/%.gds)

define route_case
	@mkdir -p build/routing
	$(GEN) --cell $* --schematic $< --template tech/template.json --out build/routing --max-sites $(CASE_SITES) \
	  $(if $(KIT_$*),--kit-cell $(KIT_$*)) $(if $(TARGET_$*),--target-sites $(TARGET_$*)) \
	  > build/routing/$*.out 2>&1; status=$$?; cat build/routing/$*.out; \
	  if [ $$status -ne 0 ]; then echo "$*: no layout (exit $$status)"; fi
endef

build/routing/gds/%.gds: tests/cases/placement/%.spice tech/template.json $(BUILT)
	$(route_case)

build/routing/gds/%.gds: tests/cases/routing/%.spice tech/template.json $(BUILT)
	$(route_case)

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: readback prove
	signoff run signoff/vialatch.toml

test: ctest pytest

ctest: $(BUILT)
	ctest --test-dir build/gen --output-on-failure -j $(JOBS)

pytest: $(GDS) $(VENV)/.installed
	$(PY) -m pytest -q tests

clean:
	rm -rf build
