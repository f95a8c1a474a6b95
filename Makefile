# ottmatchline build and checks

PYTHON     ?= python3
PYTHON_EXE ?= python3
IVERILOG   ?= iverilog
BUILD      := build

.PHONY: all netlists cosim layout array slice ripple row unit-tests test cpu-times plots clean

all: netlists cosim layout

# DRAWN ROWS: GDS (layout/mlrow.mk), OWN RULE MEASURE (layout/rules.mk)
layout: mlrow-gds

include layout/mlrow.mk
include layout/rules.mk

# GENERATED NETLISTS
netlists: spice/core.sp benches/array_harness.inc

spice/core.sp: spice/core.tcl
	tclsh $<

benches/array_harness.inc benches/slice_harness.inc: benches/harness.tcl spice/core.sp
	tclsh $<

# LOGIC FOR THE COSIMULATED BENCHES
COSIM_SOURCES := rtl/ctrl.sv benches/search_monitor.sv benches/array_tb.sv

cosim: $(BUILD)/sim/array_tb $(BUILD)/sim/slice_tb $(BUILD)/sim/ripple_tb $(BUILD)/sim/row_tb

$(BUILD)/sim/array_tb: $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s array_tb -o $@ $^

# the slice has two data rows; the ripple run repeats its search pair over every ripple phase
$(BUILD)/sim/slice_tb: $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s array_tb -P array_tb.ROWS=2 -o $@ $^

# the drawn row's bench: one-bit mismatches at every position of row 0, both polarities
$(BUILD)/sim/row_tb: $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s array_tb -P array_tb.ROWS=2 -P array_tb.ROW_PATTERN=1 -o $@ $^

$(BUILD)/sim/ripple_tb: $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s array_tb -P array_tb.ROWS=2 -P array_tb.SLICE_PAIRS=11 -o $@ $^

# MAIN JOB: THE WHOLE MACRO AT ONE CORNER (CORNER=typical by default)
CORNER ?= typical

array: all
	signoff sim -j 1 signoff/ottmatchline.toml array --corner $(CORNER)

# SLICE AT ONE CORNER WITH TWO MISMATCH SAMPLES, RIPPLE AT ONE CORNER
slice: all
	signoff sim -j 2 signoff/ottmatchline.toml slice --corner $(CORNER) --samples 2

ripple: all
	signoff sim -j 1 signoff/ottmatchline.toml ripple --corner $(CORNER)

# THE DRAWN ROWS, EXTRACTED, WITH THE PERIPHERY: THE BENCH row OF signoff/mlrow.toml AT ONE CORNER
row: all
	signoff sim -j 1 signoff/mlrow.toml row --corner $(CORNER)

# PLOTS OF AN ARRAY RUN IN doc/ (needs matplotlib), BY DEFAULT THE SIGN-OFF RUN AT TYPICAL
PLOT_RUN ?= $(BUILD)/signoff/ottmatchline/spec/array/typical

plots:
	$(PYTHON) doc/plots.py $(PLOT_RUN) doc

# OWN TESTS: BENCH HARNESSES, THE SEARCH MONITOR AND THE LAYOUT-RULE MEASURE
unit-tests: netlists
	tclsh tests/run.tcl
	$(MAKE) --no-print-directory rules-test

# OWN TESTS, SIGN-OFF OF EVERY CONFIGURATION, THEN THE OPEN ITEMS
# The two configurations are signed off side by side with their -j adding up to the cores
# (CORES), so that no more simulations run than there are cores (13 runs on 8 cores took 50 to
# 70 % more CPU time each) and neither waits on the other's last runs: the drawn rows' five row
# runs (about 14 CPU-minutes each) take one core, the macro's benches the rest. The rows' log is
# printed when both have ended.
CORES ?= $(shell nproc)
ROW_CORES := 1
MACRO_CORES := $(shell n=$$(( $(CORES) - $(ROW_CORES) )); [ $$n -ge 1 ] && echo $$n || echo 1)

test: all
	@status=0; \
	tclsh tests/run.tcl || status=1; \
	$(MAKE) --no-print-directory rules-test || status=1; \
	$(MAKE) --no-print-directory rules || status=1; \
	echo "== signoff run -j $(ROW_CORES) signoff/mlrow.toml (side by side, log printed below)"; \
	signoff run -j $(ROW_CORES) signoff/mlrow.toml > $(BUILD)/signoff-mlrow.log 2>&1 & rows=$$!; \
	echo "== signoff run -j $(MACRO_CORES) signoff/ottmatchline.toml"; \
	signoff run -j $(MACRO_CORES) signoff/ottmatchline.toml || status=1; \
	wait $$rows || status=1; \
	echo "== signoff run -j $(ROW_CORES) signoff/mlrow.toml"; cat $(BUILD)/signoff-mlrow.log; \
	$(MAKE) --no-print-directory cpu-times; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# CPU SECONDS OF EACH SIMULATION RUN, FROM THE NGSPICE LOGS, AND CPU MINUTES A BENCH
cpu-times:
	@echo "== CPU seconds of each simulation (ngspice's total analysis time)"
	@find $(BUILD)/signoff -name run.log | sort | while read log; do \
	    seconds=$$(grep -h 'Total analysis time' $$log | awk '{print $$NF}' | tail -1); \
	    printf '%8s %s\n' "$${seconds:-none}" "$$log"; \
	done | tee $(BUILD)/cpu-times.txt
	@echo "== CPU minutes a bench: runs, sum, slowest run"
	@awk '$$1 != "none" { n = split($$2, part, "/"); bench = part[n - 2]; \
	    runs[bench]++; sum[bench] += $$1; if ($$1 > slow[bench]) slow[bench] = $$1 } \
	    END { for (b in runs) printf "%-10s %4d runs %8.1f min %6.1f min\n", b, runs[b], sum[b] / 60, slow[b] / 60 }' \
	    $(BUILD)/cpu-times.txt | sort

clean:
	rm -rf $(BUILD)

# RUNS OUTSIDE CI (crossings, drift, replica-open, slice-mc)
include runs/runs.mk
