# Controller

The controller (`jersamp_ctrl`, rtl/) starts the loop, finds the oscillator's
band, amplitude and loop-gain trim, watches lock and keeps the codes through
standby. It runs on clk90, the 720 MHz reference divided by 8, with an
active-low asynchronous reset that is released on clk90. A second clock domain
counts div_out during frequency trials.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| clk90, rst_n | in | clock, reset (asserted asynchronously, released on clk90) |
| act, early | in | PFD's sticky activity flag, and div_out sampled at the reference edge |
| div_clk | in | div_out of the divider |
| amp_hi | in | amplitude detector, high above the target amplitude |
| act_clr | out | clears act (pulse), held high in Standby |
| band[3:0], amp[2:0], trim[3:0] | out | bank code, amplitude code, sspump gain trim |
| p[3:0] | out | ratio code, N = 16 + p |
| step, step_dir | out | a pulse on step gives one divider cycle of N + 1 (step_dir high) or N − 1 |
| osc_en, div_en, div_rst | out | oscillator enable, divider enable, divider restart |
| ss_hold, ff_hold | out | sspump and fpump held |
| preset[1:0] | out | fpump preset of vctrl: 00 none, 01 mid-window, 10 mid − 0.15 V, 11 mid + 0.15 V |
| locked, cal_fail | out | status |
| addr[2:0], wdata[7:0], we, rdata[7:0] | in, out | register port on clk90 |

act, early and amp_hi pass through two-flop synchronisers. step_dir follows
early and is held while step is high, so it is stable at the rising edge of
step.

## Modes

| Mode | Oscillator, divider | sspump | fpump | Codes |
|---|---|---|---|---|
| Standby | off | held | held | band, amplitude, trim and alignment kept |
| Search | on | held | held, vctrl preset | band, then amplitude, then trim set |
| Acquire | on | live | live | fixed |
| Locked | on | live | held | fixed, divider realigned by steps |
| Wake | on | live after 30 ns | held | kept codes, divider realigned by steps |
| Fail | on | held | held, vctrl at mid-window | last codes, cal_fail set |

After reset the controller sits in Standby with no codes. Writing start begins
a cold start. The oscillator and divider are enabled with the divider held in
restart, band 8, amplitude code 4 and vctrl preset to mid-window. Five clk90
cycles (56 ns) later the divider is released, and it starts on a reference edge.
The tank swings about 22 ns after osc_en at slow and -40 C, and the divider's
coupled clocks need about 20 ns after that to settle (fpath bench).

## Frequency trials

A trial opens a gate for W = 2048 clk90 cycles. The gate is synchronised into the
div_clk domain, where a prescaler counts div_clk / 8 and a 16-bit counter counts
the prescaler's carries. On frequency the count is W whatever N is, and one count
is 9.5 MHz of oscillator frequency at N = 27. The result is read once the
div_clk domain has dropped the gate and handed the fact back through a
synchroniser.

Before every trial the whole div_clk domain is cleared asynchronously from
clk90, so a stopped oscillator or divider reads zero and never leaves an old
result in place. A trial of length T that has not finished 2 T + 64 clk90
cycles after its start ends as a time-out, which counts as a wrong count (T is W,
or 4 W for the Kvco trials). A time-out in Search sets cal_fail.

Each trial in Search follows a settling time of 128 clk90 cycles (1.4 µs) after
the code or preset has changed.

## Search

The band is found by a binary search from code 8. A trial that counts more than
W clears the bit under test. The final code and its two neighbours (clamped at
codes 0 and 15) are then compared, reusing the last trial of the search, and the
count nearest W wins. The band step is taken as the larger count difference
between the chosen code and its measured neighbours. If the winner is further
from W than that step, the channel lies beyond the bank and cal_fail is set.

The amplitude code is then stepped up from 0, 64 clk90 cycles apart, until amp_hi
is set. If code 7 does not set it, cal_fail is set.

Kvco is measured from two trials of 4 W at the presets mid − 0.15 V and
mid + 0.15 V. Their difference D gives x = D · N, which is 5120 at the nominal
1.5 GHz/V on either channel. Trim code c scales the sspump gain by
1 + 0.04 (c − 8), and the controller picks the code that brings Kvco times that
gain nearest nominal: c is the number of thresholds 5 120 000 / (700 + 40 j),
j = 0 to 14, that lie above x. A chord that is zero or negative (no tuning, or
a reversed frequency path) sets cal_fail.

## Acquire and lock

Acquire releases both pumps and runs count windows back to back. When the last
window counted within one of W and act has been quiet for 16 clk90 cycles, fpump
is held and locked is asserted. Acquire fails after eight windows without lock,
or on a time-out, and the controller searches again from a cold start.

act is sampled after its synchroniser. When it is set, the controller pulses
act_clr and ignores act for the next two cycles, so the next sample shows only
events after the clear.

## Divider alignment

In Locked, act with a right count means that the divider edge has drifted out of
the dead zone. The controller then gives one step toward early (N + 1 when
div_out leads the reference, so early is high), together with an act_clr pulse,
and looks again three cycles later. It steps at most once every three clk90
cycles, and it stops when act is quiet. step_dir is registered from early a
cycle before the step, and a step waits until early has held for two samples,
because act and early can change together and the older early would step the
wrong way. The same stepping runs in Acquire once a window has counted right, so
pumps balanced outside the dead zone cannot keep act alive.

The controller keeps the net number of steps since the divider's last restart,
modulo N. This is the alignment that Standby keeps.

## Loss of lock

In Locked, a count window that differs from W by two or more, or times out,
clears locked and re-enters Acquire with fpump live.

A step moves div_out by a whole oscillator cycle, so steps can hide a frequency
error. An oscillator 20 MHz off slips a cycle every 50 ns, and a step for each
slip keeps the count at W. The net steps are therefore counted in every count
window in Locked, and more than two is a loss of lock that re-enters Acquire with
fpump live.

## Standby and wake

Writing the standby bit turns the oscillator and divider off, holds both pumps,
clears locked and keeps band, amplitude, trim and alignment. Clearing it wakes
the loop if the codes are valid. The oscillator starts with both pumps held. 56 ns
later the divider restarts on a reference edge and sspump goes live. The
controller first replays the kept alignment, one step every two clk90 cycles the
shorter way round modulo N, because the restart on a reference edge puts the
divider back where it was. Each replay step clears act, and the last one waits
for a fresh act sample. The controller then steps toward early until act is
quiet, and asserts locked after 16 quiet cycles. fpump stays held.

A count window runs from the release. If it counts wrong, or if the stepping
after the replay exceeds 32 steps, the controller enters Acquire with fpump live.

## Resume from codes

Codes can be written (registers 3 and 4) and resume started. Resume powers the
oscillator and divider as a cold start does, keeps the written codes, marks them
valid and goes straight to Acquire. This restores stored codes without a search;
the logic bench also uses it to reach Locked quickly.

## Registers

| Addr | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | CONTROL | 0 start | W, reads 0 | 0 | cold start: search, trim, Acquire |
| 0 | CONTROL | 1 standby | RW | 0 | 1 enters Standby, 0 wakes with the kept codes |
| 0 | CONTROL | 2 resume | W, reads 0 | 0 | Acquire from the written codes |
| 1 | CHANNEL | 3:0 p | RW | 11 | ratio code, N = 16 + p (11 is 19.44 GHz, 12 is 20.16 GHz) |
| 2 | STATUS | 2:0 mode | R | 0 | 0 Standby, 1 Search, 2 Acquire, 3 Locked, 4 Wake, 5 Fail |
| 2 | STATUS | 3 locked, 4 cal_fail, 5 codes valid | R | 0 | |
| 3 | BAND_AMP | 3:0 band, 6:4 amp | RW | 8, 4 | codes; a write takes effect at once |
| 4 | TRIM | 3:0 trim | RW | 8 | sspump trim |
| 5 | COUNT_LOW | 7:0 | R | 0 | last count result |
| 6 | COUNT_HIGH | 7:0 | R | 0 | |
| 7 | CHORD | 7:0 | R | 0 | Kvco chord D, 255 when larger |

Writes take effect on the clk90 edge where we is high. rdata shows the register
at addr one cycle later. Change the channel before you write start; p drives the
divider directly.

## Constants

| Parameter | Value | Meaning |
|---|---|---|
| W | 2048 | trial length in clk90 cycles |
| SETTLE | 128 | cycles before a trial in Search |
| AMP_SETTLE | 64 | cycles per amplitude code |
| QUIET | 16 | quiet cycles for lock |
| WAKE_DELAY | 5 | cycles from oscillator on to divider release |
| ACQUIRE_WINDOWS | 8 | count windows before Acquire fails |
| ALIGN_LIMIT | 32 | steps after the replay before a wake gives up |

## Clock domains and timing exceptions

The trial counter has its own domain. Its synchronisers run on div_clk, and the
16-bit counter is clocked by bit 2 of the prescaler, a generated clock at
div_clk / 8. Both are cleared asynchronously by a clk90 register. The count is
read into clk90 only after the handshake shows the gate closed, so that path is
static and can be excluded from timing. The gate and the handshake cross through
two-flop synchronisers.

## Verification

The reset test (`reset` bench, scripts/reset_test.py) builds the RTL in Icarus,
holds rst_n low with every input unknown and then toggling, releases it and
counts the output bits that are x or z over the next 64 clk90 cycles. It fails
when Icarus is missing or fails.

The logic bench (`logic` bench, scripts/logic_bench.py) runs each case of
tests/cases/logic/cases.toml as one ngspice run of the behavioural loop model
with the RTL co-simulated in Icarus through d_cosim (model/ctrl_cosim.sp). The
RTL's register program and a trace of its states, codes, counts, steps and
div_out frequency come from a small co-simulation top that the bench builds
into each run folder. Each expectation of a case is checked in Python, and each
miss counts as one failure.

| Case | Covers |
|---|---|
| cold_27, cold_28 | cold start on each channel: band, amplitude, trim, lock, no stepping in Locked, div_out at the reference, phase error under 2 ps |
| beyond_bands | channel 2.25 steps beyond the bank: cal_fail |
| no_amplitude | no amplitude code sets amp_hi: cal_fail |
| edge_0_low, edge_0_high, edge_15_high, edge_15_low | channel 0.45 of a step from band 0 and band 15, each side |
| act_right_count | divider delay drifting out of the dead zone in Locked: steps, no loss of lock |
| stopped_oscillator | oscillator stops in Locked: loss of lock, then cal_fail, never locked again |
| steps_hide_error | sspump stops in Locked at 125 °C with vctrl leaking: more than two net steps in a window end in Acquire |
| hidden_error | wake at 125 °C with vctrl drooped 30 MHz: slips hidden by steps end in Acquire |
| balanced_acquire | started on frequency with div_out about 10 ps beyond the dead zone at a sub-sampling lock point, where the two pumps balance: steps end Acquire |
| wake_edge_outside | divider 150 ps late after standby: wake steps it back, fpump stays held |

The model's W is the real 2048, so a cold start takes about 360 µs of simulated
time. The scenario cases start from written codes with resume to keep the bench
short. Every case runs with a 1 ns step limit. The model lands a time point just
past each div_out edge and on each pump pulse edge, so the long step loses no edge
timing. The RTL's outputs reach the model 1.1 ns after their clk90 edge, which
keeps d_cosim from cutting back a step that Icarus has already run through. Set
`LOGIC_BENCH_JOBS` to change the number of cases run at once (four by default).

To run some cases alone, name them in `LOGIC_BENCH_ONLY` (names with spaces
between them) or with `--only`. A run of chosen cases exits with 1 when any of
their checks fails, so that one case can serve as a test of its own. The full run
reports its failures as a figure and exits with 0.

### Results

`LOGIC_BENCH_JOBS=3 signoff sim signoff/jersamp.toml logic --out build/model2/logic`
(behavioural model with the RTL, no corner) gives 14 cases and no failure.

| Case | Result on the model |
|---|---|
| cold_27 | band 5, amplitude 4, trim 9, locked at 357.6 µs, one step in Acquire, none in Locked |
| cold_28 | band 9, amplitude 4, trim 9, locked at 357.4 µs, no step |
| beyond_bands, no_amplitude | cal_fail at 121.6 µs and 151.6 µs, never locked |
| edge cases | band 0, 0, 15 and 15 chosen, no cal_fail |
| act_right_count | two steps in Locked as the divider delay grows, counts 2048, lock kept |
| stopped_oscillator | three steps, then Acquire at 70.1 µs, a new search at 116.4 µs, cal_fail at 164.2 µs |
| steps_hide_error | six steps in Locked from 60 µs, Acquire at 62.3 µs while the window read 2048 |
| hidden_error | 33 steps after the wake at 80 µs, Acquire at 81.6 µs, locked again at 104.5 µs |
| balanced_acquire | one step in Acquire, locked at 23.3 µs |
| wake_edge_outside | three steps after the wake, locked 0.44 µs after the wake write, fpump held |

The table is from that run. A later run with two cases at once
(`LOGIC_BENCH_JOBS=2`), on a machine with a load average near 6 on 8 cores,
again gave 14 cases and no failure in 14 minutes of wall time. A cold start
took 246 to 256 s and the other cases 54 to 126 s each. No case reported a time
reversal from d_cosim.
