# COUPLER
F0 ?= 28.5e9
Z0 ?= 50
K ?= 0.75

.PHONY: coupler
coupler: venv
	PYTHONPATH=python $(PY) -m arl.coupler --f0 $(F0) --z0 $(Z0) --k $(K) --out build/coupler/arl_coupler.spice
