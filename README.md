# reef-delay

reef-delay is a seventh-order linear-phase (Bessel) continuous-time low-pass filter with
a 100 MHz corner, for the receive path of an optical link between the linear front end
and the ADC. It is built in IHP SG13G2 from sg13_lv MOS devices, rppd resistors and
cmim capacitors, and runs from 1.2 V. Each transconductor converts voltage to current
through an rppd resistor into the source of a common-gate device, whose gate is driven by
positive feedback from a replica so that the source node stays still. The filter is
pseudo-differential: every section is a pair of identical single-ended halves with a
common-mode feedback loop.

```
            +------------------------ offset servo <------------------------+
            v                                                               |
inp/inn -> [S1 first order] -> [S2 biquad] -> [S3 biquad] -> [S4 biquad] -> [outbuf] -> outp/outn
              cmfb               cmfb           cmfb           cmfb
ibias -> bias (constant-gm on rppd) -> every section
ctune[2:0], rtune[2:0] -> tunedrv -> capacitor banks and resistor banks
```

## Results

First transistor-level circuit, schematic netlist (`cells/*.spice` with estimated wire
loads), typical corner (tt, 1.2 V, 27 C), codes chosen by the trim rule. Each figure
is printed by the named bench under `signoff sim signoff/reef_delay.toml BENCH --corner tt`.

| Row | Figure | Limit | Bench | Status |
|---|---|---|---|---|
| function_tt | 10 MHz tone gain -0.29 dB | -1 to 1 dB | function | met |
| function_stop | 400 MHz rejection 52.1 dB | at least 40 dB | function | met at tt |
| fc_error | +0.42 % (ctune 011, rtune 110) | within 5 % | trim | met at tt |
| fc_untrimmed | -0.82 % at reset codes | reported | trim | stretch |
| gd_ripple | 0.87 % | at most 5 % | trim | met at tt |
| passband_gain | +0.10 dB at 1 MHz | within 0.5 dB | trim | met at tt |
| hd3 | -22.0 dBc at 381 mVpp (400 mVpp not reached) | at most -42 dBc | hd3 | missed |
| offset | -5.5 to +6.0 mV (mean +/- 3 sigma, 30 samples) | 3 sigma within 15 mV | offset | met |
| loop_pm | 75.5 degrees worst over the four cmfb loops, 88.7 degrees for the servo | at least 55 degrees | stability | met at tt |
| pf_loop_gain | 0.50 to 0.66 over seven loops | at most 0.8 | stability | met, 0.72 at worst at ff_cold |
| startup | 1.8 us (100 ns ramp), 10.2 us (10 us ramp) | at most 20 us | startup | met at tt |
| power | 21.2 mW | at most 24 mW | power | met |
| noise | 135 nV/rtHz at 10 MHz | at most 60 nV/rtHz | noise | stretch, unmet |

The same figures were printed by the whole `.ci/run` of this landing on a clean clone
(5 min 48 s of wall time on 8 cores, last line `SIGNOFF OPEN`). The rows that are not
met, and every part not built yet, are listed with their reasons in `signoff/pending`.
The first circuit does not yet work at ss_cold and ss_hot (see `doc/design_notes.rst`),
so every row at those corners is open.

![Response at tt](doc/response_tt.png)

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | input | 0.60 V common mode | differential input, driven through 100 ohm differential |
| outp, outn | output | 0.45 to 0.75 V common mode | into 1 pF and 10 kohm per side |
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
| `make gm`, `make sections`, `make dcchart` | block benches at `CORNER=tt` (or `ss_cold`, `ss_hot`, `ff_cold`) |
| `make banks` | rewrites the capacitor and resistor banks from `tools/gen_banks.py` |

Both `make sim` and `make test` build the virtual environment in `.venv` first. CI runs
`.ci/run`, which installs what it needs and calls `make check`.

The block benches are design aids and carry no row. `gm` prints r_x and the output
resistance of each transconductor, `sections` fits every section's response for f0, Q,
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
