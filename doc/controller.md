# Controller

The controller runs on clk90 (the reference divided by 8) and is written in
SystemVerilog under rtl/. It is not built yet: the closed-loop bench holds its
outputs at static levels for the Locked mode. This page gives the behaviour that
the RTL and its self-checking bench must have.

## Modes

| Mode | Oscillator, divider | sspump | fpump | Codes |
|---|---|---|---|---|
| Standby | off | held | held | band, trim and alignment kept |
| Search | on | held | held, vctrl preset | band stepped |
| Acquire | on | live | live | fixed |
| Locked | on | live | held | fixed, divider realigned by steps |

## Counting

A trial counts div_out/8 in its own clock domain over W = 2048 clk90 cycles and
compares the result with W, whatever N is. One count is 9.5 MHz. Start and stop
are synchronised into the divider's domain.

The result register is cleared asynchronously before every count. A count that
has not finished 2 W + 64 clk90 cycles after its start ends as a wrong count, so
a stopped oscillator or divider can never leave the previous, correct result in
place. In Search such a count leads to cal_fail; in Locked it is a loss of lock.

## Search and trim

The band is found by a binary search, then the two neighbours of the final code
are compared (clamped at codes 0 and 15) and the nearer wins. A best band more
than one step away sets cal_fail. Two more counts at mid-window ± 0.15 V give
Kvco, which sets trim.

## Acquire and lock

Acquire runs both pumps. After 16 quiet clk90 cycles with the right count, fpump
is held and locked is asserted.

When the count is right but act keeps firing, the two pumps may be balanced at a
point just outside the dead zone. The controller then steps the divider one
oscillator cycle toward early, at most once every two clk90 cycles, exactly as
in Locked, until act is quiet, and only then holds fpump.

## Loss of lock

In Locked, a count that differs from W by two or more clears locked and
re-enters Acquire with fpump live. A failed Acquire re-enters Search.

Divider steps are counted in every count window. A step moves div_out by one
oscillator cycle, so steps can hide a frequency error: an oscillator 20 MHz off
slips a cycle every 50 ns and steps would keep the count at W. After the first
alignment, more than two net steps in one count window are therefore treated as
loss of lock.

## Wake

The oscillator starts with both pumps held. After 30 ns the divider restarts on a
reference edge and sspump goes live. The controller steps the divider until act
is quiet, and locked follows after 16 quiet cycles. fpump stays held unless the
count is wrong or the step count of the previous section is exceeded.
