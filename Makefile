PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/bagstack.toml
JOBS ?= 7

.PHONY: setup stage test signoff sizing area blocks gds plots signoff-plots layout-plot start-state sequences crossings overrange clean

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

# device area of each leaf cell from its netlist, with the routing factor in sizing/area.py
area: $(PY)
	$(PY) -m sizing.area

# block benches outside sign-off, at tt
blocks:
	mkdir -p runs/swdrv runs/tmux
	for deck in benches/blocks/*.sp; do ngspice -b $$deck || exit 1; done

# drawn OTA core, and its picture for the documents
gds: $(PY)
	$(PY) layout/ota_core.py build/gds/ota_core.gds

# datasheet curves: plain ngspice runs at tt, then the figures of the last `make signoff`
STRESS_RUN ?= build/signoff/bagstack/spec/stress/ss_cold_vdd_3.6
RAMP_RUN ?= build/signoff/bagstack/spec/ramp/tt_ramp_us_1_vdd_3.6
plots: $(PY)
	$(PY) doc/plots/make_plots.py step loop psrr

signoff-plots: $(PY)
	$(PY) doc/plots/make_plots.py corners build/signoff/bagstack/spec/values.csv
	$(PY) doc/plots/make_plots.py stress $(STRESS_RUN)
	$(PY) doc/plots/make_plots.py ramp $(RAMP_RUN)
	$(PY) doc/plots/spec_table.py build/signoff/bagstack/spec/values.csv

layout-plot: gds
	$(PY) doc/plots/layout_plot.py build/gds/ota_core.gds doc/plots/ota_core_layout.png

# Newton starts of the clocked benches and the loop benches, run twice so that the second pass
# starts from the first and records plain operating points; after any circuit change
start-state: $(PY) gds
	for pass in 1 2; do \
	  JOBS=$(JOBS) $(PY) benches/include/start_state.py stage benches/include/start_stage.sp || exit 1; \
	  JOBS=$(JOBS) $(PY) benches/include/start_state.py loop benches/include/start_loop.sp '.' || exit 1; \
	  JOBS=$(JOBS) $(PY) benches/include/start_state.py loop_offset benches/include/start_loop_offset.sp '.' || exit 1; \
	  JOBS=$(JOBS) $(PY) benches/include/start_state.py offset benches/include/start_offset.sp || exit 1; \
	  JOBS=$(JOBS) $(PY) benches/include/start_state.py biasread benches/include/start_biasread.sp || exit 1; \
	done

# recorded sequencer outputs for the analog benches; after any change to rtl/
sequences:
	$(PYTHON) benches/seq/record.py

# shortest bench of each block at the crossings of the ranges, outside CI; a case whose deck is
# not written yet is listed as skipped
CROSSINGS := benches/crossings/run.sh
crossings: $(PY)
	$(CROSSINGS) build/crossings \
	  "loop ss_cold_3v6" "loop ff_hot_3v0" "loop ff_hot_rchigh" "loop ss_cold_rclow" \
	  "gain ss_cold_3v6" "gain ff_hot_3v0" "gain ff_hot_rchigh" "gain ss_cold_rclow" \
	  "stress ss_cold_3v6" "stress ff_hot_3v0 vdd=3.0" "stress ff_hot_rchigh" "stress ss_cold_rclow vdd=3.6" \
	  "mux ss_cold_3v6" "mux ff_hot_3v0" "mux ff_hot_rchigh" "mux ss_cold_rclow" \
	  "stress_normal ff_hot_3v0" "stress_normal ss_cold_rclow" \
	  "ramp ss_cold_3v6 ramp_us=1" "ramp ff_hot_3v0 ramp_us=1" \
	  "ramp ff_hot_rchigh ramp_us=1" "ramp ss_cold_rclow ramp_us=1" \
	  "ramp_vddl ss_cold_3v6 ramp_us=1" "ramp_vddl ff_hot_3v0 ramp_us=1" \
	  "ramp_vddl ff_hot_rchigh ramp_us=1" "ramp_vddl ss_cold_rclow ramp_us=1" \
	  "brownout ss_cold_3v6" "brownout ff_hot_3v0" "brownout ff_hot_rchigh" "brownout ss_cold_rclow"

# the stage at 1.2 times full scale, once, outside CI
overrange: $(PY)
	$(CROSSINGS) build/overrange "overrange tt" "overrange ff_hot"

clean:
	rm -rf build runs
