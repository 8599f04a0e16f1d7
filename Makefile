# ==============================================================================
# Makefile   benches, sweeps, datasheet and sign-off of krabalunfront
# ==============================================================================

SHELL     := /bin/bash
CONFIG    := signoff/krabalunfront.toml
CORE      := signoff/krabalunfront_core.toml
GDS       := build/gds/krabalunfront.gds
SAMPLER   := build/gds/sampler.gds
LAYOUTS   := $(GDS) $(SAMPLER)
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNERS   := tt ss_hot ss_cold ff_cold ss_hot_low
BENCHES   := ac cap noise twotone balun func startup stab nf_pad
GR_POINTS := 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
SIM       := signoff sim $(CONFIG)
RUNS      := build/signoff/krabalunfront.sim

CROSSED         := bench/crossed.toml
CROSSED_CORNERS := ss_cold_hv ss_cold_low ff_hot_lv ff_hot_lv_high ff_hot_hv ff_cold_high \
                   sf_hot fs_hot sf_cold fs_cold fs_cold_lv sf_cold_lv tt_hot_lv tt_cold_hv
CROSSED_BENCHES := ac cap noise twotone balun func startup stab codestep loops model

SURROUNDINGS    := bench/surroundings.toml
BLOCKER_CORNERS := tt ff_cold

.PHONY: tt corners mc gds core model sweep-r crossed phase-grid sampler supply blocker board datasheet test check

# ------------------------------------------------------------------------------
# Benches, on the extracted core
# ------------------------------------------------------------------------------

tt: $(LAYOUTS)
	$(SIM) ac noise twotone --corner tt

corners: $(LAYOUTS)
	@for corner in $(CORNERS); do \
	  $(SIM) $(BENCHES) --corner $$corner --samples 0 || exit 1; \
	done

mc: $(LAYOUTS)
	@for corner in $(CORNERS); do \
	  $(SIM) balun --corner $$corner || exit 1; \
	done

# ------------------------------------------------------------------------------
# Drawn core and sampler
# ------------------------------------------------------------------------------

# Magic writes the generator cells into its working folder, so it runs in
# build/gds. It exits 0 even when the script stops on a Tcl error, so the old
# GDS is removed first and the log is searched for the error.
# Draws $@ with the script $(1), logging to build/gds/$(2)
define magic_gds
	@mkdir -p build/gds
	@rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$(1) > $(2) 2>&1 \
	  || { tail -20 $(2); exit 1; }
	@if grep -q "^Error" build/gds/$(2) || [ ! -s $@ ]; then \
	  grep -B2 -A2 "^Error" build/gds/$(2); rm -f $@; exit 1; fi
endef

$(GDS): layout/core.tcl layout/primitives.tcl $(wildcard layout/bank*.tcl layout/lna_*.tcl layout/gm_*.tcl) $(wildcard netlist/*.sp)
	$(call magic_gds,layout/core.tcl,magic.log)

$(SAMPLER): layout/sampler.tcl layout/primitives.tcl netlist/sampler.sp
	$(call magic_gds,layout/sampler.tcl,magic_sampler.log)

gds: $(LAYOUTS)

core: $(LAYOUTS)
	signoff run $(CORE)
	$(SIM) $(BENCHES) --corner tt --samples 0

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

CORNER ?= tt

# The model bench fits the model from the extracted core at one corner, and
# MODEL_LINEARITY=1 adds the linearity sweep that CI leaves out. The old run
# folder is removed first, so that a run that never starts leaves no stale
# log to record. What the run printed is recorded before its status is passed on.
model: $(LAYOUTS)
	@rm -rf $(RUNS).model/spec/model/$(CORNER); status=0; \
	MODEL_LINEARITY=1 $(SIM) model --corner $(CORNER) || status=$$?; \
	python3 doc/record.py model $(RUNS).model/spec/model/$(CORNER) $(CORNER) || [ $$status -ne 0 ] || status=1; \
	python3 doc/record.py linearity $(RUNS).model/spec/model/$(CORNER) $(CORNER) || [ $$status -ne 0 ] || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

# Every point is recorded, a failed one too, before the exit status is passed on.
sweep-r:
	@rm -rf build/sweep_r; mkdir -p build/sweep_r; status=0; \
	for stage in all lna_in lna_inv lna_out; do \
	  SWEEP_R_STAGE=$$stage SWEEP_R_POINTS="$(GR_POINTS)" $(SIM) sweep_r --corner tt || status=1; \
	  mv $(RUNS).sweep_r/spec/sweep_r/tt build/sweep_r/$$stage || status=1; \
	done; \
	python3 doc/record.py sweep build/sweep_r "$(GR_POINTS)" || status=1; \
	exit $$status

# Each crossed corner runs in a folder of its own, four corners at a time on two
# cores each. signoff sim judges every row at the corner it is given, so the
# record, not the exit status of a run, says which rows hold there. Every
# corner is recorded, a failed one too, before the exit status is passed on.
crossed: $(LAYOUTS)
	@rm -rf build/crossed; mkdir -p build/crossed; status=0; \
	for corner in $(CROSSED_CORNERS); do echo $$corner; done | xargs -P 4 -I CORNER sh -c \
	  'signoff sim $(CROSSED) $(CROSSED_BENCHES) --corner CORNER -j 2 --out build/crossed/CORNER \
	   > build/crossed/CORNER.log 2>&1; echo "CORNER: $$(tail -1 build/crossed/CORNER.log)"'; \
	python3 doc/record.py crossed build/crossed "$(CROSSED_CORNERS)" "$(CROSSED_BENCHES)" || status=1; \
	exit $$status

# The balun alone at every crossing of process, supply, temperature and the R
# and C corners, on the schematic and the extracted core, then with the phase
# row's seeds at the five corners at either end. Every run is recorded, a
# failed one too, before the exit status is passed on.
GRID := build/phase_grid

phase-grid: $(LAYOUTS)
	@rm -rf $(GRID); mkdir -p $(GRID); status=0; \
	python3 bench/phase_grid.py config > $(GRID)/grid.toml || exit 1; \
	corners=$$(python3 bench/phase_grid.py names); \
	signoff sim $(GRID)/grid.toml balun --corner $$corners --samples 0 -j 8 --out $(GRID)/extracted \
	  > $(GRID)/extracted.log 2>&1 || status=1; \
	signoff sim $(GRID)/grid.toml balun --schematic --corner $$corners --samples 0 -j 8 --out $(GRID)/schematic \
	  > $(GRID)/schematic.log 2>&1 || status=1; \
	ends=$$(python3 doc/record.py phase-ends $(GRID) 5) || exit 1; \
	signoff sim $(GRID)/grid.toml balun --corner $$ends -j 8 --out $(GRID)/extracted_seeds \
	  > $(GRID)/extracted_seeds.log 2>&1 || status=1; \
	signoff sim $(GRID)/grid.toml balun --schematic --corner $$ends -j 8 --out $(GRID)/schematic_seeds \
	  > $(GRID)/schematic_seeds.log 2>&1 || status=1; \
	python3 doc/record.py phase-grid $(GRID) || status=1; \
	exit $$status

# The samplers clocked as the downconverter clocks them, with the output
# common mode and resistance, at every corner of the sign-off. Every corner
# is recorded, a failed one too, before the exit status is passed on.
sampler: $(LAYOUTS)
	@rm -rf build/sampler; status=0; \
	$(SIM) sampler_clocked --corner $$(echo $(CORNERS) | tr ' ' ',') -j 2 --out build/sampler \
	  > build/sampler.log 2>&1 || status=1; \
	cat build/sampler.log; \
	python3 doc/record.py sampler build/sampler "$(CORNERS)" || status=1; \
	exit $$status

# The supply and blocker benches have no rows, so signoff sim runs them from
# their own configuration. Every corner is recorded, a failed one too, before
# the exit status is passed on.
supply: $(LAYOUTS)
	@rm -rf build/supply; status=0; \
	signoff sim $(SURROUNDINGS) supply --corner $$(echo $(CORNERS) | tr ' ' ,) -j 2 --out build/supply || status=1; \
	python3 doc/record.py supply build/supply "$(CORNERS)" extracted || status=1; \
	exit $$status

# Coverage against board capacitance beyond the pad, at both TRIM levels.
# signoff sim judges the coverage row at every point, where a board out of
# TRIM's range misses it, so the record, not the exit status of the run,
# says which points hold. A run that printed nothing fails the record.
BOARD_PF := 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4

board: $(LAYOUTS)
	@rm -rf build/board; \
	farads=$$(for pf in $(BOARD_PF); do printf '%se-12,' $$pf; done); \
	signoff sim $(CONFIG) ac --corner $$(echo $(CORNERS) | tr ' ' ,) --at c_board=$${farads%,} --at trim=0,1 \
	  -j 8 --out build/board > build/board.log 2>&1; \
	python3 doc/record.py board build/board "$(CORNERS)" "$(BOARD_PF)"

# The blocker probes the bank's inner nets, which the top cell labels.
blocker: $(LAYOUTS)
	@rm -rf build/blocker; status=0; \
	signoff sim $(SURROUNDINGS) blocker --corner $$(echo $(BLOCKER_CORNERS) | tr ' ' ,) -j 2 --out build/blocker || status=1; \
	python3 doc/record.py blocker build/blocker "$(BLOCKER_CORNERS)" extracted || status=1; \
	exit $$status

# The datasheet is built from its source, doc/datasheet.in.md, and the last
# signoff run of both configurations.
datasheet:
	python3 doc/record.py layout $(GDS)
	python3 doc/datasheet.py

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test:
	python3 -m pytest -q tests

check: test $(LAYOUTS)
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  TIMEFORMAT="$$config: wall %R s, CPU %U s user and %S s system"; \
	  time signoff run $$config || status=1; \
	done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status
