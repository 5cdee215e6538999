#!/usr/bin/env python3
"""Stability deck generators."""

import pathlib

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"

# filter copies: (suffix, the loop that copy breaks)
COPIES = [("a", "s1"), ("b", "s2"), ("c", "s3"), ("d", "s4"), ("e", "servo")]

# positive-feedback loops: (label, cell, X node, output node) in copy a
PF_LOOPS = [
    ("p1", "gm1pf", "xp_a", "xs1_a.np"),
    ("p2", "gm1pf", "xs2_a.x1p", "xs2_a.n1p"),
    ("p3", "gm3pf", "xs2_a.x3p", "xs2_a.n2p"),
    ("p4", "gm1pf", "xs3_a.x1p", "xs3_a.n1p"),
    ("p5", "gm3pf", "xs3_a.x3p", "xs3_a.n2p"),
    ("p6", "gm1pf", "xs4_a.x1p", "xs4_a.n1p"),
    ("p7", "gm3pf", "xs4_a.x3p", "xs4_a.n2p"),
]

BIAS = "ibias vbn vbp vbx vbfp vbl vref vrl"
CODES = "ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2"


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
    outs = (n("sp"), n("sn")) if broken == "servo" else (n("outp"), n("outn"))
    lines += [f"xob_{k} {n('o4n')} {n('o4p')} {n('outp')} {n('outn')} {n('ibias')} {n('vref')} vdd vss outbuf",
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
    else:
        i = broken[1]
        lines += ["* series source and shunt current source in each sensing line",
                  f"vmp{k} {n(f'o{i}p')} jp_{k} 0", f"vvp{k} {n('cmp')} jp_{k} dc 0 ac 1", f"iip{k} 0 jp_{k} dc 0 ac 0",
                  f"vmn{k} {n(f'o{i}n')} jn_{k} 0", f"vvn{k} {n('cmn')} jn_{k} dc 0 ac 1", f"iin{k} 0 jn_{k} dc 0 ac 0"]
    return lines


def pf_copy(label, cell):
    """Two copies of one transconductor half, X and output held, for voltage and current injection."""
    extra = "vbl" if cell == "gm1pf" else "vrl"
    lines = [f"* {label}: positive-feedback loop of a {cell}, X and output held at their filter levels",
             f"vx{label} x_{label} 0 0.2", f"vo{label} o_{label} 0 0.6"]
    for mode in ("v", "i"):
        t = f"{mode}{label}"
        lines += [f"ib{t} vdd ibias_{t} 100u",
                  f"xbias_{t} ibias_{t} vbn_{t} vbp_{t} vbx_{t} vbfp_{t} vbl_{t} vref_{t} vrl_{t} vdd vss bias",
                  f"xg_{t} x_{label} o_{label} pf_{t} g_{t} vbn_{t} vbp_{t} vbx_{t} {extra}_{t} vdd vss {cell}"]
    lines += [f"vinjv{label} g_v{label} pf_v{label} dc 0 ac 1",
              f"vri{label} pf_i{label} n_i{label} 0", f"vli{label} n_i{label} g_i{label} 0",
              f"iinji{label} 0 n_i{label} dc 0 ac 1"]
    return lines


PF_PEAK = """* combine each positive-feedback pair (Middlebrook): T = (Tv Ti - 1)/(Tv + Ti + 2)
* negate T so that positive feedback reads positive, and take its peak from 1 MHz
let f = real(frequency)
foreach k {pf}
  let tv = -v(pf_v$k)/v(g_v$k)
  let ti = -i(vri$k)/i(vli$k)
  let tpf = -(tv*ti - 1)/(tv + ti + 2)
  let mg = mag(tpf)
  let peak = 0
  let n = length(mg)
  let i = 0
  while i < n
    if f[i] >= 1e6
      if mg[i] > peak
        let peak = mg[i]
      end
    end
    let i = i + 1
  end
  echo "loop $k"
  echo "pf_loop_gain = $&peak"
end
"""

CONTROL = """.control
* copy each transconductor's X and output levels from filter copy a
op
{levels}

* run the series-voltage injection
ac dec 20 1 10g
set vrun = $curplot

* keep Tv = -v(driver side)/v(load side) of each loop
{tv}

{pf_peak}
* run the shunt-current injection in the filter copies
{shunt}
ac dec 20 1 10g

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
  let pm = 1000
  let n = length(mg)
  let i = 0
  while i < n - 1
    let j = i + 1
    if (mg[i] - 1)*(mg[j] - 1) <= 0
      if mg[i] <> mg[j]
        let t = db(mg[i])/(db(mg[i]) - db(mg[j]))
        let p = 180 + ph[i] + t*(ph[j] - ph[i])
        if p < pm
          let pm = p
        end
      end
    end
    let i = i + 1
  end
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
* copy each transconductor's X and output levels from the filter
op
{levels}
ac dec 20 1 10g

{pf_peak}.endc
.end
"""

HEADER = ["vdd vdd 0 {vdd}", "vss vss 0 0", "vcm cmi 0 0.6",
          "vc2 ctune2 0 0", "vc1 ctune1 0 {vdd}", "vc0 ctune0 0 {vdd}",
          "vr2 rtune2 0 {vdd}", "vr1 rtune1 0 0", "vr0 rtune0 0 0", ""]
INCLUDES = [".include ../cells/bqhalf.spice", ".include ../cells/sec1.spice", ".include ../cells/sec2.spice",
            ".include ../cells/sec3.spice", ".include ../cells/sec4.spice", ""]


def pf_peak():
    return PF_PEAK.format(pf=" ".join(p[0] for p in PF_LOOPS))


def pf_levels():
    levels = []
    for label, _, x, out in PF_LOOPS:
        levels += [f"let level = v({x})", f"alter vx{label} dc = $&level",
                   f"let level = v({out})", f"alter vo{label} dc = $&level"]
    return levels


def pf_deck():
    """The seven positive-feedback loops alone, levels from one whole filter."""
    lines = ["* pfloop: peak positive-feedback loop gain of every transconductor",
             "* written by tools/gen_stability.py; regenerate with make decks"] + INCLUDES
    lines += ["* supply, input common mode and reset codes"] + HEADER
    lines += filter_copy("a", "none")
    lines.append("")
    for label, cell, _, _ in PF_LOOPS:
        lines += pf_copy(label, cell) + [""]
    lines.append(PF_CONTROL.format(levels="\n".join(pf_levels()), pf_peak=pf_peak()))
    return "\n".join(lines)


def main():
    lines = (["* stability: loop margins and positive-feedback loop gains",
              "* written by tools/gen_stability.py; regenerate with make decks"] + INCLUDES
             + ["* supply, input common mode and reset codes"] + HEADER)
    for k, broken in COPIES:
        lines += filter_copy(k, broken) + [""]
    for label, cell, _, _ in PF_LOOPS:
        lines += pf_copy(label, cell) + [""]
    levels = pf_levels()
    tv, ti, shunt = [], [], []
    for k, broken in COPIES:
        if broken == "servo":
            tv.append(f"let tv_{k} = -(v(jp_{k}) - v(jn_{k}))/(v(sp_{k}) - v(sn_{k}))")
            ti.append(f"let ti_{k} = (i(vmp{k}) - i(vmn{k}))/(i(vvp{k}) - i(vvn{k}))")
            amp = 0.5
        else:
            tv.append(f"let tv_{k} = -(v(jp_{k}) + v(jn_{k}))/(v(cmp_{k}) + v(cmn_{k}))")
            ti.append(f"let ti_{k} = (i(vmp{k}) + i(vmn{k}))/(i(vvp{k}) + i(vvn{k}))")
            amp = 1
        shunt += [f"alter @vvp{k}[acmag] = 0", f"alter @vvn{k}[acmag] = 0",
                  f"alter @iip{k}[acmag] = {amp}", f"alter @iin{k}[acmag] = {amp}"]
    lines.append(CONTROL.format(levels="\n".join(levels), tv="\n".join(tv), ti="\n".join(ti),
                                shunt="\n".join(shunt), pf_peak=pf_peak(),
                                copies=" ".join(k for k, _ in COPIES)))
    for name, text in (("stability.sp", "\n".join(lines)), ("pfloop.sp", pf_deck())):
        (BENCHES / name).write_text(text)
        print(f"wrote benches/{name}")


if __name__ == "__main__":
    main()
