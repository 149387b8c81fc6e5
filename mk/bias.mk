# BIAS LOOP
.PHONY: bias-loop
bias-loop: venv netlists
	PYTHONPATH=python $(PY) -m arl.bias_loop
