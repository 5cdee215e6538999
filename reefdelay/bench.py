"""Bench plumbing and the trim rule."""

import os
import pathlib
import re
import subprocess

import numpy

from . import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent

# hierarchical cells, included by the benches (the leaf cells come from signoff, and so
# does a drawn section's extracted netlist)
COMPOSITE = ["bqhalf", "sec1", "sec2", "sec3", "sec4", "reef_delay"]

# trim rule (architecture, Tuning): reset codes and target
CTUNE_RESET = 0b011
RTUNE_RESET = 0b100
FC_TARGET = 100e6


class SimulationError(RuntimeError):
    """ngspice failed or printed an error."""


class Environment:
    """The corner and folders that signoff hands a command bench."""

    def __init__(self):
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(k)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        # cells that signoff's netlist already defines, such as a drawn section extracted
        self.given = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), flags=re.M | re.I))
        self.folder.mkdir(parents=True, exist_ok=True)
        self._spiceinit()

    def _spiceinit(self):
        osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                                        "mosvar.osdi")]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def code_sources(ctune, rtune, vdd):
    """Static code pins at 0 or vdd."""
    lines = []
    for name, code in (("ctune", ctune), ("rtune", rtune)):
        if not 0 <= code <= 7:
            raise ValueError(f"{name} code {code} is not 3 bits")
        for bit in range(3):
            level = vdd if (code >> bit) & 1 else 0.0
            lines.append(f"v{name}{bit} {name}{bit} 0 {level}")
    return "\n".join(lines)


def testbench(env, ctune, rtune, source):
    """The filter in its bench: source lines drive nodes sp and sn (0.60 V common mode)."""
    return "\n".join([
        f"vdd vdd 0 {env.vdd}",
        "vss vss 0 0",
        source,
        "rsp sp inp 50",
        "rsn sn inn 50",
        "ib vdd ibias 100u",
        code_sources(ctune, rtune, env.vdd),
        "xdut inp inn outp outn ibias ctune2 ctune1 ctune0 rtune2 rtune1 rtune0 vdd vss reef_delay",
        "clp outp 0 1p",
        "cln outn 0 1p",
        "rlp outp 0 10k",
        "rln outn 0 10k",
    ])


def simulate(env, name, title, body, control):
    """Write name.sp in the run folder, run ngspice, return its output."""
    # KLU: the sparse solver's factors fill in with the extracted sec4's wiring capacitors
    lines = [f"* {title}", f".include {env.header}", ".options klu", f".include {env.netlist}"]
    # a drawn section comes extracted in signoff's netlist, and its schematic stays out
    lines += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in COMPOSITE if cell not in env.given]
    lines += [body, ".control", "set num_threads=1", control, ".endc", ".end", ""]
    deck = env.folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    env_vars = dict(os.environ, PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=env.folder, env=env_vars,
                          capture_output=True, text=True, timeout=1800)
    log = proc.stdout + proc.stderr
    (env.folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if proc.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed ({errors[0] if errors else proc.returncode}),"
                              f" see {env.folder / (name + '.log')}")
    return log


def ac_response(env, ctune, rtune, points_per_decade=100):
    """Differential response, output pins over input pins, 1 MHz to 1 GHz."""
    name = f"ac_c{ctune}_r{rtune}"
    source = "vcm cmi 0 0.6\nvip sp cmi dc 0 ac 0.5\nvin sn cmi dc 0 ac -0.5"
    control = "\n".join([
        f"ac dec {points_per_decade} 1e6 1e9",
        "let vi = v(inp) - v(inn)",
        "let vo = v(outp) - v(outn)",
        f"wrdata {name}.txt vi vo",
    ])
    simulate(env, name, f"differential response at ctune {ctune:03b}, rtune {rtune:03b}",
             testbench(env, ctune, rtune, source), control)
    table = measure.read_table(env.folder / f"{name}.txt", columns=6)
    freq = table[:, 0]
    vin = table[:, 1] + 1j * table[:, 2]
    vout = table[:, 4] + 1j * table[:, 5]
    return freq, vout / vin


def corner_and_gain(freq, response):
    """fc and the gain at 1 MHz, dB."""
    gain = 20 * numpy.log10(numpy.abs(response))
    return measure.corner_frequency(freq, gain), measure.gain_at(freq, gain, 1e6)


def trim(env, report=print):
    """The trim rule: ctune nearest 100 MHz at the reset rtune, then rtune at that ctune.

    Each code's fc and 1 MHz gain are reported, so that both sweeps can be read."""
    fc_ctune, gain_ctune = {}, {}
    for code in range(8):
        fc_ctune[code], gain_ctune[code] = corner_and_gain(*ac_response(env, code, RTUNE_RESET))
        report(f"* trim: ctune {code:03b} rtune {RTUNE_RESET:03b}: fc {fc_ctune[code] / 1e6:.2f} MHz,"
               f" gain {gain_ctune[code]:.3f} dB")
    ctune = measure.nearest_code(list(fc_ctune), list(fc_ctune.values()), FC_TARGET)
    fc_rtune, gain_rtune = {}, {}
    for code in range(8):
        if code == RTUNE_RESET:
            fc_rtune[code], gain_rtune[code] = fc_ctune[ctune], gain_ctune[ctune]
            continue
        fc_rtune[code], gain_rtune[code] = corner_and_gain(*ac_response(env, ctune, code))
        report(f"* trim: ctune {ctune:03b} rtune {code:03b}: fc {fc_rtune[code] / 1e6:.2f} MHz,"
               f" gain {gain_rtune[code]:.3f} dB")
    spread = max(gain_rtune.values()) - min(gain_rtune.values())
    report(f"* trim: gain over the rtune sweep at ctune {ctune:03b} spans {spread:.3f} dB")
    rtune = measure.nearest_code(list(fc_rtune), list(fc_rtune.values()), FC_TARGET)
    return {"ctune": ctune, "rtune": rtune, "fc": fc_rtune[rtune],
            "fc_untrimmed": fc_ctune[CTUNE_RESET]}


def run_bench(main):
    """Run a bench's main; any failure exits non-zero with its reason."""
    import sys
    try:
        main()
    except (SimulationError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def transient(env, name, title, ctune, rtune, tones, stop, step, window):
    """Differential input tones (frequency, peak amplitude) at the pins' source; returns the
    uniform records of the pin and output differences over the window (start, periods, f0, points)."""
    # each side carries half the differential amplitude, in opposite phase
    parts = [(frequency, amplitude / 2) for frequency, amplitude in tones]
    expr_p = " + ".join(f"{a:.6g}*sin(2*pi*{f:.6g}*time)" for f, a in parts)
    source = "\n".join([
        "vcm cmi 0 0.6",
        f"bip sp cmi v = {expr_p}",
        f"bin sn cmi v = -({expr_p})",
    ])
    start, periods, f0, points = window
    control = "\n".join([
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "let vi = v(inp) - v(inn)",
        "let vo = v(outp) - v(outn)",
        f"wrdata {name}.txt vi vo",
    ])
    simulate(env, name, title, testbench(env, ctune, rtune, source), control)
    table = measure.read_table(env.folder / f"{name}.txt", columns=4)
    t = table[:, 0]
    grid, vi = measure.resample_uniform(t, table[:, 1], start, periods, f0, points)
    _, vo = measure.resample_uniform(t, table[:, 3], start, periods, f0, points)
    return grid, vi, vo
