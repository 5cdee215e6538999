DC charts
=========

The DC chart of the whole filter lists every section's node levels and every MOS
device's Vds - Vdsat, smallest margin first, followed by every bank switch and tuning
driver with its overdrive |Vgs| - |Vth|. The threshold is the model's own at the
device's source level, so it includes body effect. The charts are written by the
dcchart block bench (``make dcchart CORNER=NAME``) on the schematic netlist, with the
inputs at 0.60 V common mode through 50 ohm, the codes at reset (ctune 3'b011, rtune
3'b100) and the output loads in place. Every device must keep 50 mV above Vdsat at the
signal peaks at ss_cold, and every on-switch 150 mV of overdrive.

Charts: ``dc_chart_tt.txt``, ``dc_chart_ss_cold.txt``, ``dc_chart_ss_hot.txt`` and
``dc_chart_ff_cold.txt``. The level table of the five corners of the level plan is in
``levels.rst``.

Three bias devices read in triode at every corner on purpose. xn6 is the start-up
pull-down of the constant-gm cell, which only has to sink the start-up pull-up's few
microamps. xn9 and xn11 are the replicas of B2's sink under vref and vrl, which are
held below their saturated current so that their Vds follows the sink's Vdsat.
The other devices under Vdsat at rest in these charts are not on purpose: the bias cell's
xn5 (38 mV under at tt, 50 mV at ss_cold, 3 mV at ss_hot) and xn7 (64 mV at ss_hot); at
ss_hot S1's gate-node sources xs1.xgp.xp5 and xs1.xgn.xp5 (10 to 11 mV); and the servo's
mirror (xsv.xn1 25 mV and xsv.xn2 47 mV at ss_hot, xn2 9 mV at tt) with the replica under
its cascode (xn11 43 mV, xn12 36 mV, xp6 1 mV at ss_hot), the weak-inversion mirror of the
design notes (the servo's systematic offset). ff_cold has none besides the three.

Every bank switch is an NMOS at the low end of its resistor (the section output, X1 or
X3, near 0.2 to 0.3 V), except S1's RL switches, which are PMOS at the vrl end (0.57 to
0.75 V). The NMOS on-switches keep at least 0.22 V of overdrive at ss_cold and 0.27 V
at ss_hot. S1's RL PMOS switches keep 0.164 V at ss_hot and 0.150 V at tt, but only 0.143 V at
ss_cold and 0.117 V at ff_cold, below the 150 mV rule (ff_cold because vrl is lowest
there). The chart is taken at
rest, so the signal peaks are not in these figures.
