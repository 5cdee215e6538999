DC charts
=========

The DC chart of the whole filter lists every section's node levels and every MOS
device's Vds - Vdsat, smallest margin first, followed by every bank switch and tuning
driver with its overdrive |Vgs| - |Vth|. The threshold is the model's own at the
device's source level, so it includes body effect. The charts are written by the
dcchart block bench (``make dcchart CORNER=NAME``) with the inputs at 0.60 V common mode
through 50 ohm, the codes at reset (ctune 3'b011, rtune 3'b100) and the output loads in
place. Every device must keep 50 mV above Vdsat at the signal peaks at ss_cold, and
every on-switch 150 mV of overdrive.

================== ========= ========= =========
Level of S2 (V)    tt        ss_cold   ff_cold
================== ========= ========= =========
input of S2        0.751     0.546     0.668
X1                 0.193     0.145     0.190
node 1             0.719     0.985     0.699
B1 output          0.272     0.447     0.280
X3                 0.216     0.211     0.213
node 2             0.334     0.012     0.258
B2 output          0.739     0.565     0.662
filter output pins 0.596     0.441     0.525
================== ========= ========= =========

Charts: ``dc_chart_tt.txt``, ``dc_chart_ss_cold.txt`` and ``dc_chart_ff_cold.txt``.

The first cut misses its chart at ss_cold. The common-mode references fall with the
constant-gm current, S1's node drops to 40 mV, the biquads' node 1 rises to 0.98 V, node 2
falls to 12 mV, and the cmfb load devices of S2 to S4 run in triode. The output common
mode is 0.44 V, below the 0.45 V limit.

At ff_cold every section is biased, but S1's X-node sinks keep only 42 mV above Vdsat,
and at tt only 7 mV, both below the 50 mV rule. Node 2 of the biquads sits 60 to 130 mV
above its sink's Vdsat before any signal swing, which is why HD3 fails (see the design
notes). The start-up pull-down of the bias cell (xn6) reads in triode at every corner on
purpose, because it only has to sink the start-up pull-up's few microamps.

R4's PMOS switches have 0.22 V of overdrive at tt and 0.20 V at ff_cold. At ss_cold they
read 0.43 V only because node 1 has risen to 0.98 V, so that figure does not stand, and
the case stays open until the levels at ss_cold are right.
