Design review
=============

The plan was reviewed before any circuit work, by reading and arithmetic, and every
finding below has a fix in the plan. A second reading of the plan added cases C1 and
C2. After the first circuit, a review of the revised level plan added R13 to R17, and the
work on every corner, mismatch and the drawn sec4 found R18 to R24, and the work on the
Verilog-A model found R25 to R28. The review of revision 3 found R29 to R34; their
figures are from the block benches of ``cells/rev3`` named in each row. The figures of R1 to R24 are from the run at 89315f5
unless another commit is named; those of R25 to R28 from the model bench runs named in the
design notes and the clean-clone run at ddaa797. The last column names what covers the finding in this landing: a row of the
specification run by ``signoff``, a block bench (``make gm``, ``make sections``,
``make dcchart``), a unit test, or the entry of ``signoff/pending`` that holds it open.
Row figures are from the whole clean-clone ``.ci/run`` (``signoff run
signoff/reef_delay.toml``) at commit 89315f5, where every row simulates the drawn sec4
extracted and the other blocks from their schematics; block-bench figures are from the
named bench on the schematic; at tt unless a corner is named.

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
     - Row passband_gain (trim gain_db, +0.09 dB at tt, -3.83 dB at ss_cold,
       -3.07 dB at ss_hot, +2.17 dB at ff_cold). Block bench gm prints r_x (84 ohm for gm1pf and 147
       ohm for gm3pf at tt, 170 and 328 ohm at ss_cold). Unit test on a response
       with -0.5 dB of gain. The corners are pending.
   * - R2
     - A fold mirror fast enough for the bandwidth gives 77 to 104 mV of output
       offset at 3 sigma.
     - serious
     - Gm1 has no fold. A continuous offset servo injects at S1's X nodes, with its
       corner at most 50 kHz.
     - Row offset (30 samples), met with -4.9 to +6.6 mV at 3 sigma, and row
       loop_pm, where the servo has 87.9 to 89.8 degrees over the corners.
   * - R3
     - Fold diode, common-gate device and sink do not stack in 1.08 V at ss_cold.
     - serious
     - DC chart of every section at ss_cold and ff_cold before sizing, kept in
       ``doc/dc_chart_*.txt`` with Vds - Vdsat of every device.
     - Block bench dcchart at every corner and ``make levels`` (``doc/levels.rst``).
       The revised circuit passes signal at every corner, but some devices still
       sit under the 50 mV rule at rest (see the level plan).
   * - R4
     - A fold output of 14 to 43 kohm sets the gain and lowers Q.
     - serious
     - At least 400 kohm at node 2 and 100 kohm at node 1.
     - Block bench gm prints 20.7 kohm at node 1 and 19.3 kohm at node 2 at tt (31.9
       and 31.6 kohm at ss_cold). Both miss their figures, which stay open in the pending
       list (node2_resistance).
   * - R5
     - r_x drifts with temperature under a constant bias current.
     - serious
     - Common-gate branches biased from a constant-gm cell on rppd, started
       from ibias.
     - Rows passband_gain and startup at every corner. passband_gain is pending
       away from tt.
   * - R6
     - R4's DC current starves the common-gate branch and B2, and HD3 fails at tt.
     - serious
     - R4's DC current (about 0.2 mA) is budgeted in the node-1 loads and in B2's
       sink. Gm1 branches carry 0.22 mA at tt. B2 carries 0.5 mA, below the
       0.7 mA of the plan, because a larger B2 adds too much capacitance to node 2.
     - Row hd3, pending (-40.0 dBc at tt, -45.3 dBc at ff_cold, -26.6 dBc at
       ss_cold). Block bench b2 (``make b2``): B2 carries 512 uA at tt and 499 uA at
       ss_cold, with gain 0.727 and 0.759, HD3 -60.4 and -63.4 dBc at +/- 140 mV, and
       109 and 93 ohm of output resistance.
   * - R7
     - S1's common mode had no resistive path, so its cmfb had 9 to 33 degrees of
       margin.
     - serious
     - RL is built as two halves whose midpoint is held at a reference (vrl).
     - Row loop_pm (cmfb of S1, loop a: 75.4 to 85.9 degrees over the corners) and
       row startup.
   * - R8
     - Q is 4 to 8 % high because B2's output resistance lets R4's current
       modulate its output.
     - serious
     - Every capacitor is fitted against the section's measured response, which
       holds this term and the others.
     - Block bench sections prints each section's fitted f0 and Q against
       design. Row gd_ripple: met at every corner with the drawn sec4 (3.29 % at tt,
       4.62 % at ss_cold), after S4's banks were refit for the extracted section (R21).
   * - R9
     - The positive-feedback loop broken in circuit reads T0/(1 + gm R), so a T0
       of 1.2 would pass.
     - serious
     - pf_loop_gain is the peak of T(jw) with the loop's X node held at AC ground.
     - Row pf_loop_gain (0.38 to 0.65 over the corners), the project's row
       pf_loop_gain_mismatch (30 samples at tt, 0.43 to 0.62; R18), and the
       planted fault ``tests/faults/r9_high_t0.patch``, which raises T0 of gm1pf
       above 0.8 and failed that row in the whole run.
   * - R10
     - One degree of excess phase in every biquad loop moves fc 2.3 %.
     - serious
     - Excess phase is budgeted per loop and designed into C1 and C2; trim
       absorbs the fc shift.
     - Block bench sections prints a fitted delay term as phase at f0 (6.3 degrees
       for S1, 27.9 to 28.9 degrees for the biquads at tt, reset codes). It lumps the loop's excess
       phase with the section's own delay, so it is an upper bound. A trim at rtune
       000 and 111 is not built yet.
   * - R11
     - The reset code gave 1.06 C, so the untrimmed fc read -5 % with no error.
     - minor
     - ctune nominal at 3'b011, rtune nominal at 3'b100.
     - Row fc_untrimmed (+3.9 % at tt).
   * - R12
     - Resistors give 27 nV/rtHz and undegenerated current sources add more.
     - minor
     - Stretch row. Degenerate current sources where headroom allows.
     - Row noise (stretch), printed unmet (131 nV/rtHz at tt).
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
     - Every bank switch is listed in the DC chart with Vgs - Vth (magnitudes) at its own
       source level, so body effect is in the threshold.
     - Block bench dcchart. R4's switches are now NMOS at the output end with at
       least 0.22 V at ss_cold; S1's RL PMOS switches have 0.143 V at ss_cold and
       0.117 V at ff_cold, so the case stays open (rbank_switch_overdrive).
   * - R13
     - Node 2 as an upper node has no room for a cascode at ss_cold, so one PMOS
       sets its resistance (14 to 51 kohm at rest, 6 to 16 kohm at the peak), and
       three biquads in phase give about -38 dBc.
     - serious
     - Node 2's resistance is measured at rest and at the +/- 0.12 V peaks, and each
       biquad is held to -55 dBc at its own swing.
     - Block bench gm prints node 2 at rest and at both peaks (19.3, 15.5 and 22.1
       kohm at tt; 31.6, 24.8 and 36.5 kohm at ss_cold). Block bench hd3sec (``make
       hd3sec``) drives each section alone to 400 mVpp: S2 to S4 read -53.2, -52.5 and
       -49.5 dBc at tt and -45.3, -44.1 and -38.2 dBc at ss_cold, against -55 dBc
       (pending biquad_hd3). Row hd3 at every corner (-40.0 dBc at tt). The 6 dB swing
       reduction is not built.
   * - R14
     - A section output reference that follows vdd moves the output from 0.31 V to
       0.66 V over the corners, and R4's current from 250 uA to -10 uA.
     - serious
     - Section outputs are set from the bottom by vref, a flat current through rppd
       over a replica of B2's sink. The output stage has its own common-mode loop
       to twice vref.
     - ``make levels``: section outputs 0.26 to 0.30 V and pins 0.55 to 0.60 V over
       the five corners of the level plan. Row startup checks the pins' 0.45 to
       0.75 V window (met at every corner, 9.99 to 10.9 us for the 10 us ramp).
   * - R15
     - An NMOS cmfb pair needs 0.58 V of input common mode at ss_cold, so at 0.31 V
       nothing sets the level.
     - serious
     - The cmfb senses with a wide PMOS pair in weak inversion (Vsg about 0.45 V),
       its tail fed from a local 1 uA/um PMOS diode.
     - Row loop_pm at every corner (74.0 degrees at worst, at ff_cold, with 36 pF on
       each cmfb output; at 18 pF the biquads' loops crossed a second time near 35 MHz
       at ff_cold with the drawn sec4) and row startup (met at every corner). The DC
       chart lists the cmfb devices at every corner.
   * - R16
     - The constant-gm current spans 2.05 times over the corners, so followers
       sized at tt starve at ss_cold.
     - serious
     - Followers, B2, the output stage and every headroom-setting sink take a flat
       current from ibias (lines vbl, ibias and vbfp). Only the common-gate
       branches and the node-2 sinks take the constant-gm current.
     - Row power (20.1 mW at tt). ``make levels`` prints each branch current at the
       five corners (B2 0.42 to 0.53 mA, S1's follower 0.64 to 0.75 mA).
   * - R17
     - NMOS switches at S1's RL midpoint see 0.31 V of Vgs and stay off.
     - serious
     - Every switch's type and end come from the level table. RL takes PMOS
       switches at the vrl end, and every other resistor NMOS switches at its low
       end.
     - DC chart switch overdrive at every corner (S1's RL switches 0.117 V at
       ff_cold and 0.143 V at ss_cold, below 150 mV). The trim bench prints fc and the
       1 MHz gain of every ctune and rtune code; with the drawn sec4's switched branches
       beside their switches, fc falls at every rtune step at every corner (clean-clone
       run at c75d11c), and the gain spans 0.14 to 1.06 dB over the rtune sweep (pending
       rtune_gain_spread).
   * - R18
     - The mismatch bench of T0 held each half's X node at the level of another
       instance with its own mismatch draw, and took the two injections from two
       copies with two more draws, so T0 read up to 0.82 where no half in the filter
       sits.
     - serious
     - Each loop is measured on one half with both injections; X is held at AC ground
       by 1 uF and fed its DC current as in the filter (through a copy of the
       section's resistor bank, or for S1 the current taken from filter copy a); a
       level out of range stops the run with an error.
     - Project row pf_loop_gain_mismatch (30 samples at tt, pfloop) and row
       pf_loop_gain at every corner (stability).
   * - R19
     - S1's RL halves return their common-mode current to vrl, whose 20 uA chain and
       2.4 pF put a pole near 5 MHz inside S1's cmfb loop (47 degrees at ss_cold and
       ff_cold).
     - serious
     - The vrl chain is ten times wider and carries 200 uA, for about 2 kohm.
     - Row loop_pm at every corner (stability, loop a).
   * - R20
     - One cap_cmim may hold at most 5625 um2 (MIM.g), and the cmfb's, S1's and the
       servo's integrating capacitors were larger.
     - minor
     - Each is two or four units in parallel.
     - DRC of the drawn sec4 (``signoff run signoff/sec4.toml``), which holds the
       cmfb's four units. S1 and the servo are not drawn, so their units are not
       checked by DRC.
   * - R21
     - The drawn sec4 carries 55 to 93 fF of wiring on each integrating node against
       5 fF estimated, so S4 fits far below its schematic f0 and the group delay
       ripple grows.
     - serious
     - One cluster of rows per integrating node (node 1 61 to 62 fF, node 2 55 fF,
       halves within 1 %), and S4's banks refit in the whole filter (C1 110 fF and
       C2 40 fF nominal) with the capacitor units doubled for the tuning range.
     - Every row simulates the extracted sec4. Rows gd_ripple and fc_error (met at
       every corner) and the pending item sec4_wiring.
   * - R22
     - The extracted sec4 is flat and has none of its cells' ``.nodeset`` lines, so
       ngspice's operating point could fall to a transient fallback that did not
       finish (trim at ff_cold, codes 111/111).
     - serious
     - Starting levels of S4's half nodes, outputs and cmfb level in the top cell and
       in the stability benches' filter copies (there taken from the cells' own
       ``.nodeset`` lines). Without the outputs and the cmfb level the stability bench
       still fell to gmin stepping and took more than signoff's 30 minutes a corner;
       with them, and with ngspice's KLU solver, it takes 1 to 4 minutes.
     - Rows fc_error and gd_ripple at ff_cold (trim bench), which sweep every code;
       rows loop_pm and pf_loop_gain at every corner (stability bench).
   * - R23
     - The output stage's sinks at S4's outputs change their output conductance with
       S4's swing, which costs S4 about 4.5 dB of HD3 against ideal sinks.
     - minor
     - Longer sinks were tried (1040/1 um: 2 dB better for S4, 0.2 dB for the
       filter) and reverted, because they load S4's output.
     - Block bench hd3sec at tt; row hd3 (pending).
   * - R24
     - The output stage's own common-mode loop had no measured margin.
     - serious
     - Its sense is brought out as two pins, tied in the top cell, so that the
       stability bench breaks the loop between them.
     - Row loop_pm at every corner (stability, loop f).
   * - R25
     - The model's sections fitted on their complex response with a pure delay, as
       in the sections bench, trade magnitude for phase: the model's fc read 2.58 %
       below the transistors' at tt, near the 3 % of row model_fc.
     - serious
     - Each block is fitted on its magnitude alone, from 1 MHz to its design f0; the
       output stage's pole is carried (without it the model reads 1.8 to 2.7 % high);
       the excess delay is not.
     - Row model_fc at every corner (model bench). Unit tests: a biquad with known
       w0, Q and gain under a delay, a first-order block, and bad inputs
       (tests/test_model.py).
   * - R26
     - The servo loop lifts the filter's gain near 1 MHz, where fc's reference gain is
       read (0.12 dB at ff_cold); a servo modelled as a pure integrator misses it, and
       the model's fc read 2.60 % high at ff_cold.
     - serious
     - The servo module carries a pole after its integrator (0.63 to 1.13 MHz), fitted
       with its rate from the S1 block's response between 1 kHz and 1.5 MHz.
     - Row model_fc at ff_cold (model bench). Unit test: a servo with known rate and
       pole around a low-pass block.
   * - R27
     - The servo's mirror had its diode half at its own Vgs and the other half under a
       cascode from a fixed bias, so the halves ran at different Vds: 5.2 mV of output
       offset at ss_cold and ss_hot with nominal devices, which the sections' cubic
       terms turn into HD2 (-45.7 dBc at ss_hot in the transistor hd3 bench, -44.7 dBc
       from the model at ss_cold).
     - serious
     - The cascode's gate comes from a copy of the tail current through replicas of
       the diode and the cascode. 4.1 mV remain at ss_hot, where the mirror runs under
       4 UT of Vds (design notes, the servo's systematic offset).
     - Project row model_hd2 at every corner (model bench, nominal devices); the hd3
       bench prints the transistors' hd2_dbc; stretch row hd2_mismatch; the planted
       fault tests/faults/s3_r3_half.patch must fail model_hd2.
   * - R28
     - The model's S1 block first had the servo sense S1's outputs at 0.30 V, 0.29 V
       below its level in the filter, which pushed its integrator's PMOS to the edge of
       saturation and read 6.75 mV of offset at ss_hot that the filter does not have.
     - minor
     - Two DC sources in series with the servo's inputs stand for the output stage's
       level shift, taken from the S4 block's output stage in the same bench.
     - Model bench: the servo's offset and rate at every corner are printed with the
       block parameters.
   * - R29
     - A cascode gate taken from a replica of the mirror device stacked under a replica
       cascode diode copies the fold diode's own Vsd (0.58 V at ss_cold), so the
       cascode's source sits under node 2 and the cascode is off.
     - serious
     - gm3pf's fold cascode takes its gate from one small PMOS diode on a constant-gm
       copy (wide-swing bias), with no replica of the mirror under it; the node-2 sink's
       cascode is regulated by one device.
     - Block bench node2 (``make node2 REV=3 CORNER=NAME``, ``make revision3``) at the
       seven corners: node 2 224 to 586 kohm at rest and 159 to 529 kohm at the
       +/- 68 mV peaks, under 300 kohm at ff_hot_low and ss_cold_bcs and under 200 kohm
       at ss_hot and ss_cold_bcs; node2mc, 30 samples at tt. Revision 3 is not in the filter yet
       (pending node2_resistance, rev3_integration).
   * - R30
     - A phase-lead capacitor across R3 follows the RC corner while the cascode's source
       pole follows the MOS corner, so S4's Q moves +15 % and -13 % at the crossings.
     - serious
     - No lead is used; the cascode's phase at tt goes into C1 and C2 by the section fit.
     - Block bench node2 prints the fold's phase at 205 MHz at every corner: -24.9 to
       -33.5 degrees against the plan's +/- 1.5, open as node2_phase_spread; in the whole
       revision-3 filter (sections bench, codes 000/000, injected currents) Gm3's path lags
       an integrator by 35.5 degrees at 200 MHz at tt and 43.2 at ss_hot, and the biquads'
       fitted Q falls 12 to 20 % from tt to ss_hot (design notes, the droop at ss_hot);
       gd_ripple of revision 3 is in the design notes' trim table (2.42 to 5.71 %).
   * - R31
     - S4's node 2 holds about 305 fF of parasitics against C2 = 345 fF, and a cascode
       adds up to 107 fF, so S4 lands below its f0 with Q low, beyond ctune.
     - serious
     - B2 shrunk (90/0.35 um) before S4's impedance was lowered (R1 987 to 691 ohm).
     - Block bench node2 prints node 2's capacitance, 326 to 362 fF; the sections bench
       of revision 3 at tt fits S4 at 204.7 MHz with its C2 bank at 20 fF and Q 1.007
       against 1.126 (design notes, the revision-3 filter at tt); open in
       rev3_integration.
   * - R32
     - rtune scales R but not r_x, so at r_x/R = 5 % the five stages move 0.45 dB over
       the rtune sweep.
     - serious
     - Revision 3's numerator resistors (R4, S1's RL) carry an unswitched rppd segment
       c = r_x R4/R1 (``tools/gen_banks.py --revision 3``).
     - Built in ``cells/rev3`` only; the trim bench's rtune sweep of today's filter holds
       the pending rtune_gain_spread.
   * - R33
     - The gain budget does not add up: r_x/R, T0 and the two followers outside any loop
       move the gain by 0.40 dB against a 0.25 dB target.
     - serious
     - S1 has no follower; every common gate runs on seven currents of a constant-gm core
       at its own length and density, with replica X sinks; a block bench prints the
       gain budget's terms in the filter.
     - Block bench gain (``make gain CORNER=NAME``, and ``REV=3`` at the reset codes):
       revision 2's terms are in the design notes (gain budget of revision 2); block
       bench gm of revision 3: r_x/R -8.4 % to +8.2 % of tt against 4 % (pending
       rx_tracking); row passband_gain (pending).
   * - R34
     - The output stage held the pins at twice vref, so with vref near 0.22 V the pins
       would rest under the 0.45 V window.
     - minor
     - Revision 3's output stage has its own common-mode loop to a replica of its
       follower on a ground-referenced level.
     - Block bench outstage (``make outstage REV=3 CORNER=NAME``) prints the pins'
       level and the loop's margin at the seven corners; startup of revision 3 not run.
