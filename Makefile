# ottmatchline build and checks

PYTHON   ?= python3
IVERILOG ?= iverilog
BUILD    := build

.PHONY: all netlists cosim array slice ripple test cpu-times clean

all: netlists cosim

# GENERATED NETLISTS
netlists: spice/core.sp benches/array_harness.inc

spice/core.sp: spice/core.tcl
	tclsh $<

benches/array_harness.inc benches/slice_harness.inc: benches/harness.tcl
	tclsh $<

# LOGIC FOR THE COSIMULATED BENCHES
COSIM_SOURCES := rtl/ctrl.sv benches/array_tb.sv

cosim: $(BUILD)/sim/array_tb $(BUILD)/sim/slice_tb $(BUILD)/sim/ripple_tb

$(BUILD)/sim/array_tb: $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s array_tb -o $@ $^

# the slice has two data rows; the ripple run repeats its search pair over every ripple phase
$(BUILD)/sim/slice_tb: $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s array_tb -P array_tb.ROWS=2 -o $@ $^

$(BUILD)/sim/ripple_tb: $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s array_tb -P array_tb.ROWS=2 -P array_tb.SLICE_PAIRS=11 -o $@ $^

# MAIN JOB: THE WHOLE MACRO AT THE TYPICAL CORNER
array: all
	signoff sim -j 1 benches/long.toml array --corner typical

# SLICE AND RIPPLE AT ONE CORNER, WITHOUT MISMATCH (CORNER=typical by default)
CORNER ?= typical

slice ripple: all
	signoff sim -j 1 benches/long.toml $@ --corner $(CORNER) --samples 0

# SIGN-OFF OF EVERY CONFIGURATION, THEN THE OPEN ITEMS
test: all
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory cpu-times; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# CPU SECONDS OF EACH SIMULATION RUN, FROM THE NGSPICE LOGS
cpu-times:
	@echo "== CPU seconds of each simulation (ngspice's total analysis time)"
	@find $(BUILD)/signoff -name run.log | sort | while read log; do \
	    seconds=$$(grep -h 'Total analysis time' $$log | awk '{print $$NF}' | tail -1); \
	    [ -z "$$seconds" ] || printf '%8s %s\n' "$$seconds" "$$log"; \
	done

clean:
	rm -rf $(BUILD)
