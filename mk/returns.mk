# EMITTER RETURNS
.PHONY: returns
returns: venv
	PYTHONPATH=python $(PY) -m arl.returns
