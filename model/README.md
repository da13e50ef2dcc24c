# Behavioural loop model

The model is the closed loop in ngspice with the oscillator reduced to its
excess phase theta against f0 = N x 720 MHz. Its time step follows the divider's
edges, not the carrier, so a 400 us cold start with the controller's RTL in the
loop takes about two and a half minutes. Every gain, delay and drift in it comes
from the block benches at the corner, which `scripts/model_bench.py` runs and
fits before it uses the model.

| File | Contents |
|---|---|
| osc.va | excess-phase oscillator with carrier outputs (OpenVAF) |
| tuning.va | oscillator frequency from vctrl, band, amplitude code and temperature |
| divphase.va | feedback divider as a phase, with its slip in oscillator cycles |
| loop.sp | template of the closed loop |
| ctrl_cosim.sp | the controller's RTL in Icarus through d_cosim |
| loop_model.py | compiles the Verilog-A, fills the template, static controller levels |
| fit.py | fits of the block measurements into model parameters |
| loop_budget.py | open-loop gain, crossover and phase margin |
| jitter.py, noise/ | jitter estimate from .noise and the oscillator's impulse sensitivity |
| standin.sp | the early stand-in loop used to size the filter (`make standin`) |

## Oscillator

`osc.va` integrates d(theta)/dt = 2 pi (f - f0), with f read from its `freq`
node in GHz. The deck computes f, so any table or drift can drive it. The
carrier outputs are tank_p and tank_n = vcc +- (A/2) sin(2 pi f0 t + theta),
each through `rs` (150 ohm, about half the tank's parallel resistance), where A
is the differential peak on the `ampl` node in volts. A current into `theta`
adds current/`scale` rad/s, which is how a phase step is injected.

| Port | Direction | Meaning |
|---|---|---|
| tank_p, tank_n | out | carrier about vcc |
| vcc | in | tank's DC level |
| freq | in | oscillator frequency, 1 V = 1 GHz |
| ampl | in | differential peak amplitude, V |
| theta | inout | excess phase, rad (set its start with `.ic`) |

| Parameter | Default | Meaning |
|---|---|---|
| f0 | 19.44e9 | N x 720 MHz |
| rs | 150 | source resistance a side, ohm |
| scale | 1e-12 | A of theta current per rad/s |

Compile it with `openvaf model/osc.va -o RUN/osc.osdi` and load it with
`pre_osdi RUN/osc.osdi` in the deck's `.control` block. Use only continuous-time
constructs in these files, because OpenVAF compiles cross, timer, transition,
idtmod and absdelay but gives wrong results with them.

## The loop deck

`loop.sp` holds the reference (digital, rising at tref0 + k tref), the
oscillator, the sampler and sspump, the PFD with its dead zone and reset delay,
fpump with hold and presets, the divider with restart and steps, clk90, the
amplitude detector, the filter with its leakage, and the temperature as the
node `temp` in degrees C. The sampler and sspump give
-iclip tanh(Kss sin(theta)/iclip) on average, as Tp-long pulses when the deck is
rendered with `pulsed=True` and as a steady current otherwise. Lock is at
theta = 0, and `perr` carries the phase error in ps.

The divider divides by 16 + p, with p read from the controller's code, and
follows theta through its slip. While the divider is held in restart the slip
integrates the same frequency as theta, so the divider starts from the reference
edge that releases it whatever the time step. Its output gate opens three
quarters of a reference cycle after that edge, so the first div_out rise is a
whole one. If the controller selects a ratio other than `nratio`, div_out runs
at the right frequency, but theta then grows by 2 pi x 720 MHz a second and
loses precision in long runs, so set `nratio` to the channel.

The PFD runs whenever div_en is high, as on chip. Its up and dn pulses set act
once they pass the dead zone, whether fpump is held or not, and act_clr wins
while both are high. early is a flip-flop that samples div_out at the reference
rise. fpump only passes the pulses while ff_hold is low. Each pump pulse reaches
vctrl with 1 ps edges, because a pulse shorter than a slower edge loses part of
its charge at a long time step.

Render a deck from Python:

```python
from model import loop_model
osdi = loop_model.compile_models(run_folder)
controller = loop_model.static_controller(loop_model.locked_levels(band, amp, trim, 27))
text = loop_model.render(params, tuning, controller, "tran 100p 200u 0 1n uic", osdi)
```

`params` sets any `.param` of the template by name, and `tuning` is the table
of 16 bands that `model/fit.py` makes (`loop_model.default_tuning()` holds the
plan's values). The marked line `* @CONTROLLER@` is replaced by the controller
text: static sources from `static_controller()`, or
`.include "model/ctrl_cosim.sp"` for the RTL. `python3 model/loop_model.py
--out build/model/try` writes a runnable deck in Locked at typical.

The controller-facing nodes are XSPICE digital nodes, so the RTL meets them
directly and a static controller drives them through an adc_bridge. The model
converts only the codes, osc_en, ss_hold and the presets into analog levels.

| Node | Direction (from the model) | Meaning |
|---|---|---|
| band0..band3, amp0..amp2, trim0..trim3, p0..p3 | in | codes |
| step, step_dir | in | a rise of step slips the divider one oscillator cycle (N + 1 when step_dir is high) at the next ref fall |
| osc_en, div_en, div_rst | in | oscillator on; divider released on the first ref rise with div_en high and div_rst low; div_en also enables the PFD |
| ss_hold, ff_hold | in | pumps held |
| preset0, preset1 | in | 01 mid-window, 10 mid - vdd/8, 11 mid + vdd/8 |
| act_clr | in | clears act |
| clk90 | out | reference / 8 |
| act | out | sticky flag of any up or dn pulse beyond the dead zone |
| early | out | div_out sampled at the ref rise |
| div_out | out | divided oscillator |
| amp_hi | out | amplitude above the detector's level |

The analog div_out waveform is the node `div_wave`.

## Knobs

| Parameter | Default | Effect |
|---|---|---|
| nratio | 27 | channel (f0 = nratio x 720 MHz) |
| fshift_mhz | 0 | shifts every band, for a channel beyond every band or a band edge case |
| amp_scale | 1 | scales the amplitude, for a case where no code reaches amp_hi |
| amp_cal, amp_code_cal | 0.5, 4 | amplitude at the calibrated code, and that code |
| osc_stop | 1 (s) | time at which the oscillator stops |
| ss_fail | 1 (s) | time at which sspump stops giving current |
| lock_offset_ps | 0 | moves div_out against the sub-sampling lock point |
| restart_phase | 0.3 | fraction of an oscillator cycle from the released ref edge to the divider's first count |
| leak_na, leak_sign | 0, 1 | leakage out of vctrl at 125 C, doubling every 10 C |
| temp_start, temp_end, ramp_start, ramp_time | 27, 27, 1 s, 200 us | temperature ramp |
| vctrl_start, theta_start | 0.6, 0 | initial filter voltage and phase |
| phase_step_ps, phase_step_time | 0, 1 s | phase step injected into theta |

Run a deck that sets theta_start without `uic`, so that ngspice starts from an
operating point under the `.ic` lines. With `uic` the oscillator model leaves its
`.ic` and starts theta near -0.12 rad whatever theta_start is.

A stopped oscillator holds its frequency at f0, gives no amplitude and no
div_out edges. A `fshift_mhz` of 0.45 of a band step (about 90 MHz) puts the
oscillator that far from a band edge.

## Controller in the loop

`ctrl_cosim.sp` runs the module `jersamp_cosim` (the controller and a register
program, which `scripts/logic_bench.py` writes and builds) in Icarus. Its outputs
reach the model 1.1 ns after the clk90 edge that sets them. Keep the largest time
step below that delay. d_cosim then places every output without cutting back a
time step that Icarus has already run through. When ngspice does drop such a
step, the shim prints `Error: time reversal` and holds Icarus until ngspice
catches up, so an input in the dropped interval reaches the RTL late by less than
the step. The logic bench counts these messages (`reversals`) and fails on any
other error.

## Fitting at a corner

`scripts/model_bench.py` (the `model` bench) measures every block on
transistors through the corner's header and netlist, four ngspice runs at a time
by default (`MODEL_BENCH_LANES`) with the runs on the way to the loop first, and
fits the model from them. No result is kept between runs.

| Measurement | Deck | Model parameters |
|---|---|---|
| the controller's band search at mid-window and amplitude code 4: a binary search from code 8, then the result and its neighbours | osc_bandN_search | the channel bands as the search picks them, the bank |
| amplitude code stepped up from 0 until amp_hi, at mid-window (scripts/osc_cal.py) | cal_bN | amplitude code and amplitude |
| each channel band at its calibrated code at the window ends, mid and mid +- vdd/8 | osc_bandN | c0 to c3, amplitude |
| the channel bands at mid-window at the other ends of -40 to 125 C | osc_-40C, osc_125C | d1, d2, amplitude drift |
| refbuf, pulser, sampler and sspump (live, trim 8) on a tank driven at the N = 27 band's amplitude through 150 ohm a side, at 27 x 720 MHz, three reference phases a third of a carrier period apart, read by scripts/spur.py over cycles 3 to 6 | ss_* | kss at the tank's amplitude, iclip, tp_share |
| sspump's static gain at every trim code | gm | trim gains, the settled gain of kss |
| PFD and fpump with div slipping 10 ps a cycle | pfd | iup, idn, dz_up, dz_dn, min_up, min_dn |
| both pumps held at 125 C across the window | leak | leak_na (worst point, signed) |
| refbuf and pulser at -40 C, the corner's temperature and 125 C | pulser | pulser_delay, pulser_tc |
| divider on a driven tank at -40 and 125 C, 14 ns at 4 ps, its edge extrapolated as it settles | divider_* | div_delay, div_tc |
| loop filter's admittance at 1 kHz and 100 MHz | filter | r1, c1, c2 |

The band search applies the controller's test for a channel beyond the bank (the
winner further from the channel than the larger step to its neighbours) and fails
the run when it holds, because the controller would then set cal_fail. The ramps
shift every band so that the channel lies at the worst search residual, so they
alone would not show it.

Each oscillator point is a run of its own on the osc bench's circuit, timed over
8 cycles after 0.8 ns. Note that vctrl cannot be stepped within a run, because the
varactor gates follow a step through their bias resistors for about 2 ns and
the frequency shows too little tuning until then.

The sub-sampling runs drive the tank rather than run the oscillator, which
takes a third of the time. The held difference settles within three reference
cycles, but sspump's output takes tens of cycles to reach its static gain (Kss
read over cycles 3 to 6 at typical is 0.44 uA/rad, over 6 to 8 it is 0.56 and
still rising). The bench therefore reads the held sinusoid and the lock point
from the runs and replaces the slope of the pump current against the held
difference by the gm deck's static gain times Tp/Tref. Over every window from
cycles 3 to 5 to cycles 6 to 8 this gives 0.62 uA/rad within 1.5 %.

The sub-sampling runs use a 2 ps step and the divider runs a 4 ps step. Against
1 ps and 2 ps runs at typical these gave the same Kss, tank amplitude and lock
point within 0.2 % and the same divider edge within 0.1 ps, in half and a third
of the time.

The bias cell's operating point needs the osc bench's guess (`.nodeset`) in some
decks and fails with it in others, which has changed with the cell. A deck whose
operating point fails is run once more with the guess taken out, or put in where
it had none. The divider deck starts without it, because with the cell as it
stands the guess fails there and the failed try costs half a minute. The fitted parameters are written to
`model_runs/fitted.json`, and `load_fit()` reads them back. Kss scales with the
amplitude in the model, so the amplitude at each temperature sets the gain
there. The amplitude code is calibrated once, at the corner's temperature, and
held through the ramps.

The bench then prints, from the model's own equations, the crossover and phase
margin of G(s) = Kss Z(s) 2 pi Kvco / s with the delay from the sampling edge to
the centre of the pump pulse, for each channel, each ramp start (trim set by the
controller's rule from the chord counts at that temperature), each ramp end and
each window end. It runs the jitter estimate of `model/jitter.py` at the lock
codes of channel 27 and prints its report lines, runs the four 200 us ramps with
the controller's RTL in the loop (written codes and resume, then 50 us in lock
before the ramp), and prints `runtime_min`. A failed run is listed on stderr and
the bench exits with 1, after printing every figure it has.

## Relock

The `relock_us` rows ask for a second run of the bench at 125 C at each corner.
That run measures only what the relock needs, at 125 C and for channel 27: the
band search, the calibration, the band across the window, the sub-sampling gain,
the pumps, the leakage, the filter and the delays. It then runs the model with
the RTL: written codes and resume, standby at 60 us, wake 100 us later with the
codes and vctrl held (vctrl droops by the measured leakage), and prints
`relock_us`, the time from the clk90 edge that takes the wake to locked. The run
ends 3 us after the wake, and a loop that has not locked by then prints 3 and
fails.

At the slow corner, whose own temperature is 125 C, signoff still runs the 125 C
condition apart, in a folder whose name ends in `_temp_125`. The bench takes that
folder name to mean the relock run, so the corner's own run does not repeat.

## Loop gain alone

With `MODEL_BENCH_MODE=loop_gain` (or `--mode loop_gain`) the bench measures only
the open loop of channel 27 at the corner's temperature: the band search, that
band across the window at the search's amplitude code 4, the sub-sampling gain,
sspump's trim law and the filter. It prints `bandwidth_mhz` and
`phase_margin_deg` at both window ends and exits with 1, saying `outside its
rows`, when either lies outside the bandwidth and phase_margin rows of the
specification's limits file. It takes about four CPU minutes at typical, so it
is a quick check of the loop gain while you work:

    MODEL_BENCH_MODE=loop_gain make model

Note that signoff then reports the ramp, jitter and relock rows as not measured.

The bench stops with an error when the band search finds a channel beyond the
bank (the controller would set cal_fail there), because there is then no lock to
model.

Other benches call the same functions:

```python
from scripts import model_bench
corner = model_bench.Corner(os.environ)
lanes = model_bench.Lanes(3)
fitted = model_bench.measure(corner, run_folder, lanes)
time, phase_error_ps = model_bench.phase_step_response(fitted, corner, run_folder, nratio=27,
                                                       error_ps=5.0, stop=20 / 720e6, step=2e-12)
lanes.close()
```

`phase_step_response` starts the model in Locked at the channel's lock vctrl,
with the calibrated amplitude code, the trim that the controller sets at the
corner's temperature and sspump pulsed, error_ps off its lock point (theta =
2 pi f0 x error_ps, so a positive error is a leading oscillator). It returns the
phase error in ps at every time point, with the largest step given.

## Run time

In Locked and in Search the model takes about two time points a reference
cycle, one just past each div_out edge. Digital events that feed no analog node
cost no time point. Each pump pulse while fpump is live adds a few. With the RTL
in the loop a 400 us cold start takes 140 to 160 s on one core, and the 14 cases
of the logic bench take under 7 minutes on three.

Keep the largest step at 1 ns. Shorter steps only add time points, and longer
ones must stay below the RTL's output delay.

The model bench spends most of its time on transistors and in the ramps. At
typical on two lanes a main run took 22.5 CPU minutes and 12.4 minutes of wall
time: the block measurements about 11.5 CPU minutes, the jitter estimate 4.6
(its reference noise alone 1.7) and the four ramps 1.6 to 1.9 minutes each. The
largest block items are the nine search points (12 s each), the window runs of
the two channel bands (about 55 s each), the two divider runs (60 to 90 s), the
PFD run (70 s), the three sub-sampling runs (about 70 s together) and the
amplitude calibrations (35 to 50 s a band). The ramps keep their 50 us before the
ramp although the RTL locked 23 us after resume in every run, because a second
count window would take it to 45.5 us, and the ramp itself lasts 200 us at about
two time points a reference cycle. On one lane of a fully loaded machine the slow and
fast runs took 20 to 22 CPU minutes before their last ramps, and each ramp took 3
to 4.3 CPU minutes there. The relock run at 125 C took 7.4 minutes on one lane at
typical, of which the relock itself took 66 s and the divider 102 s.
