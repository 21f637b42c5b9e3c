// Bilkora envelope model: 60 GHz amplitude in, amplitude out, supply current and wake-up

`include "disciplines.vams"
`include "constants.vams"

module bilkora_pa(in, out, vcc, en);
    inout in, out, vcc, en;
    electrical in, out, vcc, en;
    electrical staged, awake;

    // small-signal voltage gain |S21| and AM-AM
    parameter real G = 6.0 from (0:inf);
    parameter real vsat = 1.5 from (0:inf);
    parameter real p = 2.0 from (0.2:20];

    // supply current
    parameter real i0 = 60e-3 from [0:inf);
    parameter real i1 = 20e-3;

    // wake-up
    parameter real tau = 1e-9 from (0:inf);
    parameter real delay = 0.5e-9 from (0:inf);
    parameter real vlogic = 1.2 from (0:inf);

    // ports
    parameter real rin = 50 from (0:inf);
    parameter real rout = 50 from (0:inf);

    real u, w, x, vout, isupply;

    analog begin
        // The step is a tanh of en about vlogic/2, so it settles at exactly 1 at any logic level.
        u = 0.5 * (1 + tanh((V(en) - 0.5 * vlogic) / (0.05 * vlogic)));

        // two lags, the first standing in for the delay
        I(staged) <+ V(staged) - u + ddt(delay * V(staged));
        I(awake) <+ V(awake) - V(staged) + ddt(tau * V(awake));
        w = V(awake);

        x = G * w * V(in);
        vout = x / pow(1 + pow(abs(x) / vsat, 2 * p), 1 / (2 * p));
        isupply = w * i0 + i1 * pow(vout / vsat, 2);

        // Matched ports: in is the incident amplitude across rin, and out is a
        // Norton source whose amplitude into a matched load is vout.
        I(in) <+ V(in) / rin;
        I(out) <+ V(out) / rout - 2 * vout / rout;
        I(vcc) <+ isupply;
    end
endmodule
