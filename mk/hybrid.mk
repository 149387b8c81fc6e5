# COUPLER
F0 ?= 28.5e9
Z0 ?= 50
K ?= 0.75

# The default netlist is the one that spice/arl_hybrid.spice includes, so the
# benches and the sign-off take it whatever F0, Z0 and K say. Other values
# write beside it under a name that holds them.
COUPLER_DEFAULT := build/coupler/arl_coupler.spice
ifeq ($(F0) $(Z0) $(K),28.5e9 50 0.75)
COUPLER_NETLIST := $(COUPLER_DEFAULT)
else
COUPLER_NETLIST := build/coupler/arl_coupler_f$(F0)_z$(Z0)_k$(K).spice
endif

.PHONY: coupler
coupler: $(COUPLER_NETLIST)
	@cat $(COUPLER_NETLIST:.spice=.txt)

build/coupler/arl_coupler.spice build/coupler/arl_coupler.txt &: python/arl/coupler.py mk/hybrid.mk | $(VENV)/.done
	PYTHONPATH=python $(PY) -m arl.coupler --f0 28.5e9 --z0 50 --k 0.75 \
	    --out build/coupler/arl_coupler.spice --report build/coupler/arl_coupler.txt

# The stem is f<F0>_z<Z0>_k<K>.
coupler_value = $(patsubst $(1)%,%,$(word $(2),$(subst _, ,$*)))
build/coupler/arl_coupler_%.spice build/coupler/arl_coupler_%.txt: python/arl/coupler.py mk/hybrid.mk | $(VENV)/.done
	PYTHONPATH=python $(PY) -m arl.coupler \
	    --f0 $(call coupler_value,f,1) --z0 $(call coupler_value,z,2) --k $(call coupler_value,k,3) \
	    --out build/coupler/arl_coupler_$*.spice --report build/coupler/arl_coupler_$*.txt
