# BEHAVIOURAL MODEL
OPENVAF ?= openvaf

.PHONY: model model-curves model-sweep
model: build/model/arl_cell.osdi

build/model/arl_cell.osdi: model/arl_cell.va
	@mkdir -p build/model
	$(OPENVAF) $< -o $@
	@test -s $@ || { echo "openvaf wrote no $@"; exit 1; }

# DATASHEET CURVES AND SWEEP, OUTSIDE CI
# Both run their own decks at the corners on the extracted core.
model-curves: venv netlists build/coupler/arl_coupler.spice extract model
	PYTHONPATH=python $(PY) -m arl.model.curves

model-sweep: venv netlists build/coupler/arl_coupler.spice extract model
	PYTHONPATH=python $(PY) -m arl.model.sweep
