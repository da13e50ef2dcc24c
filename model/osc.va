`include "constants.vams"
`include "disciplines.vams"

module osc(tank_p, tank_n, vcc, freq, ampl, theta);
parameter real f0 = 19.44e9 from (0:inf);
parameter real rs = 150 from (0:inf);
parameter real scale = 1e-12 from (0:inf);

inout tank_p, tank_n, vcc;
input freq, ampl;
inout theta;
electrical tank_p, tank_n, vcc, freq, ampl, theta;

real cycles, carrier, swing;

analog begin
    // excess phase in rad: d(theta)/dt = 2 pi (f - f0), f from V(freq) in GHz
    // A current i into theta adds i/scale rad/s, which is how a phase step is injected.
    I(theta) <+ scale * (ddt(V(theta)) - `M_TWO_PI * (V(freq) * 1e9 - f0));

    // carrier, with f0 t reduced to one cycle first to keep its precision
    cycles = f0 * $abstime;
    cycles = cycles - floor(cycles);
    carrier = sin(`M_TWO_PI * cycles + V(theta));
    swing = 0.5 * V(ampl) * carrier;

    // tank_p and tank_n about vcc through rs a side
    I(tank_p, vcc) <+ (V(tank_p, vcc) - swing) / rs;
    I(tank_n, vcc) <+ (V(tank_n, vcc) + swing) / rs;
end
endmodule
