# S-PARAMETERS
RANGE ?= low
CODE ?= 001
CORNER ?= typical

.PHONY: sparams
sparams: venv netlists coupler
	PYTHONPATH=python $(PY) -m arl.sparams --range $(RANGE) --code $(CODE) --corner $(CORNER)
