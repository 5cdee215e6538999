// First-order section
//
// y is the section's differential output before its offset:
//   Y(s) = gain * w0 / (s + w0) * U(s)
// with u the input made nonlinear where the section makes its distortion, the
// V-to-I conversion of R1 into the common-gate X node:
//   u = x + a2 x^2 + a3 x^3 + vs,   x = V(inp, inn)
// vs is the offset servo's correction, referred to this input (zero where unused).
// The outputs sit at vcm +/- (y + vos)/2. The same module carries the output
// stage, whose pole is a parameter (the fit of the filter needs it).
`include "disciplines.vams"
`include "constants.vams"

module rd_section1(inp, inn, sp, sn, outp, outn);
    inout inp, inn, sp, sn, outp, outn;
    electrical inp, inn, sp, sn, outp, outn;
    electrical y;

    parameter real gain = 1.0;                  // DC gain, signed
    parameter real f0 = 168.4e6 from (0:inf);   // pole, Hz
    parameter real a2 = 0.0;                    // quadratic term, 1/V
    parameter real a3 = 0.0;                    // cubic term, 1/V^2
    parameter real vos = 0.0;                   // output offset, V
    parameter real vcm = 0.3;                   // output common mode, V

    real w0, x, u;

    analog begin
        w0 = 2 * `M_PI * f0;
        x = V(inp, inn);
        u = x + a2 * x * x + a3 * x * x * x + V(sp, sn);
        // y' = w0 (gain u - y), written as a node balance of unit conductance
        I(y) <+ ddt(V(y)) / w0 + V(y) - gain * u;
        V(outp) <+ vcm + 0.5 * (V(y) + vos);
        V(outn) <+ vcm - 0.5 * (V(y) + vos);
    end
endmodule
