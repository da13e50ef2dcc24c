Design review
=============

The plan was broken by working concrete cases through it before any circuit was drawn.
Each row below gives the failing case, its severity, the fix now in the design and the
run that covers it. A run that belongs to a part not built yet (the drawn blocks, the
controller's flow) is named as such and stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Wake at 125 °C: a divider restarted from clk90 lands anywhere within ±694 ps of the
       reference, so act fires every cycle and the 256-cycle lock flag never comes.
     - blocks relock
     - Divider restart released by a ref-clocked flip-flop, divider stepped one oscillator
       period at a time with the pumps held, 16-cycle wake window, relock timed to a phase
       error under 2 ps.
     - ``divider`` bench (restart on the ref edge, one step each way, every corner);
       ``logic`` bench case ``wake_edge_outside``; ``model`` bench ``relock_us`` at 125 °C
       (0.367 µs at tt).
   * - R2
     - Band-search trials compared a count of div_out/8 with 512·N/8, so every trial read
       slow and the search ended at code 15 with cal_fail.
     - blocks cold start
     - Compare with W = 2048 whatever N is, neighbour compare clamped at codes 0 and 15.
     - ``logic`` bench cases ``cold_27``, ``cold_28``, ``beyond_bands`` and the four
       ``edge`` cases at codes 0 and 15.
   * - R3
     - Slow corner: a −40 °C search residual plus 1 % drift to 125 °C rails vctrl near 75 °C.
     - blocks ramp rows
     - Window 0.25 V to vdd − 0.25 V, Kvco 1.4 to 1.6 GHz/V flattened by staggered varactor
       bias, per-side window rule at every corner.
     - ``osc`` bench: every band at both window ends, drift from −40 to 125 °C; ``model``
       bench ramps for both channels, both directions, from the worst search residual.
   * - R4
     - Slow corner lowers the top band to about 19.65 GHz and the fast corner lifts the
       bottom band above 19.44 GHz.
     - blocks channel rows
     - Band 0 at the window bottom at or below 18.2 GHz and band 15 at the window top at or
       above 21.6 GHz at typical, step about 1 %. The first bank met that at the window ends
       but not at mid-window, where the search runs; the present bank (larger units, no
       centring capacitor) reaches 17.68 and 22.24 GHz at the window ends and 18.11 to
       21.55 GHz at mid-window at tt, steps 182 to 285 MHz (CI, 2 ps runs taken to a
       zero step).
     - ``osc`` bench at every corner (``channel_low``, ``channel_high``, ``band_overlap``)
       and at the crossings (``make crossings``); ``model`` bench band search at mid-window
       for both channels at every corner.
   * - R5
     - With fpump live in Locked the loop settles 10 to 25 ps outside the dead zone and act
       fires every cycle; divider delay drift over the ramp exceeds the margin.
     - likely miss
     - fpump held in Locked, act stretched and sticky, loss of lock from the count, divider
       stepped when act comes with a correct count.
     - ``pfd`` bench (dead zone each side with 20 mismatch samples, skew, act set and
       cleared); ``logic`` bench case ``act_right_count``; ``model`` bench ramps with the
       divider and pulser delays benched at −40 and 125 °C.
   * - R6
     - Kvco, channel and coil spreads and an unbudgeted R1 tolerance give 2.8 MHz at slow and
       5.4 MHz at fast.
     - likely miss
     - gm from the rppd constant-gm cell so gm·R1 is constant, Tp tied to the reference's
       hold half, Kvco trim from two counts.
     - ``model`` bench bandwidth and phase margin at every corner, both channels, both
       window ends and both ramp ends, trim as the controller sets it.
   * - R7
     - At −40 °C and 1.425 V the first clock gates sit below V_GS plus tail headroom and the
       divider stops.
     - blocks −40 °C
     - Clock inputs AC coupled into the NMOS gates, biased from a replica of V_GS + V_DSsat.
     - ``divider`` bench at every corner and at the crossings (``make crossings``).
   * - R8
     - A varactor at the tank's DC level sits in inversion, so Kvco is far below target and
       its oxide sees 1.5 V.
     - blocks Kvco
     - Varactors and bank switches AC coupled through cap_cmim with their own bias.
     - ``osc`` bench: Kvco per band and the highest voltage on any thin-oxide device.
   * - R9
     - The transistor loop takes about 30 minutes a corner on one core.
     - likely miss
     - Time a 5 ns slice first, run 0.4 µs from a 20 ps error, use the two-run form where a
       corner would exceed 30 minutes.
     - ``loop`` bench in the two-run form (L5); the README records each bench's run time.

Second review
-------------

A second reading of the plan and the specification found five more cases. They were
worked by hand; where a part exists, the shortest block run was made.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In Locked or Wake, an oscillator 20 MHz off slips a cycle every 50 ns; each slip
       raises act and the controller answers with a divider step, which keeps the count at
       W, so locked stays asserted and fpump stays held. Any error up to 45 MHz is hidden.
     - blocks lock detection
     - Count net divider steps in each count window; after the first alignment more than
       two is loss of lock, which clears locked and enters Acquire with fpump live.
     - ``logic`` bench cases ``steps_hide_error`` (Locked) and ``hidden_error`` (wake
       about 30 MHz off), on the model with the RTL.
   * - S2
     - In Acquire, fpump's pull beyond the dead zone and sspump's pull toward a lock point
       outside it can balance near 85 ps, a stable point where the count is right but act
       fires every cycle, so Acquire never finishes.
     - blocks acquisition
     - In Acquire, when the count is right but act persists, step the divider as in Locked
       until act is quiet, then hold fpump.
     - ``logic`` bench case ``balanced_acquire``. On the model the balance appears only
       within about 20 ps of the dead zone, because the sub-sampling current peaks near
       0.72 uA, so the case starts on frequency about 10 ps beyond it.
   * - S3
     - A divider that divides by 26, or up and dn swapped in the top level, passes every
       row: the loop bench starts inside the dead zone with fpump held and counts oscillator
       cycles, and the PFD bench only looks at where charge begins.
     - hides a dead chip
     - ``divider`` bench: div_out ratio for N = 27 and 28 and for one step each way, at
       every corner (row ``divider_ratio``). ``pfd`` bench: charge for a 200 ps offset
       each way must have the right sign at every corner (rows ``fpump_sign_lead`` and
       ``fpump_sign_lag``).
     - ``fpath`` bench: the whole top on transistors with sspump held and fpump live, the
       reference moved 200 ps each side of div_out; vctrl must split the right way (row
       ``fpath_sign_top``) and every divided cycle must be N (row ``fpath_count_top``).
       It found the divider counting 24 or 25 after the supply ramp (L2 below). It costs
       17 to 21 CPU minutes a corner, so it runs outside CI (``make fpath``). The
       ``divider`` bench now starts from a supply ramp with the tank driven at the
       oscillator's measured amplitude, and the loop bench's transistor runs count div_out
       against the reference (``divider_error``) and check the sign of the correction
       (``correction_sign``) at every corner in CI.
   * - S4
     - A stopped oscillator or divider gives no count at all. A controller that waits for
       the count hangs; one that reads after a fixed time reads the old, correct value, so
       locked stays asserted with no output and a cold start with a dead oscillator never
       sets cal_fail.
     - blocks lock detection
     - Clear the result asynchronously before each count and end a count that does not
       finish by a clk90 time-out as a wrong count; in Search that leads to cal_fail.
     - ``logic`` bench case ``stopped_oscillator``: loss of lock by the time-out, then
       cal_fail in Search, never locked again.
   * - S5
     - The loop-gain tolerances (5, 3, 15 and 10 %) multiply to 0.705 and 1.37, a spread
       of 1.94 rather than 1.8, and Kvco moves by up to ±12 % across the window after trim
       is set, so a cold-start trim followed by a ramp to 125 °C reaches about 2.7 MHz.
     - likely miss, bandwidth
     - Amplitude calibrated by ampdet and a 3-bit tail code, Kvco flattened to ±6 %
       across the window, sampler track bandwidth of three times the carrier, 4-bit trim
       in 4 % steps set from chords over 4W (V1 and V4 below).
     - ``model`` bench: bandwidth and phase margin for both channels, both window ends
       and both ends of the temperature ramp, with trim held at the cold-start code.

Review of the first loop
------------------------

The first closed loop on transistors was reviewed by reading its netlists, benches and
records and by running its benches at other conditions. The findings below changed the
architecture; each row names the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The spur bench drove the sampler at 1.1 V differential peak, twice the oscillator's
       0.51 V, so Kss in the loop was about 0.39 uA/rad, the crossover 2.2 MHz, and the
       loop slewed for 200 ns from its 21.5 ps start.
     - blocks wander, bandwidth
     - Benches drive the tank from the oscillator or at its calibrated amplitude; the osc
       bench loads the tank with the divider's real input stage; Kss resized to about
       0.75 uA/rad at 0.5 V; the settling run starts 5 to 8 ps off lock.
     - ``spur`` bench (Kss from the real oscillator), ``model`` bench (Kss and bandwidth at
       every corner), ``loop`` bench (wander at every corner, ``model_error_pct``), and
       the 250 ns whole-transistor run at tt (``make loop-whole``).
   * - L2
     - After a supply ramp the divider counted 24 or 25 in the whole top, while its own
       bench, started from a settled point, passed.
     - blocks cold start
     - The cells' bias line had charged 2.5 pF of clock coupling through 10 kohm for over
       40 ns, so cells 2 and 3 starved and missed the modulus; an amplifier-driven bias
       line from a replica now settles in about 6 ns. The output gate opens at the second
       edge after the clear.
     - ``divider`` bench from a supply ramp at the oscillator's amplitude
       (``divider_ratio``) at every corner and at the four crossings; ``fpath`` bench
       (``fpath_count_top``, ``fpath_sign_top``) outside CI, met at tt, slow and fast.
   * - L3
     - The divider stopped at slow, −40 °C, low supplies, and did not converge at fast,
       125 °C, low supplies; HBT currents spread 3.6 times because they came from the
       constant-gm cell.
     - blocks the crossings
     - A separate HBT reference of VBE/R plus ΔVBE/R on rppd, on in standby; the divider
       sized at the cold, slow, low-supply crossing.
     - ``osc`` and ``divider`` benches at every corner and at the crossings
       (``make crossings``, results in ``doc/crossings.md``).
   * - L4
     - Kss moved 27 % with the sampler's share of the swing, the amplitude 0.4 to 0.65 V
       across the bank, Kvco 6 to 13 % across the window, and a 2-bit trim stepped 12 %:
       about 2.3 times in all against the 2 times of 3 to 6 MHz.
     - blocks bandwidth
     - Amplitude calibration (V4), sampler track bandwidth of three times the carrier at
       slow, 4-bit trim (V1).
     - ``model`` bench: bandwidth and phase margin at every corner, channel, window end
       and ramp end with trim held; met at tt and slow, missed at the window top at fast
       (2.41 MHz, 50.9°, where Kvco falls), listed in ``signoff/pending``.
   * - L5
     - The loop bench needed 52 to 55 CPU minutes of its 56-minute limit, timed out under
       load and failed met rows.
     - blocks every landing
     - The specification's two-run form at every corner: a settling run with the
       behavioural oscillator and dividers, and three short whole-transistor runs read
       by their differences.
     - ``loop`` bench's run time in the README, CI's wall time (README, Run time):
       58.1 minutes on a clean clone of commit d54de4c (jersamp's spec
       runs 56.4), every configuration SIGNOFF OPEN with only listed rows.
   * - L6
     - The loop ran at a 2 ps step, which moves the oscillator by about 0.5 %, while its
       fits used 1 ps.
     - likely miss, model agreement
     - One step (2 ps) for every loop run, its presets and its oscillator fit. The
       ``osc`` bench also runs at 2 ps and takes its frequencies to a zero step by the
       trapezoidal rule's slowing of a tank, checked in each run against a 1 ps run.
     - ``loop`` bench (``model_error_pct``); ``osc`` bench's 1 ps reference check.
   * - V1
     - At 0.85 uA/rad the crossover is 4.7 MHz, and one chord at mid-window cannot see
       Kvco's ±12 % across the window.
     - likely miss, bandwidth
     - Kss centred at 0.75 uA/rad, Kvco within ±6 % across the window, 4-bit trim in 4 %
       steps from chords over 4W.
     - ``model`` bench bandwidth with trim held (Kss 0.745 uA/rad at tt); ``osc`` bench
       ``kvco_spread_pct`` (10.5 % at fast, listed).
   * - V2
     - Ten transistor cycles correct only about 17 % of a phase error, and 1 mV of preset
       error drifts the phase by about 1 ps in that time.
     - likely miss, lock rows
     - Three runs from one preset (held, +e, −e), read by their differences.
     - ``loop`` bench ``correction_sign`` and ``model_error_pct`` at every corner.
   * - V3
     - A settling run from 20 ps at a 2 ps step needs 32 to 38 CPU minutes a corner.
     - likely miss, CI time
     - Start 5 to 8 ps off lock, behavioural dividers, runs at once.
     - ``loop`` bench run time in the README.
   * - V4
     - A temperature-flat current still moves −9 to +11 % with the rppd corner, and the
       tank's loss does not follow it.
     - likely miss, bandwidth
     - ampdet and a 3-bit tail code calibrated in Search, kept through standby.
     - ``osc`` bench ``amp_error_pct``; ``logic`` bench case ``no_amplitude`` and the
       amplitude step of the cold starts.

Review of the corners
---------------------

The loop signed at tt, slow and fast was reviewed by reading its netlists, benches and
RTL, and the revision of its fixes by a second reading. Rows C9 to C12 (the controller
and the model's wake) are taken up with the controller's repairs and are not yet
covered. Where a W row changed a C fix, the W fix is the one built. "CI" below is the
clean-clone CI run named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1, W5
     - The ladder's copy current rose with temperature, so the taps moved and the
       oscillator drifted 1.4 to 2.1 % at fixed code and vctrl; the top segment had
       finished switching before the window top at fast.
     - blocks bandwidth, window rule
     - Ladder fed from the flat HBT current; window 0.25 to 0.89 V at every corner with
       its middle and the fpump presets from the ladder; four segments about 0.18 V
       apart, each gate length with its own diode; Kvco at least 1.15 GHz/V at both ends.
     - ``osc`` bench rows drift, kvco_bottom, kvco_top, kvco_flatness, thin_oxide at
       every corner in CI; kvco_top (slow) and kvco_flatness (slow, fast) are still
       missed and listed with three attempts.
   * - C2, W4
     - oscbuf's followers cut off on each falling edge and passed under half of the
       tank's swing to the tripler.
     - blocks output drive
     - About 6.5 mA a side at tt on sinks at a high current density, the emitter node's
       capacitance stated beside them.
     - ``osc`` bench row out_swing at every corner; ``loop`` bench row power at tt.
   * - C3
     - No isolbox junction under the varactors, so the well's capacitance and leakage
       were missing from vctrl.
     - spur, relock
     - The kit's isolbox junction at the varactors' drawn size, its ring on a filtered
       node; the oscillator in standby bias on vctrl in the leakage run.
     - ``spur`` bench (real well on vctrl); ``model`` bench relock at 125 C.
   * - C4
     - The spur bench took only the vctrl ripple and missed the sampler's direct
       modulation of the tank.
     - spur row measured the wrong path
     - The tank's zero crossings fitted to a line plus a tone at the reference rate;
       ref_spur_dbc from both paths summed, each share printed.
     - ``spur`` bench rows ref_spur and ref_spur_stretch at every corner in CI.
   * - C5
     - model_agreement divided by the step, so it could not fail, and the model came
       from the settling run rather than the block benches.
     - row could not fail
     - Percent of the transistor runs' correction, the model fitted from the block
       benches with the fitting code in ``model/``, started from the runs' first value.
     - ``loop`` bench row model_agreement at every corner in CI (missed at slow,
       listed).
   * - C6
     - correction_sign and divider_error were printed and judged by nothing.
     - rows could not fail
     - Row lock_sign; divider_error as the project row lock_divider; the held run
       dropped, the correction read from the half-difference of the +-e runs.
     - ``loop`` bench rows lock_sign, lock_divider, lock_runs_count at every corner.
   * - C7, W3
     - The model-moving fault targeted a failing row, and the model and logic benches
       were too long to rerun for faults.
     - faults outside CI
     - ``budget`` (presets from a generated file, one check run each) for bandwidth and
       phase margin, ``noise`` for jitter, ``model`` for ramps and relock; the fault
       ``filter_short_r1`` targets bandwidth on the budget bench.
     - Fault ``filter_short_r1`` in CI (``budget`` at tt on the patched copy: 2.21 to
       2.79 MHz against 3.58 to 5.09 clean); the logic fault waits for the short
       controller bench and is listed.
   * - C8
     - About 420 CPU minutes a CI run, 58 minutes at best on 8 cores.
     - CI time
     - The held run dropped, a short budget bench, jitter on a bench of its own, and the
       settling run's presets putting C1 at its lock voltage.
     - The README's table of CPU and wall minutes from the timed CI run.
   * - C13, W1, W2
     - sspump's output had a pole at 20 to 50 MHz that the budget and model left out,
       and C2 left out the varactors' load, so phase margin was 49 to 54 deg.
     - blocks phase margin
     - Pump pole above 40 MHz set by the diode loads' length; filter sized on C2_eff with
       C1 / C2_eff of 22; the pump's measured step response and delay in the budget; a
       mismatch row on tb_sspump.
     - ``tb_sspump`` rows pump_pole (105 to 135 MHz at tt over 20 samples) and
       pump_offset (0.166 at seed 12, missed, listed); ``budget`` rows bandwidth and
       phase_margin at both ends of the gain spread at every corner.
   * - C14
     - The settling run stopped while the loop was still moving.
     - lock rows on an unsettled loop
     - A 20-cycle window is settled when its mean phase moves under 0.1 ps from the one
       before and C1's node under 20 uV over it; wander on the first settled window; a
       run that reaches none fails; presets put C1 at its lock voltage.
     - ``loop`` bench rows lock_count, lock_wander, lock_typical_count,
       lock_typical_wander at every corner; ``make loop-whole`` is not yet rerun on the
       rule (listed).
