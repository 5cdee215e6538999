Design notes
============

Each note records a failure met while the circuit was brought up, its cause and its
fix. Figures come from the block benches (``make gm``, ``make sections``,
``make dcchart``, ``make levels``) and the sign-off benches run one at a time with
``signoff sim``, on the schematic netlist. The notes up to "S1 built on the inverting
transconductor" belong to the first circuit; the ones after it to the revised level
plan.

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

Revised level plan
------------------

The section outputs were moved from about 0.74 V to vref, near 0.29 V, and node 2
became an upper node over NMOS followers, so that the level chain fits 1.08 V at
ss_cold. The references are now replicas (vref over a replica of B2's sink, vrl over a
replica follower), the followers and headroom-setting sinks run on flat currents, and
rtune scales R3, R4 and R1 together. With the first circuit the sections passed no
signal at ss_cold and ss_hot; the revised circuit passes signal and trims at every
corner of the level plan. The levels are in ``levels.rst``.

Node-2 sink out of ratio with the X3 sink
-----------------------------------------

With both sinks on one line, the node-2 sink at 0.7 V of Vds carried 30 to 60 % more
current per width than the X3 sink at 0.16 to 0.21 V, so R3 carried current the wrong
way at ss_cold and B1's sink went into triode. The node-2 sink now has a cascode whose
gate is vrl, so its lower device sits near 0.3 V like the X3 sink, and it is 0.8 of
the X3 sink's width so that R3 always carries current into X3.

Operating point of four sections
--------------------------------

ngspice found no operating point for four sections in a row, although one to three
sections converged at once. The cells now carry ``.nodeset`` lines with their working
levels, and the simulator options are ``abstol=1e-10 vntol=1e-5`` (with
``reltol=1e-4``); with those the operating point is found at every corner of the level
plan in seconds. Tried on the four-section chain at ss_cold and not enough on their own:
more iterations (itl1), more gmin steps, a larger gmin, rshunt, and a transient
operating point (optran).

cmfb loop through the section
-----------------------------

The first revised cmfb drove all of node 1's load current, with 2.4 pF on its output,
and the biquads' common-mode loops crossed near 55 MHz with negative margin (-84 to
-76 degrees at tt), because a section's own response from its load current to its
output rolls off twice near its f0. The node-1 load is now split into a constant-gm part
and a cmfb part at six times the amplifier's output diode, and the amplifier's output
carries 18 pF. The biquads' loops read 69 to 79 degrees at tt. S1's loop, which acts on
the X sinks, read 47.5 degrees at tt with the X sinks at eight times the mirror and 49.8
degrees at four times. With 15 pF more on S1's amplifier output it reads 56.1 degrees at
tt, 65.0 at ss_hot, 47.1 at ss_cold and 46.9 at ff_cold. Halving the X-sink ratio as
well gave only 50.0 degrees at ff_cold and put the X sinks in triode at ss_cold, so it
was not kept. Each figure is from ``signoff sim signoff/reef_delay.toml stability
--corner NAME`` on the schematic. The small gain from more capacitance points to a
second pole near the crossing, not found yet, and the loop stays open (row loop_pm).

Output stage
------------

An output stage with a PMOS follower input, a local feedback loop to a wide output
device and its own common-mode loop was designed as a block (gain -0.15 dB, 1.47 GHz,
HD3 -63 to -71 dBc over five corners in its own bench), but with it the whole filter
found no operating point in ngspice at tt within 100 s. The stage used now is a 300 ohm
rppd level shift from each S4 output to its pin, with a source at the pin that the
common-mode loop sets and a matched sink at the S4 output, so that S4's follower drives
the pin and carries no DC current from it. The pins rest at twice vref (0.55 to 0.60 V).
Its loop is not broken in the stability bench yet (pending outbuf_cm_loop).

Gain and tuning range away from tt
----------------------------------

The whole ``.ci/run`` of the landing before the drawn sec4 (trim bench, schematic netlist, commit 6db4a61) gave:

=========== ========= ============== ============ =========
Corner      fc error  fc before trim ripple       gain
=========== ========= ============== ============ =========
tt          -0.57 %   +2.87 %        2.50 %       +0.10 dB
ss_cold     +1.34 %   -2.29 %        4.01 %       -5.27 dB
ss_hot      -8.12 %   -27.7 %        1.05 %       -3.01 dB
ff_cold     +15.3 %   +48.8 %        4.90 %       +2.18 dB
=========== ========= ============== ============ =========

The corner frequency moves far more than the rppd and cmim spread (-19 to +21 %) because
each node's capacitance is 40 to 60 % device parasitics (fitted at tt: 300 fF at S1's
node, 200 to 390 fF at the biquad nodes), and the follower gains (0.65 to 0.78 over the
corners) and the loop gains set by node 1 and node 2 (19 to 37 kohm) move with the
devices, which also moves the gain. The capacitor banks tune only their own share, so
their range does not reach. Three changes were made and recorded so far:

1. B2 from 160/1 um to 150/0.5 um, B1 from 80 to 40 um and the node-1 loads from 120 to
   80 um: the fitted parasitics fell from 230 to 460 fF to 130 to 390 fF per node, and
   every section met its f0, Q and gain at tt within 2 %.
2. S4 scaled to 1.5 kohm (R4) so that its C2 bank is not at its floor: S4's C2 bank
   went from -87 fF needed to +64 fF.
3. The cmfb load split (above): the trimmed gain at tt moved from -1.02 dB to +0.10 dB
   after R1 was refitted.

The capacitors were fitted at tt on the four sections with S4 loaded by 150 fF. In the
whole filter the output stage loads S4 with its pin's 1 pF through 300 ohm, and the
sections bench (``make sections``, tt, reset codes) reads S4 at 167 MHz and Q 1.09
against 205 MHz and 1.126, and the other sections within 5 % of f0 and 4 % of Q. Trim
takes up the fc shift and the ripple at tt is 2.50 %, but S4's bank values are to be
refitted with the output stage in place.

With the drawn sec4 and the changes of the notes below, the clean-clone run at 5884e1c
reads fc_error -0.01, -0.69, -3.23 and +16.4 % and passband_gain +0.09, -3.83, -3.07 and
+2.17 dB at tt, ss_cold, ss_hot and ff_cold, so fc_error stays pending at ff_cold and
passband_gain away from tt. The next step
is to take node 1 and node 2's resistance up (the reference paper's positive-feedback
output stage) and the followers' gain spread out of the loops.

HD3 at tt
---------

HD3 at 400 mVpp and 25 MHz reads -39.5 dBc at tt, up from -22 dBc in the first circuit
(-44.2 dBc at ff_cold, -28.7 dBc at ss_hot, -20.9 dBc at ss_cold),
because node 2 now sits 0.56 V under vdd at tt instead of 50 mV over its sink's Vdsat. The row
stays pending. Node 2's resistance falls from 22 to 16 kohm between the negative and the
positive peak (block bench gm at tt), and the loop gain around each biquad, estimated from the section fit and the node
resistances, is only about 4, so the node's nonlinear resistance reaches the output. The per-biquad HD3 bench and
the 6 dB lower internal swing of the plan are the next steps.

Positive-feedback loop gain under mismatch
------------------------------------------

The first mismatch run of T0 (``signoff sim signoff/reef_delay.toml pfloop --samples 30``,
schematic) read 0.29 to 0.82, with 3 of 210 loop values above 0.8. Its spread (one sigma
0.08 to 0.13 per loop) came from the bench, not from the halves: each loop was measured
on two copies of the half, one for the voltage and one for the current injection, each
with its own mismatch draw, and each copy's X node was held by a voltage source at the
level of filter copy a, a third draw. A half whose gate diode or common-gate device
is a few millivolts off then carried a common-gate current 10 to 20 % off its own,
which a half in the filter never does: there X is held by R, ten times r_x, so its level
follows the half. The bench now measures each loop on one copy of the half with both
injections (two AC runs, as the common-mode loops are measured), with X held at AC ground
by 1 uF and fed its DC current as in the filter: through a copy of the section's own
resistor bank from the driving node's level, or for S1, whose X node also carries the
section's sinks and the servo, as the current that reaches X from outside the cell in
filter copy a. A level out of range stops the run with an error instead of a figure (one
sample of the first version of this bench read 3e-5 because its operating point had
failed). With it, 30 samples at tt read 0.43 to 0.62 at worst per sample (one sigma
0.03 to 0.07 per loop) on the schematic.

S1's common-mode loop through vrl
---------------------------------

S1's cmfb loop read 47 degrees at ss_cold and ff_cold after the attempts in "cmfb loop
through the section". Its loop gain (voltage injection at the sense input of S1's cmfb,
a scratch deck of the stability bench's filter copy a) showed a second pole near 5 MHz,
from vrl: S1's RL halves return their common-mode current to vrl, which came from a
20 uA chain with 12 kohm of rppd under a 2.4 pF capacitor, so the common-mode resistance
of S1's node was RL plus twice about 20 kohm. With vrl replaced by an ideal source of the
same level in that scratch deck, the DC loop gain fell by 15 dB and the margin rose from
57 to 88 degrees at tt. The vrl chain is now ten times wider and carries 200 uA, for about
2 kohm. ``signoff sim signoff/reef_delay.toml stability --corner NAME`` (schematic) then
read the worst loop at 73.1 degrees at tt, 73.9 at ss_cold, 78.3 at ss_hot and 65.2 at
ff_cold, where the worst is now S3's loop; S1's reads 71.6 at ff_cold.

MIM plates above the kit's limit
--------------------------------

The layout's DRC run showed that one cap_cmim may hold at most 5625 um2 (rule MIM.g), and
the cmfb's 110 um square, S1's 100 um square and the servo's 100 um square were larger.
Each is now two or four units in parallel (four of 55 um in the cmfb, two of 70 um in S1,
two of 70.7 um in the servo), with the same area and a little more edge.

Common-gate current and HD3 at ss_cold
--------------------------------------

The new block bench hd3sec (``make hd3sec CORNER=NAME``) drives each section alone to
400 mVpp differential at 25 MHz. Before the changes below, it read S1 to S4 at -55.2,
-52.8, -52.2 and -48.7 dBc at tt and -50.6, -41.5, -40.5 and -31.7 dBc at ss_cold. The four
add nearly in phase (within 30 degrees), which accounts for the whole filter's -39.5 dBc
at tt. At ss_cold Gm1's common-gate branch rested at 71 to 120 uA while R1 carries
+/- 60 to 75 uA of signal, so S4's common gate fell to 12 uA at the peaks; the flat share
of the X sink (60 uA) was below R1's DC current there (105 uA). Changes, each with the
hd3 bench at tt and ss_cold (``signoff sim signoff/reef_delay.toml hd3 --corner NAME``,
schematic) unless named:

1. The revised level plan (above): -22 dBc to -39.5 dBc at tt; -20.9 dBc at ss_cold.
2. gm1pf's flat X sink from 60 to 140 uA (S1's own flat sinks 80 uA smaller, so S1's
   total stays): hd3sec at ss_cold S2 to S4 -45.3, -44.1, -38.2 dBc, and at tt S1 to S4
   -53.6, -53.2, -52.5, -49.5 dBc; the whole filter -41.1 dBc at tt and -27.7 dBc at
   ss_cold. r_x of gm1pf fell from 111 to 84 ohm at tt and from 255 to 170 ohm at ss_cold
   (block bench gm), so the trimmed gain rose to +0.69 dB at tt and -3.33 dB at ss_cold
   (from -5.27 dB); R1 of S2 to S4 and S1's R were raised 2 % to bring tt back to +0.10 dB.
   A sink of 220 uA was tried first and put S1 at -28 dBc at tt (hd3sec), so it was not kept.
3. A flat 60 uA share on gm3pf's X sink, with the same on its node-2 sink: hd3sec at
   ss_cold unchanged (S2 -45.2, S4 -38.2 dBc), so Gm3 does not limit, and it was reverted.
4. The output stage's sinks at S4's outputs from 520/0.5 um to 1040/1 um: with ideal
   sinks S4 reads -54.2 dBc at tt against -49.7 dBc (hd3sec), because each sink's output
   conductance moves with S4's swing; 1040/0.5 um gave -49.6, 260/0.25 um -48.3,
   1040/1 um -51.3 and 2080/2 um -52.4 dBc. With 1040/1 um the whole filter read
   -41.3 dBc at tt against -41.1, and fc before trim moved from -0.1 to +3.7 %, because the
   wider sinks load S4's output; with the drawn sec4 (below) S4's node capacitance has no
   room to spare, so the change was reverted.

The row stays pending. The biquads miss the -55 dBc hold of the plan by 2 to 6 dB at tt
and more at ss_cold, where the filter's gain is also 3.3 dB low, so the earlier sections
carry more than the output's swing. The 6 dB lower internal swing (S1 attenuating, the
output stage gaining it back as one more resistor-defined transconductor) is the next
step; it needs a new output stage that drives the pins' 1 pF through less than about
300 ohm, and it was not built.

Drawn sec4
----------

sec4 is drawn by ``tools/sec4_layout.py`` (``make layout``) and signed off alone by
``signoff run signoff/sec4.toml`` (DRC, LVS, its offset row and the planted layout fault).
The first floorplan, with a shared side channel of Metal3 lines about 300 um tall, put
200 to 212 fF of wiring on each of nodes 1 and 2; the extracted sec4 then fitted at 78.9 MHz
against 158.6 MHz on the schematic (the row bench of ``signoff/sec4.toml``, sec4 alone).
The second, with each row mirrored about the centre line and the nets shared between rows
in a bundle of Metal5 lines at the centre, cut this to 95 to 134 fF (3,790 fF in all), and
the whole filter's trim bench at tt with the extracted sec4 read gd_ripple 7.7 % (2.3 %
with the schematic sec4). The third puts the node-1 and node-2 rows side by side, the
devices on those nodes nearest the centre and their tracks lowest in each channel: 82 to
93 fF on node 1, 67 to 75 fF on node 2, 3,631 fF in all, 85,964 um2. With it, C1 and C2 of
S4 were lowered from 269.2 and 64.5 fF to 190.0 and 35.0 fF of bank, and the trim bench
read gd_ripple 4.76 % at tt, 3.64 % at ss_hot and 6.47 % at ss_cold (``signoff sim
signoff/reef_delay.toml trim --corner NAME``, extracted sec4). Even with both banks removed
the extracted S4 fits below the 205 MHz that the transfer function asks of it in the
filter (155 MHz, Q 0.99, with the second floorplan), so the rest has to come from a layout
with one cluster per integrating node, or from S4's impedance level; a lower R moves more
signal current through Gm1, which is the limit of HD3 at ss_cold. The n half's nodes carry
about 11 % more wiring than the p half's, which is not explained yet.

The fourth floorplan (commit f3d5efb) stacks one cluster of rows per integrating node:
node 2's rows at the bottom (C2, then the NMOS row with the cascode, B2 and its sink, C2's
switches and Gm3's common gate, then the PMOS row), node 1's at the top (R4, the PMOS
loads, the NMOS row with Gm1's common gate, B1 and C1's switches, then C1), and the cmfb,
the X sinks and R1/R3 between them. Resistors hang from their row's top line with the
node ends up, the Metal4 track pitch is 0.6 um, and which half's track lies lower
alternates from channel to channel. Wiring (extracted, sum of the Cw capacitors on each
net): node 1 60.9 and 61.6 fF (82.3 and 92.9 before), node 2 55.5 and 55.3 fF (67.0 and
74.6), X1 142.6 and 131.5 fF, X3 135.8 and 123.4 fF, the outputs 104.2 and 103.3 fF
(95.0 and 97.9), 3,752 fF in all; 101,780 um2. The halves now differ by about 1 % on
nodes 1 and 2. ``signoff run signoff/sec4.toml``: SIGNOFF PASS; the planted fault's patch
was rewritten for the new script with the same change (p's R3 in four pieces out of the
centroid). The sec4_row bench reads the extracted S4 alone at 122.6 MHz, Q 1.26, and the
schematic at 159.2 MHz, Q 1.15 (tt, the banks below).

S4's banks were then refit in the whole filter, with the wider capacitor units of the next
note in place: the trim bench at tt, ss_cold and ff_cold (``signoff sim
signoff/reef_delay.toml trim --corner NAME``, each pair of values drawn and extracted)
read gd_ripple, in %:

====================  =====  =======  ======  =======
C1, C2 of S4 (fF)     tt     ss_cold  ss_hot  ff_cold
====================  =====  =======  ======  =======
190, 35               4.01   5.07     3.18    5.26
190, 20               3.87   5.81             5.09
230, 35               5.20   6.95             6.38
170, 35               4.50   6.04             4.68
170, 45               4.47   5.93             4.81
150, 35               3.96   5.50             4.20
150, 45               3.87   5.41             4.27
130, 35               3.39   4.97     2.41    3.77
120, 30               3.14   4.74     2.35    3.52
110, 35               3.32   4.48     2.17    3.37
110, 40               3.29   4.62     3.33    3.39
====================  =====  =======  ======  =======

110 and 40 fF are kept: every corner meets gd_ripple and fc_error (+1.84, +1.93, +3.69
and -2.62 %), with the least margin of the pairs tried (0.38 points of gd_ripple at
ss_cold, 1.31 points of fc_error at ss_hot); 110 and 35 fF read fc_error -4.35 % at
ss_hot. The lower C1 takes S4's Q down towards its design value, which the extra wiring
on node 2 had raised. Connecting C1's plates below their row, and R4's neighbouring
pieces locally, would take node 1 to about 50 fF (not built).

Tuning range at ff_cold
-----------------------

fc_error at ff_cold ended with both codes at their ends at +16.4 % (three changes recorded
under gain and tuning range away from tt). The trim sweeps of the clean-clone run at
abe019b showed what each end of the range needs: relative to the reset codes, ff_cold
needs fc 0.678 times lower and ss_hot 1.28 times higher, against 0.745 and 1.29 available.
Every capacitor bank's binary units were made larger and its fixed part smaller, with the
nominal value kept at ctune 011 (``tools/gen_banks.py``):

1. Units 1.7 times as large (0.116, 0.231 and 0.462 of the nominal, fixed part 0.653),
   with the third floorplan: fc_error -2.18, +1.59, +3.25 and +7.58 % at tt, ss_cold,
   ss_hot and ff_cold; gd_ripple 4.62, 6.78, 4.39 and 6.31 %.
2. Units twice as large (0.136, 0.272 and 0.544, fixed part 0.592): fc_error -0.83,
   +1.15, -2.00 and +4.00 %; gd_ripple 4.45, 6.67, 3.50 and 5.87 %. Kept.

With the fourth floorplan and S4's refit (above), fc_error is met at every corner. One
ctune step is now 6 to 7 % of fc at tt (it was about 3.5 %), and rtune's finer steps place the
trimmed fc.

Operating point of the extracted sec4
-------------------------------------

The extracted sec4 is a flat netlist without its cells' ``.nodeset`` lines. At ff_cold the
trim bench's run at codes 111/111 found no operating point by gmin or source stepping and
did not finish its transient fallback in 22 minutes of CPU time. With the starting levels of
S4's half nodes given in the top cell (and in the stability benches' filter copies) the
same deck found its point in 13 seconds.

Crossing at ss_cold with bcs passives
-------------------------------------

At ss_cold_bcs ngspice finds the whole filter's operating point only by its transient
fallback (``make crossings``). There the common-mode loops hold the section outputs 35 mV
off vref (S1 and S3 at 0.222 V, S2 and S4 at 0.29 V against 0.256 V), so some cmfb
devices run out of range. Starting levels for the bias cell's lines did not help. This is
open (pending crossings_op_ss_cold_bcs).

Common-mode loops with the drawn sec4
-------------------------------------

The clean-clone CI run with the extracted sec4 read the biquads' cmfb loops at 6.3, 12.2 and
6.7 degrees at ff_cold (62.5 to 74.3 degrees with the schematic sec4,
``signoff sim signoff/reef_delay.toml stability --corner ff_cold --schematic``). A one-copy
deck cut from that run's stability bench (S4's loop broken, extracted sec4) showed S4's own
loop crossing at 12.6 MHz, rising again above 0 dB near 28 MHz and crossing a third time at
35 MHz with 7 degrees: the drawn S4's common-mode response peaks there. With 18 pF more on
S4's cmfb output (four more 55 um units, drawn) the same deck crosses once, at 7.1 MHz
with 80 degrees. S2's loop in its own one-copy deck then crosses once at 30 MHz
with 35 degrees, with a peak of +4 dB between 10 and 100 MHz, although S2 is not drawn;
S2's loop gain in that deck is nearly flat between 10 and 30 MHz (+4.9 dB at 10 MHz,
+1.3 dB at 16 MHz, -0.7 dB at 25 MHz with the schematic sec4, where it crosses at 20 MHz
with 68 degrees); with the extracted sec4 it reads +1.1 and +0.6 dB at 16 and 25 MHz and
crosses at 30 MHz with 35 degrees, and tying the servo's sense to a fixed level moved
this only to 41 degrees. So S2's own loop is marginal at ff_cold, and about 1 dB from the
rest of the filter moves its crossing into the phase drop near S2's f0. The fix is to put
the biquads' crossings well below that flat region (twice the capacitance on every cmfb
output, or half the cmfb part of the node-1 loads). The cmfb cell now carries 36 pF
(eight 55 um units), and sec4's own 18 pF was taken out again, so S4 keeps 36 pF. In the
one-copy decks at ff_cold with the extracted sec4, S2's loop then crosses once at 7.9 MHz
with 80.5 degrees and S3's at 7.9 MHz with 74.3 degrees, and their gain stays 2.2 and
2.7 dB under 0 dB between 10 and 100 MHz; the gain margin at that peak is small.

Stability bench time-out with the drawn sec4
--------------------------------------------

In the clean-clone run at 1f54213 the stability bench (six whole-filter copies, each with the
extracted sec4) did not finish within signoff's 30 minutes at tt, ss_cold and ff_cold; its
log ends in ngspice's dynamic gmin stepping, after a "singular matrix" warning at a net of
the extracted sec4 (net_n6_1_205_73, inside the chain of rppd pieces of one of R4's switched
segments, which hangs from node 1 on a switch that is off at the reset code). The run
before, at 5884e1c, with four cmfb units fewer in the drawing, finished in 16 to 21 minutes
a corner. Why the operating point stalls was found in this order (operating-point-only copies
of the tt deck, run by hand in ngspice):

- The extracted sec4 is flat and carries none of its cells' .nodeset lines. The copies gave
  S4's half nodes their levels, but not S4's outputs (bqhalf's ``out``) nor its cmfb's
  ``e``. Without those two, the first Newton solve meets a singular matrix at a net that
  only rppd pieces touch, and ngspice falls back to gmin stepping: 225 s for one operating
  point of the six-copy deck with the sparse solver, and four operating points a run.
- With those levels added, Newton converges directly, but each operating point still took
  about 110 s: the extracted wiring capacitors make the sparse solver's factors fill in
  (the deck has 25,448 unknowns). ngspice's KLU solver takes 8 to 16 s for the same
  operating point and gives the same figures to the printed digit.
- KLU refuses a .nodeset on a node that only rppd touch (the output stage's divider taps
  hp, hn and cms). Those three levels follow the pins through the dividers, so the output
  stage now sets only its pins and cmr.
- The bench's measurement loops (a nutmeg ``while`` over 201 points for each of 13 loops)
  took about 190 s of interpreter time; they are now whole-vector expressions.

tools/gen_stability.py now takes S4's starting levels from the cells' own .nodeset lines,
mapped through sec4's instances (one place instead of three), and writes ``.options klu``
into the stability and pfloop decks. The stability bench at tt went from 17 min 15 s to
1 min 17 s (signoff sim, one corner, this machine idle) with the same figures: loop_pm 79.5
to 92.5 degrees, pf_loop_gain 0.50 to 0.57. At the four corners with the extracted sec4,
loop_pm reads 74.0 degrees at worst (ff_cold, S3's cmfb) and pf_loop_gain 0.38 to 0.65; both
rows are met. The top cell's .nodeset line (cells/reef_delay.spice) still lists S4's levels
by hand; it now gives S4's outputs and cmfb level as well, and the trim, function, hd3,
startup, power and offset benches use KLU too (the trim at ff_cold: 70 s, the same
figures). The noise bench keeps the sparse solver, because KLU breaks .noise.

One more finding from those hand runs, not followed up: with gmin stepping switched off
(``.option gminsteps=0``, so that ngspice goes to source stepping) the same tt deck
converged to a second operating point, with the outputs 55 mV apart (0.620 and 0.564 V),
each section's outputs 28 to 30 mV apart in alternating sign, and the servo's reference
``ref`` at 0.435 V against 0.396 V. The benches take the first solution; the startup bench,
which powers the filter up in a transient, settles with its outputs matched at every corner.
Whether the second solution is a state the circuit can hold was not checked.

The rtune sweep with the drawn sec4
-----------------------------------

The trim bench now prints each code's 1 MHz gain beside its fc, and the spread of that
gain over the rtune sweep. With the extracted sec4 (``signoff sim
signoff/reef_delay.toml trim --corner NAME``, at commit 1230602 plus this bench change),
fc does not fall monotonically with rtune: it rises from code 011 to 100 at every corner
(97.45 to 99.99 MHz at tt, 96.13 to 99.30 at ss_cold, 81.90 to 83.65 at ss_hot, 136.08 to
141.93 at ff_cold), and bit 0 moves fc more than bit 1 (116.75, 107.22, 105.45 MHz for
codes 000, 001, 010 at tt). With the schematic sec4 (``--schematic``, tt) the sweep falls
in steps of 2.7 to 4.9 MHz, from 116.68 to 89.11 MHz.

Cause: R4 runs from node 1 to the section output, and each of its switched branches has
its switch at the output end, as the level table asks (R17). A branch that is off hangs
from node 1 as an RC stub, so its capacitance, which the drawn sec4's wiring makes much
larger than the rppd's own, moves onto node 1 when its bit turns off. The branches' lengths
go as 4:2:1 from bit 0 to bit 2, against conductances of 1:2:4, so bit 0 moves the most
capacitance for the least conductance. To check this, the 661 extracted wiring capacitors
that touch the nets of S4's R4 branches were removed from a copy of the tt netlist and
codes 010 to 101 at ctune 110 were rerun by hand in ngspice: fc read 102.43, 96.82, 95.70
and 90.38 MHz, falling at every step (105.45, 97.45, 99.99 and 92.17 MHz with them). The
smaller step at 011 to 100 that stays, also seen on the schematic, comes from the rppd's
own capacitance in the same way.

The gain over the rtune sweep spans 0.12 dB at tt, 1.06 dB at ss_cold, 0.18 dB at ss_hot
and 0.27 dB at ff_cold (extracted sec4), against the 0.1 dB that the plan asks, and 0.14
dB at tt on the schematic: rtune scales R1, R3 and R4 but not the common-gate devices'
r_x in series with R1 (84 and 170 ohm for gm1pf at tt and ss_cold), so each biquad's gain
moves with the code by about r_x/R1 of the code's share.

Not fixed. A series string with shorting switches would leave no stub, but its 43 to 171
ohm segments need switches of a few hundred um at a 3 % share, and a switch on node 1's
end has no overdrive at ss_cold; the next step is to draw the branches' pieces so that
little wiring couples them to node 1, and to give each bit's branch a capacitance in
proportion to its conductance (unit branches). Both stand in signoff/pending
(rtune_monotonic, rtune_gain_spread).

With the clustered floorplan and the doubled capacitor units (clean-clone run at 89315f5)
the step from rtune 011 to 100 still rises: 93.80 to 96.63 MHz at tt, 93.41 to 97.24 at
ss_cold, 86.60 to 89.70 at ss_hot and 112.94 to 118.07 at ff_cold; the gain spans over the
sweep are unchanged (0.12, 1.06, 0.18 and 0.27 dB).

Two layout attempts followed (``make layout``, ``signoff run signoff/sec4.toml`` SIGNOFF
PASS after each, then the trim bench at tt, ff_cold and ss_cold):

1. R4's switched branches drawn as serpentines beside their own switches, joined in their
   row by short Metal2, with only node 1, the output and the code lines reaching the
   channel: the wiring on each R4 branch fell from about 50, 40 and 30 fF to under 3 fF,
   and node 1's to 55 to 57 fF. fc fell at every rtune step at tt (116.02 to 85.65 MHz at
   ctune 011, 100.03 then 99.59 MHz at 011 and 100), but still rose from 011 to 100 at
   ff_cold (111.92 to 112.41 MHz) and ss_cold (101.31 to 101.58 MHz). Removing wiring from
   copies of the ff_cold netlist showed that the rest came from R1's and mostly R3's
   branches (R3's removed: 109.56 then 107.91 MHz), which hang from the input and B1.
   The R4 branches' two halves are now mirrored across the centre line rather than
   interleaved piece by piece.
2. R1's and R3's branches drawn the same way: their wiring fell from 445 and 355 fF in
   all to 19 and 17 fF, X1 and X3 from 123 to 143 fF to 108 to 123 fF, and fc falls at
   every rtune step at tt (118.61 to 90.08 MHz at ctune 010), ff_cold (123.81 to 93.83 at
   111) and ss_cold (112.12 to 85.10 at 010). The branch wiring had held fc about 4 % up,
   so fc before trim fell by about 4.4 % (tt -4.84 %); the trim still lands within 2.1 %.
   sec4's area is 94,075 um2.

The Verilog-A model
-------------------

The model (``model/``, compiled by OpenVAF) is the first-order section, the biquad and the
offset servo, each written as its equations with internal state nodes, since OpenVAF has
no Laplace operator: the section's H(s) with w0, Q and gain as parameters, the static
polynomial u = x + a2 x^2 + a3 x^3 at the section's input (the V-to-I conversion of R1
into the common-gate X node, where the section makes its distortion), and an offset at
its output. The output stage is the first-order module again, with its gain and its
pole; the filter's excess delay is not carried. The model bench (``benches/model.py``)
trims the transistor filter, simulates the blocks at the same corner and trimmed codes
(S1 with the servo closed around it, S2 to S4 each driven through 100 ohm at the previous
block's output level and loaded by a copy of the next section's input, S4 into the output
stage with the pins' loads), fits them, and runs the model filter's .ac.

The output stage's pole is carried because the fit needs it: it sits at 455 to 556 MHz
with a gain of 0.92 to 0.93, and without it the model's fc reads 1.8 to 2.7 % above the
model with it (102.26 against 104.68 MHz at tt, 103.35 against 106.12 MHz at ss_hot, from
the parameters of the second attempt below). The excess delay is not carried: fc is read
on the magnitude, which a delay does not change, so the model's group delay lacks the
sections' excess phase (13 to 21 degrees at 100 MHz in the biquads, model bench blocks).

Attempts on row model_fc, each ``signoff sim signoff/reef_delay.toml model --corner C``:

1. Each block fitted as in the sections bench, on the complex response with a pure delay
   from 1 MHz to 1.5 f0: the model read 99.21 MHz against the transistors' 101.84 MHz at
   tt, -2.58 %. The product of the blocks' own measured responses gave 101.48 MHz (-0.36
   %), so the blocks were right and the fit lost 2.2 %: the pure delay cannot carry the
   biquads' excess phase, and the fit traded magnitude for phase, 0.05 to 0.09 dB low at
   100 MHz in each biquad.
2. Magnitude only, from 1 MHz (S1 from 2 MHz) to each block's design f0, which holds the
   passband and the corner: +0.36 % at tt, -0.06 % at ss_cold, -0.36 % at ss_hot and +1.32
   % at ff_cold. With sec4's switched branches redrawn (the rtune sweep below) and the
   servo's new cascode bias, the trimmed codes moved and the same fit read +1.32 % at tt
   and +2.60 % at ff_cold, while the products of the blocks' measured responses stayed
   within 0.7 % of the transistors. Each block's fit was within 0.03 dB up to 150 MHz; the
   difference was S1's block response, which the servo loop lifts by 0.12 dB at 1 MHz at
   ff_cold, where fc's reference gain is read. A pure integrator gives no lift there: the
   servo's own response, 1/lowpass - 1/response of the S1 block, showed a second pole at
   0.63 to 1.13 MHz (the sense filter and the amplifier), which turns the loop's phase
   toward positive feedback near 1 MHz.
3. The servo module carries that pole after its integrator, fitted with the rate from the
   S1 block's response between 1 kHz and 1.5 MHz: +0.20 % at tt, +0.27 % at ss_cold, -0.18 %
   at ss_hot and -0.03 % at ff_cold.

The servo's systematic offset
-----------------------------

The first S1 block had the servo sense S1's outputs directly, at 0.30 V, where in the
filter it senses the pins at 0.59 V. Its input pair then sat 0.15 V lower, which left the
integrator's output-side PMOS at the edge of saturation at ss_hot: the servo held 6.75 mV
of offset, and the model's HD2 at 400 mVpp read -45.0 dBc at ss_hot. Two DC sources in
series with the servo's inputs now stand for the output stage's level shift, as the S4
block's output stage makes it.

With that, the servo still held 5.2 mV at ss_cold and at ss_hot with nominal devices,
and the model's HD2 read -44.7 dBc at ss_cold and -47.4 dBc at ss_hot: the sections' cubic
terms turn a DC difference at their inputs into HD2 (3 a3 Vdc A / 2 a section, the four in
phase). The transistor filter shows it too: the hd3 bench at ss_hot (``signoff sim
signoff/reef_delay.toml hd3 --corner ss_hot``) read HD2 -45.7 dBc. Cause: the mirror
under the integrator's pair had its diode half at its own Vgs and its other half under a
cascode from a fixed bias, 0.12 V lower at ss_cold, so the halves ran at different Vds.

1. A low-voltage cascode on both halves: 0.58 mV at ss_cold (HD2 -71.1 dBc), but at ss_hot
   the diode's Vgs is only 0.10 V in weak inversion and leaves no room for a cascode under
   it (9 mV of Vds), 6.7 mV (HD2 -45.2 dBc). Reverted.
2. The cascode's gate from a copy of the tail current through a replica of the diode
   under a replica of the cascode (xn11, xn12), so that the cascoded half's drain follows
   the diode: -1.6 mV at tt, -1.3 mV at ss_cold, -4.1 mV at ss_hot and -0.9 mV at ff_cold;
   model HD2 -68.3, -56.0, -49.2 and -80.3 dBc (model bench, the runs of attempt 3 above).
   Kept.

What remains at ss_hot: both mirror halves run at 0.08 to 0.10 V of Vds in weak inversion
at 85 C, under 4 UT, where a few mV of Vds still move their current. A mirror at a higher
current density with the same area (2.5/16 um instead of 10/4 um) would put both in
saturation at every corner; it is not built.

Tuning range at ss_hot after the branch redraw
----------------------------------------------

With sec4's switched branches redrawn, fc before trim fell by about 4.4 %, and the
clean-clone run at c75d11c trimmed ss_hot at the end of both codes (ctune 000, rtune 000)
to -4.64 %, 0.36 % inside row fc_error. The fixed part of every capacitor bank was
lowered (``tools/gen_banks.py``, ``make banks``, then ``make layout``, ``signoff run
signoff/sec4.toml`` SIGNOFF PASS and the trim bench at each corner named):

=========== ================== ================== =======
CAP_FIXED   ss_hot fc          ff_cold fc         tt fc
=========== ================== ================== =======
0.592       -4.64 % (000/000)  -1.56 % (111/110)  -2.01 %
0.570       -3.29 % (000/000)  -0.56 % (111/110)
0.540       -1.29 % (000/000)  +0.93 % (111/110)  +0.70 %
=========== ================== ================== =======

0.540 is kept. The banks' parasitics do not scale with the fixed part, so fc at code 000
rises by less than the bank falls. ss_hot still trims at the end of both codes.

Gain budget of revision 2
-------------------------

The block bench ``make gain CORNER=NAME`` runs the trim rule (through ``signoff sim``,
extracted sec4), then the whole filter on the schematic netlists at the trimmed codes, and
prints each stage's 1 MHz gain with the terms of the gain budget: r_x/R of every
transconductor from the X node's voltage against the drop across its resistor, the
followers' gains, K = a1 a2 Gm3 r2 as the loop gain from node 1 back to node 1, the node
resistances r1 and r2 from the operating point's output conductances, E = (1 + R4/r1)/K,
and alpha1 derived from the section's gain, E and the banks' resistances, which the bench
measures on spare copies of the banks at the same corner and codes. Its total gain agrees
with the trim bench within 0.03 dB. Run at a0aded3 (``make gain CORNER=NAME``):

======================== ======= ======= ======= =======
Term                     tt      ss_cold ss_hot  ff_cold
======================== ======= ======= ======= =======
codes (ctune/rtune)      011/011 010/100 000/000 111/110
S1 gain                  0.984   0.906   0.896   1.056
S1 r_x/R                 0.158   0.217   0.203   0.113
S1 follower gain         0.783   0.804   0.762   0.804
S2 gain                  -1.044  -0.938  -0.955  -1.095
S2 r_x1/R1               0.077   0.138   0.105   0.057
S2 K                     5.78    4.62    4.24    7.15
S2 r1 (kohm)             4.03    7.18    4.03    4.19
S2 r2 (kohm)             20.7    18.9    17.8    22.2
S2 alpha1                0.912   0.862   0.907   0.904
S4 gain                  -1.027  -0.885  -0.940  -1.080
S4 r_x1/R1               0.107   0.214   0.143   0.078
S4 K                     6.76    5.40    4.86    8.48
output stage gain        -0.933  -0.914  -0.921  -0.941
total (dB)               +0.22   -3.80   -3.06   +2.19
======================== ======= ======= ======= =======

r_x/R doubles from tt to ss_cold, K stays between 4 and 9 with one device at node 2, and
alpha moves 5 %. These are the three terms that revision 3 takes on.

HD3 bench level
---------------

The hd3 bench corrected its source amplitude twice and then took the FFT at whatever level
it had reached: 385 mVpp at ss_cold and 391 mVpp at ss_hot. It now scales the source until
the output reaches 400 mVpp within 1 % (five attempts at most) and otherwise fails with the
level reached. At ss_cold (``signoff sim signoff/reef_delay.toml hd3 --corner ss_cold``,
schematic sec4) the output read 345.8, 385.0, 395.2 and 398.4 mVpp for sources of 633,
733, 761 and 771 mVpp, and HD3 read -26.7 dBc. The filter does not compress before
400 mVpp there; its gain is 3.8 dB low, so its sections carry more than the output's swing.

Revision-3 blocks
-----------------

The blocks of revision 3 are in ``cells/rev3``, each in place of the cell of the same name,
and each has a block bench of its own in ``benches/blocks/rev3`` (``make BENCH REV=3
CORNER=NAME``; ``make revision3`` runs them all at the seven corners into
``doc/revision3_blocks.rst``). They are not wired into the filter that the rows judge. The
notes below record each block's attempts, with figures from its bench at tt, ss_cold,
ff_cold and ff_hot_low unless named.

r_x tracking
~~~~~~~~~~~~

The common-gate devices' r_x = (1 - T0)/gm must follow rppd within 4 %. Every common-gate
branch now carries seven core currents of a constant-gm core at the common-gate device's
length and density, and each X sink is the core share plus a replica of its resistor's DC
current (a ninth-scale copy of R1 from its driving level to a replica X node, on the lines
vbs2, vbs3 and vbs4).

.. list-table::
   :header-rows: 1
   :widths: 4 52 28 22

   * - #
     - Change
     - r_x/R of gm1pf fed from vref
     - T0
   * - 1
     - 0.13 um core, 4:1 pair, 1 um mirror; replica X sinks; flat share removed
     - 0.0727 / 0.107 / 0.0538 / 0.0756 (-29 % to +53 % of tt)
     - 0.593 / 0.525 / 0.662 / 0.567
   * - 2
     - core drains held at one level by low-voltage cascodes, wide 2 um mirror, cascoded
       copy for vbp
     - 0.0745 / 0.0998 / 0.0595 / 0.0749
     - 0.592 / 0.526 / 0.662 / 0.562
   * - 3
     - gm1pf's replica folded through an NMOS diode so that its drain rests near the
       common gate's; gate replica at xm5's own width
     - 0.0701 / 0.0717 / 0.0641 / 0.0740 (-8.5 % to +8.1 %)
     - 0.603 / 0.639 / 0.629 / 0.558

The core's gm Rb first moved -13 % to +8 % over the corners because its two NMOS drains sat
at different Vds (one at its own Vgs, one a PMOS Vsg under vdd), which the drain-induced
barrier lowering of 0.13 um devices turns into current; with the drains held equal in a
study deck gm Rb held within 1.2 %. After the third change the core holds -5.8 % to +3.0 %
and r_x/R -8.5 % to +8.1 % (gm1pf from vrl -9.8 % to +9.3 %, gm3pf -7.9 % to +8.6 %), still
outside 4 %. With the sections' refit resistors in the replica lines, ``make revision3``
(``doc/revision3_blocks.rst``) reads gm1pf from vref at -8.4 % to +8.2 % and gm3pf at -7.3 %
to +4.6 %. What remains is T0 (0.558 to 0.649): T0 = gm2/gm5 with xm5 in strong inversion
and xm2 in moderate inversion, so their gm/Id ratio moves with temperature. xm5 at xm2's
density with an rppd in its source would hold it, at the cost of the gate node's pole (near
480 MHz, estimated); not tried. Two further attempts on the replica X-sink lines (a fold
diode with a current subtraction, and a smaller follower) read -17 % to +20 % and -9.5 % to
+9.1 % and were reverted. alpha of gm1pf holds within 0.6 % of tt; gm3pf's moves 3 % with
its fold mirror's ratio.

A fourth attempt took on T0 alone (the gm bench of revision 3, one corner at a time; none
kept, so ``cells/rev3`` is unchanged by it). The measured loop gain splits into three
factors, T0 = (gm2/gm5)(xe/xd)/(1 + L_d2)/(1 + L_g), where L_d2 (0.14 to 0.27) is the share
of xm2's current lost at its drain node to output conductance and L_g (0.08 to 0.15) the
conductance load on the gate node; both grow at the hot corners, and they, more than gm2/gm5
(-4.3 % to +6.3 %), move T0. xm5 at xm2's density over an rppd source resistor moved r_x/R
to +13.2 % at ss_cold and -13.2 % at ff_cold, since T0 then follows gm R in the same
direction as the common gate's own error. xm5 as a like device held by a flipped voltage
follower held gm2/gm5 within -0.8 % to +3.6 % with the gate node's pole at 1.1 to 1.6 GHz,
but T0 still moved -0.027 to +0.039 and the follower lacked 66 mV at ff_hot_low; with a
cascode over xm2 as well, T0 held -0.017 to +0.026 but xm2 fell into triode and the pole to
355 to 560 MHz. Beside T0, xm1's gm R itself moves -10.4 % (ss_cold_bcs) to +5.2 %
(ff_cold_wcs), following the common gate's current error of -2.5 % to +12.5 %, which comes
from the replica X-sink lines (X against the replica's X level, up to 26 mV apart) and the
core's gm Rb. That term has to be closed first: with T0 held and gm R still moving, r_x/R
gets worse at ss_cold.

Node 2 with a cascode
~~~~~~~~~~~~~~~~~~~~~

gm3pf's fold output carries a low-voltage PMOS cascode whose gate comes from one small
diode on a constant-gm copy (wide-swing bias, no replica of the mirror under it), and the
node-2 sink's cascode is regulated by one device, since a plain NMOS cascode gave only 100
to 150 kohm (lv NMOS gm/gds near 20 at these currents). Node 2 rests one B2 Vgs above vref.

1. Mirror 40/0.26 um, cascode 160/0.26 um, on the old common-gate current (123 to 246 uA):
   node 2 459, 380, 557 and 312 kohm at rest, but 292 kohm at rest and 167 kohm at the high
   peak at ss_hot, where the cascode kept 3 mV: xp3 and the cascode need 0.466 V there and
   0.408 V is left. On the new seven-core-current branch (252 uA at tt) the same fold read
   234 kohm at tt with 2 mV left on xp3.
2. Mirror 120/0.26 um, cascode 200/0.35 um, sink cascode 80/0.26 um, B2 90/0.35 um: at
   least 301 kohm at rest and 233 kohm at the peaks at all seven corners, every fold and
   sink device 50 mV over Vdsat at rest and at +/- 68 mV (by 0.2 to 1.6 mV at ss_hot,
   ss_cold and ff_hot_low), 30 mismatch samples at tt at least 339 kohm at rest and 282 kohm
   at the peaks. Node 2 now carries 326 to 362 fF, and the fold's phase at 205 MHz spreads
   from -23.0 degrees (ff_cold) to -35.4 degrees (ss_hot) against the plan's +/- 1.5. B2's
   sink keeps only 5 to 37 mV at the low peak at tt, ss_hot, ff_hot_low and ss_cold_bcs: its
   Vdsat comes from the vbl line and its level from vref, which sfbuf2 cannot move. This was
   run on the bias of the first r_x attempt. On the final bias and with B2's sink at 1.1 mA
   (the revision-3 filter below), which lifts node 2 by B2's larger Vgs, ``make revision3``
   reads 224 to 586 kohm at rest and 159 to 529 kohm at the peaks, under 300 kohm at
   ff_hot_low and ss_cold_bcs and under 200 kohm at a peak at ss_hot and ss_cold_bcs, and B2's
   sink at -7 mV at ff_hot_low.

The fold's lag and its spread were then worked on alone (``make node2 REV=3`` at the seven
corners, and copies of that deck with a frequency sweep and a current step, in a scratch
copy; node 2's resistance and the fold and sink margins as in attempt 2 unless said).
Fold phase at 205 MHz from tt's -28.9 degrees and its spread over the seven corners:

====================================================================== ============== ===========
Change                                                                 tt             spread
====================================================================== ============== ===========
as built (attempt 2)                                                   -28.9          8.6
cascode 160/0.26 um                                                    -25.5          7.8
mirror 80/0.26 um                                                      -25.2          7.5
mirror 60/0.13 um (ratio 0.61 to 0.87, node 2 128 kohm at rest)        -15.7          4.6
input branch cascoded (220/0.35 um on vbc), equal mirror halves        -27.1          8.2
the same with 29/32 fingers for the 0.906 ratio                        -25.6          7.8
the same with a 10 x 10 um cmim from the input cascode's source to vdd -21.4          6.2
the same with a 14, 16 or 18 um cmim                                   -17.3 to -12.0 4.3 to 4.8
triode PMOS in the diode's gate, 8 to 24 um (four corners)             -24.6 at 24 um 9.1 to 23.2
====================================================================== ============== ===========

The input cascode's source pole puts a zero into the diode that tracks the MOS corner, and
the cmim on that node adds lead; with 10 um the fold's gain rises 7 to 19 % near 450 to
560 MHz and a current step overshoots 18 % at ss_hot and ff_cold_wcs (the larger cmims ring
with Q near 2), the new cascode keeps -6.9 mV over Vdsat at ff_hot_low, and the mirror
ratio holds at 0.904 to 0.909 (0.834 to 0.942 as built). The triode PMOS tracks vdd, not the
MOS corner. In the whole filter (sections bench, codes 000/000) the 10 um version moves the
biquads' fitted Q from tt to ss_hot by -19 %, -18 % and -23 % (S2 to S4) against -12 %,
-14 % and -20 % as built, although the chain's fc there rises from 0.45 to 0.56 of tt's.
None of these was kept; node 2's resistance falls with xp3's own length (the bench's
r3 + r6 + gm6 r3 r6), so the 0.26 and 0.35 um lengths as built are near the balance of lag
against resistance.

S1 without a follower
~~~~~~~~~~~~~~~~~~~~~

S1's node is its output and drives S2's R1 into S2's X node, which takes R1's DC current
from vrl through the vbs2 replica line; vrl is now a replica of gm1pf's X level plus a
constant-gm current through 1.5 kohm (0.39 to 0.55 V over the corners), and RL's switches
are NMOS at that level. The first cut (its own bench, S1 into S2's R1 and a gm1pf X node)
read -6.07 dB at tt and -6.89 to -5.69 dB over the corners, f0 168.6 MHz at tt, HD3 -57.8 dBc
at tt and -44.1 dBc at ss_cold at +/- 50 mV, and cmfb margins of 50.8 to 62.8 degrees. At
ss_cold its common gate carried 84 uA, because the bias cell's estimate of S2's R1 current
was high there, and gm1pf's own drain resistance (12 to 20 kohm at S1's low node level)
counts against a node resistance near 0.8 kohm. It has not been run again on the bias of
the r_x notes above, except inside the whole revision-3 filter below.

Output stage with gain
~~~~~~~~~~~~~~~~~~~~~~

The output stage is one more rppd resistor into a common gate whose current folds through a
PMOS mirror into a load node with a resistive load to ground, then a PMOS follower with its
bulk on its source into the pins, and its own common-mode loop to a replica follower on a
ground-referenced level. A PMOS follower needs about 0.55 V of Vsg at ss_cold, so the load
node sits near 0.1 to 0.25 V, where no NMOS sink has room, and the load node's DC leaves
through its resistor. Figures from the outstage bench alone, driven through 100 ohm a side
from vref into 1 pF and 10 kohm per side, at 400 mVpp differential and 25 MHz:

.. list-table::
   :header-rows: 1
   :widths: 4 48 16 16 16

   * - #
     - Change
     - gain (dB)
     - bw (MHz)
     - HD3 (dBc)
   * - 1
     - R 1.2 kohm, R_L 3.84 kohm, fold diode at about 40 uA after DC return, 160/0.13 um
       follower, cascoded pin sources
     - 5.61 / 4.90 / 5.91 / 4.54
     - 361 / 351 / 406 / 365
     - -44.6 / -45.0 / -45.6 / -38.2
   * - 2
     - R 0.36 kohm, R_L 1.2 kohm, common gate twice as wide, fold cascoded on both sides,
       400/0.2 um follower at 350 uA, flat local X sink and reference (commit efc2768)
     - 5.94 / 6.58 / not run / 5.26
     - 449 / 440 / not run / 435
     - -60.7 / -60.3 / not run / -57.5

The columns read tt / ss_cold / ff_cold / ff_hot_low; the second attempt's bench at ff_cold did not finish in
its first run and later ran in seconds. The second attempt's eight steps: the mirror's
cascode gate first sat too high and put the mirror in triode; the follower's 660 fF of Cgs
pulled the load node's pole to 330 MHz; the common-mode loop saturated at ss_cold with 79 uA
of DC flowing into X from S4's outputs; a diode-side cascode, so that both mirror halves see
the same Vsd as the current swings, took about 10 dB off HD3. Its bandwidth stays at 395 to
473 MHz, set by three poles near 0.5 to 0.9 GHz (the load node on the follower's Cgs, the
follower into about 1.4 pF, and X, where r_x rises above 450 MHz); above 1 GHz needs about
12 mS of follower gm, about 0.7 mA a side. Its gain spreads 1.36 dB because r_x (66 to
108 ohm) sits against only 0.46 kohm of R and source, and it draws -81 to +61 uA of DC from
S4's outputs, since X rests at 0.19 to 0.27 V against a nearly flat vref. In the whole
revision-3 filter that DC current holds S4's output up while S4's node 2 collapses, and S4
rests in the second operating point of the next note even at tt and the reset codes, so
``cells/rev3`` keeps the first attempt (commit 68859d6).

The revision-3 filter at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Wired together (``cells/rev3``: the sections and the top cell on the new bias lines, S1
into S2, the output stage crossed once as before), the filter first found an operating
point with its outputs 0.29 V apart and the servo's integrator at its rail; with the output
stage's inputs crossed once more the levels came out even (pins at 0.60 V, S1's node at
0.42 V, section outputs at 0.214 V), so the overall sign is that of revision 2. The sections
were then refit at tt, codes 011/100, by the sections bench in the whole filter (R4 for
unity gain, C1 and C2 for f0 and Q): S1 0.500 at 168.5 MHz, S2 1.000 at 174.3 MHz Q 0.538,
S3 1.000 at 188.0 MHz Q 0.683, S4 1.000 at 204.7 MHz Q 1.007, against 171.6/0.532,
182.2/0.661 and 205.0/1.126. S4 needed its impedance lowered twice (R1 987 to 691 ohm), and
its C2 bank is held at 20 fF, so C1 alone sets its f0 and its Q stays 11 % low: node 2's own
326 to 362 fF leave C2 no room (review R31). A third scaling (R1 518 ohm) made S4's loop
ring with a fitted excess phase of 49 to 78 degrees, and was reverted. The fitted excess
phase of the biquads is 44 to 69 degrees against 28 to 31 in revision 2, the cascode's
source pole and the regulated sink's loop on top of the fold.

The gain bench at tt, codes 011/100, on these netlists: K 30.5, 38.5 and 43.4 (revision 2:
5.8 to 6.8), r2 475 to 514 kohm, E 2.9 to 4.6 % (20 to 26 %), r_x1/R1 0.067, 0.079 and
0.123, alpha1 0.905 to 0.908, B2's gain a2 0.47 to 0.65 (S4's low R1 loads it), S1 0.503,
the output stage -2.04, total +0.34 dB. The trim bench on the same netlists (``signoff sim
signoff/reef_delay.toml trim --corner NAME --schematic`` in a tree with ``cells/rev3`` in
place of ``cells/``) read fc 118.6 to 86.6 MHz over ctune at rtune 100 at tt, gain
0.34 dB at every ctune code, then at rtune 000 S4 rested in a second operating point with
node 2 at 0 V and node 1 at 1.03 V (gain -44.8 dB), and at rtune 001 no operating point
was found. At ss_cold the ctune sweep at rtune 100 read fc 90.6 to 65.8 MHz and a gain of
-0.68 dB at every code (revision 2: -3.83 dB trimmed), so its fc sits below the range that
ctune reaches there, and at codes 000/000 no operating point was found. At ff_cold the
filter passed no signal at codes 000/100. The second state of S4 and the operating point away from tt
are the next step, before any row can judge revision 3.

In S4's second operating point (the sections bench at tt with the second output stage, and
the trim bench at rtune 000 with the first) node 2 rests at 4 mV and node 1 at 1.03 V. B1
then drives R3 with about as much current as X3's sink takes, so Gm3's common gate and the
fold carry almost nothing, the node-2 sink pulls node 2 to ground and its regulating device
turns off, B2 is off, and S4's output is held at 0.31 V by R4 from node 1 and the output
stage's input. The cmfb sees that output above vref and raises the node-1 loads, which keeps
node 1 at the rail. The state holds because, with B2 off, R4 carries more current
from node 1 at the rail into S4's output (about 0.93 mA through 0.78 kohm) than B2's 670 uA
sink takes, so the output stays above vref and the cmfb keeps pushing; revision 2's S4, with
R4 at 1.5 kohm, needed only 0.54 mA. B2's sink was raised to 1.1 mA (sfbuf2, all three
biquads, about 3 mW): the sections bench at tt with the second output stage and the dcchart
bench at ss_cold, ff_cold, ff_hot_low and ss_cold_bcs then found every section at its planned
level, and the bias core started at ss_cold_bcs too. The second output stage is kept from
here on, its input resistors lengthened from 0.36 to 0.46 kohm for the filter's gain at tt,
and the sections were refit once more (the sections bench in the whole filter, tt, codes
011/100: S2 171.7 MHz Q 0.532, S3 182.2 MHz Q 0.661, S4 205.1 MHz Q 0.941, S1 0.500 at
168.4 MHz).

The trim bench on these netlists (``make rev3sim BENCH=trim CORNER=NAME``, schematic sec4,
one run per corner at commit 33d2e0f's cells) read:

=========== ============ ============ ============= ==========
Corner      codes        fc error     gd ripple     gain
=========== ============ ============ ============= ==========
tt          001/100      -2.58 %      2.53 %        +0.31 dB
ss_cold     000/000      -3.61 %      2.82 %        -0.14 dB
ss_hot      000/000      -39.1 %      5.71 %        -0.95 dB
ff_cold     111/101      +1.32 %      2.42 %        +1.30 dB
=========== ============ ============ ============= ==========

against -3.83 to +2.18 dB of passband gain for revision 2. At ss_hot the three biquads
together droop 0.5 dB at 10 MHz and 3 dB at 50 MHz while each fits near its f0. At
ff_cold the gain is 1.30 dB high, as r_x/R is 8 % low and E smaller there. The droop at
ss_hot is taken apart in the next note.

The dcchart bench on the whole revision-3 filter at the reset codes (``make levels REV=3``,
``doc/levels_table_rev3.rst``) with B2's sink at 670 uA found S4 in the second operating
point at ss_cold, ff_hot_low and ff_cold (at ff_cold every biquad) and the constant-gm core
not started at ss_cold_bcs; with the 1.1 mA sink of the note above it finds every section at its level
at the seven corners and the core started. The core's start-up in a supply ramp has not been
run.

The droop at ss_hot
~~~~~~~~~~~~~~~~~~~

The sections bench in the whole revision-3 filter at codes 000/000 (``make sections
REV=3``, its deck with the code sources set to 000/000, same cells as the trim table above)
puts the chain's -3 dB point from S1's input to S4's output at 141.3 MHz at tt and
63.1 MHz at ss_hot. S2 droops 0.37 dB at 30 MHz at tt and 0.69 dB at ss_hot, where a
biquad of its fitted f0 and Q would droop 0.11 and 0.25 dB: at low frequency each biquad
behaves as one of Q near 0.38 at tt and 0.36 at ss_hot, and the fitted Q near f0 comes from
a phase lag. The same
deck with the corner's parts taken one at a time:

=================================================== ===========
Devices, passives, temperature                      chain fc
=================================================== ===========
tt, typical, 27 C                                   141.3 MHz
tt, typical, 85 C                                   105.9 MHz
ss, wcs, 27 C                                       94.4 MHz
ss, typical, 85 C                                   53.1 MHz
ss, wcs, 85 C (ss_hot)                              63.1 MHz
=================================================== ===========

so the MOS devices and their temperature move it, not R and C, which move it the other way.
Revision 2 on the same deck and codes reads 149.6 MHz at tt and 105.9 MHz at ss_hot (0.71 of
tt's against 0.45), with its biquads' fitted Q falling 11 to 13 % and S1's f0 11 % (revision
3: 12 to 20 % and 18 %); ctune moves revision 3's S1 from 168.5 MHz at 011 to 297.6 MHz at
000 at tt (x1.77, a node almost all bank) against x1.34 to x1.25 for its biquads, whose node
2 carries about 350 fF of device capacitance outside the bank.

Two terms do it, read by injecting a differential AC current into S2's node 1 and then into
its node 2 with the input at rest (the node-1 admittance from the ratio of S2's output to
node 1 through R4, and the Gm3 path from node 1 to the output). These decks are copies of
the sections deck with the codes, corner lines, injected currents or added conductances
stated here, run in a scratch folder and not kept in the project:

- Node 1's own conductance. The gain bench's operating point gives node 1 4.0 kohm at tt
  and at ss_hot (``tools/blocks.py gain --revision 3 --ctune 0 --rtune 0``): Gm1's common-gate device at
  0.13 um (gds 0.24 mS, raised only by gm r_x = 0.34 since its source is the
  positive-feedback X node) is 0.18 mS of it and the node-1 loads 0.066 mS at tt, 0.084 mS
  at ss_hot. Against R4's 0.70 mS that is 26 % of the biquad's damping at tt and 28 % at
  ss_hot (R4 0.63 mS there): the node-1 loss angle at 200 MHz reads 13.5 degrees at tt and
  14.8 at ss_hot. With a differential conductance of -0.16 mS a side added at each biquad's node 1
  (about the common-gate device's share), the chain's fc reads 223.9 MHz at tt (2.0 dB of
  peaking, the Q no longer refit) and 167.9 MHz at ss_hot: the ratio of the corners goes
  from 0.45 to 0.75.
- Gm3's lag. From B1's output to node 2 the fold diode's node lags 17.4 degrees at
  200 MHz at tt and 20.2 at ss_hot, node 2 against the diode node another 9.5 and 11.9
  (the cascode's source node), and B2 3.4 and 4.2 (B2's gain 0.72 and 0.69); with X3 and
  node 2's loss the path from node 1 to the output lags an ideal integrator by 35.5 degrees
  at tt and 43.2 at ss_hot. The refit at tt designed that lag into C1 and C2 (the
  fitted excess phase of 44 to 69 degrees above), so its spread over the corners moves
  each Q (review R30, pending node2_phase_spread).

A cascode on Gm1's common gate was then tried in a scratch copy of the project (not kept):
gm1pf with an NMOS cascode of 56/0.13 um between the common gate and node 1, the replica
cascoded by 7/0.13 um so that both drains sit at the same level, the replica's NMOS diode
and its copy at 1/1 um for the replica cascode's room, and the cascode gate from a copy of
the gate node (1.2/0.13 um diode at 2.2 core currents from 17.6/1 um) plus those currents
through 11.5 um of rppd, about 0.2 V over the gate node. In the whole filter at tt (dcchart
bench) the common gate kept 56 mV over Vdsat and the cascode 81 mV at rest (26 and 133 mV
at ss_cold with 10 um of rppd), with 0.37 mA more supply current (18.92 mA at tt). Node 1's own loss angle at
200 MHz fell from 13.5 to 10.2 degrees at tt and from 14.8 to 11.9 at ss_hot, and the
chain's fc at codes 000/000 rose to 167.9 MHz at tt and 84.1 MHz at ss_hot, but the fitted
Q of each biquad still falls from tt to ss_hot by as much as before (S2 0.592 to 0.524,
S4 0.993 to 0.807, against 0.536 to 0.469 and 0.957 to 0.766), so the cascode lifts Q at
every corner and leaves its spread. The spread is in the loop's forward integrator: below
the parasitic poles (at 20 MHz, from the same injection runs) each biquad is
w0^2 = w_u p1 and Q^2 = w_u/p1, with w_u = a1 a2 Gm3/C2 and p1 = (1 + R4 g_n1)/(R4 C1).
From tt to ss_hot p1 falls 11 % (R4 and C1 at their wcs corners) and w_u 22 %, so Q falls
6 % and f0 17 % there; in w_u, R3 is 11 % longer at ss_hot (1460 against 1617 ohm in the
gain bench at codes 000/000) and C2's bank sits at its wcs corner, and the followers' gains
a1 a2 fall 7.6 % together (0.686 and 0.685 at tt, 0.659 and 0.659 at ss_hot, same bench). B1 and B2 are NMOS followers with their bulk on vss, so
their gain stops near 1/(1 + gmb/gm) and moves with gm and the body effect. With both
followers replaced, in another scratch copy, by behavioural sources of fixed gain (0.686 and
0.685, offsets for tt's levels; a test stand-in, not a circuit), the fitted Q from tt to
ss_hot at codes 000/000 moves +4 % (S2, 0.529 to 0.551), 0 % (S3, 0.759 to 0.758) and -7 %
(S4, 1.696 to 1.583), against -12 %, -14 % and -20 % with the followers: the followers make
most of the spread that the trim cannot take up. f0 then falls 23 % (S2, 288.5 to
223.4 MHz), which is the trim's part, and the chain's fc at 000/000 reads 223.9 MHz at tt
and 167.9 MHz at ss_hot. B1's flat 200 uA sink moved onto the constant-gm line (240/1 um on vbx,
same scratch copy, real followers) does not help: -14 %, -15 % and -22 %. What the
stand-ins remove therefore lies outside B1's bias: the body effect of both followers, or B2
(its gain and the share of its gate capacitance that node 2 sees, (1 - a2) Cgs). The same
scratch copy then separated them (fitted Q from tt to ss_hot, codes 000/000, the sections
bench in the whole filter):

=============================================================== ======== ======== ========
Followers                                                       S2       S3       S4
=============================================================== ======== ======== ========
B1 and B2 as built                                              -12 %    -14 %    -20 %
both as fixed-gain stand-ins                                    +4 %     0 %      -7 %
B1 alone as the stand-in                                        -2 %     -5 %     -9 %
B2 alone as the stand-in                                        -5 %     -8 %     -15 %
both with their bulk on their source (kit model only)           -11 %    -13 %    -19 %
B1 on the constant-gm line (240/1 um sink on vbx)               -14 %    -15 %    -22 %
B1 twice as wide at twice the current (80/0.5 um, 400 uA)       -11 %    -12 %    -18 %
B1's stand-in with 120 fF gate-source and 12 fF gate-drain      -5 %     -6 %     -9 %
B1's stand-in offset at ss_hot for ss_hot's node-1 level          -5 %     -8 %     -13 %
=============================================================== ======== ======== ========

So B1 makes most of the spread, but neither its body effect nor its bias, its gm or its gate
capacitance does alone. The stand-in also fixes B1's level shift at tt's, so node 1 rests
elsewhere at ss_hot than with the transistor, and node 1's own loss depends on where it
rests (the common gate's drain): with the stand-in's offset at ss_hot set for the level
the transistor gives there (node 1 0.640 V, B1's output 0.235 V), 3 to 4 points of the
spread come back. B1's gain falls 4 % (0.686 to 0.659), about 2 points of Q. The few
points left were not taken apart. B1 at 20/0.25 um (same W/L,
a quarter of the gate) moved the operating point at ss_hot (fitted Q 0.29 to 0.46) and is
not in the table. The supply alone moves it too: at tt devices and
passives with vdd at 1.08 V the chain's fc at 000/000 reads 125.9 MHz against 167.9 MHz
(with the cascode), the constant-gm core's current falls 2.9 % and B1's 8.5 %, and w_u
7 %. What follows is a follower whose gain does not move with the MOS corner and the supply
(a PMOS follower with its bulk on its source, as the plan has for the output stage, needs
the level plan redrawn with its upward shift), or a loop whose w_u does not carry a1 a2;
then the sections refit at tt and the trim at every corner. None of this is built; the
change kept is the next note's.

Node 1's loads at 1 um
~~~~~~~~~~~~~~~~~~~~~~

The trials above point at node 1 and at B1. Node 1's PMOS loads (the constant-gm part
80/0.5 um and the cmfb part 48/0.5 um a side, with their 14/0.5 um mirror diode) were made
twice as long and twice as wide (160/1, 96/1 and 28/1 um), the same W/L and currents. Before
any refit (the sections bench, codes 000/000) the biquads' fitted Q moves -10 %, -11 % and
-17 % from tt to ss_hot (-12 %, -14 % and -20 % before) and the chain's fc at ss_hot rises to
0.63 of tt's (0.45 before). With the cascode of the Gm1 note on top the Q spread was -9 %,
-10 % and -16 % but the sections' gain fell 0.3 dB each at ss_hot and the common gate kept
11 mV over Vdsat there, so the cascode stays out. The larger loads add device capacitance
to node 1, so the banks were refit at tt, codes 011/100 (``tools/gen_banks.py --revision 3``,
four rounds of the sections bench: C1 of S2 159.0 to 72.6 fF, S3 218.2 to 129.9 fF, S4
386.6 to 308.0 fF; C2 of S2 127.1 to 145.6 fF, S3 68.7 to 84.1 fF, S4 at its 20 fF floor;
S1's C 1242.6 fF): S2 171.5 MHz Q 0.532, S3 182.2 MHz Q 0.660, S4 205.0 MHz Q 1.028 (0.941
before, since node 1's extra capacitance lets S4's C1 carry more of its Q), S1 168.4 MHz.
After the refit, at codes 000/000, the fitted Q moves -11 %, -12 % and -17 % from tt to
ss_hot and the chain's fc there is 0.53 of tt's (84.1 against 158.5 MHz); ctune's reach at
node 1 shrinks with the fixed capacitance (S2 from 171.5 MHz at 011 to 211.4 MHz at 000 at
tt, x1.23 against x1.34 before).
The trim bench on these netlists (``make rev3sim BENCH=trim CORNER=NAME``, schematic sec4):

=========== ============ ============ ============= ==========
Corner      codes        fc error     gd ripple     gain
=========== ============ ============ ============= ==========
tt          010/100      -1.03 %      2.99 %        +0.32 dB
ss_cold     000/010      +0.61 %      3.90 %        +0.13 dB
ss_hot      000/000      -16.5 %      2.68 %        -0.93 dB
ff_cold     111/100      -1.82 %      1.76 %        +1.28 dB
=========== ============ ============ ============= ==========

fc now trims at three corners and gd_ripple holds at all four; ss_hot still ends at both
banks' ends, 16.5 % low. Node 1's resistance at DC hardly moves (the gain bench at tt,
codes 011/100: 4.0 to 4.4 kohm against 3.5 to 4.0 kohm, the common gate still setting it),
so the longer loads act above DC, through their conductance and capacitance at the signal
frequencies; the two were not separated. The untrimmed fc reads -11.7 % at tt, -38.6 % at ss_cold, -51.6 %
at ss_hot and +39.1 % at ff_cold: the filter's own spread over the corners is wider than the
banks reach, and tt sits off the middle of their range. The passband gain is unchanged
(S1's and the output stage's terms, r_x tracking). This is the change kept.

Drawn sec4 of revision 3
~~~~~~~~~~~~~~~~~~~~~~~~

``tools/sec4_layout.py`` draws the revision-3 sec4 with ``-rd rev=3`` (``make layout3``,
``build/gds/sec4_rev3.gds``, the banks read from ``cells/rev3``); without it the script
draws today's sec4 unchanged (KLayout's LayoutDiff of the two drawings: same). The new
devices are pairs split between the halves and interdigitated like the rest, the node
devices nearest the centre line; the fold cascode's and the regulation loop's capacitors sit
in C2's row outside C2's units, the cascode bias xm9 with the vbx sinks, and R4's
unswitched segment as two half-width bars in common centroid inside R4's main bars. R1's,
R3's and R4's widest switches now take as many fingers as keep their drain bars under the
resistors' top bar (two at most in revision 3, one in revision 2). In a scratch tree with
``cells/rev3`` over ``cells/``, ``signoff run signoff/sec4.toml --only drc`` found no
violation, and ``--only lvs`` matched once R4's unswitched segment was drawn at the kit's
0.5 um minimum length (``tools/gen_banks.py`` now widens that bar instead of going shorter).
The drawing is 253 x 555 um (140,716 um2, against 93,997 um2), set by the X-sink row, with
66 to 68 fF of wiring on node 1, 70 to 71 fF on node 2 and 117 to 155 fF on the X nodes
(55, 55 and 108 to 123 fF for revision 2). The sec4 row and the planted layout fault were
not run on it, and ``signoff/sec4.toml`` still names revision 2's ports.

That drawing still had B2's 335 um sink of the first output stage; the LVS run after node
1's loads went to 1 um (below) found it against the 550 um of the 1.1 mA sink. Both are
drawn now (B2's sink 550/0.5 um in 55 fingers, node 1's loads 96/1 and 160/1 um, their
mirror diode 28/1 um); in a scratch tree with ``cells/rev3`` over ``cells/``, the drawing
as ``build/gds/sec4.gds`` and the configuration's port list with vbs added,
``signoff run signoff/sec4.toml --only drc`` passed and ``--only lvs`` passed (2 of 2
items), 139,750 um2. Its wiring was not extracted again.

HD3 of revision 3
~~~~~~~~~~~~~~~~~

The hd3 bench on the revision-3 netlists (schematic sec4, the same cells as the trim runs
above) reached 398.5 mVpp at tt and 399.3 mVpp at ss_cold and read -38.0 and -31.7 dBc
(revision 2: -40.5 and -26.7 dBc). Its tt transient with every section output saved, read by
one DFT bin per harmonic over the same four periods, gives S1's output -52.1 dBc at
+/- 53 mV a side, S2's -50.6, S3's -47.2, S4's -42.7 and the pins -38.0 dBc, so the products
add in phase from S1 on and the output stage adds about 5 dB. S1 alone reads -53.4 dBc at tt
and -45.5 dBc at ss_cold in its own bench, against the plan's -66 dBc, and the output stage
alone -57.8 dBc at tt against -62 dBc: the half swing alone does not bring HD3 to -42 dBc
while S1 and the output stage stay this far from their shares. With node 1's loads at 1 um and the banks
refit (the same bench, ``make rev3sim BENCH=hd3 CORNER=NAME``) it reads -38.5 dBc at tt and
-34.1 dBc at ss_cold (396.5 mVpp there).
