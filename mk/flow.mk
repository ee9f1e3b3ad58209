# Calibration logic flow

FLOW_WORK    := build/flow
FLOW_REPORTS := $(FLOW_WORK)/reports/ihp-sg13g2/cal_sar/base
FLOW_LOGS    := $(FLOW_WORK)/logs/ihp-sg13g2/cal_sar/base

.PHONY: cal-flow cal-flow-bench

cal-flow:
	flow/run.sh

# run the flow from scratch, then print its figures
cal-flow-bench: venv
	flow/run.sh
	$(PYTHON) flow/report.py $(FLOW_REPORTS) $(FLOW_LOGS)
