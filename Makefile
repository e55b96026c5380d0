# scant-margin: the README's two commands are 'make' (the main job) and 'make test' (the tests).
# Each sets up what it needs (build/venv) on a fresh machine. Job control stays this thin.
SHELL := /bin/bash
PYTHON3 ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SM := $(PY) -m scant_margin

# The CI sample: INVx1, NAND2xp5 and DFFHQNx1 characterised at the nine fit points and written at the
# sixteen held-out points from the fit. In CI the flop's constraint tables keep the shipped 7 x 7
# index and its min_pulse_width tables are not searched; the refinement of constraint indexes and the
# pulse widths run in the release build only (reports/runs.md).
COMB := INVx1_ASAP7_75t_R,NAND2xp5_ASAP7_75t_R
FLOP := DFFHQNx1_ASAP7_75t_R
CELLS := $(COMB),$(FLOP)
FIT := dv0_vw700,dv0_vw600,dv0_vw500,dv25_vw700,dv25_vw600,dv25_vw500,dv50_vw700,dv50_vw600,dv50_vw500
HELD := dv0_vw650,dv0_vw550,dv12p5_vw700,dv12p5_vw650,dv12p5_vw600,dv12p5_vw550,dv12p5_vw500,dv25_vw650,dv25_vw550,dv37p5_vw700,dv37p5_vw650,dv37p5_vw600,dv37p5_vw550,dv37p5_vw500,dv50_vw650,dv50_vw550
COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)
# The stated slew and load range of the derate factors: the input slews and output loads of short
# on-chip stages, written into each SDC's header
DERATE_RANGE := --slews 5,80 --loads 0.72,5.76

.PHONY: all venv libs test signoff device-test clean samples release

all: libs

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Each held-out library is judged before it is renamed; check-constraints is the gate over those written.
# The SDC of each grid point is written from its library and judged line by line before it is written.
libs: venv
	$(SM) build --cells $(COMB) --corners $(FIT)
	$(SM) fit --cells $(COMB)
	$(SM) build --cells $(FLOP) --corners $(FIT) --constraint-index shipped --pulse-width no
	$(SM) fit --cells $(FLOP)
	$(SM) libraries --cells $(CELLS) --corners $(FIT),$(HELD)
	$(SM) check-constraints --cells $(FLOP) --corners $(HELD)
	$(SM) derates --cells $(CELLS) --corners $(FIT),$(HELD) $(DERATE_RANGE)
	$(SM) time-design --corners $(FIT),$(HELD)
	$(SM) guardband --run "make at commit $(COMMIT) on $$(nproc) cores"

# The release build: every cell built so far at every grid point, the flops on their refined constraint
# index, the flops and latches with their pulse-width tables, the gate over the held-out libraries and signoff's release
# configuration whole (outside CI, on all cores). It does not build on 'libs', whose constraint index
# is the shipped one.
# The latches, the clock gate and the scan flop keep the shipped constraint index: the latches' refinement
# over the nine fit points (about 7.4 probes an entry) did not finish within the time of a release run, and
# the scan flop has twelve tables where DFFHQNx1 has two (reports/runs.md).
REL_COMB := $(COMB),INVx2_ASAP7_75t_R,NAND2x1_ASAP7_75t_R
REL_FLOPS := $(FLOP),DFFLQNx2_ASAP7_75t_R
REL_LATCHES := DHLx1_ASAP7_75t_R,DLLx1_ASAP7_75t_R
REL_GATES := ICGx1_ASAP7_75t_R
REL_SCAN := SDFHx1_ASAP7_75t_R
REL_CLOCKED := $(REL_FLOPS),$(REL_LATCHES),$(REL_GATES),$(REL_SCAN)
REL_CELLS := $(REL_COMB),$(REL_CLOCKED)

release: venv
	$(SM) build --cells $(REL_COMB) --corners $(FIT)
	$(SM) fit --cells $(REL_COMB)
	$(SM) build --cells $(REL_FLOPS) --corners $(FIT)
	$(SM) build --cells $(REL_LATCHES),$(REL_GATES),$(REL_SCAN) --corners $(FIT) --constraint-index shipped
	$(SM) fit --cells $(REL_CLOCKED)
	$(SM) libraries --cells $(REL_CELLS) --corners $(FIT),$(HELD)
	$(SM) check-constraints --cells $(REL_CLOCKED) --corners $(HELD)
	$(SM) derates --cells $(REL_CELLS) --corners $(FIT),$(HELD) $(DERATE_RANGE) --entries all
	$(SM) time-design --corners $(FIT),$(HELD)
	$(SM) guardband --run "make release at commit $(COMMIT) on $$(nproc) cores"
	signoff run signoff/release.toml

# Run the tests on as many processes as this shell may use cores (taskset counts)
test: venv
	$(PY) -m pytest -q -n $(shell nproc)

device-test: venv
	$(SM) device-test

signoff: libs
	signoff run signoff/ci.toml

clean:
	rm -rf build/netlists build/cells build/lib build/index build/runs

# Renew the committed Liberty samples from a build (signoff's [[rebuilt]] compares them).
samples: libs
	cp build/lib/dv0_vw700/scant_margin_dv0_vw700.lib build/lib/dv50_vw500/scant_margin_dv50_vw500.lib \
	  build/lib/dv37p5_vw550/scant_margin_dv37p5_vw550.lib build/lib/dv0_vw500/scant_margin_dv0_vw500.lib \
	  build/lib/dv50_vw700/scant_margin_dv50_vw700.lib \
	  liberty/samples/
