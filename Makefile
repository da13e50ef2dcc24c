# Jersamp make targets

CONFIG := signoff/jersamp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3

.PHONY: all loop test unit signoff osc pfd divider spur fpath model logic reset \
        tb_sampler tb_pulser tb_sspump loop-whole presets crossings standin budget plots clean

all: loop

# closed loop at typical
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# unit tests, then the whole sign-off of every configuration
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

# Every configuration at once, each into its own log, printed in turn: the block
# configurations' benches run one after another and would leave the cores idle.
signoff:
	@mkdir -p build; pids=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; set -- $$pids; for config in $(CONFIGS); do \
		wait $$1 || status=1; shift; \
		echo "== signoff run $$config"; cat build/signoff-$$(basename $$config .toml).log; \
	done; exit $$status

# benches, one corner
osc pfd divider spur model:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# whole-top frequency path, outside CI (17 to 21 CPU minutes a corner)
fpath:
	signoff sim benches/fpath_top.toml fpath --corner $(CORNER)

logic reset:
	signoff sim $(CONFIG) $@

tb_sampler:
	signoff sim signoff/sampler.toml $@ --corner $(CORNER)
tb_pulser:
	signoff sim signoff/pulser.toml $@ --corner $(CORNER)
tb_sspump:
	signoff sim signoff/sspump.toml $@ --corner $(CORNER)

# whole-transistor loop closed for 250 ns at typical, outside CI (about an hour on one core)
loop-whole:
	signoff sim benches/loop_calibrate.toml whole --corner tt --out build/loop_whole

# loop presets for one corner (rewrites benches/loop_presets.json)
presets:
	signoff sim benches/loop_calibrate.toml presets --corner $(CORNER)

# shortest block benches at the crossings, outside CI; logs in build/crossings, results in doc/crossings.md
crossings:
	bash scripts/crossings.sh

# behavioural stand-in loop and loop budget
standin:
	mkdir -p build/model && cp model/standin.sp build/model/ && cd build/model && ngspice -b standin.sp

budget:
	$(PYTHON) model/loop_budget.py

plots:
	$(PYTHON) scripts/plot_lock.py build/signoff/jersamp.sim.loop/spec/loop/tt/settle doc/plots/lock_transient.png

clean:
	rm -rf build
