"""Behavioural model of the filter."""

import json
import subprocess

import numpy
from scipy.optimize import least_squares

from . import bench, measure
from .measure import MeasureError

ROOT = bench.ROOT
OSDI = ROOT / "build" / "osdi"
MODULES = ("rd_section1", "rd_biquad", "rd_servo")

# blocks in signal order: name, design f0 in MHz, design Q (None: first order)
BLOCKS = (("s1", 168.4, None), ("s2", 171.6, 0.532), ("s3", 182.2, 0.661), ("s4", 205.0, 1.126),
          ("ob", 600.0, None))

# stepped-amplitude transient: tone, periods per level (the last MEASURED of them are read),
# extra settling before the first level, points per period, levels as output swing (Vpp
# differential) at each section's output
TONE = 25e6
PERIODS = 6
MEASURED = 4
LEAD = 4
POINTS = 256
LEVELS = (0.2, 0.4, 0.6)

# the fit runs from FIT_LOW (the first section's from S1_FIT_LOW, above the servo's
# high-pass corner) to each block's design f0, which holds the passband and the corner
FIT_LOW = 1e6
S1_FIT_LOW = 2e6


def magnitude_fit(freq, response, f0_design, q_design, low=FIT_LOW):
    """Fit |K w0 / (s + w0)| or |K w0^2 / (s^2 + s w0 / Q + w0^2)| to a block's magnitude
    from low to f0_design (MHz), least squares on the logarithm; K takes the sign of the
    response's real part at low.  The model carries no delay, so the phase is not fitted.
    Returns gain, f0 (Hz) and q (None for first order)."""
    freq = measure._axis("freq", freq)
    response = measure._paired(freq, "response", response, complex_values=True)
    band = (freq >= low) & (freq <= f0_design * 1e6)
    if numpy.count_nonzero(band) < 8:
        raise MeasureError(f"fewer than 8 points between {low:g} Hz and {f0_design:g} MHz")
    data = numpy.abs(response[band])
    if numpy.any(data == 0):
        raise MeasureError("the response is zero in the fit band")
    s = 2j * numpy.pi * freq[band]
    first = q_design is None

    def shape(p):
        k, w0, q = numpy.exp(p)
        return k * w0 / (s + w0) if first else k * w0**2 / (s**2 + s * w0 / q + w0**2)

    start = [numpy.log(data[0]), numpy.log(2 * numpy.pi * f0_design * 1e6), numpy.log(q_design or 1.0)]
    solution = least_squares(lambda p: numpy.log(numpy.abs(shape(p)) / data), start)
    if not solution.success:
        raise MeasureError("the block's magnitude fit did not converge")
    k, w0, q = numpy.exp(solution.x)
    sign = 1.0 if response[band][0].real >= 0 else -1.0
    return float(sign * k), float(w0 / 2 / numpy.pi), None if first else float(q)


def block_netlist(env, ctune, rtune, amplitudes=None):
    """The blocks' bench: S1 with the servo, S2 to S4, and S4 into the output stage.

    amplitudes: None for the .ac (unit differential AC at every block's source), or the
    source's peak differential amplitude of each section at the first level, which the
    later levels scale."""
    lines = [
        f"vdd vdd 0 {env.vdd}",
        "vss vss 0 0",
        "ib vdd ibias 100u",
        bench.code_sources(ctune, rtune, env.vdd),
        "xb ibias vbn vbp vbx vbfp vbl vref vrl vdd vss bias",
        "xtune ctune0 ctune1 ctune2 rtune0 rtune1 rtune2 ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss tunedrv",
        # bias-line wire loads as in reef_delay
        "xw1 vbn vss cparasitic c=20f",
        "xw2 vbp vss cparasitic c=20f",
        "xw4 vref vss cparasitic c=20f",
        "xw5 vbl vss cparasitic c=20f",
        "xw6 vrl vss cparasitic c=20f",
        # S1's source: the pins' 0.60 V common mode through 50 ohm a side; S2 to S4 from the
        # previous block's output common mode through 100 ohm a side, about the own output
        # resistance of the B2 follower that drives them in the filter
        "vcm1 cm1 0 0.6",
        "bcm2 cm2 0 v = (v(o1p) + v(o1n)) / 2",
        "bcm3 cm3 0 v = (v(o2p) + v(o2n)) / 2",
        "bcm4 cm4 0 v = (v(o3p) + v(o3n)) / 2",
    ]
    for k, r in ((1, 50), (2, 100), (3, 100), (4, 100)):
        if amplitudes is None:
            lines += [f"v{k}p a{k}p cm{k} dc 0 ac 0.5", f"v{k}n a{k}n cm{k} dc 0 ac -0.5"]
        else:
            wave = stepped_wave(amplitudes[f"s{k}"] / 2)
            lines += [f"b{k}p a{k}p cm{k} v = {wave}", f"b{k}n a{k}n cm{k} v = -({wave})"]
        lines += [f"r{k}p a{k}p i{k}p {r}", f"r{k}n a{k}n i{k}n {r}"]
    codes = "ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vdd vss"
    lines += [
        # the sections, cmfb sensing their own outputs as in reef_delay; the servo senses
        # S1's outputs, which the filter carries to its pins without inversion, and injects
        # into S1's X nodes as in the filter; two DC sources in series with its inputs stand
        # for the output stage's level shift, as the S4 block's output stage makes it, so
        # that the servo's input pair sits at its level in the filter (its 100 kohm dividers
        # draw no signal current from them)
        f"xs1 i1p i1n o1p o1n x1p x1n o1p o1n {codes} sec1",
        "bls1 v1sp o1p v = (v(outp) + v(outn) - v(o4p) - v(o4n)) / 2",
        "bls2 v1sn o1n v = (v(outp) + v(outn) - v(o4p) - v(o4n)) / 2",
        "xsv v1sp v1sn x1p x1n vbp vdd vss servo",
        f"xs2 i2p i2n o2p o2n o2p o2n {codes} sec2",
        f"xs3 i3p i3n o3p o3n o3p o3n {codes} sec3",
        f"xs4 i4p i4n o4p o4n o4p o4n {codes} sec4",
        # loads: S1 to S3 into the next section's R1 and a real gm1pf X node (R4 and R3 of
        # the load bank unused, shorted), the gm1pf outputs held near node 1's level
        "vh h 0 0.6",
    ]
    for k, nxt in ((1, 2), (2, 3), (3, 4)):
        for side in "pn":
            lines += [
                f"xl{k}{side} 0 0 o{k}{side} l{k}{side} 0 0 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s{nxt}",
                f"xg{k}{side} l{k}{side} h g{k}{side} g{k}{side} vbn vbp vbx vbl vdd vss gm1pf",
                f"xwl{k}{side} l{k}{side} vss cparasitic c=5f",
            ]
    lines += [
        # S4 into the output stage, crossed as in reef_delay, with the pins' loads
        "xob o4n o4p outp outn obcm obcm ibias vref vdd vss outbuf",
        "clp outp 0 1p",
        "cln outn 0 1p",
        "rlp outp 0 10k",
        "rln outn 0 10k",
        # starting levels of S4's nodes, as in reef_delay (its cells' .nodeset lines): the
        # drawn sec4 comes extracted, without them
        ".nodeset v(xs4.x1p)=0.2 v(xs4.n1p)=0.6 v(xs4.b1p)=0.26 v(xs4.x3p)=0.21 v(xs4.n2p)=0.69"
        " v(o4p)=0.29 v(xs4.g1p)=0.74 v(xs4.g3p)=0.74 v(xs4.x1n)=0.2 v(xs4.n1n)=0.6 v(xs4.b1n)=0.26"
        " v(xs4.x3n)=0.21 v(xs4.n2n)=0.69 v(o4n)=0.29 v(xs4.g1n)=0.74 v(xs4.g3n)=0.74 v(xs4.e)=0.3",
    ]
    return "\n".join(lines)


# differential vectors of the blocks: input and output of each, in BLOCKS order
VECTORS = [("i1", "v(i1p) - v(i1n)"), ("o1", "v(o1p) - v(o1n)"),
           ("i2", "v(i2p) - v(i2n)"), ("o2", "v(o2p) - v(o2n)"),
           ("i3", "v(i3p) - v(i3n)"), ("o3", "v(o3p) - v(o3n)"),
           ("i4", "v(i4p) - v(i4n)"), ("o4", "v(o4p) - v(o4n)"),
           ("i5", "v(o4n) - v(o4p)"), ("o5", "v(outp) - v(outn)")]


def stepped_wave(peak):
    """A 25 MHz sine whose peak steps through LEVELS at whole periods (peak at the first)."""
    period = 1 / TONE
    edges = [(LEAD + PERIODS * (i + 1)) * period for i in range(len(LEVELS) - 1)]
    scale = f"{LEVELS[-1] / LEVELS[0]:.6g}"
    for i in range(len(LEVELS) - 2, -1, -1):
        scale = f"(time < {edges[i]:.6g} ? {LEVELS[i] / LEVELS[0]:.6g} : {scale})"
    return f"{peak:.6g} * {scale} * sin(2 * pi * {TONE:.6g} * time)"


def level_windows():
    """Start of each level's measured periods."""
    period = 1 / TONE
    return [(LEAD + PERIODS * (i + 1) - MEASURED) * period for i in range(len(LEVELS))]


def run_blocks_ac(env, ctune, rtune, name="blocks_ac"):
    """Operating point and .ac of the blocks; returns (levels, freq, {vector: complex})."""
    control = ["op"]
    for label, expr in VECTORS:
        control += [f"let {label} = {expr}", f"echo \"op_{label} = $&{label}\""]
    control += ["ac dec 40 100 1e9"]
    control += [f"let {label} = {expr}" for label, expr in VECTORS]
    control += [f"wrdata {name}.txt {' '.join(label for label, _ in VECTORS)}"]
    log = bench.simulate(env, name, f"the model's blocks at ctune {ctune:03b}, rtune {rtune:03b}: .ac",
                         block_netlist(env, ctune, rtune), "\n".join(control))
    table = measure.read_table(env.folder / f"{name}.txt", columns=3 * len(VECTORS))
    freq = table[:, 0]
    vectors = {label: table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k, (label, _) in enumerate(VECTORS)}
    return printed_levels(log), freq, vectors


def printed_levels(log):
    """The op_* lines of a log; every vector must be there."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().startswith("op_"):
            try:
                values[parts[0].strip()[3:]] = float(parts[1])
            except ValueError:
                raise MeasureError(f"unreadable operating-point line: {line!r}") from None
    missing = [label for label, _ in VECTORS if label not in values]
    if missing:
        raise MeasureError(f"operating point lacks {', '.join(missing)}")
    return values


def run_blocks_tran(env, ctune, rtune, amplitudes, name="blocks_tran"):
    """The stepped-amplitude transient; returns {vector: (t, v)} as written."""
    period = 1 / TONE
    stop = (LEAD + PERIODS * len(LEVELS)) * period
    step = period / POINTS
    control = [f"tran {step:.12g} {stop + step:.12g} 0 {step:.12g}"]
    control += [f"let {label} = {expr}" for label, expr in VECTORS]
    control += [f"wrdata {name}.txt {' '.join(label for label, _ in VECTORS)}"]
    bench.simulate(env, name, f"the model's blocks at ctune {ctune:03b}, rtune {rtune:03b}: stepped tones",
                   block_netlist(env, ctune, rtune, amplitudes), "\n".join(control))
    table = measure.read_table(env.folder / f"{name}.txt", columns=2 * len(VECTORS))
    return {label: (table[:, 0], table[:, 2 * k + 1]) for k, (label, _) in enumerate(VECTORS)}


def phasor(t, v, f):
    """Complex amplitude (cosine at t = 0) of the component at f."""
    amplitude, phase = measure.tone(t, v, f)
    return amplitude * numpy.exp(1j * phase)


def interpolate(freq, response, f):
    """Complex response at f, magnitude and unwrapped phase interpolated in log frequency."""
    freq = measure._axis("freq", freq)
    response = measure._paired(freq, "response", response, complex_values=True)
    f = measure._within("f", f, freq)
    logf = numpy.log(freq)
    mag = numpy.interp(numpy.log(f), logf, numpy.log(numpy.abs(response)))
    phase = numpy.interp(numpy.log(f), logf, numpy.unwrap(numpy.angle(response)))
    return numpy.exp(mag + 1j * phase)


def polynomial_terms(records, h2, h3, f0=TONE):
    """a2 and a3 of u = x + a2 x^2 + a3 x^3 ahead of a linear response H.

    records: (t, x, y) per level, x the block's input and y its output over whole
    periods of f0; h2 and h3: H at 2 f0 and 3 f0.  At each level the output's
    harmonics are Y2 = H(2w) (X2 + a2 X1^2 / 2) and Y3 = H(3w) (X3 + a3 X1^3 / 4), with
    X the input's phasors, so that a harmonic already at the input is not counted;
    the terms are the means of the levels' real parts.  Returns a2, a3 and the
    levels' own estimates."""
    if not records:
        raise MeasureError("no levels to fit a2 and a3")
    for name, h in (("H(2f)", h2), ("H(3f)", h3)):
        if h is None or not numpy.isfinite(h) or abs(h) == 0:
            raise MeasureError(f"{name} is missing or zero")
    each = []
    for t, x, y in records:
        x1, x2, x3 = (phasor(t, x, k * f0) for k in (1, 2, 3))
        y2, y3 = (phasor(t, y, k * f0) for k in (2, 3))
        if abs(x1) == 0:
            raise MeasureError("a level has no fundamental at the input")
        each.append(((2 * (y2 / h2 - x2) / x1**2).real, (4 * (y3 / h3 - x3) / x1**3).real))
    a2 = float(numpy.mean([e[0] for e in each]))
    a3 = float(numpy.mean([e[1] for e in each]))
    return a2, a3, each


def servo_fit(freq, response, lowpass, lower=1e3, upper=1.5e6):
    """Integrator constant and pole of a servo closed around a block.

    response is the block's measured response and lowpass its fitted response without
    the servo, at the same points.  The servo adds G = 1/lowpass - 1/response at the
    block's input per volt of its output; the fit is s G = rate / (1 + s / (2 pi fp)),
    linear in 1/rate and 1/(rate 2 pi fp) on the points from lower to upper.  Returns
    rate (1/s) and fp (Hz)."""
    freq = measure._axis("freq", freq)
    response = measure._paired(freq, "response", response, complex_values=True)
    lowpass = measure._paired(freq, "lowpass", lowpass, complex_values=True)
    band = (freq >= lower) & (freq <= upper)
    if numpy.count_nonzero(band) < 4:
        raise MeasureError(f"fewer than 4 points between {lower:g} and {upper:g} Hz for the servo's fit")
    if numpy.any(response[band] == 0) or numpy.any(lowpass[band] == 0):
        raise MeasureError("the response is zero in the servo's band")
    s = 2j * numpy.pi * freq[band]
    servo = 1 / lowpass[band] - 1 / response[band]
    if numpy.any(servo == 0):
        raise MeasureError("the response equals the low-pass: no servo in it")
    inverse = 1 / (s * servo)
    # inverse = a + b s with a, b real: stack real and imaginary parts
    matrix = numpy.block([[numpy.ones((s.size, 1)), s.real[:, None]], [numpy.zeros((s.size, 1)), s.imag[:, None]]])
    target = numpy.concatenate([inverse.real, inverse.imag])
    (a, b), *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
    if a == 0 or not numpy.isfinite(a) or not numpy.isfinite(b):
        raise MeasureError("the servo's fit gives no integrator")
    if b * a <= 0:
        raise MeasureError("the servo's fit gives a pole in the right half plane")
    return float(1 / a), float(a / b / (2 * numpy.pi))


def fit_blocks(levels, freq, vectors, records=None):
    """Parameters of every block from the .ac, the operating point and, if given, the
    transient records ({vector: (t, v)})."""
    params = {}
    for k, (name, f0, q) in enumerate(BLOCKS, start=1):
        response = vectors[f"o{k}"] / vectors[f"i{k}"]
        gain, f_fit, q_fit = magnitude_fit(freq, response, f0, q, S1_FIT_LOW if name == "s1" else FIT_LOW)
        block = {"gain": gain, "f0": f_fit, "vos": 0.0}
        if q is not None:
            block["q"] = q_fit
        if records is not None:
            windows = level_windows()
            recs = []
            for start in windows:
                t, x = measure.resample_uniform(*records[f"i{k}"], start, MEASURED, TONE, POINTS)
                _, y = measure.resample_uniform(*records[f"o{k}"], start, MEASURED, TONE, POINTS)
                recs.append((t, x, y))
            h2 = interpolate(freq, response, 2 * TONE)
            h3 = interpolate(freq, response, 3 * TONE)
            block["a2"], block["a3"], each = polynomial_terms(recs, h2, h3)
            block["a2_levels"] = [e[0] for e in each]
            block["a3_levels"] = [e[1] for e in each]
        params[name] = block
    # offsets: the biquads and the output stage hold their own output differences less
    # what their input difference gives; S1 sits inside the servo loop, whose own offset
    # is what the servo holds at S1's output, so S1's own offset is not separable and is 0
    for k, (name, _, _) in enumerate(BLOCKS, start=1):
        if name != "s1":
            params[name]["vos"] = levels[f"o{k}"] - params[name]["gain"] * levels[f"i{k}"]
    s1 = params["s1"]
    w1 = 2 * numpy.pi * s1["f0"]
    lowpass = s1["gain"] * w1 / (2j * numpy.pi * freq + w1)
    rate, fp = servo_fit(freq, vectors["o1"] / vectors["i1"], lowpass)
    params["servo"] = {"rate": rate, "fp": fp, "vos": levels["o1"]}
    return params


def source_amplitudes(freq, vectors):
    """Each section's source peak (differential) for the first level, from the .ac: the
    sources carry unit differential AC, so the output over 1 is the gain from the source."""
    amplitudes = {}
    for k in range(1, 5):
        gain = abs(interpolate(freq, vectors[f"o{k}"], TONE))
        amplitudes[f"s{k}"] = LEVELS[0] / 2 / gain
    return amplitudes


def characterise(env, ctune, rtune, report=print):
    """Block simulations and the fit at one corner and code."""
    levels, freq, vectors = run_blocks_ac(env, ctune, rtune)
    records = run_blocks_tran(env, ctune, rtune, source_amplitudes(freq, vectors))
    params = fit_blocks(levels, freq, vectors, records)
    (env.folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    for name, block in params.items():
        text = ", ".join(f"{key} {value:.5g}" for key, value in block.items() if not isinstance(value, list))
        report(f"* model parameters, {name}: {text}")
    return params


# ---- the model filter -------------------------------------------------------------------

def model_netlist(params, source):
    """The model filter between the pins: source lines drive nodes inp and inn."""
    p = params
    lines = [
        source,
        "n1 inp inn vsp vsn o1p o1n rdm_s1",
        "n2 o1p o1n o2p o2n rdm_s2",
        "n3 o2p o2n o3p o3n rdm_s3",
        "n4 o3p o3n o4p o4n rdm_s4",
        # the output stage crossed as in reef_delay; it takes no servo correction
        "n5 o4n o4p zs zs outp outn rdm_ob",
        "vzs zs 0 0",
        "n6 outp outn vsp vsn rdm_servo",
    ]
    for name in ("s1", "ob"):
        b = p[name]
        lines.append(f".model rdm_{name} rd_section1 gain={b['gain']:.8g} f0={b['f0']:.8g}"
                     f" a2={b.get('a2', 0):.8g} a3={b.get('a3', 0):.8g} vos={b['vos']:.8g}")
    for name in ("s2", "s3", "s4"):
        b = p[name]
        lines.append(f".model rdm_{name} rd_biquad gain={b['gain']:.8g} f0={b['f0']:.8g} q={b['q']:.8g}"
                     f" a2={b.get('a2', 0):.8g} a3={b.get('a3', 0):.8g} vos={b['vos']:.8g}")
    s = p["servo"]
    lines.append(f".model rdm_servo rd_servo rate={s['rate']:.8g} fp={s['fp']:.8g} vos={s['vos']:.8g}")
    return "\n".join(lines)


def spiceinit(folder):
    """A run folder whose .spiceinit loads the model's compiled modules."""
    missing = [m for m in MODULES if not (OSDI / f"{m}.osdi").is_file()]
    if missing:
        raise bench.SimulationError(f"model not compiled: {', '.join(missing)} missing in {OSDI} (make osdi)")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1"] + [f"osdi {OSDI / (m + '.osdi')}" for m in MODULES]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate_model(folder, name, title, body, control):
    """Run one model deck in folder; returns its log."""
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {title}", body, ".control", "set num_threads=1", control,
                               ".endc", ".end", ""]))
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.strip().lower().startswith("error")]
    if proc.returncode != 0 or errors:
        raise bench.SimulationError(f"{name}: ngspice failed ({errors[0] if errors else proc.returncode}),"
                                    f" see {folder / (name + '.log')}")
    return log


def model_ac(folder, params, name="model_ac"):
    """The model filter's differential response, 1 MHz to 1 GHz."""
    source = "vip inp 0 dc 0 ac 0.5\nvin inn 0 dc 0 ac -0.5"
    control = "\n".join(["ac dec 200 1e6 1e9", "let vi = v(inp) - v(inn)", "let vo = v(outp) - v(outn)",
                         f"wrdata {name}.txt vi vo"])
    simulate_model(folder, name, "model filter: differential response", model_netlist(params, source), control)
    table = measure.read_table(folder / f"{name}.txt", columns=6)
    return table[:, 0], (table[:, 4] + 1j * table[:, 5]) / (table[:, 1] + 1j * table[:, 2])


def model_tone(folder, params, tones, name="model_tran", periods=8, settle=20, points=256, base=None):
    """Differential output of the model filter for input tones [(f, peak differential)],
    each a whole multiple of `base` (default: the first tone); returns the uniform record
    over `periods` periods of base after `settle` of them, `points` to a period."""
    f0 = base or tones[0][0]
    for f, _ in tones:
        if abs(f / f0 - round(f / f0)) > 1e-9:
            raise MeasureError(f"tone {f:g} Hz is not a whole multiple of {f0:g} Hz")
    terms = " + ".join(f"{a / 2:.8g} * sin(2 * pi * {f:.8g} * time)" for f, a in tones)
    source = f"bip inp 0 v = {terms}\nbin inn 0 v = -({terms})"
    step = 1 / f0 / points
    stop = (settle + periods) / f0
    control = "\n".join([f"tran {step:.12g} {stop + step:.12g} 0 {step:.12g}", "let vo = v(outp) - v(outn)",
                         f"wrdata {name}.txt vo"])
    simulate_model(folder, name, "model filter: tones", model_netlist(params, source), control)
    table = measure.read_table(folder / f"{name}.txt", columns=2)
    return measure.resample_uniform(table[:, 0], table[:, 1], settle / f0, periods, f0, points)


def tone_at_output(folder, params, freq, gain_db, tone, output_pp, tries=4):
    """The model filter's record with its differential output within 1 % of output_pp
    (peak to peak) at `tone`: the source starts from the model's small-signal gain and is
    corrected by the measured fundamental.  Returns t, vo and the output's peak."""
    peak = output_pp / 2 / 10 ** (measure.gain_at(freq, gain_db, tone) / 20)
    for attempt in range(tries):
        t, vo = model_tone(folder, params, [(tone, peak)], name=f"model_tone_{attempt}")
        out, _ = measure.tone(t, vo, tone)
        if abs(2 * out - output_pp) < 0.01 * output_pp:
            return t, vo, out
        peak *= output_pp / (2 * out)
    raise MeasureError(f"the model's output reads {2 * out * 1e3:.1f} mVpp after {tries} tries,"
                       f" not within 1 % of {output_pp * 1e3:.0f} mVpp")
