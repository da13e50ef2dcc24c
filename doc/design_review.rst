Design review
=============

The plan was broken by working concrete cases through it before any circuit was drawn.
Each row below gives the failing case, its severity, the fix now in the design and the
run that covers it. A run that belongs to a part not built yet (the behavioural model,
the controller, the crossing runs) is named as such and stands in ``signoff/pending``.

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
     - ``divider`` bench (restart latency from the ref edge, one step each way, every corner).
       Relock at 125 °C needs the model and the controller, not built yet.
   * - R2
     - Band-search trials compared a count of div_out/8 with 512·N/8, so every trial read
       slow and the search ended at code 15 with cal_fail.
     - blocks cold start
     - Compare with W = 2048 whatever N is, neighbour compare clamped at codes 0 and 15.
     - Controller and its bench, not built yet.
   * - R3
     - Slow corner: a −40 °C search residual plus 1 % drift to 125 °C rails vctrl near 75 °C.
     - blocks ramp rows
     - Window 0.25 V to vdd − 0.25 V, Kvco 1.4 to 1.6 GHz/V flattened by staggered varactor
       bias, per-side window rule at every corner.
     - ``osc`` bench: every band at both window ends, drift from −40 to 125 °C. Ramp rows need
       the model, not built yet.
   * - R4
     - Slow corner lowers the top band to about 19.65 GHz and the fast corner lifts the
       bottom band above 19.44 GHz.
     - blocks channel rows
     - Band 0 at the window bottom at or below 18.2 GHz and band 15 at the window top at or
       above 21.6 GHz at typical, step about 1 %.
     - ``osc`` bench at every corner (``channel_low``, ``channel_high``, ``band_overlap``).
       Crossing runs not built yet.
   * - R5
     - With fpump live in Locked the loop settles 10 to 25 ps outside the dead zone and act
       fires every cycle; divider delay drift over the ramp exceeds the margin.
     - likely miss
     - fpump held in Locked, act stretched and sticky, loss of lock from the count, divider
       stepped when act comes with a correct count.
     - ``pfd`` bench (dead zone each side with 20 mismatch samples, skew, act set and
       cleared). Ramp with drifting delays needs the model, not built yet.
   * - R6
     - Kvco, channel and coil spreads and an unbudgeted R1 tolerance give 2.8 MHz at slow and
       5.4 MHz at fast.
     - likely miss
     - gm from the rppd constant-gm cell so gm·R1 is constant, Tp tied to the reference's
       hold half, Kvco trim from two counts.
     - Model bandwidth and phase margin at every corner, not built yet.
   * - R7
     - At −40 °C and 1.425 V the first clock gates sit below V_GS plus tail headroom and the
       divider stops.
     - blocks −40 °C
     - Clock inputs AC coupled into the NMOS gates, biased from a replica of V_GS + V_DSsat.
     - ``divider`` bench at every corner. Slow-cold and fast-hot crossing runs not built yet.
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
     - ``loop`` bench prints its own run time; the README records it.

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
     - Controller bench, not built yet. The rule is in the controller description.
   * - S2
     - In Acquire, fpump's pull beyond the dead zone and sspump's pull toward a lock point
       outside it can balance near 85 ps, a stable point where the count is right but act
       fires every cycle, so Acquire never finishes.
     - blocks acquisition
     - In Acquire, when the count is right but act persists, step the divider as in Locked
       until act is quiet, then hold fpump.
     - Controller bench and model, not built yet. The rule is in the controller description.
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
       It found the divider counting 24 or 25 after the supply ramp at tt and slow, so
       both rows are still open in the pending list.
   * - S4
     - A stopped oscillator or divider gives no count at all. A controller that waits for
       the count hangs; one that reads after a fixed time reads the old, correct value, so
       locked stays asserted with no output and a cold start with a dead oscillator never
       sets cal_fail.
     - blocks lock detection
     - Clear the result asynchronously before each count and end a count that does not
       finish by a clk90 time-out as a wrong count; in Search that leads to cal_fail.
     - Controller bench, not built yet. The rule is in the controller description.
   * - S5
     - The loop-gain tolerances (5, 3, 15 and 10 %) multiply to 0.705 and 1.37, a spread
       of 1.94 rather than 1.8, and Kvco moves by up to ±12 % across the window after trim
       is set, so a cold-start trim followed by a ramp to 125 °C reaches about 2.7 MHz.
     - likely miss, bandwidth
     - Not fixed yet. The spur bench measures Kss at 0.62, 0.87 and 1.07 uA/rad at slow,
       tt and fast, a spread of 1.73 before R1's own spread, and the osc bench a Kvco
       spread across the window of 5.4 % at tt, 12.9 % at slow and 12.5 % at fast, all
       schematic. Amplitude regulation or a wider trim is needed; the model must give
       bandwidth and phase margin at both window ends with trim held.
     - Model, not built yet; listed under the bandwidth row.
