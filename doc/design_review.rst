Design review
=============

The plan was reviewed before any circuit work, by reading and arithmetic, and every
finding below has a fix in the plan. A second reading of the plan added cases C1 and
C2. The last column names what covers the finding in this landing: a row of the
specification run by ``signoff``, a block bench (``make gm``, ``make sections``,
``make dcchart``), a unit test, or the entry of ``signoff/pending`` that holds it open.
Figures are from the schematic netlist at tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - Passband gain 1.5 to 3.5 dB low, because each transconductor is
       1/(R + r_x + r_drive) and four sections add the loss.
     - serious
     - r_x, the driving follower's resistance and the replica's share of the X
       current are designed into R1 and S1's input resistor; fc is read 3.01 dB
       below the 1 MHz gain.
     - Row passband_gain (trim gain_db, 0.10 dB at tt). Block bench gm prints
       r_x (89 ohm for gm1pf, 179 ohm for gm3pf). Unit test on a response with
       -0.5 dB of gain. Other corners are pending.
   * - R2
     - A fold mirror fast enough for the bandwidth gives 77 to 104 mV of output
       offset at 3 sigma.
     - serious
     - Gm1 has no fold. A continuous offset servo injects at S1's X nodes, with its
       corner at most 50 kHz.
     - Row offset (30 samples), met with -5.5 to +6.0 mV at 3 sigma, and row
       loop_pm, where the servo has 88.7 degrees of margin at tt.
   * - R3
     - Fold diode, common-gate device and sink do not stack in 1.08 V at ss_cold.
     - serious
     - DC chart of every section at ss_cold and ff_cold before sizing, kept in
       ``doc/dc_chart_*.txt`` with Vds - Vdsat of every device.
     - Block bench dcchart. At ss_cold the first cut misses its chart (see
       DC levels in the design notes), so every row at ss_cold is pending.
   * - R4
     - A fold output of 14 to 43 kohm sets the gain and lowers Q.
     - serious
     - At least 400 kohm at node 2 and 100 kohm at node 1.
     - Block bench gm prints 163 kohm at node 1 and 11 kohm at node 2. Node 2
       misses its figure. The gain and Q loss are designed into R1 and the
       capacitors for now, and the node stays open in the pending list.
   * - R5
     - r_x drifts with temperature under a constant bias current.
     - serious
     - Common-gate branches biased from a constant-gm cell on rppd, started
       from ibias.
     - Rows passband_gain and startup at every corner. Both are pending away
       from tt.
   * - R6
     - R4's DC current starves the common-gate branch and B2, and HD3 fails at tt.
     - serious
     - Node 1 and B2's output sit at the same level, so R4 carries no DC current.
       Gm1 branches carry at least 0.16 mA and B2 at least 0.7 mA.
     - Row hd3. It is pending, because node 2 sits 60 mV above its sink's Vdsat
       and clips at 400 mVpp (-22 dBc at tt). The B2 block bench is not built yet.
   * - R7
     - S1's common mode had no resistive path, so its cmfb had 9 to 33 degrees of
       margin.
     - serious
     - RL is built as two halves whose midpoint is held at a reference (vrl).
     - Row loop_pm (cmfb of S1) and row startup.
   * - R8
     - Q is 4 to 8 % high because B2's output resistance lets R4's current
       modulate its output.
     - serious
     - Every capacitor is fitted against the section's measured response, which
       holds this term and the others.
     - Block bench sections prints each section's fitted f0 and Q against
       design. Row gd_ripple (0.87 % at tt).
   * - R9
     - The positive-feedback loop broken in circuit reads T0/(1 + gm R), so a T0
       of 1.2 would pass.
     - serious
     - pf_loop_gain is the peak of T(jw) with the loop's X node held at AC ground.
     - Row pf_loop_gain, and the planted fault ``tests/faults/r9_high_t0.patch``,
       which raises T0 of gm1pf above 0.8 and must fail that row.
   * - R10
     - One degree of excess phase in every biquad loop moves fc 2.3 %.
     - serious
     - Excess phase is budgeted per loop and designed into C1 and C2; trim
       absorbs the fc shift.
     - Block bench sections prints a fitted delay term as phase at f0 (11 to 43
       degrees). It lumps the loop's excess phase with the section's own delay, so
       it is an upper bound. A trim at rtune 000 and 111 is not built yet.
   * - R11
     - The reset code gave 1.06 C, so the untrimmed fc read -5 % with no error.
     - minor
     - ctune nominal at 3'b011, rtune nominal at 3'b100.
     - Row fc_untrimmed (-0.8 % at tt).
   * - R12
     - Resistors give 27 nV/rtHz and undegenerated current sources add more.
     - minor
     - Stretch row. Degenerate current sources where headroom allows.
     - Row noise (stretch), 135 nV/rtHz at tt, printed unmet.
   * - C1
     - The startup bench passes a filter that never starts: a dead constant-gm
       cell leaves both outputs near 0 V, which settle at once.
     - serious
     - The startup bench fails unless the final output common mode is within
       0.45 to 0.75 V, the outputs match each other and the operating point, and
       the supply current and the constant-gm resistor voltage are within 25 % of
       the operating point. A 10 us supply ramp is run as well as the 100 ns one.
     - Row startup. With the start-up devices removed from a copy of the bias
       cell, the bench printed its failure at every corner.
   * - C2
     - Resistor-bank switches get no overdrive at ss_cold when node 1 and B2's
       output sit at mid-supply.
     - serious
     - Every bank switch is listed in the DC chart with |Vgs| - |Vth| at its own
       source level, so body effect is in the threshold.
     - Block bench dcchart. R4's PMOS switches have 0.22 V at tt and 0.20 V at
       ff_cold. At ss_cold the section levels are not yet right, so the case
       stays open in the pending list.
