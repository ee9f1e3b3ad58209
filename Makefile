# arum-gyre

PYTHON ?= build/venv/bin/python
PYTHON_FOR_VENV ?= python3
CONFIG := signoff/arum_gyre.toml
CORNER ?= tt_27C
SIM := signoff sim $(CONFIG)

.PHONY: all venv typ typ-pin ac ota-sweep crossings cal-reltol area datasheet-figures check test

all: venv rtl layout

# python environment for the measurement code
venv: build/venv/.done
build/venv/.done:
	$(PYTHON_FOR_VENV) -m venv build/venv
	build/venv/bin/pip install --quiet numpy scipy pytest matplotlib
	touch $@

# the typical transient, followed live and then drawn
# signoff sim prints the bench's figures only when the run ends, so the bench's
# own log is followed while it runs. tail ends with this shell on an interrupt,
# and is stopped a second after signoff returns, once it has read the last lines.
TYP_OUT := build/typ/run
TYP_RUN := $(TYP_OUT)/spec/typ/tt_27C
typ: all
	@mkdir -p build/typ
	@rm -f $(TYP_RUN)/command.log
	@tail -n +1 -s 0.2 -F --pid=$$$$ $(TYP_RUN)/command.log 2>/dev/null & follow=$$!; \
	    $(SIM) typ --corner tt_27C --samples 0 --out $(TYP_OUT) > build/typ/signoff.log 2>&1; status=$$?; \
	    sleep 1; kill $$follow; cat build/typ/signoff.log; exit $$status
	$(PYTHON) bench/top/plot_typ.py $(TYP_RUN) build/typ/typ_transient.png

# the typical transient with the clock pin driven all through, to compare the code
typ-pin: all
	$(SIM) typ_pin --corner tt_27C --samples 0

ac: all
	$(SIM) filter --corner $(CORNER) --samples 0

ota-sweep:
	for corner in tt_27C ss_0C ff_70C; do \
	    $(SIM) ota_sweep --corner $$corner --out build/ota_sweep/$$corner || exit 1; \
	done
	$(PYTHON) bench/ota/ota_sweep_report.py doc/ota_sweep.rst

# block benches at the crossings of the specification's ranges, outside CI
# one log a bench and crossing, so that make -j runs them side by side; a bench that
# fails leaves its log for the report, which prints the failure
CROSSINGS := bench/crossings/crossings.toml
CROSSING_CORNERS := ss_0C_1v32 ff_70C_1v08 ff_wcs ss_bcs
CROSSING_BENCHES := ota_sweep ladder_ac vcm_cal_step replica_ramp comparator_offset dac_dc gm_ref regulator regulator_dc startup
CROSSING_LOGS := $(foreach c,$(CROSSING_CORNERS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(c).$(b).log))
# the report names the tree the runs were made on
CROSSING_RUN = the tree of commit $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain --untracked-files=no),$(comma) with changes not committed)
comma := ,
crossings: $(CROSSING_LOGS)
	$(PYTHON) bench/crossings/crossings_report.py doc/crossings.rst "$(CROSSING_RUN)"

$(CROSSING_LOGS): all
	@mkdir -p build/crossings
	@corner=$(word 1,$(subst ., ,$(notdir $(basename $@)))); bench=$(word 2,$(subst ., ,$(notdir $(basename $@)))); \
	    echo "crossings: $$bench at $$corner"; \
	    rm -rf build/crossings/$$corner/$$bench; \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --out build/crossings/$$corner/$$bench \
	        > $@.part 2>&1 || echo "crossings: $$bench at $$corner failed"; \
	    mv $@.part $@

# the filter bench's calibration at reltol 1e-5, to compare its code with CI's at 1e-4
cal-reltol: all
	signoff sim bench/filter/reltol.toml filter_reltol --corner tt_27C --samples 0 --out build/reltol/tt_27C

# the IP's area, from the netlists, the drawn FDDTA and the kit's cell areas
area: layout
	$(PYTHON_EXE) bench/area/area_estimate.py

# the datasheet's filter curves, from a filter bench run at each corner
FIGURE_CORNERS := tt_27C ss_0C ff_70C
datasheet-figures: all
	for corner in $(FIGURE_CORNERS); do \
	    $(SIM) filter --corner $$corner --samples 0 --out build/figures/$$corner || exit 1; \
	done
	$(PYTHON) bench/filter/plot_filter.py doc/figures \
	    $(foreach corner,$(FIGURE_CORNERS),build/figures/$(corner)/spec/filter/$(corner))

test: venv
	$(PYTHON) -m pytest -q tests

# the project's test command: pytest, then signoff on every configuration
check: all test
	@status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "check: signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

include mk/*.mk
