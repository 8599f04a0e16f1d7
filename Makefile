# ==============================================================================
# Makefile   benches, sweeps, datasheet and sign-off of krabalunfront
# ==============================================================================

CONFIG    := signoff/krabalunfront.toml
CORNERS   := tt ss_hot ss_cold ff_cold
BENCHES   := ac cap noise twotone balun func startup stab nf_pad
GR_POINTS := 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
SIM       := signoff sim $(CONFIG)
RUNS      := build/signoff/krabalunfront.sim

.PHONY: tt corners mc core model sweep-r datasheet test check

# ------------------------------------------------------------------------------
# Schematic benches
# ------------------------------------------------------------------------------

tt:
	$(SIM) ac noise twotone --corner tt

corners:
	@for corner in $(CORNERS); do \
	  $(SIM) $(BENCHES) --corner $$corner --samples 0 || exit 1; \
	done

mc:
	@for corner in $(CORNERS); do \
	  $(SIM) balun --corner $$corner || exit 1; \
	done

# ------------------------------------------------------------------------------
# Parts not built yet
# ------------------------------------------------------------------------------

core model:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

# Every point is recorded, a failed one too, before the exit status is passed on.
sweep-r:
	@SWEEP_R_POINTS="$(GR_POINTS)" $(SIM) sweep_r --corner tt; status=$$?; \
	python3 doc/record.py sweep $(RUNS).sweep_r/spec/sweep_r/tt/command.log; \
	exit $$status

datasheet:
	$(SIM) ac --corner tt --samples 0
	python3 doc/record.py datasheet $(RUNS).ac/spec/ac/tt

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test:
	python3 -m pytest -q tests

check: test
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status
