Design notes
============

Each note records a failure met while the first circuit was brought up at tt, its
cause and its fix. Figures come from the block benches (``make gm``,
``make sections``, ``make dcchart``) and the trim bench, on the schematic netlist.

Replica current lost from Gm1
-----------------------------

The first gm1pf read an effective r_x of 623 ohm instead of about 100 ohm. The
replica device shares X with the common-gate device, so its share of the signal
current (a quarter, by width) never reaches node 1. The replica is now an eighth
of the common-gate device, mirrored 1:1 to the gate node, which keeps T0 near 0.65.
The loss that remains is designed into R1.

Common-gate device under its cascode
------------------------------------

With the cascode gate at 0.93 V, gm1pf's common-gate device had 15 mV of Vds above
Vdsat and a gds of 0.35 mS, which lowered node 1's resistance. The cascode gate
reference in the bias cell was raised to 0.99 V by a longer rppd.

Node-2 sink at the edge of saturation
-------------------------------------

Node 2 sits at about 0.3 V because B2 is a PMOS follower that must land near the
section output level. The node-2 sink's Vdsat is 0.2 V, so its gds is high (node 2
reads 11 kohm against the 400 kohm of the plan) and it leaves saturation on the
negative peaks at 400 mVpp. HD3 at 25 MHz is -22 dBc at tt, and most of it is made
in the biquads' node 2. A narrower B2 was tried first, but node 2 sits one Vsg
below the section output, so the larger Vsg moved node 2 down and the change was
reverted. This is open. The fix needs a node-2 stage with more headroom (the
positive-feedback output stage of the source paper, or a lower Vdsat sink with its
own bias line).

Output common mode above its window
-----------------------------------

The class-A output follower taken from S4's node 2 put the pins at 0.83 V, above
the 0.75 V limit. The output stage now has a 300 ohm rppd level shift carrying
0.55 mA, with a long-channel sink at the pin, so the pins sit at 0.60 V at tt. The
shift and the sink's gds cost about 1.3 dB of gain, which is designed into R1 of
the biquads.

cmfb amplifier output in triode
-------------------------------

The node-1 load devices needed a Vsg of 0.78 V, so the cmfb amplifier's output
device had only 80 mV of Vds. The loads were widened from 32 um to 64 um.

cmfb phase margin
-----------------

With 0.6 pF on the cmfb amplifier's output, the four common-mode loops had 35 to 52
degrees of phase margin at tt and as little as 8 degrees at ff_cold (stability bench). The second pole is the section's own
node and follower chain, so the dominant pole was moved down by raising the capacitor
to 5.4 pF, which also holds ff_cold above 55 degrees.

cmfb polarity in S1
-------------------

In the biquads the cmfb loads act on node 1, and more load current lowers the
section output through the inverting loop. In S1 the loads act on the node that
feeds the output follower directly, so more load current raises the output. The
amplifier inputs are therefore swapped between S1 and the biquads.

S4's node-2 capacitor at its floor
----------------------------------

The fitted C2 of S4 is limited to 60 fF of bank capacitance because the node's own
parasitics (B2's gate, the fold and sink drains) already supply most of the design
value. S4 settles at f0 192 MHz and Q 1.05 against 205 MHz and 1.126, and the tuning
range of that node is smaller than the others. Trim takes up the fc shift and the
group delay ripple is 0.87 % at tt. This is open, and shares its fix with node 2's
headroom.

DC levels away from tt
----------------------

The common-mode reference vcm and S1's RL midpoint reference vrl are each a
constant-gm current times an rppd resistor. That current follows mobility, so vrl
reads 0.30 V at tt, 0.61 V at ss_hot and 0.07 V at ss_cold. S1's node then leaves its
range, and at ss_cold the biquads' node 1 rises to 0.98 V and node 2 falls to 10 mV.
The filter does not pass signal at ss_cold or ss_hot, and the output common mode is
0.44 V at ss_cold. The references need to be set by the levels they must match
(a replica of the section's own node), and this is the first task of the corner
work. The charts are ``doc/dc_chart_tt.txt``, ``doc/dc_chart_ss_cold.txt`` and
``doc/dc_chart_ff_cold.txt``.

Offset servo with too little loop gain
--------------------------------------

The first servo had a DC loop gain of 1.28, so a -20 mV input offset still left -10 mV at
the output. Its plain NMOS mirror held the amplifier's gain near 34, the injection
pair's heavy degeneration took most of the rest, and the injection tail source ran in
triode with 59 uA instead of 100 uA. The amplifier now has a cascoded mirror, the
injection pair is referenced to a static node and carries 200 uA from a low-overdrive
tail, and a resistor in series with the integrating capacitor cancels the sense
filter's pole. The loop gain is 247 with 88.7 degrees of margin at tt, and the
high-pass corner is 20 kHz. A 100 uA tail ran out of range in 5 of 30 mismatch samples.

S1 built on the inverting transconductor
----------------------------------------

S1 uses gm3pf, the folded inverting transconductor, where the plan has Gm1. With four
inverting sections the overall sign is positive, so the output pair needs no crossing.
The fold mirror's offset in S1 is held by the servo like the others.
