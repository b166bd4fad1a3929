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

.PHONY: all deps tool fault-tests fault-check kit library further-tables further-liberty constraint-sensitivity sensitivity-reference netlists sample sample-build compare compare-full check-constraints check-constraints-between-full check-solver check-solver-full bench-solver reports unit check runtime-report signoff clean FORCE
.DEFAULT_GOAL := all

all: deps tool
	$(MAKE) --no-print-directory library further-tables constraint-sensitivity sensitivity-reference
	$(MAKE) --no-print-directory reports compare-full check-solver-full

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
SOLVER_CORNERS ?= $(shell $(HASTE) list solver-corners)
endif
BASE := typ_1p20V_125C

# CI subset, named here alone: the sample, as CELL@CORNER, and the held-out states of the comparison; a configured
# cell outside the sample is a further cell, compared in fewer states and at two pairs of slews
SAMPLE_PAIRS := $(foreach corner,$(FRESH) $(AGED),sg13g2_inv_1@$(corner)) sg13g2_dlhrq_1@$(BASE) \
	$(foreach corner,$(AGED),sg13g2_dlhrq_1@$(corner))
HELD_OUT_PAIR := stored_0p3_clock_0p4_data_0p2,stored_0p75_clock_0p6_data_0p8
COMPARE_CONSTRAINT_STATES := $(HELD_OUT_PAIR)
FURTHER_DELAY_STATES := $(HELD_OUT_PAIR)
FURTHER_CONSTRAINT_STATES := stored_0p75_clock_0p6_data_0p8
# the latch's aged constraints on its refined grids leave the sample: make bisects them into the committed tables, and
# the sample takes them from there as it judges a further cell's, while the latch's aged delays and its fresh
# constraints are rebuilt
SAMPLE_COMMITTED = $(foreach corner,$(AGED),sg13g2_dlhrq_1@$(corner))
COMMITTED_CONSTRAINTS ?=
FURTHER_TABLES := tests/cases/tables
# the scan flip-flop's 38 stimulus states would take some 1300 transients, so CI compares each of its constraint points
# in the stimulus state that sets the written value there, and make compare-full in every state
FURTHER_LARGEST_STATE := sg13g2_sdfrbpq_1

comma := ,
empty :=
space := $(empty) $(empty)
pair_cell = $(word 1,$(subst @, ,$(1)))
pair_corner = $(word 2,$(subst @, ,$(1)))
SAMPLE_CELLS := $(sort $(foreach pair,$(SAMPLE_PAIRS),$(call pair_cell,$(pair))))
FURTHER_CELLS := $(filter-out $(SAMPLE_CELLS),$(CELLS))
# the sample's cells get build rules even when config/haste.toml leaves them out
UNCONFIGURED_SAMPLE := $(filter-out $(CELLS),$(SAMPLE_CELLS))
# the independent constraint check's deck and the solver's device tables make no characterised table
DECKS := $(filter-out decks/constraint_check.sp decks/device_table.sp,$(wildcard decks/*.sp))

build/kit.json: config/haste.toml signoff/haste.limits.toml | $(HASTE)
	$(HASTE) kit

build/stress/%.json: build/kit.json config/stress_states.toml decks/state.sp
	$(HASTE_RUN) stress $*

# netlist of CELL at CORNER; aged corners need the stress file
define cell_rules
build/netlists/$(2)/$(1).sp: build/kit.json $(if $(filter $(2),$(AGED)),build/stress/$(1).json config/bti_coefficients.toml)
	$(HASTE) shift $(1) --corner $(2)
endef
$(foreach cell,$(CELLS) $(UNCONFIGURED_SAMPLE),$(foreach corner,$(FRESH) $(AGED),$(eval $(call cell_rules,$(cell),$(corner)))))

define fresh_rules
build/tables/$(2)/$(1).json: build/netlists/$(2)/$(1).sp config/cells.toml $(DECKS) $(HASTE)
	$(HASTE_RUN) characterise $(1) --corner $(2)
	$(HASTE_RUN) constrain $(1) --corner $(2)
endef
$(foreach cell,$(CELLS) $(UNCONFIGURED_SAMPLE),$(foreach corner,$(FRESH),$(eval $(call fresh_rules,$(cell),$(corner)))))

# the sensitivity backend of config/haste.toml, rewritten only when it changes, so that a change rebuilds every
# sensitivity table and aged file
BACKEND_STAMP := build/backend
$(BACKEND_STAMP): FORCE | $(HASTE)
	@mkdir -p $(dir $@); key=$$($(HASTE) list backend); \
	  if [ "$$(cat $@ 2>/dev/null)" != "$$key" ]; then echo "$$key" > $@; fi
FORCE:

# aged tables: sensitivities into OUT (committed sensitivity/ for make, build/sensitivity/ for the sample); the solver
# backend screens by each device's largest shift over the aged netlist and the held-out states
define aged_rules
$(3)/$(2)/$(1).json: build/tables/$(BASE)/$(1).json build/netlists/$(BASE)/$(1).sp build/netlists/$(2)/$(1).sp $(HASTE) $(BACKEND_STAMP) \
  build/stress/$(1).json config/stress_states.toml config/bti_coefficients.toml tests/cases/held_out.toml
	$(HASTE_RUN) sensitivity $(1) --corner $(2) --out $$@
build/tables/$(2)/$(1).json: $(3)/$(2)/$(1).json build/tables/$(BASE)/$(1).json build/netlists/$(2)/$(1).sp $(HASTE)
	$(HASTE_RUN) age $(1) --corner $(2) --sensitivity $(3)/$(2)/$(1).json
	$(HASTE_RUN) constrain $(1) --corner $(2) $(if $(and $(COMMITTED_CONSTRAINTS),$(filter $(1)@$(2),$(SAMPLE_COMMITTED))),--from $(FURTHER_TABLES)/$(2)/$(1).json)
endef
SENSITIVITY_DIR ?= sensitivity
$(foreach cell,$(CELLS) $(UNCONFIGURED_SAMPLE),$(foreach corner,$(AGED),$(eval $(call aged_rules,$(cell),$(corner),$(SENSITIVITY_DIR)))))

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
$(foreach cell,$(CELLS) $(UNCONFIGURED_SAMPLE),$(foreach corner,$(FRESH) $(AGED),$(eval $(call liberty_rules,$(cell),$(corner)))))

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

# a further cell's tables at every corner, and the sample's committed aged constraints, so that CI judges them without
# bisecting them again
$(FURTHER_TABLES)/%.json: build/tables/%.json
	mkdir -p $(dir $@)
	cp $< $@

further-tables: $(foreach cell,$(FURTHER_CELLS),$(foreach corner,$(FRESH) $(AGED),$(FURTHER_TABLES)/$(corner)/$(cell).json)) \
  $(foreach pair,$(SAMPLE_COMMITTED),$(FURTHER_TABLES)/$(call pair_corner,$(pair))/$(call pair_cell,$(pair)).json)

# a further cell's Liberty written again from its committed tables, with no simulation, for signoff's [[rebuilt]]
further-liberty:
	for cell in $(FURTHER_CELLS); do for corner in $(FRESH) $(AGED); do \
	  $(HASTE) --tables $(FURTHER_TABLES) liberty $$cell --corner $$corner; \
	done; done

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

SAMPLE := $(foreach pair,$(SAMPLE_PAIRS),build/liberty/$(call pair_corner,$(pair))/cells/$(call pair_cell,$(pair)).lib)

# the sub-make lists the cells and corners once the tool exists
sample: deps tool
	$(MAKE) --no-print-directory SENSITIVITY_DIR=build/sensitivity COMMITTED_CONSTRAINTS=sample sample-build

sample-build: netlists $(SAMPLE)

# held-out comparison of the aged corner's sensitivity model and of the transient solver, a gate for each; every
# point goes to build/reports/STEM_points.md beside the summary; each held-out state adds a bisection per constraint
# point, so CI compares the sample's constraints in two of the eight states, and a further cell's delays in two and
# its constraints in one, with each slew on both pins
COMPARE_ARGS := --states tests/cases/held_out.toml --loads 0.004,0.05,0.27 --slews 0.5,1.9
compare:
	$(HASTE_RUN) compare $(COMPARE_ARGS) --cells $(SAMPLE_CELLS) --constraint-states $(COMPARE_CONSTRAINT_STATES) \
	  --out build/reports/method_comparison.md
	$(if $(FURTHER_CELLS),$(HASTE_RUN) --tables $(FURTHER_TABLES) compare $(COMPARE_ARGS) --cells $(FURTHER_CELLS) \
	  --delay-states $(FURTHER_DELAY_STATES) --constraint-states $(FURTHER_CONSTRAINT_STATES) --paired-slews \
	  $(if $(filter $(FURTHER_LARGEST_STATE),$(FURTHER_CELLS)),--largest-state-cells $(subst $(space),$(comma),$(strip \
	  $(filter $(FURTHER_LARGEST_STATE),$(FURTHER_CELLS))))) --out build/reports/method_comparison_further.md)

# constraints in every held-out state, into the committed report
compare-full:
	$(HASTE_RUN) compare $(COMPARE_ARGS) --out reports/method_comparison.md

# every written constraint simulated 0.5 ps either side of its value at a grid point, and read between grid points and
# simulated its bound either side, by decks of its own; a gate. Every run goes ahead when one misses, so that one
# pass reports each corner.
BETWEEN_POINTS := 0.3,0.9
BETWEEN_POINTS_FULL := $(BETWEEN_POINTS) 0.1,0.1 0.3,2.2 last
check_inputs = --lib liberty/$$corner/sg13g2_haste_$$corner.lib $(CELLS)
check-constraints:
	status=0; for corner in $(FRESH) $(AGED); do \
	  $(HASTE_RUN) check-constraints --corner $$corner $(check_inputs) || status=1; \
	  for point in $(BETWEEN_POINTS); do \
	    $(HASTE_RUN) check-constraints --corner $$corner --at $$point $(check_inputs) || status=1; \
	  done; \
	done; exit $$status

# every between-point at every corner, for the full run
check-constraints-between-full:
	status=0; for corner in $(FRESH) $(AGED); do for point in $(BETWEEN_POINTS_FULL); do \
	  $(HASTE_RUN) check-constraints --corner $$corner --at $$point $(check_inputs) || status=1; \
	done; done; exit $$status

# the transient solver against the fresh tables and direct runs of the aged netlists, on the 3 by 3 sub-grid, at the
# solver's corners; a gate, in CI on the sample pairs at those corners and on every further cell at the base and aged
# corners, as for the sample's latch
CHECK_SOLVER_PAIRS = $(foreach pair,$(SAMPLE_PAIRS),$(if $(filter $(call pair_corner,$(pair)),$(SOLVER_CORNERS)),$(pair)))
FURTHER_SOLVER_PAIRS = $(foreach cell,$(FURTHER_CELLS),$(foreach corner,$(filter $(BASE) $(AGED),$(SOLVER_CORNERS)),$(cell)@$(corner)))
check-solver:
	$(HASTE_RUN) check-solver $(addprefix --pair ,$(CHECK_SOLVER_PAIRS)) --out build/reports/solver.md
	$(if $(FURTHER_CELLS),$(HASTE_RUN) --tables $(FURTHER_TABLES) check-solver $(addprefix --pair ,$(FURTHER_SOLVER_PAIRS)) \
	  --out build/reports/solver_further.md)

# every configured cell at every solver corner, into the committed report, whose speed section it keeps
check-solver-full: $(foreach cell,$(CELLS),$(foreach corner,$(SOLVER_CORNERS),build/tables/$(corner)/$(cell).json))
	$(HASTE_RUN) check-solver --out reports/solver.md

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

# runtime records of make check, started afresh by each run; the tool records its own stages, and the Makefile times
# the rest
RUNTIME_RECORDS := build/runtime.jsonl
RUNTIME_REPORT ?= build/reports/runtime.md
RUN_NAME ?= make check
# wall seconds since $$start, which the same recipe line sets from date +%s%N
since_start = $$(ms=$$(( ($$(date +%s%N) - start) / 1000000 )); printf '%d.%03d' $$((ms / 1000)) $$((ms % 1000)))

check:
	@mkdir -p build && rm -f $(RUNTIME_RECORDS)
	start=$$(date +%s%N); $(MAKE) --no-print-directory deps tool; \
	  $(HASTE) report record --stage "install and build" --seconds $(since_start)
	@echo "open items (signoff/pending):"; cat signoff/pending
	start=$$(date +%s%N); $(MAKE) --no-print-directory unit; \
	  $(HASTE) report record --stage "unit tests" --seconds $(since_start)
	$(MAKE) --no-print-directory SENSITIVITY_DIR=build/sensitivity COMMITTED_CONSTRAINTS=sample sample-build
	$(MAKE) --no-print-directory compare check-constraints check-solver further-liberty
	start=$$(date +%s%N); status=0; signoff run signoff/haste.toml || status=$$?; \
	  $(HASTE) report record --stage signoff --seconds $(since_start); exit $$status

# CHECK_SECONDS, make check's own wall time, shows what no row holds
runtime-report:
	$(HASTE) report runtime --run "$(RUN_NAME)" $(if $(CHECK_SECONDS),--check-seconds $(CHECK_SECONDS)) \
	  $(if $(FURTHER_CELLS),--further $(FURTHER_CELLS)) --out $(RUNTIME_REPORT)

clean:
	rm -rf build
