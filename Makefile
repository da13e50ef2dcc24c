# Jersamp make targets

CONFIG := signoff/jersamp.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all loop test unit signoff osc pfd divider spur fpath presets standin budget plots clean

all: loop

# closed loop on transistors at typical
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# unit tests, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff:
	signoff run $(CONFIG)

# block benches, one corner
osc pfd divider spur fpath:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# open-loop presets for the loop bench (rewrites benches/loop_presets.json)
presets:
	signoff sim benches/loop_calibrate.toml presets27 --corner $(CORNER)
	signoff sim benches/loop_calibrate.toml presets28 --corner $(CORNER)

# behavioural stand-in loop and loop budget
standin:
	mkdir -p build/model && cp model/standin.sp build/model/ && cd build/model && ngspice -b standin.sp

budget:
	$(PYTHON) model/loop_budget.py

plots:
	$(PYTHON) scripts/plot_lock.py build/signoff/jersamp.sim.loop/spec/loop/tt/closed.txt doc/plots/lock_transient.png

clean:
	rm -rf build
