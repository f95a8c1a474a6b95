# RUNS OUTSIDE CI: corner crossings, drift, replica-open and slice Monte Carlo.
# Included from the Makefile; uses its PYTHON, IVERILOG, BUILD and COSIM_SOURCES and the targets all
# and cosim. Each target prints its result; with RECORD=1 its script appends a dated record to
# doc/runs.md (command, commit, corners, figures, pass or fail). Runs land under build/runs/.
# JOBS is the number of simulations at a time; SAMPLES the mismatch samples a corner.

JOBS ?= 2
RECORD ?=
RUNS_FLAGS = --jobs $(JOBS) $(if $(filter 1,$(RECORD)),--record)

.PHONY: crossings drift replica-open slice-mc

# Design review S4: the slice (no mismatch) and the dline bench at the corners of runs/crossings.toml.
crossings: all
	$(PYTHON) runs/crossings.py $(RUNS_FLAGS)

# Design review S1/R7: calibrate at one end of supply and temperature, search at the other with the
# code forced. One logic binary a code, with array_tb.FORCE_CODE; DRIFT_PROCESS may be tt, ss, ff or
# a list with commas.
DRIFT_SAMPLES ?= $(or $(SAMPLES),4)
DRIFT_PROCESS ?= tt
DRIFT_TBS := $(foreach code,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,$(BUILD)/sim/drift_tb_$(code))

$(BUILD)/sim/drift_tb_%: $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s array_tb -P array_tb.ROWS=2 -P array_tb.FORCE_CODE=$* -o $@ $^

drift: all $(DRIFT_TBS)
	$(PYTHON) runs/drift.py --samples $(DRIFT_SAMPLES) --process $(DRIFT_PROCESS) $(RUNS_FLAGS)

# Design review R8: a copy of the replica with one weak bit's stack opened must give cal_fail = 1.
replica-open: all
	$(PYTHON) runs/replica_open.py netlist
	$(PYTHON) runs/replica_open.py run $(RUNS_FLAGS)

# Design review R5: the slice under mismatch at typical and slow, SAMPLES (100) a corner.
MC_SAMPLES ?= $(or $(SAMPLES),100)
MC_CORNERS ?= typical,slow

slice-mc: all
	$(PYTHON) runs/slice_mc.py --samples $(MC_SAMPLES) --corners $(MC_CORNERS) $(RUNS_FLAGS)
