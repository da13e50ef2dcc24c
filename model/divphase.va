`include "constants.vams"
`include "disciplines.vams"

module divphase(theta, slip, steps, en, alive, freq, temp, ratio, div, offset);
parameter real f0 = 19.44e9 from (0:inf);
parameter real fref = 720e6 from (0:inf);
parameter real nratio = 27 from (0:inf);
parameter real vhigh = 1.2;
parameter real tref0 = 0;
parameter real delay = 0;
parameter real delay_tc = 0;
parameter real tc = 27;
parameter real phase = 0;

input theta, slip, steps, en, alive, freq, temp, ratio;
output div, offset;
electrical theta, slip, steps, en, alive, freq, temp, ratio, div, offset;

real lag, count, divide, cycles, part, rate, left, late;

analog begin
    // oscillator cycles since the reference origin, less the slip; f0 t is taken
    // as nratio reference cycles so that it stays exact over long runs
    lag = delay + delay_tc * (V(temp) - tc);
    divide = floor(V(ratio) + 0.5);
    if (divide < 1)
        divide = nratio;

    // Steps are rounded, so each moves div_out by exactly one oscillator cycle.
    count = V(theta) / `M_TWO_PI - V(slip) - floor(V(steps) + 0.5) - phase;
    cycles = (nratio * (fref * ($abstime - tref0 - lag)) + count) / divide;
    part = cycles - floor(cycles);

    // div_out rise against the nearest ref rise, in ps
    late = fref * lag - count / nratio;
    late = late - floor(late + 0.5);
    V(offset) <+ 1e12 * late / fref;

    if (V(en) > 0.5 && V(alive) > 0.5) begin
        V(div) <+ (part < 0.5) ? vhigh : 0;

        // Land a time point just past every edge, so div_out is timed to the
        // picosecond whatever the step elsewhere.
        rate = max(V(freq), 1) * 1e9 / divide;
        left = (part < 0.5) ? 0.5 - part : 1 - part;
        $bound_step(left / rate + 0.3e-12);
    end else begin
        V(div) <+ 0;
    end
end
endmodule
