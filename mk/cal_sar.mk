# Calibration logic

CAL_RTL_DIR    := build/rtl
CAL_IVERILOG   ?= iverilog
CAL_VVP        ?= vvp
CAL_IVFLAGS    := -g2012 -Wall
CAL_RTL        := rtl/cal_sar.sv
CAL_WATCH      := bench/top/cal_sar_watch.sv
CAL_BENCHES    := cal_sar_tb cal_sar_reset_tb

.PHONY: rtl cal-logic-bench cal-logic

rtl: $(CAL_RTL_DIR)/cal_sar.vvp $(CAL_RTL_DIR)/cal_sar_watch.vvp

# compile the logic alone for d_cosim
$(CAL_RTL_DIR)/cal_sar.vvp: $(CAL_RTL)
	@mkdir -p $(@D)
	$(CAL_IVERILOG) $(CAL_IVFLAGS) -o $@ $(CAL_RTL)

# compile the logic inside the typical bench's watch, which prints each decision
$(CAL_RTL_DIR)/cal_sar_watch.vvp: $(CAL_WATCH) $(CAL_RTL)
	@mkdir -p $(@D)
	$(CAL_IVERILOG) $(CAL_IVFLAGS) -o $@ $(CAL_RTL) $(CAL_WATCH)

# compile each bench with the logic
$(CAL_RTL_DIR)/%_tb.vvp: rtl/%_tb.sv $(CAL_RTL)
	@mkdir -p $(@D)
	$(CAL_IVERILOG) $(CAL_IVFLAGS) -o $@ $(CAL_RTL) $<

# run both benches, then fail on an error exit or a missing result line
cal-logic-bench: SHELL := /bin/bash
cal-logic-bench: $(CAL_BENCHES:%=$(CAL_RTL_DIR)/%.vvp)
	@status=0; \
	for pair in cal_sar_tb:failures cal_sar_reset_tb:unknown_outputs; do \
	    bench=$${pair%%:*}; figure=$${pair#*:}; \
	    log=$(CAL_RTL_DIR)/$$bench.log; \
	    $(CAL_VVP) -n $(CAL_RTL_DIR)/$$bench.vvp 2>&1 | tee $$log; \
	    if [ "$${PIPESTATUS[0]}" -ne 0 ]; then \
	        echo "$$bench: simulation exited with an error"; status=1; \
	    fi; \
	    grep -Eq "^$$figure = [0-9]+$$" $$log || { echo "$$bench: no $$figure line"; status=1; }; \
	done; \
	exit $$status

# run the logic benches, then the flow
cal-logic: cal-logic-bench
	$(MAKE) -s cal-flow-bench
