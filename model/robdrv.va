// robdrv behavioural model

`include "disciplines.vams"
`include "constants.vams"

module robdrv(in, out);
    inout in, out;
    electrical in, out;
    electrical linear, odd;

    // gain and output pole, from the AC gain over the band
    parameter real a1 = 6.3;
    parameter real f_out = 2.9e9 from (0:inf);

    // odd terms and the nonlinear branch's pole, from the 500 MHz AM-AM and AM-PM
    parameter real a3 = 0.0;
    parameter real a5 = 0.0;
    parameter real f_nl = 1e13 from (0:inf);

    real x;

    analog begin
        x = V(in);

        // linear path: y1 + dy1/dt / (2 pi f_out) = a1 x
        I(linear) <+ V(linear) - a1 * x;
        I(linear) <+ ddt(V(linear)) / (2 * `M_PI * f_out);

        // nonlinear branch: y3 + dy3/dt / (2 pi f_nl) = a3 x^3 + a5 x^5
        I(odd) <+ V(odd) - (a3 * pow(x, 3) + a5 * pow(x, 5));
        I(odd) <+ ddt(V(odd)) / (2 * `M_PI * f_nl);

        // Join the odd products past the output pole, because the driver's odd
        // products lead its linear path at 500 MHz and a pole behind the output
        // pole could only add lag. OUT carries the signal alone, with no DC
        // level and no output resistance.
        V(out) <+ V(linear) + V(odd);
    end
endmodule
