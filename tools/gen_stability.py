#!/usr/bin/env python3
"""Stability deck generators."""

import collections
import pathlib

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"

# filter copies: (suffix, the loop that copy breaks)
COPIES = [("a", "s1"), ("b", "s2"), ("c", "s3"), ("d", "s4"), ("e", "servo"), ("f", "outbuf")]

# how a positive-feedback loop's X node gets its DC current: through a copy of the
# section's own resistor bank from the driving node's level, or, for S1, whose X node also
# carries the section's sinks and the servo, as the current taken from the instance's
# devices, with the instance's X level
Bank = collections.namedtuple("Bank", "cell resistor drive")
Devices = collections.namedtuple("Devices", "instance x")

# positive-feedback loops: (label, cell, output node, feed) in copy a
PF_LOOPS = [
    ("p1", "gm1pf", "xs1_a.np", Devices("xs1_a.xgp", "xp_a")),
    ("p2", "gm1pf", "xs2_a.n1p", Bank("rbank_s2", "r1", "o1p_a")),
    ("p3", "gm3pf", "xs2_a.n2p", Bank("rbank_s2", "r3", "xs2_a.b1p")),
    ("p4", "gm1pf", "xs3_a.n1p", Bank("rbank_s3", "r1", "o2p_a")),
    ("p5", "gm3pf", "xs3_a.n2p", Bank("rbank_s3", "r3", "xs3_a.b1p")),
    ("p6", "gm1pf", "xs4_a.n1p", Bank("rbank_s4", "r1", "o3p_a")),
    ("p7", "gm3pf", "xs4_a.n2p", Bank("rbank_s4", "r3", "xs4_a.b1p")),
]

# devices at a transconductor's X node: (sinks, common-gate sources)
X_DEVICES = {"gm1pf": (("xm6", "xm7"), ("xm1", "xm2")), "gm3pf": (("xm6",), ("xm1",))}

CELLS = BENCHES.parent / "cells"

BIAS = "ibias vbn vbp vbx vbfp vbl vref vrl"
CODES = "ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2"


def subckt(cell):
    """A cell's port names and its body lines, from its netlist in cells/."""
    lines = (CELLS / f"{cell}.spice").read_text().splitlines()
    head = next(line for line in lines if line.startswith(f".subckt {cell} "))
    return head.split()[2:], lines


def s4_levels(ports, instance):
    """S4's starting levels: the .nodeset lines of the cells that sec4 instantiates, named
    through sec4's instances (ports: each sec4 port and the copy's net on it).

    The drawn sec4 comes extracted, flat and without its cells' .nodeset lines; without
    them ngspice meets a singular matrix and falls back to gmin stepping.
    """
    s4_ports, s4_lines = subckt("sec4")
    levels = []
    for line in s4_lines:
        words = [w for w in line.split() if "=" not in w]
        if not words or not words[0].startswith("x") or not (CELLS / f"{words[-1]}.spice").exists():
            continue
        cell_ports, cell_lines = subckt(words[-1])
        nets = dict(zip(cell_ports, words[1:-1]))
        for text in cell_lines:
            if not text.startswith(".nodeset"):
                continue
            for item in text.split()[1:]:
                node, level = item[2:].split(")=")
                net = nets[node]
                levels.append(f"v({ports[net] if net in s4_ports else f'{instance}.{net}'})={level}")
    return levels


def filter_copy(k, broken):
    """One whole filter, top level written out, with the named loop's sensing lines cut."""
    def n(name):
        return f"{name}_{k}"

    bias = " ".join(n(x) for x in BIAS.split())
    codes = " ".join(n(x) for x in CODES.split())
    section_bias = " ".join(n(x) for x in BIAS.split() if x != "vbfp")
    sense = {f"s{i}": (n(f"o{i}p"), n(f"o{i}n")) for i in range(1, 5)}
    if broken.startswith("s"):
        sense[broken] = (n("cmp"), n("cmn"))
    lines = [f"* filter copy {k}: {broken} loop broken" if broken != "none" else f"* filter copy {k}",
             f"rip{k} cmi {n('inp')} 50", f"rin{k} cmi {n('inn')} 50",
             f"ib{k} vdd {n('ibias')} 100u",
             f"xbias_{k} {bias} vdd vss bias",
             f"xtune_{k} ctune0 ctune1 ctune2 rtune0 rtune1 rtune2 {codes} vdd vss tunedrv",
             f"xs1_{k} {n('inp')} {n('inn')} {n('o1p')} {n('o1n')} {n('xp')} {n('xn')} "
             f"{sense['s1'][0]} {sense['s1'][1]} {codes} {section_bias} vdd vss sec1"]
    for i in range(2, 5):
        lines.append(f"xs{i}_{k} {n(f'o{i-1}p')} {n(f'o{i-1}n')} {n(f'o{i}p')} {n(f'o{i}n')} "
                     f"{sense[f's{i}'][0]} {sense[f's{i}'][1]} {codes} "
                     f"{section_bias} vdd vss sec{i}")
    s4_nets = lines[-1].split()[1:-1]
    lines.append(".nodeset " + " ".join(s4_levels(dict(zip(subckt("sec4")[0], s4_nets)), f"xs4_{k}")))
    outs = (n("sp"), n("sn")) if broken == "servo" else (n("outp"), n("outn"))
    cm = (n("cms"), n("cmr")) if broken == "outbuf" else (n("obcm"), n("obcm"))
    lines += [f"xob_{k} {n('o4n')} {n('o4p')} {n('outp')} {n('outn')} {cm[0]} {cm[1]} {n('ibias')} {n('vref')} "
              "vdd vss outbuf",
              f"xsv_{k} {outs[0]} {outs[1]} {n('xp')} {n('xn')} {n('vbp')} vdd vss servo",
              f"clp{k} {n('outp')} 0 1p", f"cln{k} {n('outn')} 0 1p",
              f"rlp{k} {n('outp')} 0 10k", f"rln{k} {n('outn')} 0 10k"]
    if broken == "none":
        return lines
    if broken == "servo":
        a, b = n("outp"), n("outn")
        lines += ["* series source and shunt current source in each sensing line, in antiphase",
                  f"vmp{k} {a} jp_{k} 0", f"vvp{k} {n('sp')} jp_{k} dc 0 ac 0.5", f"iip{k} 0 jp_{k} dc 0 ac 0",
                  f"vmn{k} {b} jn_{k} 0", f"vvn{k} {n('sn')} jn_{k} dc 0 ac 0.5 180",
                  f"iin{k} 0 jn_{k} dc 0 ac 0 180"]
    elif broken == "outbuf":
        lines += ["* series source and shunt current source between the halved pins and the amplifier",
                  f"vmp{k} {n('cms')} jp_{k} 0", f"vvp{k} {n('cmr')} jp_{k} dc 0 ac 1", f"iip{k} 0 jp_{k} dc 0 ac 0"]
    else:
        i = broken[1]
        lines += ["* series source and shunt current source in each sensing line",
                  f"vmp{k} {n(f'o{i}p')} jp_{k} 0", f"vvp{k} {n('cmp')} jp_{k} dc 0 ac 1", f"iip{k} 0 jp_{k} dc 0 ac 0",
                  f"vmn{k} {n(f'o{i}n')} jn_{k} 0", f"vvn{k} {n('cmn')} jn_{k} dc 0 ac 1", f"iin{k} 0 jn_{k} dc 0 ac 0"]
    return lines


def pf_copy(label, cell, feed):
    """One transconductor half with series-voltage and shunt-current injection between pf and g.

    X is held at AC ground by 1 uF and takes its DC current as in the filter, so its level
    and the common-gate current are the half's own: through a copy of the section's
    resistor bank from the driving node's level, or, for S1, as the current that reaches
    X from outside the cell in the filter, with 10 kohm to the filter's X level so that
    the operating point is well posed (r_x is near 100 ohm). The output is held at its
    filter level.
    """
    extra = "vbl" if cell == "gm1pf" else "vrl"
    t = label
    lines = [f"* {label}: positive-feedback loop of a {cell}, X at AC ground with its filter current",
             f"cx{t} x_{t} 0 1u"]
    if isinstance(feed, Devices):
        lines += [f"ix{t} 0 x_{t} dc 0", f"rx{t} x_{t} h_{t} 10k", f"vx{t} h_{t} 0 0.2"]
    else:
        # the other two resistors of the bank sit idle between equal levels
        ends = {"r4": ("u", "u"), "r1": ("u", "u"), "r3": ("u", "u")}
        ends[feed.resistor] = ("d", "x")
        pins = " ".join(f"{end}_{t}" for r in ("r4", "r1", "r3") for end in ends[r])
        codes = " ".join(f"{c}_a" for c in ("rt0", "rt1", "rt2", "rtb0", "rtb1", "rtb2"))
        lines += [f"vd{t} d_{t} 0 0.3", f"vu{t} u_{t} 0 0.3",
                  f"xr{t} {pins} {codes} vdd vss {feed.cell}"]
    lines += [f"vo{t} o_{t} 0 0.6",
              f"ib{t} vdd ibias_{t} 100u",
              f"xbias_{t} ibias_{t} vbn_{t} vbp_{t} vbx_{t} vbfp_{t} vbl_{t} vref_{t} vrl_{t} vdd vss bias",
              f"xg_{t} x_{t} o_{t} pf_{t} g_{t} vbn_{t} vbp_{t} vbx_{t} {extra}_{t} vdd vss {cell}",
              f"vri{t} pf_{t} n_{t} 0", f"vli{t} n_{t} m_{t} 0",
              f"vinj{t} g_{t} m_{t} dc 0 ac 1", f"iinj{t} 0 n_{t} dc 0 ac 0"]
    return lines


PF_PEAK = """* combine the two injections (Middlebrook): T = (Tv Ti - 1)/(Tv + Ti + 2)
* negate T so that positive feedback reads positive, and take its peak from 1 MHz
let f = real(frequency)
foreach k {pf}
  let tv = {{$vrun}}.tvpf_$k
  let ti = -i(vri$k)/i(vli$k)
  let tpf = -(tv*ti - 1)/(tv + ti + 2)
  let mg = mag(tpf)
  let peak = vecmax(mg*(f ge 1e6))
  echo "loop $k"
  echo "pf_loop_gain = $&peak"
end
"""

CONTROL = """.control
* copy each transconductor's X current and output level from filter copy a
op
{levels}

* the halves' own operating point: a level out of range is an error, never a figure
op
{guard}

* run the series-voltage injection
ac dec 20 1 10g
set vrun = $curplot

* keep Tv = -v(driver side)/v(load side) of each loop
{tv}

* run the shunt-current injection
{shunt}
ac dec 20 1 10g

{pf_peak}

* keep Ti = -i(out of the driver)/i(into the load) of each loop
{ti}

* combine the injections into L, with the closed loop 1/(1 + L)
* take 180 + phase at the worst unity-gain crossing
* a phase above 45 degrees at 1 Hz is positive feedback, so it is moved down by 360
* a loop with no crossing does not regulate, and reads 0
foreach k {copies}
  let tv = {{$vrun}}.tv_$k
  let ti = ti_$k
  let lg = (tv*ti - 1)/(tv + ti + 2)
  let mg = mag(lg)
  let ph = cph(lg)*180/pi
  if ph[0] > 45
    let ph = ph - 360
  end
  let n = length(mg)
  let m0 = mg[0,n-2]
  let m1 = mg[1,n-1]
  let p0 = ph[0,n-2]
  let p1 = ph[1,n-1]
  let cross = ((m0 - 1)*(m1 - 1) le 0)*(m0 ne m1)
  let t = db(m0)/(db(m0) - db(m1) + (m0 eq m1))
  let p = 180 + p0 + t*(p1 - p0)
  let pm = vecmin(p*cross + 1000*(1 - cross))
  if pm > 999
    let pm = 0
  end
  echo "loop $k"
  echo "pm_deg = $&pm"
end
.endc
.end
"""


PF_CONTROL = """.control
* copy each transconductor's X current and output level from the filter
op
{levels}

* the halves' own operating point: a level out of range is an error, never a figure
op
{guard}

* run the series-voltage injection, then the shunt-current injection
ac dec 20 1 10g
set vrun = $curplot
{tv}
{shunt}
ac dec 20 1 10g

{pf_peak}.endc
.end
"""

HEADER = ["* KLU: the sparse solver takes minutes for each operating point of the extracted sec4",
          ".options klu", "", "vdd vdd 0 {vdd}", "vss vss 0 0", "vcm cmi 0 0.6",
          "vc2 ctune2 0 0", "vc1 ctune1 0 {vdd}", "vc0 ctune0 0 {vdd}",
          "vr2 rtune2 0 {vdd}", "vr1 rtune1 0 0", "vr0 rtune0 0 0", ""]
INCLUDES = [".include ../cells/bqhalf.spice", ".include ../cells/sec1.spice", ".include ../cells/sec2.spice",
            ".include ../cells/sec3.spice", ".include ../cells/sec4.spice", ""]


def pf_peak():
    return PF_PEAK.format(pf=" ".join(p[0] for p in PF_LOOPS))


def pf_levels():
    """Each half's X feed and output level, from copy a."""
    levels = []
    for label, cell, out, feed in PF_LOOPS:
        if isinstance(feed, Devices):
            sinks, sources = X_DEVICES[cell]
            current = " + ".join(f"@n.{feed.instance}.{d}.nsg13_lv_nmos[ids]" for d in sinks)
            current += "".join(f" - @n.{feed.instance}.{d}.nsg13_lv_nmos[ids]" for d in sources)
            levels += [f"let level = {current}", f"alter ix{label} dc = $&level",
                       f"let level = v({feed.x})", f"alter vx{label} dc = $&level"]
        else:
            levels += [f"let level = v({feed.drive})", f"alter vd{label} dc = $&level"]
        levels += [f"let level = v({out})", f"alter vo{label} dc = $&level"]
    return levels


def pf_guard():
    """Stop with an error when filter copy a or a half leaves its range."""
    lines = ["if v(outp_a) < 0.45 or v(outp_a) > 0.75",
             '  echo "error: filter copy a has no valid operating point"', "  quit 1", "end"]
    for k, *_ in PF_LOOPS:
        lines += [f"if v(x_{k}) < 0.05 or v(x_{k}) > 0.5",
                  f'  echo "error: X of loop {k} out of range"', "  quit 1", "end"]
    return lines


def pf_tv():
    return [f"let tvpf_{k} = -v(pf_{k})/v(g_{k})" for k, *_ in PF_LOOPS]


def pf_shunt():
    return [line for k, *_ in PF_LOOPS
            for line in (f"alter @vinj{k}[acmag] = 0", f"alter @iinj{k}[acmag] = 1")]


def pf_deck():
    """The seven positive-feedback loops alone, levels from one whole filter."""
    lines = ["* pfloop: peak positive-feedback loop gain of every transconductor",
             "* written by tools/gen_stability.py; regenerate with make decks"] + INCLUDES
    lines += ["* supply, input common mode and reset codes"] + HEADER
    lines += filter_copy("a", "none")
    lines.append("")
    for label, cell, _, feed in PF_LOOPS:
        lines += pf_copy(label, cell, feed) + [""]
    lines.append(PF_CONTROL.format(levels="\n".join(pf_levels()), guard="\n".join(pf_guard()), tv="\n".join(pf_tv()),
                                   shunt="\n".join(pf_shunt()), pf_peak=pf_peak()))
    return "\n".join(lines)


def main():
    lines = (["* stability: loop margins and positive-feedback loop gains",
              "* written by tools/gen_stability.py; regenerate with make decks"] + INCLUDES
             + ["* supply, input common mode and reset codes"] + HEADER)
    for k, broken in COPIES:
        lines += filter_copy(k, broken) + [""]
    for label, cell, _, feed in PF_LOOPS:
        lines += pf_copy(label, cell, feed) + [""]
    levels = pf_levels()
    tv, ti, shunt = [], [], []
    for k, broken in COPIES:
        if broken == "servo":
            tv.append(f"let tv_{k} = -(v(jp_{k}) - v(jn_{k}))/(v(sp_{k}) - v(sn_{k}))")
            ti.append(f"let ti_{k} = (i(vmp{k}) - i(vmn{k}))/(i(vvp{k}) - i(vvn{k}))")
            amp = 0.5
        elif broken == "outbuf":
            tv.append(f"let tv_{k} = -v(jp_{k})/v(cmr_{k})")
            ti.append(f"let ti_{k} = i(vmp{k})/i(vvp{k})")
            shunt += [f"alter @vvp{k}[acmag] = 0", f"alter @iip{k}[acmag] = 1"]
            continue
        else:
            tv.append(f"let tv_{k} = -(v(jp_{k}) + v(jn_{k}))/(v(cmp_{k}) + v(cmn_{k}))")
            ti.append(f"let ti_{k} = (i(vmp{k}) + i(vmn{k}))/(i(vvp{k}) + i(vvn{k}))")
            amp = 1
        shunt += [f"alter @vvp{k}[acmag] = 0", f"alter @vvn{k}[acmag] = 0",
                  f"alter @iip{k}[acmag] = {amp}", f"alter @iin{k}[acmag] = {amp}"]
    lines.append(CONTROL.format(levels="\n".join(levels), guard="\n".join(pf_guard()), tv="\n".join(tv + pf_tv()), ti="\n".join(ti),
                                shunt="\n".join(shunt + pf_shunt()), pf_peak=pf_peak(),
                                copies=" ".join(k for k, _ in COPIES)))
    for name, text in (("stability.sp", "\n".join(lines)), ("pfloop.sp", pf_deck())):
        (BENCHES / name).write_text(text)
        print(f"wrote benches/{name}")


if __name__ == "__main__":
    main()
