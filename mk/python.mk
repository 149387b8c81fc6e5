# S-PARAMETERS
RANGE ?= low
CODE ?= 001
CORNER ?= typical

.PHONY: sparams extract
sparams: venv netlists build/coupler/arl_coupler.spice extract
	PYTHONPATH=python $(PY) -m arl.sparams --range $(RANGE) --code $(CODE) --corner $(CORNER)

# The sign-off's own extraction, the netlist that its checks simulate
extract: build/extracted/arl_core.spice
build/extracted/arl_core.spice: build/layout/arl_core.gds spice/arl_core.spice $(LEAVES:%=build/xschem/%.spice)
	signoff extract signoff/arl_core.toml arl_core
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }
