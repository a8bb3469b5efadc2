# ============================================================================
# Makefile : netlists, benches and tests of the Quavel PLL
# ============================================================================

CONFIG  := signoff/quavel.toml
CORNER  ?= tt
PYTHON  ?= python3
SIM     := signoff sim $(CONFIG)
RUNS    := build/signoff/quavel.sim

.PHONY: all netlist lock vco blocks pump-seeds bias-start model plant unit duty-replay logic flow wires crossings test clean

all: netlist

# Netlists
netlist:
	tclsh scripts/netlist.tcl

# Main job: lock the transistor loop at one corner and plot it
lock: netlist
	$(SIM) loop --corner $(CORNER)
	$(PYTHON) scripts/plots.py lock $(RUNS).loop/spec/loop/$(CORNER)/lock.csv doc/lock_transient.png "loop bench, $(CORNER), schematic"

# Tuning curves of every band at eleven points, outside CI, where rows read
# only the two ends. The tt plot goes to doc/, the others stay in build/.
vco: REVISION := $(shell git describe --always --dirty)
vco: TUNING_PNG := $(if $(filter tt,$(CORNER)),doc/tuning_curves.png,build/tuning_curves_$(CORNER).png)
vco: netlist
	QUAVEL_TUNING_POINTS=11 $(SIM) vco --corner $(CORNER)
	$(PYTHON) scripts/plots.py tuning $(RUNS).vco/spec/vco/$(CORNER)/tuning.csv $(TUNING_PNG) \
	  "vco bench, $(CORNER), schematic, commit $(REVISION)"

# Block design benches (no row reads them)
blocks: netlist
	$(SIM) divider --corner $(CORNER)
	$(SIM) pfdcp --corner $(CORNER)
	$(SIM) clkbuf --corner $(CORNER)
	$(SIM) hold --corner $(CORNER)

# Static error of the pump over twenty seeds at ss, hot and cold, outside CI.
# Each run keeps its own folder, so the second does not clobber the first.
pump-seeds: netlist
	$(SIM) pump_seeds --corner ss --out build/pump_seeds/ss_hot
	$(SIM) pump_seeds --corner ss --at temp=-40 --out build/pump_seeds/ss_cold
	@for run in ss_hot ss_cold; do \
	  echo "== pump_seeds, $$run"; \
	  grep -hv '^static_offset_s' build/pump_seeds/$$run/spec/pump_seeds/*/command.log; \
	done

# Bias block from a supply ramp and from en edges of 1 ns and 1 us with the
# ring attached, outside CI; TEMP=-40 gives the cold crossing
bias-start: netlist
	$(SIM) bias_start --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP))

# Block measurements for the loop model, then the model's figures
model: netlist
	$(SIM) model --corner $(CORNER)

# Logic bench plant parameters from a fresh model bench run. The revision is
# read before the run starts, so later edits do not get its name. The plant
# reads every band's tuning, which the model bench runs in full only here.
plant: REVISION := $(shell git describe --always --dirty)
plant: netlist
	QUAVEL_TUNING_FULL=1 $(SIM) model --corner $(CORNER)
	$(PYTHON) tb/logic/plant_file.py $(RUNS).model/spec/model/$(CORNER)/params.json \
	  tests/cases/model_params_$(CORNER).json $(CORNER) "$(REVISION)"

# Unit tests of the measurement and plot code
unit:
	@for file in tests/*.test; do tclsh $$file || exit 1; done
	$(PYTHON) -m pytest -q tests

# Duty bench with its replay check: buffer decks against the ring runs
duty-replay: netlist
	QUAVEL_DUTY_REPLAY=1 $(SIM) duty --corner $(CORNER)

# RTL bench of pll_ctrl: closed-loop scenarios and the reset test
logic:
	$(SIM) logic --corner $(CORNER)

# pll_ctrl through the stock OpenROAD flow, and its sign-off timing
flow:
	tclsh flow/flow.tcl

# Every row's bench with doubled wire loads, against the figures of the last make test
wires: netlist
	tclsh scripts/sweep.tcl wires 2

# Each block's shortest bench at the crossings of the specification's ranges
crossings: netlist
	tclsh scripts/sweep.tcl crossings 2

# Whole check: build from source, sign off every configuration, show what is open
test: unit netlist
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
