# HASTE: make builds the configured library, make check builds the CI sample and signs it off.

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
export PDK_ROOT ?= /opt/pdk
# the machine's default PDK is another kit, so it is never inherited
unexport PDK

CMAKE_DIR := build/cmake
HASTE := $(CMAKE_DIR)/haste
JOBS ?= $(shell nproc)
HASTE_RUN = $(HASTE) -j $(JOBS)

.PHONY: all deps tool fault-tests fault-check kit library constraint-sensitivity sensitivity-reference netlists sample sample-build compare compare-full check-constraints check-solver bench-solver reports unit check signoff clean FORCE
.DEFAULT_GOAL := all

all: deps tool
	$(MAKE) --no-print-directory library constraint-sensitivity sensitivity-reference
	$(MAKE) --no-print-directory reports compare-full

deps:
	scripts/install-deps

# ccache lets a fault's copy of the tree rebuild only what its patch touches
export CCACHE_BASEDIR := $(CURDIR)
CMAKE_FLAGS := -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache

tool:
	cmake -S . -B $(CMAKE_DIR) $(CMAKE_FLAGS) >/dev/null
	cmake --build $(CMAKE_DIR) -j $(JOBS)

# unit tests of a patched copy, for signoff's [[fault]] entries
fault-tests:
	cmake -S . -B build/fault $(CMAKE_FLAGS) >/dev/null
	cmake --build build/fault -j $(JOBS) --target haste_tests

fault-check: fault-tests
	build/fault/haste_tests --gtest_filter=$(TEST)

# the rules below need the tool to list the cells and corners
ifneq ($(wildcard $(HASTE)),)
CELLS ?= $(shell $(HASTE) list cells)
FRESH ?= $(shell $(HASTE) list fresh-corners)
AGED ?= $(shell $(HASTE) list aged-corners)
CONSTRAINED ?= $(shell $(HASTE) list constrained-cells)
endif
BASE := typ_1p20V_125C
# the independent constraint check's deck and the solver's device tables make no characterised table
DECKS := $(filter-out decks/constraint_check.sp decks/device_table.sp,$(wildcard decks/*.sp))
SAMPLE_CELLS := $(filter-out $(CELLS),sg13g2_inv_1 sg13g2_dlhrq_1)

build/kit.json: config/haste.toml signoff/haste.limits.toml | $(HASTE)
	$(HASTE) kit

build/stress/%.json: build/kit.json config/stress_states.toml decks/state.sp
	$(HASTE_RUN) stress $*

# netlist of CELL at CORNER; aged corners need the stress file
define cell_rules
build/netlists/$(2)/$(1).sp: build/kit.json $(if $(filter $(2),$(AGED)),build/stress/$(1).json config/bti_coefficients.toml)
	$(HASTE) shift $(1) --corner $(2)
endef
$(foreach cell,$(CELLS) $(SAMPLE_CELLS),$(foreach corner,$(FRESH) $(AGED),$(eval $(call cell_rules,$(cell),$(corner)))))

define fresh_rules
build/tables/$(2)/$(1).json: build/netlists/$(2)/$(1).sp config/cells.toml $(DECKS) $(HASTE)
	$(HASTE_RUN) characterise $(1) --corner $(2)
	$(HASTE_RUN) constrain $(1) --corner $(2)
endef
$(foreach cell,$(CELLS) $(SAMPLE_CELLS),$(foreach corner,$(FRESH),$(eval $(call fresh_rules,$(cell),$(corner)))))

# the sensitivity backend of config/haste.toml, rewritten only when it changes, so that a change rebuilds every
# sensitivity table and aged file
BACKEND_STAMP := build/backend
$(BACKEND_STAMP): FORCE | $(HASTE)
	@mkdir -p $(dir $@); key=$$($(HASTE) list backend); \
	  if [ "$$(cat $@ 2>/dev/null)" != "$$key" ]; then echo "$$key" > $@; fi
FORCE:

# aged tables: sensitivities into OUT (committed sensitivity/ for make, build/sensitivity/ for the sample)
define aged_rules
$(3)/$(2)/$(1).json: build/tables/$(BASE)/$(1).json build/netlists/$(BASE)/$(1).sp build/netlists/$(2)/$(1).sp $(HASTE) $(BACKEND_STAMP)
	$(HASTE_RUN) sensitivity $(1) --corner $(2) --out $$@
build/tables/$(2)/$(1).json: $(3)/$(2)/$(1).json build/tables/$(BASE)/$(1).json build/netlists/$(2)/$(1).sp $(HASTE)
	$(HASTE_RUN) age $(1) --corner $(2) --sensitivity $(3)/$(2)/$(1).json
	$(HASTE_RUN) constrain $(1) --corner $(2)
endef
SENSITIVITY_DIR ?= sensitivity
$(foreach cell,$(CELLS) $(SAMPLE_CELLS),$(foreach corner,$(AGED),$(eval $(call aged_rules,$(cell),$(corner),$(SENSITIVITY_DIR)))))

# constraint sensitivities of the aged corner, committed and never rebuilt in CI
define constraint_sensitivity_rules
sensitivity/$(2)/$(1).constraints.json: build/tables/$(BASE)/$(1).json build/netlists/$(BASE)/$(1).sp $(HASTE) $(BACKEND_STAMP)
	$(HASTE_RUN) constraint-sensitivity $(1) --corner $(2) --out $$@
endef
$(foreach cell,$(CONSTRAINED),$(foreach corner,$(AGED),$(eval $(call constraint_sensitivity_rules,$(cell),$(corner)))))

define liberty_rules
build/liberty/$(2)/cells/$(1).lib: build/tables/$(2)/$(1).json config/cells.toml $(HASTE)
	$(HASTE) liberty $(1) --corner $(2)
endef
$(foreach cell,$(CELLS) $(SAMPLE_CELLS),$(foreach corner,$(FRESH) $(AGED),$(eval $(call liberty_rules,$(cell),$(corner)))))

# committed library: per-cell files and the merged file of each corner
LIBRARY_CELLS = $(foreach corner,$(FRESH) $(AGED),$(foreach cell,$(CELLS),liberty/$(corner)/cells/$(cell).lib))
liberty/%.lib: build/liberty/%.lib
	mkdir -p $(dir $@)
	cp $< $@

library: $(LIBRARY_CELLS)
	for corner in $(FRESH) $(AGED); do \
	  $(HASTE) merge --corner $$corner --out liberty/$$corner/sg13g2_haste_$$corner.lib \
	    $(foreach cell,$(CELLS),liberty/$$corner/cells/$(cell).lib); \
	done

constraint-sensitivity: $(foreach cell,$(CONSTRAINED),$(foreach corner,$(AGED),sensitivity/$(corner)/$(cell).constraints.json))

# ngspice sensitivities that check-solver compares the solver's with, measured again only when their decks change;
# the step is the gate's reference_time_step, a tenth of the characterisation decks' own
REFERENCE_TIME_STEP_PS := 0.5
sensitivity-reference: $(foreach cell,$(CELLS),build/tables/$(BASE)/$(cell).json)
	for cell in $(CELLS); do \
	  $(HASTE_RUN) sensitivity $$cell --corner $(firstword $(AGED)) --backend ngspice \
	    --time-step $(REFERENCE_TIME_STEP_PS) --unless-current --out tests/cases/sensitivity_reference/$$cell.json; \
	done

netlists: $(foreach cell,$(CELLS),$(foreach corner,$(FRESH) $(AGED),build/netlists/$(corner)/$(cell).sp))

# CI sample: sg13g2_inv_1 at every corner, sg13g2_dlhrq_1 at the aged corner and its base
SAMPLE := $(foreach corner,$(FRESH) $(AGED),build/liberty/$(corner)/cells/sg13g2_inv_1.lib) \
	build/liberty/$(BASE)/cells/sg13g2_dlhrq_1.lib $(foreach corner,$(AGED),build/liberty/$(corner)/cells/sg13g2_dlhrq_1.lib)

# the sub-make lists the cells and corners once the tool exists
sample: deps tool
	$(MAKE) --no-print-directory SENSITIVITY_DIR=build/sensitivity sample-build

sample-build: netlists $(SAMPLE)

# held-out comparison of the aged corner's sensitivity model, a gate
COMPARE_ARGS := --states tests/cases/held_out.toml --loads 0.004,0.05,0.27 --slews 0.5,1.9
# each held-out state adds a bisection per constraint point, so CI compares constraints in two of the eight
COMPARE_CONSTRAINT_STATES := stored_0p3_clock_0p4_data_0p2,stored_0p75_clock_0p6_data_0p8
compare:
	$(HASTE_RUN) compare $(COMPARE_ARGS) --constraint-states $(COMPARE_CONSTRAINT_STATES) \
	  --out build/reports/method_comparison.md

# constraints in every held-out state, into the committed report
compare-full:
	$(HASTE_RUN) compare $(COMPARE_ARGS) --out reports/method_comparison.md

# every written constraint simulated 0.5 ps either side of its value, by decks of its own; a gate
check-constraints:
	for corner in $(FRESH) $(AGED); do \
	  $(HASTE_RUN) check-constraints --corner $$corner --lib liberty/$$corner/sg13g2_haste_$$corner.lib $(CELLS); \
	done

# the transient solver against the base tables and direct runs of the aged netlists, on the 3 by 3 sub-grid; a gate
check-solver:
	$(HASTE_RUN) check-solver --out build/reports/solver.md

# the solver's speed against ngspice on sg13g2_dlhrq_1's sensitivity sweep, into the speed section of the solver
# report; about 15 minutes, so make check leaves it out; BENCH_CPU pins both timed halves to one core
bench-solver:
	$(HASTE_RUN) bench-solver sg13g2_dlhrq_1 --corner $(firstword $(AGED)) $(if $(BENCH_CPU),--cpu $(BENCH_CPU)) \
	  --out reports/solver.md

# short reports that need no new transients
reports:
	$(HASTE) bti --out reports/bti_stepping.md
	for cell in $(CELLS); do $(HASTE) states $$cell --corner $(AGED); done

unit: tool
	ctest --test-dir $(CMAKE_DIR) --output-on-failure -j $(JOBS)

signoff:
	signoff run signoff/haste.toml

check: deps tool
	@echo "open items (signoff/pending):"; cat signoff/pending
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory SENSITIVITY_DIR=build/sensitivity sample-build
	$(MAKE) --no-print-directory compare check-constraints check-solver
	signoff run signoff/haste.toml

clean:
	rm -rf build
