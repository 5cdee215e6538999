# reef-delay

reef-delay is a seventh-order linear-phase (Bessel) continuous-time low-pass filter with
a 100 MHz corner, AC-coupled below about 20 kHz by its offset servo, for the receive path
of an optical link between the linear front end and the ADC. It is built in IHP SG13G2
from sg13_lv MOS devices, rppd resistors and cmim capacitors, and runs from 1.2 V. Each
transconductor converts voltage to current through an rppd resistor into the source of a
common-gate device, whose gate is driven by positive feedback from a replica so that the
source node stays still. The filter is pseudo-differential: every section is a pair of
identical single-ended halves with a common-mode feedback loop. Every section output
rests at a ground-referenced 0.29 V, and the output stage lifts the pins to twice that
level (see `doc/levels.rst`).

```
            +------------------------ offset servo <------------------------+
            v                                                               |
inp/inn -> [S1 first order] -> [S2 biquad] -> [S3 biquad] -> [S4 biquad] -> [outbuf] -> outp/outn
              cmfb               cmfb           cmfb           cmfb
ibias -> bias (constant-gm on rppd, flat mirrors, replica references) -> every section
ctune[2:0], rtune[2:0] -> tunedrv -> capacitor banks and resistor banks
```

## Results

Revised level plan, with sec4 drawn (`tools/sec4_layout.py`, one cluster of rows per
integrating node, switched branches drawn beside their switches, 93,997 um2) and simulated
extracted (capacitance only) in every row; the other blocks are simulated from their
schematics (`cells/*.spice`, with estimated wire loads). Codes are chosen by the trim rule
at each corner. Every figure was printed by the whole `signoff run signoff/reef_delay.toml`
of the clean-clone `.ci/run` at commit 984f195, bench named in the table; the model rows
come from the Verilog-A model with parameters from block simulations of the same run.
Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 85 C,
wcs), ff_cold (1.32 V, -40 C, bcs). The datasheet (`doc/datasheet.rst`) has every row with
its margin, and the trim sweeps.

| Row | Limit | Bench | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| function_tt (dB) | -1 to 1 | function | +0.06 | | | | met |
| function_stop (dB) | at least 40 | function | 53.0 | 58.6 | 50.8 | 54.4 | met |
| fc_error (%) | within 5 | trim | +0.70 | +0.28 | -1.29 | +0.93 | met |
| fc_untrimmed (%) | reported | trim | -1.9 | -7.6 | -31.7 | +43.4 | stretch |
| gd_ripple (%) | at most 5 | trim | 2.11 | 3.38 | 1.57 | 2.07 | met |
| passband_gain (dB) | within 0.5 | trim | +0.21 | -3.83 | -3.06 | +2.18 | missed away from tt |
| hd3 (dBc, at 398.0 to 399.4 mVpp) | at most -42 | hd3 | -40.5 | -26.7 | -28.7 | -45.2 | missed but at ff_cold |
| offset (mV, 3 sigma, 30 samples) | within 15 | offset | -7.6 to +3.8 | | | | met |
| loop_pm (deg, worst loop) | at least 55 | stability | 79.5 | 77.8 | 83.2 | 74.1 | met |
| pf_loop_gain | at most 0.8 | stability | 0.57 | 0.56 | 0.53 | 0.65 | met |
| pf_loop_gain_mismatch (30 samples, project row) | at most 0.8 | pfloop | 0.63 | | | | met |
| startup (us, 10 us ramp) | at most 20 | startup | 9.98 | 10.4 | 10.7 | 10.6 | met |
| power (mW) | at most 24 | power | 20.1 | | | | met |
| model_fc (%, model against transistors) | within 3 | model | +0.20 | +0.17 | -0.16 | -0.02 | met |
| model_hd2 (dBc, model, nominal devices, project row) | at most -45 | model | -67.5 | -56.6 | -49.2 | -80.4 | met |
| hd2_mismatch (dBc, model, 3 sigma, 30 samples) | at most -45 | hd2 | -24.3 | | | | stretch, unmet |
| noise (nV/rtHz) | at most 60 | noise | 131 | 140 | 180 | 99 | stretch, unmet |
| sec4 vos (mV, `signoff/sec4.toml`) | within 3 | sec4_row | 0.00 | 0.00 | | 0.00 | met (extracted sec4 alone) |

The rows that are not met, and every part not built yet, are listed with their reasons in
`signoff/pending`. The clean-clone `.ci/run` at 984f195, with an empty HOME, took 47 min
32 s of wall time on 8 cores (the hd3 bench at ss_cold alone 23 min: four transients of the
extracted filter until its output reached 400 mVpp within 1 %) and ended `SIGNOFF OPEN`
(every failure on the pending list,
12 of 14 items met; both planted circuit faults caught: R9's on pf_loop_gain, and the
model's, one half's R3 of S3 drawn longer, on model_hd2);
`signoff run signoff/sec4.toml` ended `SIGNOFF PASS` with its layout fault caught.

Revision 3 of the plan (half internal swing, vref near 0.21 V, a cascode on node 2, every
common gate on the constant-gm current with replica X sinks, S1 at -6.02 dB with no follower,
an output stage at +6.02 dB) is built in `cells/rev3`, with each block benched alone at the
seven corners (`make revision3`, `doc/revision3_blocks.rst`), the whole revision-3 filter's
level table (`make levels REV=3`) and its sec4 drawn (`make layout3`). It is not yet the
filter that the rows judge: on the schematic (`make rev3sim BENCH=trim CORNER=NAME`, node 1's
loads at 1 um) it trims to +0.32, +0.13, -0.93 and +1.28 dB of passband gain at tt, ss_cold,
ss_hot and ff_cold, with fc within 1.9 % and gd_ripple at most 3.90 % except at ss_hot, where
fc ends 16.5 % low at both banks' ends, and its HD3 reads -38.5 dBc at tt and -34.1 dBc at
ss_cold. Its biquads' fitted Q falls 11 to 17 % from tt to ss_hot, mostly through the
followers B1 and B2, node 1 and the growth of Gm3's lag (design notes, the droop at ss_hot,
node 1's loads at 1 um); the design notes (revision-3 blocks) give each attempt, and
`signoff/pending` what is open.

The Verilog-A model (`model/`, compiled by OpenVAF) carries each section's w0, Q, gain, a2,
a3 and offset and the offset servo's rate and pole, all fitted by the model bench from block
simulations at the corner and trimmed codes of the same run (design notes, the Verilog-A
model). Its long records (HD3 against amplitude and frequency, two-tone IIP3) are in
`doc/model_records.rst` (`make records`, outside CI). HD2 under mismatch is far from its
stretch limit: the servo's and the sections' offsets meet the sections' cubic terms. The
level plan and its table at five corners are in `doc/levels.rst`; the crossings in
`doc/crossings.rst` (`make crossings` at 44d9510, 10 min 24 s);
the design failures met on the way, with the attempts on the unmet rows, in
`doc/design_notes.rst`.

![sec4 layout](doc/sec4_layout.png)

![Response at every corner](doc/response_corners.png)

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | input | 0.60 V common mode | differential input, driven through 100 ohm differential |
| outp, outn | output | twice the 0.29 V section reference, 0.55 to 0.60 V common mode | into 1 pF and 10 kohm per side |
| ibias | input | | 100 uA reference current sunk by the IP |
| ctune2..0 | input | 0 or vdd, static | capacitor code, reset 3'b011 |
| rtune2..0 | input | 0 or vdd, static | resistor code, reset 3'b100 |
| vdd, vss | supply | 1.2 V | |

## Using it

You need ngspice, KLayout (with its Python module), OpenVAF, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3 with venv, and `signoff`, the sign-off tool of this project. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.

| Command | What it does |
|---|---|
| `make sim` | trims and simulates the filter at tt, and plots its response and group delay to `doc/response_tt.png` |
| `make test` | runs the unit tests of the measurement package |
| `make check` | the test command: `make test`, `make layout`, `make osdi`, then `signoff run signoff/sec4.toml` (sec4 drawn: DRC, LVS, its offset row and the planted layout fault) and `signoff run signoff/reef_delay.toml` whole |
| `make osdi` | compiles the Verilog-A model (`model/*.va`) with OpenVAF into `build/osdi/` |
| `make records` | long records from the model (outside CI): the model bench at the four corners, then HD3 against amplitude and frequency and the two-tone IIP3, written to `doc/model_records.rst` and `doc/hd3_amplitude.png`; `make -j4 records` runs the corners side by side |
| `make layout` | draws sec4 from the kit's PCells into `build/gds/sec4.gds` and its picture `doc/sec4_layout.png` (KLayout) |
| `make gm`, `make sections`, `make dcchart`, `make b2`, `make hd3sec`, `make gain` | block benches at `CORNER=tt` (or `ss_cold`, `ss_hot`, `ff_cold`, and the crossings `ff_hot_low`, `ss_cold_bcs`, `ff_cold_wcs`); `REV=3` runs them on the revision-3 blocks of `cells/rev3` |
| `make node2`, `make node2mc`, `make sec1`, `make outstage` | block benches of the revision-3 blocks (with `REV=3`): node 2, node 2 under 30 mismatch samples at tt, S1 alone and the output stage alone |
| `make revision3` | every revision-3 block bench at the seven corners, written to `doc/revision3_blocks.rst` (outside CI) |
| `make levels` | the DC chart at the five corners of the level plan, written to `doc/levels_table.rst`; `make levels REV=3` writes the revision-3 filter's at seven corners to `doc/levels_table_rev3.rst` |
| `make crossings` | the block benches and the trim at ss_cold and the three crossings of `signoff/crossings.toml`, written to `doc/crossings.rst` (outside CI) |
| `make banks` | rewrites the capacitor and resistor banks from `tools/gen_banks.py` |
| `make decks` | rewrites `benches/stability.sp` and `benches/pfloop.sp` from `tools/gen_stability.py` |

Both `make sim` and `make test` build the virtual environment in `.venv` first. CI runs
`.ci/run`, which installs what it needs and calls `make check`.

The block benches are design aids and carry no row. `gain` runs the trim rule and then
prints each stage's 1 MHz gain inside the filter with the terms of the gain budget (r_x/R,
follower gains, K, r1, r2, E and alpha). `gm` prints r_x and the output
resistance of each transconductor (node 2 also at its signal peaks), `sections` fits every section's response for f0, Q,
gain and excess phase, `dcchart` prints every node level and every device's
Vds - Vdsat, with the overdrive of every bank switch, `b2` drives S2's follower B2 at
+/- 140 mV into its real loads (gain, HD2, HD3, output resistance), and `hd3sec` drives
each section alone to 400 mVpp differential at 25 MHz for its own HD3.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; the banks are written by `tools/gen_banks.py` |
| `cells/rev3/` | the revision-3 blocks, each in place of the cell of the same name, benched alone and not yet in the filter that the rows judge; its banks are written by `tools/gen_banks.py --revision 3` |
| `benches/` | the sign-off benches (decks and Python command benches) and `blocks/` |
| `reefdelay/` | measurement package, trim rule, bench plumbing and the model's block benches and fits |
| `model/` | the Verilog-A model: first-order section, biquad and offset servo |
| `signoff/` | sign-off configuration, the locked rows and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | review table, design notes, DC charts, level table, crossings and plots |
| `tools/` | bank and deck generators, the block-bench runner, the sec4 layout script, the model's long records and the datasheet plots |

The measurement package uses numpy and scipy, and its tests use pytest.
