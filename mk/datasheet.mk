# DATASHEET
# Two sets are simulated at once, each ngspice on one thread.
.PHONY: datasheet
datasheet: venv netlists build/coupler/arl_coupler.spice extract model-curves common-return
	sets="$$(PYTHONPATH=python $(PY) -m arl.datasheet --list-sets)" && \
	    PYTHONPATH=python $(PY) -m arl.sparams --jobs 2 $$sets
	PYTHONPATH=python $(PY) -m arl.datasheet

# Common return inductance, typical, for the datasheet's integration rules
.PHONY: common-return
common-return: venv netlists build/coupler/arl_coupler.spice extract
	PYTHONPATH=python $(PY) -m arl.common_return --jobs 2
