# reef-delay

reef-delay is a seventh-order linear-phase (Bessel) continuous-time low-pass filter with
a 100 MHz corner, for the receive path of an optical link between the linear front end
and the ADC. It is built in IHP SG13G2 from sg13_lv MOS devices, rppd resistors and
cmim capacitors, and runs from 1.2 V. Each transconductor converts voltage to current
through an rppd resistor into the source of a common-gate device, whose gate is driven by
positive feedback from a replica so that the source node stays still. The filter is
pseudo-differential: every section is a pair of identical single-ended halves with a
common-mode feedback loop. Every section output rests at a ground-referenced 0.29 V,
and the output stage lifts the pins to twice that level (see `doc/levels.rst`).

```
            +------------------------ offset servo <------------------------+
            v                                                               |
inp/inn -> [S1 first order] -> [S2 biquad] -> [S3 biquad] -> [S4 biquad] -> [outbuf] -> outp/outn
              cmfb               cmfb           cmfb           cmfb
ibias -> bias (constant-gm on rppd, flat mirrors, replica references) -> every section
ctune[2:0], rtune[2:0] -> tunedrv -> capacitor banks and resistor banks
```

## Results

Revised level plan, schematic netlist (`cells/*.spice` with estimated wire loads; no
block is drawn yet), codes chosen by the trim rule at each corner. Every figure was
printed by the whole `signoff run signoff/reef_delay.toml` of this landing, bench named
in the table. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives),
ss_hot (1.08 V, 85 C, wcs), ff_cold (1.32 V, -40 C, bcs).

| Row | Limit | Bench | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| function_tt (dB) | -1 to 1 | function | -0.07 | | | | met |
| function_stop (dB) | at least 40 | function | 56.0 | 60.2 | 54.6 | 54.0 | met |
| fc_error (%) | within 5 | trim | -0.57 | +1.34 | -8.12 | +15.3 | missed at ss_hot, ff_cold |
| fc_untrimmed (%) | reported | trim | +2.87 | -2.29 | -27.7 | +48.8 | stretch |
| gd_ripple (%) | at most 5 | trim | 2.50 | 4.01 | 1.05 | 4.90 | met |
| passband_gain (dB) | within 0.5 | trim | +0.10 | -5.27 | -3.01 | +2.18 | missed away from tt |
| hd3 (dBc) | at most -42 | hd3 | -39.5 | -20.9 | -28.7 | -44.2 | missed but at ff_cold |
| offset (mV, 3 sigma, 30 samples) | within 15 | offset | -4.5 to +6.2 | | | | met |
| loop_pm (deg, worst loop) | at least 55 | stability | 56.1 | 47.1 | 65.0 | 46.9 | missed (S1's cmfb) |
| pf_loop_gain | at most 0.8 | stability | 0.55 | 0.56 | 0.53 | 0.61 | met |
| pf_loop_gain_mismatch (30 samples, project row) | at most 0.8 | pfloop | 0.82 | | | | missed |
| startup (us, 10 us ramp) | at most 20 | startup | 9.98 | 9.94 | 10.1 | 11.5 | met |
| power (mW) | at most 24 | power | 19.3 | | | | met |
| noise (nV/rtHz) | at most 60 | noise | 126 | 147 | 172 | 96 | stretch, unmet |

The rows that are not met, and every part not built yet (the Verilog-A model, the sec4
layout and their faults, the crossings), are listed with their reasons in
`signoff/pending`. The whole `.ci/run` of this landing on a clean clone with an empty
HOME took 9 min 24 s of wall time on 8 cores and ended `SIGNOFF OPEN`. The level plan and
its table at five corners are in
`doc/levels.rst`; the design failures met on the way, with the attempts on the unmet
rows, are in `doc/design_notes.rst`.

![Response at tt](doc/response_tt.png)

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

You need ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, and
`signoff`, the sign-off tool of this project. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.

| Command | What it does |
|---|---|
| `make sim` | trims and simulates the filter at tt, and plots its response and group delay to `doc/response_tt.png` |
| `make test` | runs the unit tests of the measurement package |
| `make check` | the test command: `make test`, then `signoff run signoff/reef_delay.toml` whole |
| `make gm`, `make sections`, `make dcchart` | block benches at `CORNER=tt` (or `ss_cold`, `ss_hot`, `ff_cold`, and the crossings `ff_hot_low`, `ss_cold_bcs`, `ff_cold_wcs`) |
| `make levels` | the DC chart at the five corners of the level plan, written to `doc/levels_table.rst` |
| `make banks` | rewrites the capacitor and resistor banks from `tools/gen_banks.py` |
| `make decks` | rewrites `benches/stability.sp` and `benches/pfloop.sp` from `tools/gen_stability.py` |

Both `make sim` and `make test` build the virtual environment in `.venv` first. CI runs
`.ci/run`, which installs what it needs and calls `make check`.

The block benches are design aids and carry no row. `gm` prints r_x and the output
resistance of each transconductor (node 2 also at its signal peaks), `sections` fits every section's response for f0, Q,
gain and excess phase, and `dcchart` prints every node level and every device's
Vds - Vdsat, with the overdrive of every bank switch.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; the banks are written by `tools/gen_banks.py` |
| `benches/` | the sign-off benches (decks and Python command benches) and `blocks/` |
| `reefdelay/` | measurement package, trim rule and bench plumbing |
| `signoff/` | sign-off configuration, the locked rows and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | review table, design notes, DC charts and plots |

The measurement package uses numpy and scipy, and its tests use pytest.
