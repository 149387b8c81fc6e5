// One amplifier cell with its matching, seen from its two 50-ohm ports.
`include "disciplines.vams"

module arl_cell(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;

    parameter real gm = 0.1 from (0:inf);      // transconductance, S
    parameter real g3 = 0.0 from [0:inf);      // cubic coefficient, A/V^3
    parameter real rin = 50.0 from (0:inf);    // input resistance, ohm
    parameter real rout = 50.0 from (0:inf);   // output resistance, ohm

    real v, vpeak, i;

    analog begin
        v = V(in, gnd);

        // PORT RESISTANCES
        I(in, gnd) <+ v / rin;
        I(out, gnd) <+ V(out, gnd) / rout;

        // CUBIC TRANSCONDUCTANCE
        // Beyond the peak of gm v - g3 v^3 the current is held at its peak,
        // so the output never folds back as the drive rises.
        if (g3 > 0.0) begin
            vpeak = sqrt(gm / (3.0 * g3));
            if (abs(v) < vpeak)
                i = gm * v - g3 * v * v * v;
            else if (v > 0.0)
                i = 2.0 / 3.0 * gm * vpeak;
            else
                i = -2.0 / 3.0 * gm * vpeak;
        end else
            i = gm * v;

        // Current leaves the output node, so the cell inverts like a common emitter.
        I(out, gnd) <+ i;
    end
endmodule
