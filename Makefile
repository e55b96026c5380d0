# scant-margin: the README's two commands are 'make' (the main job) and 'make test' (the tests).
# Each sets up what it needs (build/venv) on a fresh machine. Job control stays this thin.
SHELL := /bin/bash
PYTHON3 ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SM := $(PY) -m scant_margin

# The CI sample built so far (issues 'The method on its first cells' and 'DFFHQNx1').
CELLS := INVx1_ASAP7_75t_R,NAND2xp5_ASAP7_75t_R,DFFHQNx1_ASAP7_75t_R
CORNERS := dv0_vw700,dv50_vw500

.PHONY: all venv libs test signoff device-test clean samples

all: libs

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

libs: venv
	$(SM) build --cells $(CELLS) --corners $(CORNERS)

test: venv
	$(PY) -m pytest -q

device-test: venv
	$(SM) device-test

signoff: libs
	signoff run signoff/ci.toml

clean:
	rm -rf build/netlists build/cells build/lib build/index build/runs

# Renew the committed Liberty samples from a build (signoff's [[rebuilt]] compares them).
samples: libs
	cp build/lib/dv0_vw700/scant_margin_dv0_vw700.lib build/lib/dv50_vw500/scant_margin_dv50_vw500.lib liberty/samples/
