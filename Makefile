# Jersamp make targets

CONFIG := signoff/jersamp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3

.PHONY: all loop test unit signoff osc pfd divider spur budget noise fpath model logic reset \
        tb_sampler tb_pulser tb_sspump loop-whole presets crossings standin plots plot-runs clean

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
osc pfd divider spur budget noise model:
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

# whole-transistor loop closed at typical until a window has settled, outside CI (three hours or more on one core)
loop-whole:
	signoff sim benches/loop_calibrate.toml whole --corner tt --out build/loop_whole

# loop presets for one corner (rewrites that corner's entries in benches/presets.json)
presets:
	signoff sim benches/presets.toml presets --corner $(CORNER)

# shortest block benches at the crossings, outside CI; logs in build/crossings, results in doc/crossings.md
crossings:
	bash scripts/crossings.sh

# behavioural stand-in loop
standin:
	mkdir -p build/model && cp model/standin.sp build/model/ && cd build/model && ngspice -b standin.sp

# committed plots, each drawn from a named run folder and naming it
OSC_RUN ?= build/osc_tt
LOOP_RUN ?= build/loop_tt
NOISE_RUN ?= build/noise_tt
plots:
	$(PYTHON) scripts/plot_tuning.py $(OSC_RUN)/spec/osc/tt/osc_points.txt --output doc/plots/tuning_curves.png --title "Bands 0 to 15, osc bench, tt, schematic, run $(OSC_RUN)"
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN)/spec/loop/tt/settle doc/plots/lock_transient.png --title "Loop bench settling run (schematic, behavioural oscillator and dividers), tt, N = 27, run $(LOOP_RUN); dashed: the loop closes, green: first settled window"
	$(PYTHON) scripts/plot_noise.py $(NOISE_RUN)/spec/noise/tt doc/plots/phase_noise.png --title "Phase noise by source, noise bench (model on schematic noise, estimate), tt, run $(NOISE_RUN)"

# the runs the plots are drawn from
plot-runs:
	signoff sim $(CONFIG) osc --corner tt --out $(OSC_RUN)
	signoff sim $(CONFIG) loop --corner tt --out $(LOOP_RUN)
	signoff sim $(CONFIG) noise --corner tt --out $(NOISE_RUN)

clean:
	rm -rf build
