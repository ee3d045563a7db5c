# ============================================================================
# Makefile  cabslopetherm build, benches and checks
# ============================================================================
SHELL   := bash
PYTHON  ?= python3
CONFIG  := signoff/cabslopetherm.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RANGE   ?= wide
CORNER  ?= tt
TEMP    ?= 27
ifeq ($(origin TEMP),environment)
TEMP    := 27
endif
CENTRE  ?= 15
RECORDS := doc/records

# TEMP names the bench temperature here. Exported, it would become the folder of
# temporary files of iverilog and other tools, and one from the environment is
# such a folder, not a temperature.
unexport TEMP

# Cores: make test runs ngspice on RUNS of them, three quarters of the machine
# (both cores of a 2-core one). Eight copies of one deck side by side on this
# 8-core machine took 1.2 times the CPU time of one alone on average and up
# to 1.5 times, six or four took the same as one
# (doc/records/conversion_sim_time.rst). signoff runs its benches on
# SIGNOFF_JOBS of them, two thirds, and the channel commands run their extra
# ngspice processes in a pool of the rest, so that no more ngspice processes
# run at once than RUNS. With half of them as jobs, the fine sweep at ff
# could start only 19 minutes into the run, when the one at tt ended, because
# the fine sweeps at tt and ss and the curvature bench held every job slot.
CORES       := $(shell nproc)
RUNS        := $(shell echo $$(( $(CORES) - $(CORES) / 4 )))
SIGNOFF_JOBS = $(shell echo $$(( $(RUNS) - $(RUNS) / 3 )))
export CABSLOPETHERM_SLOTS := $(CURDIR)/build/slots

RANGES  := wide fine
CORNERS := tt ss ff

.PHONY: all rtl top layout layout-plot extraction channel sweep curvature-dense trim plots test pytest signoff core-lvs core-pex model-inl clean check-range check-corner check-temp

all: rtl top extraction

# ============================================================================
# Build
# ============================================================================
rtl: build/rtl/tsense_ctrl.vvp

build/rtl/tsense_ctrl.vvp: rtl/tsense_ctrl.sv rtl/tsense_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s tsense_ctrl_cosim -o $@ $^

top: circuits/cabslopetherm.spice

circuits/cabslopetherm.spice: scripts/gen_top.py
	$(PYTHON) scripts/gen_top.py

# ============================================================================
# Layout of the sensor core
# ============================================================================
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE    := signoff/sensor_core.toml

layout: build/layout/sensor_core.gds

build/layout/sensor_core_params.tcl: scripts/gen_sensor.py
	$(PYTHON) scripts/gen_sensor.py --layout-params $@

# Magic exits 0 after a script error, so the GDS itself is the check.
build/layout/sensor_core.gds: layout/sensor_core.tcl build/layout/sensor_core_params.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sensor_core.tcl < /dev/null > build/layout/magic.log 2>&1 || true
	@test -s $@ || { tail -20 build/layout/magic.log; echo "error: Magic wrote no $@" >&2; exit 1; }

layout-plot: doc/plots/sensor_core_layout.png

doc/plots/sensor_core_layout.png: scripts/plot_layout.py build/layout/sensor_core.gds
	$${PYTHON_EXE:-python3} scripts/plot_layout.py build/layout/sensor_core.gds $@

# ============================================================================
# Argument checks
# ============================================================================
check-range:
	@case " $(RANGES) " in *" $(RANGE) "*) ;; *) echo "error: RANGE=$(RANGE) is not one of: $(RANGES)" >&2; exit 2;; esac

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: CORNER=$(CORNER) is not one of: $(CORNERS)" >&2; exit 2;; esac

check-temp:
	@$(PYTHON) -c 'import sys; t = float(sys.argv[1]); sys.exit(0 if -40 <= t <= 125 else 1)' '$(TEMP)' 2>/dev/null \
	  || { echo "error: TEMP=$(TEMP) is not a temperature from -40 to 125 C" >&2; exit 2; }

# ============================================================================
# User commands
# ============================================================================
channel: check-range check-corner check-temp all
	CABSLOPETHERM_RANGE=$(RANGE) CABSLOPETHERM_CENTRE=$(CENTRE) \
	  signoff sim $(CONFIG) channel --corner $(CORNER) --at temp=$(TEMP)

# One bench runs alone here, so every core but its own is in the pool.
sweep: check-range check-corner all
	mkdir -p $(RECORDS)
	set -o pipefail; CABSLOPETHERM_POOL=$$(( $(CORES) - 1 )) \
	  signoff sim $(CONFIG) sweep_$(RANGE) --corner $(CORNER) 2>&1 \
	  | tee $(RECORDS)/sweep_$(RANGE)_$(CORNER).txt

# The curvature row's conversions at 24 temperatures, at tt, recorded
curvature-dense: all
	mkdir -p $(RECORDS)
	set -o pipefail; CABSLOPETHERM_POOL=$$(( $(CORES) - 1 )) \
	  signoff sim $(CONFIG) curvature_dense --corner tt 2>&1 \
	  | tee $(RECORDS)/curvature_dense_tt.txt

trim: check-range check-corner all
	CABSLOPETHERM_RANGE=$(RANGE) CABSLOPETHERM_POOL=$$(( $(CORES) - 1 )) \
	  signoff sim $(CONFIG) trim --corner $(CORNER)

plots: doc/plots/wide_sweep.png

doc/plots/wide_sweep.png: scripts/plot_sweeps.py doc/records/sweeps_redrawn_pair.rst
	$(PYTHON) scripts/plot_sweeps.py $(RECORDS)/sweeps_redrawn_pair.rst $@

core-lvs: layout
	signoff run $(CORE) --only lvs

core-pex: layout
	signoff extract $(CORE) sensor_core
	$(PYTHON) scripts/core_pex_summary.py build/extracted/sensor_core.spice circuits/ptat_cell.spice circuits/ctat_cell.spice

# The channel simulates the extraction with its equal units merged.
extraction: build/extracted/sensor_core_units.spice

build/extracted/sensor_core_units.spice: build/layout/sensor_core.gds scripts/merge_units.py
	signoff extract $(CORE) sensor_core
	$(PYTHON) scripts/merge_units.py build/extracted/sensor_core.spice $@

# The model bench simulates its block benches at the corner, then the model
# over every code of both ranges; the plot is drawn from that run's tables.
model-inl: check-corner
	rm -rf build/model-inl
	signoff sim $(CONFIG) model --corner $(CORNER) -j 1 --out build/model-inl
	$(PYTHON) scripts/plot_inl.py build/model-inl/spec/model/$(CORNER) doc/plots/model_inl.png

# ============================================================================
# Checks
# ============================================================================
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  CABSLOPETHERM_POOL=$$(( $(RUNS) - $(SIGNOFF_JOBS) )) signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
