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
SMALL_ROUTED := case_latch8 case_inverter_pair case_one_column_pin
REPORTS := $(CASES:%=build/cases/solve/%.json) $(SMALL_ROUTED:%=build/cases/solve/%.json)
ROUTED  := case_nand2 case_split_stacks case_latch8 case_inverter_pair case_one_column_pin \
           case_wall_inverter case_mux12 case_latch14 case_icg16 case_latchr18
CASE_SITES := 10
WIDE    := case_mux12 case_latch14 case_icg16 case_latchr18
# Kit cells whose widths Metal1 and poly must fail at before Metal2 walls
KIT_case_nand2          := sg13g2_nand2_1
KIT_case_one_column_pin := sg13g2_or2_1
KIT_case_mux12          := sg13g2_mux2_1
KIT_case_latch14        := sg13g2_dlhq_1
KIT_case_icg16          := sg13g2_lgcp_1
KIT_case_latchr18       := sg13g2_dlhrq_1
# The cases of more than 8 transistors are routed at their kit cell's width
# alone (sites of the kit's LEF), in Metal1 and poly and then with Metal2
# walls; the searches from their least widths up to 24 sites are measured
# outside CI (doc/generator.rst, section 5a)
SITES_case_mux12        := 10
SITES_case_latch14      := 17
SITES_case_icg16        := 15
SITES_case_latchr18     := 15
# The latch-sized cases draw 2 placements a width here, and the template's
# 8 in the measured runs outside CI (doc/generator.rst, section 5a)
SHORT   := case_latch8 $(WIDE)
CASE_PLACEMENTS := 2
# Nets whose walls cross on Metal2 by choice, so that a wall is judged
WALL_case_wall_inverter := Y
SOURCES := $(wildcard gen/src/*.cpp gen/include/vialatch/*.h gen/tests/*.cpp gen/tests/*.h gen/enum/*.cpp gen/enum/*.h gen/enum/tests/*.cpp) gen/CMakeLists.txt

.PHONY: all venv gen cells readback prove placement-reports cases signoff test ctest pytest clean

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
	$(GEN) --cell $* --schematic $< --template tech/template.json --out build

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

prove: $(BUILT) $(SMALL:%=build/solve/%.json) $(REPORTS)
	@status=0; \
	for cell in $(SMALL); do \
	  $(ENUM) --template tech/template.json --cell $$cell --schematic cells/$$cell.spice \
	    --report build/solve/$$cell.json || status=1; \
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

# ----------------------------------------------------------------------------
# Routing cases, judged by signoff/cases.toml
# ----------------------------------------------------------------------------

# The cases of 8 transistors or fewer are tried up to CASE_SITES and the
# others at their kit cell's width. A case that does not route
# leaves no layout, so signoff
# fails its items; its rows in signoff/pending hold the measured reason
cases: $(ROUTED:%=build/routing/gds/%.gds)

define route_case
	@mkdir -p build/routing
	$(GEN) --cell $* --schematic $< --template tech/template.json --out build/routing \
	  $(if $(filter $*,$(WIDE)),--min-sites $(SITES_$*) --max-sites $(SITES_$*),--max-sites $(CASE_SITES)) \
	  $(if $(KIT_$*),--kit-cell $(KIT_$*)) $(if $(WALL_$*),--metal2-wall $(WALL_$*)) \
	  $(if $(filter $*,$(SHORT)),--placements $(CASE_PLACEMENTS)) \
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
