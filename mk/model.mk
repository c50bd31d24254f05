# MODEL BENCH AT TT
# The model bench at the typical corner outside signoff, with its log and figures in build/model_tt/.

MODEL_TT := build/model_tt

.PHONY: model-tt
model-tt: netlists
	@mkdir -p $(MODEL_TT)
	$(PYTHON) benches/model.py --standalone --workdir $(MODEL_TT) > $(MODEL_TT)/model.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ = ' $(MODEL_TT)/model.log > $(MODEL_TT)/figures.txt; exit $$status

# COLD START
# Calibration and lock at N = 32 in the model at tt, from the committed parameter file, in seconds.
# cold-start-params runs the block fits at tt again (about 12 minutes) and rewrites that file.

COLD_START := build/cold_start

.PHONY: cold-start cold-start-params
cold-start: setup
	@mkdir -p $(COLD_START)
	$(PYTHON) adpll/cold_start.py --workdir $(COLD_START)

cold-start-params: netlists
	@mkdir -p $(COLD_START)
	$(PYTHON) adpll/cold_start.py --fit --workdir $(COLD_START)
