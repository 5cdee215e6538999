// Biquad section
//
// y is the section's differential output before its offset:
//   Y(s) = gain * w0^2 / (s^2 + s w0 / q + w0^2) * U(s)
// with u the input made nonlinear where the section makes its distortion, the
// V-to-I conversion of R1 into the common-gate X node:
//   u = x + a2 x^2 + a3 x^3,   x = V(inp, inn)
// The outputs sit at vcm +/- (y + vos)/2.
`include "disciplines.vams"
`include "constants.vams"

module rd_biquad(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical y, z;

    parameter real gain = -1.0;                 // DC gain, signed
    parameter real f0 = 180e6 from (0:inf);     // natural frequency, Hz
    parameter real q = 0.7 from (0:inf);        // quality factor
    parameter real a2 = 0.0;                    // quadratic term, 1/V
    parameter real a3 = 0.0;                    // cubic term, 1/V^2
    parameter real vos = 0.0;                   // output offset, V
    parameter real vcm = 0.3;                   // output common mode, V

    real w0, x, u;

    analog begin
        w0 = 2 * `M_PI * f0;
        x = V(inp, inn);
        u = x + a2 * x * x + a3 * x * x * x;
        // state z = y' / w0:  y' = w0 z,  z' = w0 (gain u - y - z / q)
        I(y) <+ ddt(V(y)) / w0 - V(z);
        I(z) <+ ddt(V(z)) / w0 + V(y) + V(z) / q - gain * u;
        V(outp) <+ vcm + 0.5 * (V(y) + vos);
        V(outn) <+ vcm - 0.5 * (V(y) + vos);
    end
endmodule
