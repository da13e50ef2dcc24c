# Behavioural loop model

The model is the closed loop in ngspice with the oscillator reduced to its
excess phase theta against f0 = N x 720 MHz. Its time step follows the divider's
edges, not the carrier, so a 400 us cold start with the controller's RTL in the
loop takes about two and a half minutes. Every gain, delay and drift in it comes
from block runs at the corner, which `model/blockfit.py` makes and fits for each
bench that uses the model: `scripts/budget_bench.py`, `scripts/noise_bench.py`,
`scripts/model_bench.py` and the loop bench.

| File | Contents |
|---|---|
| osc.va | excess-phase oscillator with carrier outputs (OpenVAF) |
| tuning.va | oscillator frequency from vctrl, band, amplitude code and temperature |
| divphase.va | feedback divider as a phase, with its slip in oscillator cycles |
| loop.sp | template of the closed loop |
| ctrl_cosim.sp | the controller's RTL in Icarus through d_cosim |
| loop_model.py | compiles the Verilog-A, fills the template, static controller levels |
| blockfit.py | block runs at the corner, their fit and the model's equations |
| fit.py | fits of the block measurements into model parameters |
| loop_budget.py | open-loop gain with sspump's response and delay, crossover and phase margin |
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
node `temp` in degrees C. The sampler gives -iclip tanh(Kss sin(theta)/iclip) on
average, gated in Tp-long pulses when the deck is rendered with `pulsed=True` and
steady otherwise. sspump's output follows that input as it does on transistors: a
share `pump_slow` through one pole of `pump_ratio` a reference cycle, the rest at
once, both after `pump_delay`. The delay is a first-order lag of the same time
constant, which has the same phase below a tenth of the reference and sets no time
step. Lock is at theta = 0, and `perr` carries the phase error in ps.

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
| preset0, preset1 | in | 01 mid-window (0.57 V), 10 mid - 0.15 V, 11 mid + 0.15 V |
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
| vmid, window_low, window_high, preset_step | 0.57, 0.25, 0.89, 0.15 | control window and the fpump presets |
| pump_slow, pump_ratio, pump_delay | 0, 0.5, 0 | sspump's step response: slow share, its ratio a cycle, delay after the sample |
| osc_stop | 1 (s) | time at which the oscillator stops |
| ss_fail | 1 (s) | time at which sspump stops giving current |
| lock_offset_ps | 0 | moves div_out against the sub-sampling lock point |
| restart_phase | 0.3 | fraction of an oscillator cycle from the released ref edge to the divider's first count |
| leak_na, leak_sign | 0, 1 | leakage out of vctrl at 125 C, doubling every 10 C; `render(leak_table=...)` puts a table against vctrl in its place |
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

`model/blockfit.py` runs the block decks on transistors through the corner's
header and netlist and fits them. Each bench asks only for the blocks it needs, by
name, and takes the bands, amplitude codes, trims and lock voltages from
`benches/presets.json` unless it asks for the search and the calibration itself.
The runs share `JERSAMP_LANES` lanes (2 by default), the runs on the way to the
first channel's figures first. No result is kept between benches.

| Block | Runs | Fitted |
|---|---|---|
| search | the controller's band search at mid-window and amplitude code 4: a binary search from code 8, then the result and its neighbours | channel_bands |
| calibration | amplitude code stepped up from 0 until amp_hi at mid-window (scripts/osc_cal.py) | amp_codes, calibration |
| window | each channel band at its code at 0.25, 0.42, 0.57, 0.72 and 0.89 V | tuning, amplitude |
| neighbours | the bands either side of each channel band at mid-window | c0 of those bands |
| drift | the channel bands at mid-window at the other ends of -40 to 125 C | d1, d2, amplitude drift |
| ends | each channel band at 0.25, 0.42, 0.72 and 0.89 V at -40 and 125 C | curves, points |
| chord | each channel band at 0.42 and 0.72 V at the corner's temperature | points |
| lock | each channel band 30 mV either side of its lock vctrl | points |
| subsampling | refbuf, pulser, sampler and sspump (live, at the preset trim) on a tank driven at the N = 27 band's amplitude through 150 ohm a side, at 27 x 720 MHz, three reference phases a third of a carrier period apart, read by scripts/spur.py over cycles 3 to 6 | kss at the tank's amplitude, iclip, tp_share |
| pump | the same chain on a square wave across the tank at the reference rate whose amplitude steps up in one run and down in the other | pump_gain, pump_slow, pump_ratio, pump_delay, pump_gate |
| trim | sspump's static gain at every trim code | trim_gains (against the preset trim) |
| pfd | PFD and fpump with div slipping 10 ps a cycle | iup, idn, dz_up, dz_dn, min_up, min_dn |
| leakage | the oscillator in standby (en low, codes kept) with both pumps held on vctrl at 125 C across the window | leak_table against vctrl, leak_na (worst point, signed), leak_pumps_na |
| pulser | refbuf and pulser at the corner's temperature, and with drift at -40 and 125 C as well | pulser_delay, pulser_tc |
| divider | divider on a driven tank, 14 ns at 4 ps, its edge extrapolated as it settles | div_delay, div_tc |
| filter | loop filter's admittance at 1 kHz and 100 MHz | r1, c1, c2 |
| vctrl_load | the osc bench's circuit at its operating point, AC on vctrl at 1 MHz, at each lock vctrl and, with ends, at both window ends at -40 and 125 C | vctrl_load, vctrl_loads |

Each oscillator point is a run of its own on the osc bench's circuit, which settles
for 0.3 ns after a 100 fC kick and times five cycles. Note that vctrl cannot be
stepped within a run, because the varactor gates follow a step through their bias
resistors for about 2 ns. The window, neighbours and drift points run at the loop's
2 ps step, so the model's tuning matches the transistor loop it is compared with
(2 ps lowers the oscillator by about 0.5 %). The search, calibration, chord, ends and
lock points run at 1 ps, as the controller's picks and the budget's gains need.
A bench that measures one band across the window gets its neighbours as well,
because the bank table needs two bands or more.

The swing read 0.3 to 0.67 ns after the kick is still falling from it: at typical
it reads 0.510 V where the calibration's settled read gives 0.489 V, and 0.422 V
against 0.392 V at the window bottom and -40 C. Each band's reads are therefore
scaled by the ratio of the presets' settled amplitude (the calibration at the
preset code, mid-window, the corner's temperature) to the short read there,
interpolated at mid-window. The raw read is kept as `amp_short`. The scaling
leaves up to about 3 % at the far corners of the window and temperature range,
because the kick's excess does not scale exactly with the swing.

The sub-sampling runs drive the tank rather than run the oscillator, which takes
a third of the time. They give the held sinusoid and the lock point, and Kss is
the slope of the held difference against phase at lock times the pump's settled
gain from the step runs. The step runs drive a square wave because the sampler's
inputs are AC coupled, so a DC step across the tank decays from the held sample
within a few cycles. The square wave's high half spans 0.55 to 1.05 of a cycle
after the reference rise, and the bench fails if a sampling edge falls outside it.
Their half-difference removes sspump's own settling from the operating point, and
the charge of each cycle after the step is fitted with the model's own response:
the detector current in the gate that follows each sample (pulse's measured width,
`pump_gate`), a first-order lag (`pump_delay`), and a share `pump_slow` through
one pole of `pump_ratio` a cycle. The model then gives the transistors' charge in
every cycle after a step. The budget's delay is the lag plus half the gate, the
time from the sample to the middle of the charge. Eight cycles after the step
are run, which the folded pump settles in three.

The bias cell's operating point needs the osc bench's guess (`.nodeset`) in some
decks and fails with it in others. A deck whose operating point fails is run once
more with the guess taken out, or put in where it had none.

The API that other benches use:

```python
from model import blockfit
corner = blockfit.Corner(os.environ)
presets = blockfit.read_presets(blockfit.PRESETS)
entry = {27: blockfit.preset_for(presets, corner.name, 27)}
lanes = blockfit.Lanes(blockfit.lane_count())
fitted = blockfit.measure(corner, folder, lanes, ("window", "neighbours", "subsampling", "pump", "trim",
                                                  "pulser", "filter", "vctrl_load"), entry, (27,))
params = blockfit.model_params(fitted, corner, 27, amplitude=0.447)
time, phase_error_ps = blockfit.phase_step_response(fitted, corner, folder, nratio=27, error_ps=5.0,
                                                    stop=12 / 720e6, step=2e-12, amplitude=0.447)
lanes.close()
```

`model_params` gives the parameters of `loop.sp` for one channel, with C2 taken as
the filter's C2 plus the load on vctrl and Kss scaled to `amplitude` when it is
given, so a bench can set the model to the amplitude its own deck shows. The
frequency path, the divider and the leakage keep the template's values where the
bench did not ask for pfd, divider or leakage. A bench that fits one channel asks
for neighbours as well, because the bank table needs two bands or more.
`phase_step_response` starts the model in Locked with fpump held, at the channel's
lock vctrl (or `vctrl`), the calibrated amplitude code and the trim that the
controller sets at the corner's temperature, with sspump pulsed, error_ps off its
lock point (a positive error is a leading oscillator). It returns the phase error
in ps at every time point, with the largest step given. `controller_trim(kvco,
vctrl, nratio)` gives the trim that the controller sets for an oscillator on the
channel at vctrl, and `kss_at`, `c2_effective` and `pump_terms` give the budget's
gains. `save_fit` and `load_fit` keep a fit as JSON.

## Presets

`scripts/presets.py` (`make presets CORNER=...`) finds at one corner what the
controller picks and each channel's lock vctrl, and merges the corner's entries
into `benches/presets.json`, keeping the other corners. The band comes from the
search, the amplitude code from the step up until amp_hi, and the trim from the
two chord counts at 0.42 and 0.72 V over 4 W, as rtl/jersamp_ctrl.sv does. These
use a 1 ps step. The lock vctrl is found at the loop's 2 ps step, which moves the
oscillator by about 0.5 %, from two runs 30 mV either side of the 1 ps estimate.

| Field | Meaning |
|---|---|
| band, amp, trim | the controller's codes |
| vctrl | lock vctrl at a 2 ps step (`vctrl_step_ps`) |
| amplitude | tank amplitude (differential peak) at the code, mid-window, 1 ps |
| kvco_ghz_v, chord_counts | the chord's slope and its two counts |
| temp | the corner's temperature |

Rerun the generator at a corner when a block changes. The budget bench tells you
when a preset no longer holds.

## Budget

`scripts/budget_bench.py` (the `budget` bench) checks each preset with one run
and measures the gains it needs at the corner: ends, chord, subsampling, pump,
trim, filter and vctrl_load. The checks are these:

| Preset | Check |
|---|---|
| band | the band at mid-window and code 4, and its neighbours when it lies more than 60 MHz off the channel: the nearest to the channel must be the preset band |
| amp | the preset code and the one below at mid-window: amp_hi high at the code and low below it |
| trim | the chord counts at the corner's temperature give the preset trim by the controller's rule |

No band step is under 150 MHz at any corner, so a band within 60 MHz of the
channel is the nearest whatever its neighbours read.

It then prints `bandwidth_mhz` and `phase_margin_deg` of G(s) = Kss H(s)
exp(-s delay) Z(s) 2 pi Kvco / s for every case: each channel, trim as the
controller sets it at the corner's temperature, at -40 C and at 125 C, each end
of the temperature range, and each window end. H(s) is sspump's measured
response, Z(s) uses C2 plus the load on vctrl at that point, Kss is scaled to the
tank's amplitude there, and Kvco is the slope of a cubic through the four points
at that temperature. A comment line names the lowest and highest loop gains, the
two ends of the gain spread. Each figure is from the model: the linear loop on
gains measured on the schematic.

## Noise

`scripts/noise_bench.py` (the `noise` bench) measures lock, subsampling, pump,
filter and vctrl_load for N = 27 and runs the jitter estimate of `jitter.py` at the
preset codes and lock vctrl: `.noise` at the cycle's bias points and 20 charge
kicks for the oscillator's impulse sensitivity. The spectra are shaped by the
budget's loop, and the pumps' own noise is referred through sspump's response. It
prints `jitter_ps`, each source's share and the oscillator's phase noise, all
estimates, and leaves the spectra in `noise_runs/spectra.json`, from which
`scripts/plot_noise.py` draws the phase noise by source.

## Ramps and relock

`scripts/model_bench.py` (the `model` bench) takes the codes from the presets,
measures window, drift, subsampling, pump, trim, pfd, leakage, pulser, divider,
filter and vctrl_load, and runs the four 200 us ramps with the controller's RTL in
the loop: both channels, both directions, each shifted so that the channel sits at
the band search's worst residual. Each writes the codes and resumes, and the ramp
starts 26 us later, 3 us after the RTL has locked at the end of its first count
window. It
prints `ramp_band_switches` and `ramp_phase_error_ps`.

The `relock_us` rows ask for a second run of the bench at 125 C at each corner.
That run measures the blocks at 125 C for channel 27 and the bands either side of
its band, with the corner's presets as the held codes. It then runs the model with the RTL: written codes and resume,
standby at 36 us, wake 100 us later with the codes and vctrl held (vctrl droops by
the leakage of everything on vctrl, measured across the window and taken at the
voltage vctrl is held at), and prints `relock_us`, the time from
the clk90 edge that takes the wake to locked. The run ends 3 us after the wake, and
a loop that has not locked by then prints 3 and fails. At the slow corner, whose
own temperature is 125 C, signoff still runs the 125 C condition apart, in a folder
whose name ends in `_temp_125`. The bench takes that folder name to mean the relock
run, so the corner's own run does not repeat.

## Run time

In Locked and in Search the model takes about two time points a reference
cycle, one just past each div_out edge. Digital events that feed no analog node
cost no time point. Each pump pulse while fpump is live adds a few. With the RTL
in the loop a 400 us cold start takes 140 to 160 s on one core.

Keep the largest step at 1 ns. Shorter steps only add time points, and longer
ones must stay below the RTL's output delay.

Each bench prints `cpu_min`, the CPU minutes of its ngspice runs, and
`runtime_min`.
