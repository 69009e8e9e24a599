PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/bagstack.toml

.PHONY: setup stage test signoff sizing blocks clean

$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PY)

setup: $(PY)

# whole stage at typical: prints step_v, settle_err_mv and cm_err_mv
stage: $(PY)
	signoff sim $(CONFIG) stage --corner tt --samples 0

test: $(PY)
	$(PY) -m pytest -q tests

signoff: $(PY)
	signoff run $(CONFIG)

# gm/ID tables, then the sizes they give
sizing: $(PY)
	$(PY) -m sizing.sweep
	$(PY) -m sizing.size

# block benches outside sign-off, at tt
blocks:
	for deck in benches/blocks/*.sp; do ngspice -b $$deck || exit 1; done

clean:
	rm -rf build runs
