// pirqtank: behavioural model of the amplifier with its coils, fitted per corner

`include "constants.vams"
`include "disciplines.vams"

module pirqtank(in_p, in_n, out_p, out_n, d2, d1, d0, t3, t2, t1, t0, vdd, vss);
    inout in_p, in_n, out_p, out_n, d2, d1, d0, t3, t2, t1, t0, vdd, vss;
    electrical in_p, in_n, out_p, out_n, d2, d1, d0, t3, t2, t1, t0, vdd, vss;

    // Inductor currents are held on internal nodes, one volt for each ampere.
    electrical lin_p, lin_n, lout_p, lout_n;
    electrical series;

    // input, each side to vss
    parameter real gin = 20m from (0:inf);
    parameter real cin = 0.5p from [0:inf);
    parameter real lin = 12n from (0:inf);

    // A small DC resistance in every coil keeps the loop through the bench's balun solvable.
    parameter real rdc = 1m from (0:inf);

    // pair, a transconductance of the differential input
    parameter real gm = 20m from (0:inf);
    parameter real vp = 0.3 from (0:inf);

    // Output tank, each side to vdd. rp is its parallel loss at fref, held in series with lp as a
    // coil's is, so the loss falls as the frequency squared like the bench's coil.
    parameter real fref = 1.96G from (0:inf);
    parameter real rp = 500 from (0:inf);
    parameter real cp = 1.5p from (0:inf);
    parameter real lp = 4n from (0:inf);

    // tune bank: the capacitance a side that each bit adds, and the code at which cp holds
    parameter real ct0 = 0 from [0:inf);
    parameter real ct1 = 0 from [0:inf);
    parameter real ct2 = 0 from [0:inf);
    parameter real ct3 = 0 from [0:inf);
    parameter integer tdefault = 7 from [0:15];

    // Q-cell: negative conductance at code 4, its growth with code and its own limit
    parameter real gx4 = 0 from [0:inf);
    parameter real nx = 0.5 from [0:2];
    parameter real vx4 = 0.3 from (0:inf);

    // input-referred noise: series voltage in V^2/Hz, shunt current in A^2/Hz
    parameter real sv = 0 from [0:inf);
    parameter real si = 0 from [0:inf);

    real vin, vout, code, gx, vx, half, ctank, rs;

    analog begin
        // static code pins
        half = V(vdd, vss) / 2;
        code = (V(d2, vss) > half ? 4 : 0) + (V(d1, vss) > half ? 2 : 0)
             + (V(d0, vss) > half ? 1 : 0);
        gx = code > 0 ? gx4 * pow(code / 4.0, nx) : 0;
        vx = code > 0 ? vx4 * pow(code / 4.0, 1 - nx) : vx4;
        ctank = cp + ct3 * ((V(t3, vss) > half ? 1 : 0) - (tdefault / 8) % 2)
                   + ct2 * ((V(t2, vss) > half ? 1 : 0) - (tdefault / 4) % 2)
                   + ct1 * ((V(t1, vss) > half ? 1 : 0) - (tdefault / 2) % 2)
                   + ct0 * ((V(t0, vss) > half ? 1 : 0) - tdefault % 2);

        // input
        I(in_p, vss) <+ gin * V(in_p, vss) + cin * ddt(V(in_p, vss)) + V(lin_p);
        I(in_n, vss) <+ gin * V(in_n, vss) + cin * ddt(V(in_n, vss)) + V(lin_n);
        I(lin_p) <+ lin * ddt(V(lin_p)) + rdc * V(lin_p) - V(in_p, vss);
        I(lin_n) <+ lin * ddt(V(lin_n)) + rdc * V(lin_n) - V(in_n, vss);

        // input-referred noise
        I(series) <+ V(series);
        I(series) <+ white_noise(sv, "series");
        I(in_p, in_n) <+ white_noise(si, "shunt");

        // pair
        vin = V(in_p, in_n) + V(series);
        I(out_n, out_p) <+ 0.5 * gm * vp * tanh(vin / vp);

        // tank
        rs = pow(2 * `M_PI * fref * lp, 2) / rp;
        I(out_p, vdd) <+ ctank * ddt(V(out_p, vdd)) + V(lout_p);
        I(out_n, vdd) <+ ctank * ddt(V(out_n, vdd)) + V(lout_n);
        I(lout_p) <+ lp * ddt(V(lout_p)) + (rdc + rs) * V(lout_p) - V(out_p, vdd);
        I(lout_n) <+ lp * ddt(V(lout_n)) + (rdc + rs) * V(lout_n) - V(out_n, vdd);

        // Q-cell
        vout = V(out_p, out_n);
        I(out_p, out_n) <+ -0.5 * gx * vx * tanh(vout / vx);
    end
endmodule
