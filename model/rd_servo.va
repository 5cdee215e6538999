// Offset servo
//
// An integrator on the filter's differential output that holds it at the
// servo's own offset:
//   d(vs)/dt = rate * (V(outp, outn) - vos)
// vs is the correction that its injection into the first section's X nodes
// makes, referred to that section's input; rate carries the sense divider, the
// integrator and the injection pair (1/s per volt at the servo's input, signed).
`include "disciplines.vams"

module rd_servo(outp, outn, injp, injn);
    inout outp, outn, injp, injn;
    electrical outp, outn, injp, injn;
    electrical s;

    parameter real rate = -1e5 exclude 0;               // integrator constant, 1/s, signed
    parameter real vos = 0.0;                   // output offset that the servo holds, V

    analog begin
        // vs' = rate (vout - vos), written as a node balance of unit conductance
        I(s) <+ ddt(V(s)) / abs(rate) - (rate / abs(rate)) * (V(outp, outn) - vos);
        V(injp) <+ 0.5 * V(s);
        V(injn) <+ -0.5 * V(s);
    end
endmodule
