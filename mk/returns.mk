# FEEDS AND RETURNS
# Writes spice/arl_parasitics.spice and the generated layout/arl_floorplan.tcl
# that the drawing sources, and prints every budget; it reports and never fails.
.PHONY: returns
returns: venv
	PYTHONPATH=python $(PY) -m arl.returns
