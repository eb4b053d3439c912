# ============================================================================
# Makefile    ViaLatch: generator, cells, views, tests and sign-off
# ============================================================================

PYTHON  ?= python3
JOBS    ?= $(shell nproc)
VENV    := build/venv
PY      := $(VENV)/bin/python
GEN     := build/gen/vialatch-gen
CELLS   := vi_tap vi_fill_1 vi_fill_2 vi_tie vi_inv_1
GDS     := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard gen/src/*.cpp gen/include/vialatch/*.h gen/tests/*.cpp) gen/CMakeLists.txt

.PHONY: all venv gen cells readback signoff test ctest pytest clean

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

gen: $(GEN)

$(GEN): $(VENV)/.installed $(SOURCES)
	cmake -S gen -B build/gen -DZ3_ROOT=$$($(PY) -c 'import os, z3; print(os.path.dirname(z3.__file__))') > build/cmake.out
	cmake --build build/gen -j $(JOBS)

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

cells: $(GDS)

build/gds/%.gds: cells/%.spice tech/template.json $(GEN)
	$(GEN) --cell $* --schematic $< --template tech/template.json --out build

readback: $(GDS) $(VENV)/.installed
	$(PY) -m char.readback --template tech/template.json $(GDS)

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: readback
	signoff run signoff/vialatch.toml

test: ctest pytest

ctest: $(GEN)
	ctest --test-dir build/gen --output-on-failure -j $(JOBS)

pytest: $(GDS) $(VENV)/.installed
	$(PY) -m pytest -q tests

clean:
	rm -rf build
