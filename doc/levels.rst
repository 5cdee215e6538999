Level plan
==========

Every section output rests at one ground-referenced level, vref, near 0.29 V. vref is
50 uA from a flat mirror of ibias through an rppd resistor, over a replica of B2's sink
held at 60 % of its saturated current, so it follows that sink's Vdsat and the rppd
corner and never vdd or the constant-gm current. The cmfb of each section senses its
two outputs through 20 kohm rppd resistors and compares them with vref in a wide PMOS
pair in weak inversion (Vsg near 0.45 V over a 0.3 V input).

Node 2 of each biquad is an upper node. It rests one B2 Vgs above the output, 0.61 V
at ff_cold and 0.74 V at ss_cold, under the fold output PMOS and over a cascoded
constant-gm sink whose cascode gate is vrl. B2 and S1's follower are NMOS followers of
150/0.5 um with the bulk on vss, at 0.5 um because the kit's NMOS threshold is lowest
there, on a flat current. B1 is a 40/0.5 um NMOS follower on a flat current, and node 1
sits one B1 Vgs above B1's output. S1's node rests at vrl, which is vref plus a replica
of S1's follower Vgs, so the two halves of RL carry no DC current.

The bias cell gives these lines:

============ ============================================================================
Line         Use
============ ============================================================================
vbn, vbp     constant-gm core on rppd, for the common-gate branches and node-2 sinks
vbx          the constant-gm current at 1 uA/um, for the X-node sinks near 0.2 V
ibias        the flat 10 uA/um NMOS line, a diode of the 100 uA reference
vbfp         the flat 10 uA/um PMOS line
vbl          the flat 2 uA/um NMOS line for sinks that set a headroom (B1, B2, S1's X)
vref         section output reference, about 0.29 V
vrl          S1's RL midpoint and the node-2 cascode gate, vref plus a follower Vgs
============ ============================================================================

The swing at 400 mVpp differential at the pins is +/- 0.1 V on each pin, on each
section output and on S1's node, and +/- 0.12 to 0.14 V on node 2 (B2's gain is 0.71
to 0.78). Node 1 and B1's output move less than 0.05 V at 25 MHz, because node 1 is
held by the loop at low frequency.

The table below is written by ``make levels``, which runs the dcchart block bench on
the schematic netlist at ss_cold, ss_hot, tt, ff_cold and ff_hot_low (ff, 85 C, 1.08 V,
bcs passives), with the inputs at 0.60 V common mode through 50 ohm, the codes at reset
and the output loads in place. The full charts at the four locked corners are
``dc_chart_*.txt``.

.. include:: levels_table.rst

What the table shows that is still wrong:

- No replica of R1's DC current is built. Gm1's X sink has a flat 140 uA share, more than
  R1's DC current at every corner (about 70 uA at tt and 105 uA at ss_cold), so the
  common-gate current of Gm1 reads 107 to 127 uA at ss_cold, 262 to 279 uA at tt and 404
  to 420 uA at ff_hot_low, against the constant-gm 122, 189 and 252 uA of Gm3's branch:
  0.87 to 1.67 times, outside the +/- 15 % the plan allows. The flat share was raised
  from 60 uA to keep Gm1 in class A at ss_cold (design notes).
- B1's output sits at 0.16 V at ss_cold, 60 mV over its sink's Vdsat, because X3 falls
  to 0.16 V there.
- The smallest margin of a conducting section device at rest is below the 50 mV rule at
  every corner except tt and ff_cold. At ss_cold it is S1's cmfb X sinks, which carry
  148 uA there; at ss_hot and ff_hot_low it is the gate-node current source of a
  transconductor on the 10 uA/um constant-gm PMOS line.

Revision 3
----------

Revision 3 halves the internal swing: S1 attenuates 6.02 dB and drives S2's R1 directly,
the biquads have unity gain, and an output stage gains 6.02 dB back, so at 400 mVpp
differential at the pins every section output swings +/- 50 mV a side and node 2 about
+/- 68 mV. vref is lowered to about 0.20 to 0.23 V (50 uA through 3.5 kohm over the replica
of B2's sink), so that node 2, one B2 Vgs above it, leaves room above for the fold's mirror
and its cascode at 1.08 V. S1's node rests at vrl, a replica of gm1pf's X level plus a
constant-gm current through 1.5 kohm (0.34 to 0.44 V). Every common gate runs on seven
currents of the constant-gm core, and each X sink adds a replica of its resistor's DC
current through the lines vbs2 (R1 of S2 from vrl), vbs3 and vbs4 (from vref).

The levels and margins of each revision-3 block in its own bench, at rest and at the
half-swing peaks, at the seven corners, are in ``revision3_blocks.rst`` (``make
revision3``). The table below is the dcchart bench on the whole revision-3 filter at the
reset codes (``make levels REV=3``): every section sits at its planned level at the seven
corners, with 18.5 mA of supply current at tt (22.2 mW). Its smallest section margin at
rest is 10 to 32 mV, under the 50 mV of the plan, and the margins at the signal peaks are
in the block tables only.

.. include:: levels_table_rev3.rst
