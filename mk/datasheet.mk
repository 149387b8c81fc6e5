# DATASHEET
# Two sets are simulated at once, each ngspice on one thread.
.PHONY: datasheet
datasheet: venv netlists build/coupler/arl_coupler.spice extract model-curves
	sets="$$(PYTHONPATH=python $(PY) -m arl.datasheet --list-sets)" && \
	    PYTHONPATH=python $(PY) -m arl.sparams --jobs 2 $$sets
	PYTHONPATH=python $(PY) -m arl.datasheet
