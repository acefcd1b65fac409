#!/usr/bin/env python3
# Phase-order study decks
import sys

folder = sys.argv[1] if len(sys.argv) > 1 else "benches"

# Switch cells and phases of order b
base = dict(s1="amret_tgate_a", s3="amret_tgate_s", s4="amret_tgate_a", s5="amret_tgate_s", s6="amret_tgate_a", s7="amret_tgate_n",
            ck1="phi1s", ck4="phi2", ck5="phi1", ck6="phi1")

# One copy of the network with its seven switches
def copy(n, level, o, inn=None, clock=""):
    c = dict(base); c.update(o)
    pins = lambda phase: f"{phase}{clock} {phase}b{clock}"
    net = c.get("network", "network")
    if net == "network":
        lines = [f"xcaps_{n} vi1_{n} vref_{n} h_{n} vi2_{n} a_{n} c_{n} t_{n} vu1_{n} out_{n} 0 amret_capcc_opamp",
         f"xcore_{n} vi1_{n} vu1_{n} vref_{n} vi2_{n} out_{n} ibias_{n} vdd 0 amret_gain_core",
         f"xstart_{n} vi1_{n} vu1_{n} vi2_{n} out_{n} ibias_{n} vdd 0 start"]
    else:
        lines = [f"xnet_{n} a_{n} c_{n} t_{n} h_{n} vi1_{n} vi2_{n} vu1_{n} vref_{n} out_{n} vdd 0 {net}"]
    lines += [
     f"xs1_{n} a_{n} {inn or level} {pins(c['ck1'])} vdd 0 {c['s1']}",
     f"xs2_{n} c_{n} {level} {pins(c['ck1'])} vdd 0 {c.get('s2', c['s1'])}",
     f"xs3_{n} a_{n} c_{n} {pins('phi2')} vdd 0 {c['s3']}",
     f"xs4_{n} t_{n} vu1_{n} {pins(c['ck4'])} vdd 0 {c['s4']}",
     f"xs5_{n} t_{n} vi2_{n} {pins(c['ck5'])} vdd 0 {c['s5']}",
     f"xs6_{n} vi1_{n} h_{n} {pins(c['ck6'])} vdd 0 {c['s6']}",
     f"xs7_{n} h_{n} vref_{n} {pins('phi2')} vdd 0 {c['s7']}"]
    for extra in c.get("extra", []):
        lines.append(extra.format(n=n))
    return "\n".join(lines) + "\n"

# Title, supplies, levels and phases of every deck
#
# With generators, every copy has its own amret_clockgen driven by one CLK,
# which falls when the ideal phi1s would.
def header(title, intro, generators=()):
    out = [f"* {title}\n", "* Written by benches/network_decks.py, which you edit instead\n", "\n", intro, "\n",
           "Vsupply vdd 0 {vdd}\nVlow low 0 {vdd/2-0.3}\nVhigh high 0 {vdd/2+0.3}\n"]
    if not generators:
        out.append("xphases phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b phases\n\n")
        return out
    out.append("Vclk clk 0 pulse({vdd} 0 120n 0.5n 0.5n 249.5n 500n)\n")
    for n in generators:
        outputs = " ".join(f"{phase}_{n} {phase}b_{n}" for phase in ("phi1s", "phi1e", "phi1", "phi2e", "phi2"))
        out.append(f"xclock_{n} clk {outputs} vdd 0 amret_clockgen\n")
    out.append("\n")
    return out

# One deck with a copy at each level for every case
def deck(title, intro, cases, levels=("low", "high"), echo="", step="5n"):
    out = header(title, intro)
    names = []
    for name, about, o in cases:
        out.append(f"* {about}\n")
        for level in levels:
            out.append(copy(f"{name}_{level}", level, o))
        out.append("\n")
        names.append(name)
    vectors = " ".join(f"v(out_{n}_{l})" for n in names for l in levels)
    out.append("* Tighten reltol, because 1e-5 moves the change between levels by 0.004 fC.\n.options reltol=1e-6\n\n")
    out.append(".control\n")
    out.append(f'echo "{echo}"\n')
    out.append(f"tran {step} 7.2u\n")
    out.append(f"linearize {vectors}\n\n")
    out.append(f"""* Read OUT 10 ns before phi1s falls, in periods 4, 9 and 14
*
* OUT moves by q/Cf each period for a charge q at vi1, and Cf equals Cs,
* so the drift per period is the buffer's error V(OUT) - V(INP), and the
* charge is given at the nominal Cs of 1.24 pF.
let first = {round(2110 / float(step[:-1]))}
let middle = {round(4610 / float(step[:-1]))}
let last = {round(7110 / float(step[:-1]))}
""")
    lv = " ".join(levels)
    out.append(f"foreach case {' '.join(names)}\n")
    out.append(f"  foreach level {lv}\n")
    out.append("""    let out = v(out_{$case}_$level)
    let drift = (out[last] - out[first]) / 10
    let early = (out[middle] - out[first]) / 5
    let late = (out[last] - out[middle]) / 5
    let charge = 1.24e-12 * drift * 1e15
    let offset = drift * 1e6
    let settling = 1.24e-12 * (late - early) * 1e15
    let charge_$level = charge
    let offset_$level = offset
    echo "charge_{$case}_{$level}_fc = $&charge"
    echo "offset_{$case}_{$level}_uv = $&offset"
    echo "settling_{$case}_{$level}_fc = $&settling"
  end
""")
    if len(levels) == 2:
        out.append("""  let change = charge_high - charge_low
  let change_uv = offset_high - offset_low
  echo "change_{$case}_fc = $&change"
  echo "change_{$case}_uv = $&change_uv"
""")
    out.append("end\n.endc\n\n.end\n")
    return "".join(out)

# Phase orders, at every corner
intro = """* The network of figure 2.19 of the thesis up to Cf, on the extracted gain
* core and capacitor array, with every switch as its extracted gate cell.
* INP and INN are tied to vdd/2 - 0.3 V in one copy and to vdd/2 + 0.3 V
* in the other, so the difference between the two is injection. Order b
* opens S1 and S2 on phi1s, 5 ns before S5 and S6 on phi1.
"""
cases = [
 ("b", "Order b, S4 on phi2, S3 as amret_tgate_s", dict()),
 ("e", "S4 on phi2e", dict(ck4="phi2e")),
 ("u", "S4 on phi2e, S3 as amret_tgate_u", dict(ck4="phi2e", s3="amret_tgate_u")),
 ("plan", "S4 on phi2e, S3 as amret_tgate_u, S5 on phi1e", dict(ck4="phi2e", s3="amret_tgate_u", ck5="phi1e")),
]
open(folder + '/network_orders.sp','w').write(deck("Input network on the real stages, phase orders", intro, cases,
    echo="network_orders: 15 periods, four cases at two levels"))

# Time step, at tt
intro = """* The planned network of the phase-order bench, run with a largest time
* step of 0.5 ns instead of 5 ns, to show what the step costs.
"""
cases = [("plan", "S4 on phi2e, S3 as amret_tgate_u, S5 on phi1e", dict(ck4="phi2e", s3="amret_tgate_u", ck5="phi1e"))]
open(folder + '/network_step.sp','w').write(deck("Input network on the real stages, time step", intro, cases,
    echo="network_step: 15 periods, planned network at two levels, 0.5 ns step", step="0.5n"))

# One gate at a time, at tt and ff
plan = dict(ck4="phi2e", s3="amret_tgate_u", ck5="phi1e")
ideal = dict(s1="ideal", s3="ideal", s4="ideal", s5="ideal", s6="ideal", s7="ideal")
def only(*real):
    o = dict(plan); o.update(ideal)
    cells = dict(s1="amret_tgate_a", s2="amret_tgate_a", s3="amret_tgate_u", s4="amret_tgate_a",
                 s5="amret_tgate_s", s6="amret_tgate_a", s7="amret_tgate_n")
    if "s1" in real:
        o["s1"] = cells["s1"]
    for name in real:
        o[name] = cells[name]
    o.setdefault("s2", o["s1"])
    return o

intro = """* The planned network of the phase-order bench (S4 on phi2e, S3 as
* amret_tgate_u, S5 on phi1e), with every switch ideal but the named ones,
* to find which gates leave the change between levels.
"""
cases = [
 ("none", "Every switch ideal", only()),
 ("s1s2", "S1 and S2 real", only("s1")),
 ("s3", "S3 real", only("s3")),
 ("s4", "S4 real", only("s4")),
 ("s5", "S5 real", only("s5")),
 ("s6", "S6 real", only("s6")),
 ("s7", "S7 real", only("s7")),
 ("s1s2s5", "S1, S2 and S5 real", only("s1", "s5")),
 ("s1s2s6", "S1, S2 and S6 real", only("s1", "s6")),
]
open(folder + '/network_breakdown.sp','w').write(deck("Input network on the real stages, one gate at a time", intro, cases,
    echo="network_breakdown: 15 periods, nine sets of real gates at two levels"))

# Unit fingers, at every corner
intro = """* The planned network of the phase-order bench with more of its gates
* drawn as unit fingers. amret_tgate_u carries dummies on both sides, and
* a dummy on a side that is reset by a low-impedance node does no harm.
"""
cases = [
 ("inputs", "S1 and S2 as amret_tgate_u", dict(plan, s1="amret_tgate_u")),
 ("units", "S1 to S6 as amret_tgate_u", dict(plan, s1="amret_tgate_u", s4="amret_tgate_u", s5="amret_tgate_u", s6="amret_tgate_u")),
]
open(folder + '/network_levers.sp','w').write(deck("Input network on the real stages, unit fingers", intro, cases,
    echo="network_levers: 15 periods, two sets of unit-finger gates at two levels"))

# Readout checks, at tt
intro = """* Two checks of the phase-order bench's readout. With every switch ideal,
* a known charge of 0.1 fC is driven into vi1 early in each phi2
* (1 nA for 100 ns), and must read 0.1 fC above the same copy without it.
* The planned network with VCVS stages and ideal capacitors is the second
* simulation of the real one.
"""
known = dict(ideal, ck4="phi2e", ck5="phi1e", extra=["Iknown_{n} 0 vi1_{n} pulse(0 1n 140n 1n 1n 99n 500n)"])
cases = [
 ("ideal", "Every switch ideal", dict(ideal, ck4="phi2e", ck5="phi1e")),
 ("known", "Every switch ideal, 0.1 fC into vi1", known),
 ("behavioural", "Planned network with VCVS stages", dict(plan, network="network_behavioural")),
]
open(folder + '/network_check.sp','w').write(deck("Input network on the real stages, readout checks", intro, cases,
    echo="network_check: 15 periods, ideal switches with and without a known charge, and VCVS stages"))

# S5 and S6 apart, at every corner
intro = """* The network of the phase-order bench with S4 on phi2e and the openings
* of S5 and S6 moved apart, with either S3 cell.
"""
cases = [
 ("es5e", "S3 as amret_tgate_s, S5 on phi1e, S6 on phi1", dict(ck4="phi2e", ck5="phi1e")),
 ("es6e", "S3 as amret_tgate_s, S6 on phi1e, S5 on phi1", dict(ck4="phi2e", ck6="phi1e")),
 ("us6e", "S3 as amret_tgate_u, S6 on phi1e, S5 on phi1", dict(ck4="phi2e", ck6="phi1e", s3="amret_tgate_u")),
]
open(folder + '/network_phases.sp','w').write(deck("Input network on the real stages, S5 and S6 apart", intro, cases,
    echo="network_phases: 15 periods, three orders of S5 and S6 at two levels"))

# Dummies on the h side of S7, at every corner
intro = """* The network of the phase-order bench with dummies on the h side of S7.
* h floats from the opening of S7 until S6 joins it to vi1, so the charge
* that S7 leaves there reaches vi1.
"""
cases = [
 ("e7", "S4 on phi2e, S3 as amret_tgate_s, S7 as amret_tgate_a", dict(ck4="phi2e", s7="amret_tgate_a")),
 ("u7", "S4 on phi2e, S3 as amret_tgate_u, S7 as amret_tgate_a", dict(ck4="phi2e", s3="amret_tgate_u", s7="amret_tgate_a")),
 ("plan7", "S4 on phi2e, S3 as amret_tgate_u, S5 on phi1e, S7 as amret_tgate_a",
  dict(ck4="phi2e", s3="amret_tgate_u", ck5="phi1e", s7="amret_tgate_a")),
]
open(folder + '/network_s7.sp','w').write(deck("Input network on the real stages, dummies on S7", intro, cases,
    echo="network_s7: 15 periods, three orders with dummies on S7 at two levels"))

# One gate at a time with S5 and S6 on one edge, at ff
intro = """* The network with S4 on phi2e, S3 as amret_tgate_s and S5 and S6 on
* phi1, with every switch ideal but the named ones.
"""
oneEdge = dict(ck4="phi2e")
def oneEdgeOnly(*real):
    options = dict(oneEdge); options.update(ideal)
    cells = dict(s1="amret_tgate_a", s3="amret_tgate_s", s5="amret_tgate_s", s6="amret_tgate_a")
    for name in real:
        options[name] = cells[name]
    options.setdefault("s2", options["s1"])
    return options

cases = [
 ("s1s2", "S1 and S2 real", oneEdgeOnly("s1")),
 ("s3", "S3 real", oneEdgeOnly("s3")),
 ("s1s2s3", "S1, S2 and S3 real", oneEdgeOnly("s1", "s3")),
 ("s1s2s5", "S1, S2 and S5 real", oneEdgeOnly("s1", "s5")),
 ("s1s2s6", "S1, S2 and S6 real", oneEdgeOnly("s1", "s6")),
]
open(folder + '/network_one_edge.sp','w').write(deck("Input network on the real stages, one edge, one gate at a time", intro, cases,
    echo="network_one_edge: 15 periods, five sets of real gates at two levels"))

# Buffer readout, at every corner
def bufferDeck(title, intro, cases, echo, clocked=False, reltol="1e-6", timed=False):
    copies = [f"{name}_{level}" for name, about, options in cases for level in ("low", "high")]
    out = header(title, intro, copies if clocked else ())
    names = []
    for name, about, options in cases:
        out.append(f"* {about}\n")
        for level in ("low", "high"):
            n = f"{name}_{level}"
            out.append(copy(n, level, options, inn=f"out_{n}", clock=f"_{n}" if clocked else ""))
        out.append("Cload_%s_low out_%s_low 0 5p\nCload_%s_high out_%s_high 0 5p\n\n" % (name, name, name, name))
        names.append(name)
    vectors = " ".join(f"v(out_{n}_{l})" for n in names for l in ("low", "high"))
    if reltol == "1e-6":
        out.append("* Tighten reltol, because 1e-5 moves the change between levels by 0.004 fC.\n")
    out.append(f".options {'klu ' if timed else ''}reltol={reltol}\n\n")
    out.append(".control\n")
    out.append(f'echo "{echo}"\n')
    out.append("tran 5n 15.2u\n")
    if timed:
        out.append("rusage time\n")
    out.append(f"linearize v(low) v(high) {vectors}\n\n")
    out.append("""* Read V(OUT) - V(INP) as the mean over periods 26 to 30 and 10 ns before phi1s falls in period 29
let start = 2600
let stop = 2999
let sample = 2922
foreach case %s
  foreach level low high
    let error = v(out_{$case}_$level) - v($level)
    let window = error[start,stop]
    let average = mean(window) * 1e6
    let mean_$level = average
    let sampled = error[sample] * 1e6
    let early = error[sample - 400] * 1e6
    echo "error_{$case}_{$level}_uv = $&average"
    echo "sample_{$case}_{$level}_uv = $&sampled"
    echo "sample_{$case}_{$level}_earlier_uv = $&early"
  end
  let change = mean_high - mean_low
  echo "change_{$case}_uv = $&change"
end
.endc

.end
""" % " ".join(names))
    return "".join(out)

intro = """* The one-edge and the planned network as unity-gain buffers (INN tied to
* OUT, 5 pF on OUT), with INP at vdd/2 - 0.3 V and vdd/2 + 0.3 V, read
* as the offset bench reads its error.
"""
cases = [
 ("e", "S4 on phi2e, S3 as amret_tgate_s, S5 and S6 on phi1", dict(ck4="phi2e")),
 ("plan", "S4 on phi2e, S3 as amret_tgate_u, S5 on phi1e", dict(ck4="phi2e", s3="amret_tgate_u", ck5="phi1e")),
]
open(folder + '/network_buffer.sp','w').write(bufferDeck("Input network on the real stages, buffer", intro, cases,
    echo="network_buffer: 30 periods, two networks as buffers at two levels"))

# The planned network alone, with ideal edges and with the clock generator
intro = """* The planned network of the buffer deck alone, with the ideal phases of
* the phase-order study. Its CPU time is the reference for the generator's.
"""
cases = [("plan", "S4 on phi2e, S3 as amret_tgate_u, S5 on phi1e", dict(ck4="phi2e", s3="amret_tgate_u", ck5="phi1e"))]
open(folder + '/network_ideal.sp','w').write(bufferDeck("Input network on the real stages, buffer with ideal edges", intro, cases,
    echo="network_ideal: 30 periods, the planned network as a buffer at two levels", timed=True))

intro = """* The planned network of the buffer deck, each copy driven by its own
* clock generator, whose CLK falls when the ideal phi1s would.
"""
open(folder + '/network_clocked.sp','w').write(bufferDeck("Input network on the real stages, buffer with the clock generator", intro,
    cases, echo="network_clocked: 30 periods, the planned network with its generator at two levels", clocked=True, timed=True))
open(folder + '/network_clocked_loose.sp','w').write(bufferDeck("Input network on the real stages, buffer with the clock generator at reltol 1e-5",
    intro, cases, echo="network_clocked_loose: 30 periods, as network_clocked at reltol 1e-5", clocked=True, reltol="1e-5", timed=True))
