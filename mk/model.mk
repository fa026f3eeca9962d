MODEL_BUILD := build/model

.PHONY: model-bench model-test

# one corner, run by signoff with SIGNOFF_DIR and the corner's files set
model-bench:
	$(PYTHON) model/bench.py

model-test:
	$(PYTHON) -m pytest -q tests/test_model_fit.py tests/test_model_sim.py
