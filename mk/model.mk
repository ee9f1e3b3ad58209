# Ladder model

MODEL_OUT     := build/model
MODEL_CORNERS := tt_27C ss_0C ff_70C
MODEL_DOC     := doc/model_fit.rst

.PHONY: model

# one bench run a corner, then the comparison table and the THD plot
model: venv layout
	@for corner in $(MODEL_CORNERS); do \
	    echo "model: $$corner"; \
	    $(SIM) model --corner $$corner --samples 0 --out $(MODEL_OUT)/$$corner || exit 1; \
	done
	$(PYTHON) bench/model/model_report.py $(MODEL_OUT) $(MODEL_DOC)
	$(PYTHON) bench/model/plot_thd.py doc/figures/thd.png \
	    $(foreach corner,$(MODEL_CORNERS),$(MODEL_OUT)/$(corner)/spec/model/$(corner))
