SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= typ
CONFIG := signoff/mahiq.toml
BENCHES := vco qdiv cp cp_offset pfd bias lpf lpf_power vpre vmon tspc comp div4 obuf iqdet obuf_load

.PHONY: deps lock model iq logic synth test benches signoff cpu plots clean

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# MAIN JOB
lock: deps
	signoff sim $(CONFIG) loop --corner $(CORNER)

model: deps
	signoff sim $(CONFIG) model --corner $(CORNER)

iq: deps
	signoff sim $(CONFIG) iq --corner $(CORNER) --samples 0

# TESTS
test: deps
	$(PYTHON) -m pytest -q tests

# BLOCK BENCHES AT ONE CORNER
benches:
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER)

# LOGIC
logic: deps
	$(PYTHON) tests/logic/run.py

synth:
	$(PYTHON) tests/logic/synth.py

signoff: deps
	signoff run $(CONFIG)

# CPU OF THE LAST SIGNOFF RUN
cpu:
	$(PYTHON) benches/cpu.py --sum build/signoff/mahiq

# PLOTS FROM THE LAST MODEL AND LOOP RUNS
# Drawn from the signoff sim folders, or from a whole signoff run with RUNS=build/signoff/mahiq.
plots: deps
	$(PYTHON) doc/plots.py $(if $(RUNS),--model-runs $(RUNS)/spec/model --loop-runs $(RUNS)/spec/loop)

clean:
	rm -rf build
