// Offset servo
//
// An integrator on the filter's differential output that holds it at the
// servo's own offset, followed by one pole:
//   VS(s) = rate / s * 1 / (1 + s / (2 pi fp)) * (V(outp, outn) - vos)
// vs is the correction that its injection into the first section's X nodes
// makes, referred to that section's input; rate carries the sense divider, the
// integrator and the injection pair (1/s per volt at the servo's input, signed),
// and fp the sense filter and the amplifier's second pole, which the fit needs:
// near 1 MHz they set how the servo loop lifts the gain at which fc is read.
`include "disciplines.vams"
`include "constants.vams"

module rd_servo(outp, outn, injp, injn);
    inout outp, outn, injp, injn;
    electrical outp, outn, injp, injn;
    electrical si, s;

    parameter real rate = -1e5 exclude 0;               // integrator constant, 1/s, signed
    parameter real vos = 0.0;                   // output offset that the servo holds, V
    parameter real fp = 1e7 from (0:inf);       // pole after the integrator, Hz

    analog begin
        // si' = rate (vout - vos), then s' = 2 pi fp (si - s), each written as a node
        // balance of unit conductance
        I(si) <+ ddt(V(si)) / abs(rate) - (rate / abs(rate)) * (V(outp, outn) - vos);
        I(s) <+ ddt(V(s)) / (2 * `M_PI * fp) + V(s) - V(si);
        V(injp) <+ 0.5 * V(s);
        V(injn) <+ -0.5 * V(s);
    end
endmodule
