# MODEL BENCH AT TT
# The model bench at the typical corner outside signoff, with its log and figures in build/model_tt/.

MODEL_TT := build/model_tt

.PHONY: model-tt
model-tt: netlists
	@mkdir -p $(MODEL_TT)
	$(PYTHON) benches/model.py --standalone --workdir $(MODEL_TT) > $(MODEL_TT)/model.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ = ' $(MODEL_TT)/model.log > $(MODEL_TT)/figures.txt; exit $$status
