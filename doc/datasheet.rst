reef-delay datasheet
====================

What it is
----------

reef-delay is a seventh-order linear-phase (Bessel) continuous-time low-pass filter with a
100 MHz corner, built in IHP SG13G2 from sg13_lv MOS devices, rppd resistors and cmim
capacitors. You place it in the receive path of an optical link, between the linear front
end and the ADC: it takes the front end's differential signal at a 0.60 V common mode and
drives the ADC's input (1 pF and 10 kohm a side) at 400 mVpp differential with a flat group
delay.

Each transconductor converts voltage to current through an rppd resistor into the source
of a common-gate device, whose gate is driven by positive feedback from a replica, so that
the source node stays still and the resistor sets the current. Every section is a pair of
identical single-ended halves (pseudo-differential) with its own common-mode loop, and a
continuous offset servo holds the output's DC difference, so the filter is AC-coupled,
with a high-pass corner near 20 kHz at tt (design notes, offset servo with too little
loop gain) that moves with the corner. You set the corner with two static 3-bit codes,
ctune and rtune, found by the trim procedure below.

Block diagram
-------------

::

               +--------------------- offset servo <----------------------+
               v                                                          |
   inp/inn -> [S1 first order] -> [S2 biquad] -> [S3 biquad] -> [S4 biquad] -> [output stage] -> outp/outn
                 cmfb               cmfb           cmfb           cmfb
   ibias -> bias (constant-gm on rppd, flat mirrors, references) -> every block
   ctune[2:0], rtune[2:0] -> code drivers -> capacitor banks and resistor banks

S1 is a first-order section, S2 to S4 are biquads (S2 to S4 invert, and the output stage
is fed crossed), and the output stage lifts the pins to twice the sections' 0.29 V
reference. The offset servo senses the pins and injects a current into S1's X nodes.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - What you connect
   * - inp, inn
     - input
     - 0.60 V common mode
     - the front end's differential output, through about 100 ohm differential
   * - outp, outn
     - output
     - 0.55 to 0.60 V common mode, 400 mVpp differential full scale
     - the ADC's input, 1 pF and 10 kohm a side to ground
   * - ibias
     - input
     - an NMOS diode's Vgs above vss
     - a 100 uA reference current, sourced from vdd, that the IP sinks
   * - ctune2..0
     - input
     - 0 or vdd, static
     - capacitor code, reset 3'b011
   * - rtune2..0
     - input
     - 0 or vdd, static
     - resistor code, reset 3'b100
   * - vdd, vss
     - supply
     - 1.2 V
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply vdd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - input source
     - 100 ohm differential (50 ohm a side), 0.60 V common mode
   * - load
     - 1 pF and 10 kohm a side to ground
   * - reference current
     - 100 uA into ibias
   * - output swing
     - 400 mVpp differential, at which HD3 is specified

The signoff corners are tt (tt MOS, 1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, worst-case
passives), ss_hot (ss, 1.08 V, 85 C, worst-case passives) and ff_cold (ff, 1.32 V, -40 C,
best-case passives).

Trim procedure
--------------

The kit's passive corners move RC by -19 to +21 %, so you trim each part at the
temperature and supply at which it runs:

1. Set rtune to its reset code 3'b100 and step ctune through its eight codes; measure fc
   at each, read 3.01 dB below the gain at 1 MHz. Keep the ctune code whose fc is nearest
   100 MHz.
2. At that ctune, step rtune through its eight codes and keep the one nearest 100 MHz.

A code holds fc only near the temperature and supply at which it was found; a code found
at 27 C and 1.2 V misses the 5 % fc window at the ends of the temperature and supply
ranges, so trim again when they move.

fc falls as either code rises. ctune scales every integrating capacitor from 0.592 to
1.544 of nominal (3'b011 is nominal); rtune scales each biquad's R1, R3 and R4 together (S1's
R and RL), which moves w0 and holds Q and the gain. The trim bench runs exactly this rule,
and its sweeps at each corner are the table below.

.. include:: datasheet_trim.rst

Figures at every corner
-----------------------

.. include:: datasheet_rows.rst

Rows not met
------------

Write these into your own budget; each stands in the project's pending list with its
reasons and attempts (design notes):

- passband_gain: the gain at 1 MHz is +0.21 dB at tt but -3.83 dB at ss_cold, -3.06 dB at
  ss_hot and +2.18 dB at ff_cold, against 0 dB within 0.5 dB. The common-gate devices'
  r_x and the followers' gains move over the corners; no gain trim is built.
- hd3: -40.5 dBc at tt, -27.6 dBc at ss_cold and -29.1 dBc at ss_hot at 400 mVpp, 25 MHz,
  against -42 dBc; met at ff_cold (-45.2 dBc). At tt the limit holds up to about 390 mVpp
  (model records).
- Stretch rows, printed and not met: HD2 under mismatch -24.3 dBc at 3 sigma of 30 samples
  (model), against -45 dBc: the offsets of the servo and the sections meet the sections'
  cubic terms; input-referred noise 99 to 180 nV/rtHz at 10 MHz, against 60 nV/rtHz.

ss_hot trims at the end of both codes (ctune 000, rtune 000), so the tuning range has no
room left there.

Plots
-----

.. figure:: response_corners.png

   Magnitude and group delay at the trimmed codes at every corner (trim bench, extracted
   sec4; the shaded band is 0.3 fc to fc at 100 MHz). Made by tools/plot_datasheet.py
   from the run named in its title.

.. figure:: hd3_amplitude.png

   HD3 against output amplitude at 25 MHz, from the model at each corner's trimmed codes
   (doc/model_records.rst, ``make records``). The limit holds at 400 mVpp.

.. figure:: offset_histogram.png

   Output offset over the offset bench's 30 mismatch samples at tt (extracted sec4, other
   blocks schematic). Made by tools/plot_datasheet.py from the run named in its title.

.. figure:: sec4_layout.png

   Section 4 with its banks and common-mode loop, drawn by tools/sec4_layout.py from the
   kit's PCells (``make layout``); every row simulates it extracted.

The model
---------

A Verilog-A model (``model/``, compiled by OpenVAF with ``make osdi``) stands for the
filter in long runs: one module for the first-order section, one for the biquad and one
for the offset servo. Each section carries w0, Q, gain, a quadratic and a cubic term at its
input and an offset; the output stage is the first-order module with its pole. The model
bench takes every parameter from block simulations at the same corner and at the
transistor filter's trimmed codes, and its corner frequency is held within 3 % of the
transistors' (row model_fc). You can run the model's long records with ``make records``:
HD3 against amplitude and frequency and the two-tone IIP3 are in doc/model_records.rst.
The model carries no excess delay, so its group delay is not the filter's.
