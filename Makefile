SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= typ
CONFIG := signoff/mahiq.toml
BENCHES := vco qdiv div4 tspc pfd cp lpf obuf iqdet comp vmon bias

.PHONY: deps lock model iq test benches signoff cpu plots clean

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

# BLOCK BENCHES AT TYPICAL, BY HAND
benches:
	mkdir -p build/benches
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/benches/
	set -o pipefail; for bench in $(BENCHES); do \
	  echo "== $$bench"; \
	  (cd build/benches && PDK=ihp-sg13g2 ngspice -b ../../benches/$$bench.sp > $$bench.log 2>&1) || exit 1; \
	  grep -E '^[a-z_0-9]+ *= ' build/benches/$$bench.log || true; \
	done

signoff: deps
	signoff run $(CONFIG)

# CPU OF THE LAST SIGNOFF RUN
cpu:
	$(PYTHON) benches/cpu.py --sum build/signoff/mahiq

plots: deps
	$(PYTHON) doc/plots.py --tuning typ --lock build/signoff/mahiq.sim.loop/spec/loop/typ --run "signoff sim loop"

clean:
	rm -rf build
