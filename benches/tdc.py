#!/usr/bin/env python3
"""Testbench of the TDC: code-edge linearity from one chain transient and the flops' aperture offsets."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common
import vcount
from common import BenchError, figure, note

TAPS = 32
CHAIN_NODES = ["p2", "p1"] + [str(k) for k in range(34)]
LEAVES = 8
EDGE = 70e-12
MAX_STEP = 5e-12
CKV_AT = 0.1e-9
# the edge has passed a33 by then at every corner (36 steps of under 55 ps after the drivers)
FREF_AT = 2.3e-9
TREE_ALLOWANCE = 0.6e-9
STAGGER = 6e-12
CENTRING_RUNS = 4
BISECTION_STEPS = 5
BRACKET = 16e-12
FIXTURE_CLOCK_AT = 0.05e-9
# time left for the latches after the last data crossing, in units of the fref-to-flop latency
DECISION_LATENCIES = 1.25


def supply():
    return "\n".join([
        "vsup vsrc 0 {vdd}",
        "lsup vsrc vfeed 1n",
        "rsup vfeed vdd 1",
        "cdec vdd 0 200p",
    ])


def subckt_widths(corner, cell, names):
    """Widths of named devices inside one subcircuit of the netlist, so the fixture follows the design."""
    text = corner.netlist.read_text()
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise BenchError(f"subcircuit {cell} not found in {corner.netlist}")
    widths = {}
    for name in names:
        line = re.search(rf"^{name}\s.*?\bw=([0-9.eE+-]+)", body.group(1), re.M | re.I)
        if not line:
            raise BenchError(f"device {name} not found in {cell}")
        widths[name] = float(line.group(1))
    return widths


def tap_nodesets():
    # start every node at its logic level: left alone, the operating point of the whole
    # converter settles with every stage at mid-rail
    lines = [".nodeset v(ckvmid)={vdd} v(ckv)=0 v(x1.g)={vdd} v(x1.fb)={vdd} v(x1.fr)=0"
             " v(x1.fbr0)={vdd} v(x1.fbr1)={vdd}"]
    levels = ["0", "{vdd}"]
    for j, node in enumerate(CHAIN_NODES):
        lines.append(f".nodeset v(x1.a{node})={levels[j % 2]} v(x1.b{node})={levels[(j + 1) % 2]}")
    lines.append(".nodeset " + " ".join(f"v(x1.ck{leaf})=0" for leaf in range(LEAVES + 2)))
    return "\n".join(lines)


def latch_nodesets():
    # one state for every flop's sr latch. Left open, gmin stepping leaves many of them at mid-rail, and as they
    # fall out during the ckv edge their current moved the chain's crossings by up to 0.7 ps. fref's edge sets
    # every latch before it is read
    pairs = [(f"q{i}", f"x1.nq{i}") for i in range(TAPS)]
    pairs += [(f"x1.qd{k}", f"x1.nqd{k}") for k in range(2)] + [("parity", "x1.nparity")]
    pairs += [(f"x1.qpd{k}", f"x1.nqpd{k}") for k in range(3)]
    return ".nodeset " + " ".join(f"v({low})=0 v({high})={{vdd}}" for low, high in pairs)


def chain_deck(corner, name, with_fref):
    outputs = " ".join(f"q{i}" for i in range(TAPS))
    fref = f"pulse(0 {{vdd}} {FREF_AT} {EDGE} {EDGE} 5n 10n)" if with_fref else "0"
    stop = FREF_AT + TREE_ALLOWANCE if with_fref else FREF_AT
    lines = [
        f"* tdc {name}",
        corner.includes(kit_cells=True),
        *vcount.missing_cells(corner, ["saff", "tdc"]),
        supply(),
        "",
        "* ckv through a driver like the dco output stage",
        f"vckv ckvsrc 0 pulse(0 {{vdd}} {CKV_AT} {EDGE} {EDGE} 5n 10n)",
        "rckv ckvsrc ckvin 50",
        "xckv1 ckvin 0 0 vdd vdd ckvmid sky130_fd_sc_hd__inv_2",
        "xckv2 ckvmid 0 0 vdd vdd ckv sky130_fd_sc_hd__inv_4",
        "",
        f"vfref frefsrc 0 {fref}",
        "rfref frefsrc fref 50",
        "vopen opensrc 0 {vdd}",
        "ropen opensrc open 50",
        "ven ensrc 0 {vdd}",
        "ren ensrc en 50",
        "vlsb lsbsrc 0 0",
        "rlsb lsbsrc lsb 50",
        "",
        f"x1 fref ckv open en lsb {outputs} parity vdd 0 tdc",
        *[f"xload{i} q{i} 0 0 vdd vdd qload{i} sky130_fd_sc_hd__buf_1" for i in range(TAPS)],
        "xloadp parity 0 0 vdd vdd qloadp sky130_fd_sc_hd__buf_1",
        "",
        tap_nodesets(),
        latch_nodesets() if with_fref else "",
        ".option method=trap bypass=1 klu",
        ".control",
        # with mismatch on, the transient took 3 to 30% less CPU on the circuit that reset rebuilds than on the
        # one first read (side by side, same time points and waveform)
        "reset" if with_fref else "",
        f"tran 1p {stop:.4g} 0 {MAX_STEP:.4g}",
        *[f"let dd{i} = v(x1.a{i}) - v(x1.b{i})" for i in range(TAPS)],
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt " + " ".join(f"dd{i}" for i in range(TAPS))
        + " " + " ".join(f"v(x1.ck{leaf})" for leaf in range(LEAVES + 1)) + " v(fref) v(ckv)",
        *[f"meas tran level{i} find v(q{i}) at={stop - 2e-12:.4g}" for i in range(TAPS) if with_fref],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def single_edge(table, signal, level, falling=False):
    arguments = [str(common.MEASURE), "edges", str(table), signal, "--level", str(level)]
    if falling:
        arguments.append("--falling")
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"measure edges {signal} failed: {done.stderr.strip()}")
    times = [float(line.split()[2]) for line in done.stdout.splitlines() if line.startswith("edge ")]
    if len(times) != 1:
        raise BenchError(f"{signal} crossed {level} {len(times)} times, expected once")
    return times[0]


def tap_crossings(corner, folder, name, with_fref):
    """Times at which each flop's two inputs cross, for one ckv rising edge, and the run's log."""
    log = common.ngspice(folder, name, chain_deck(corner, name, with_fref))
    table = Path(folder) / f"{name}.txt"
    # a rises on even taps and falls on odd ones
    return [single_edge(table, f"dd{i}", 0.0, falling=bool(i % 2)) for i in range(TAPS)], table, log


def wrong_taps(log, vdd):
    """Taps whose output does not read the ckv level they sampled, once the edge has passed every tap."""
    levels = common.meas_values(log, [f"level{i}" for i in range(TAPS)])
    return [i for i in range(TAPS) if levels[f"level{i}"] < vdd / 2]


def code_edges(edges, wrong):
    """A tap that reads the wrong level has no code edge of its own: its edge falls on its neighbour's,
    which leaves one bin empty and the next one two steps wide."""
    edges = list(edges)
    for i in wrong:
        edges[i] = edges[i + 1] if i + 1 < len(edges) else edges[i - 1]
    return edges


def measure_step(corner, folder):
    """Mean TDC step in ps at the corner, from one chain transient."""
    return chain_timing(corner, folder)[0]


def chain_timing(corner, folder):
    """Mean TDC step in ps and the delay (s) from a ckv rise at the converter's input to tap 0's crossing."""
    crossings, table, _ = tap_crossings(corner, folder, "tdc_step", with_fref=False)
    step_ps = (crossings[-1] - crossings[0]) / (TAPS - 1) * 1e12
    return step_ps, crossings[0] - single_edge(table, "v(ckv)", corner.vdd / 2)


def fixture_deck(corner, latency, step):
    """32 flops, each fed by its own copy of a chain tap with its own data delay td<i>.

    These flops are not the instances inside the tdc netlist: they draw their own mismatch
    from the same seed. The aperture offsets found here are those of a statistically equal
    set of flops, and are added to the chain and clock tree of the tdc netlist.
    """
    chain = subckt_widths(corner, "tdc", ["xcan1", "xcap1", "xkan1", "xkap1", "xfn1", "xfp1", "xrn", "xrp",
                                          "xbn0", "xbp0", "xln0", "xlp0"])
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

    def inverter(name, out, inp, wn, wp):
        return [f"xp{name} {out} {inp} vdd vdd {pfet} w={wp} l=0.15",
                f"xn{name} {out} {inp} 0 0 {nfet} w={wn} l=0.15"]

    lines = [
        "* tdc aperture fixture",
        corner.includes(),
        supply(),
        "",
        "* flop clock tree with the sizes and wire loads of the tdc",
        f"vclk clksrc 0 pulse(0 {{vdd}} {FIXTURE_CLOCK_AT} {EDGE} {EDGE} 5n 10n)",
        "rclk clksrc fref 50",
        f"xfp1 fb fref vdd vdd {pfet} w={chain['xfp1']} l=0.15",
        f"xfp2 fb vdd vdd vdd {pfet} w={chain['xfp1']} l=0.15",
        f"xfn1 fb fref fm 0 {nfet} w={chain['xfn1']} l=0.15",
        f"xfn2 fm vdd 0 0 {nfet} w={chain['xfn1']} l=0.15",
        *inverter("r", "fr", "fb", chain["xrn"], chain["xrp"]),
        "cfr fr 0 10f",
    ]
    for branch in range(2):
        lines += inverter(f"b{branch}", f"fbr{branch}", "fr", chain["xbn0"], chain["xbp0"])
        lines.append(f"cbr{branch} fbr{branch} 0 10f")
    for leaf in range(LEAVES):
        lines += inverter(f"l{leaf}", f"ck{leaf}", f"fbr{leaf // 4}", chain["xln0"], chain["xlp0"])
        lines.append(f"cck{leaf} ck{leaf} 0 5f")

    lines += ["", "* one chain tap a flop, in the polarity of its tap"]
    wn, wp = chain["xcan1"], chain["xcap1"]
    for i in range(TAPS):
        # one inversion to the tap: the a source falls for an even tap
        low, high = ("{vdd}", "0") if i % 2 == 0 else ("0", "{vdd}")
        lines.append(f".param td{i}=0")
        for side, (start, end) in (("a", (low, high)), ("b", (high, low))):
            lines += [
                f"v{side}{i} src{side}{i} 0 pulse({start} {end} {{td{i}}} {EDGE} {EDGE} 5n 10n)",
                f"r{side}{i} src{side}{i} in{side}{i} 50",
                *inverter(f"t{side}{i}", f"{side}{i}", f"in{side}{i}", wn, wp),
                *inverter(f"n{side}{i}", f"n{side}{i}", f"{side}{i}", wn, wp),
                f"c{side}{i} {side}{i} 0 1f",
            ]
        lines += [*inverter(f"ka{i}", f"b{i}", f"a{i}", chain["xkan1"], chain["xkap1"]),
                  *inverter(f"kb{i}", f"a{i}", f"b{i}", chain["xkan1"], chain["xkap1"])]
        lines.append(f"xf{i} a{i} b{i} ck{i // 4} q{i} qb{i} vdd 0 saff")

    half = corner.vdd / 2

    # windows from the chain run at this corner
    clock = FIXTURE_CLOCK_AT + latency
    allowance = DECISION_LATENCIES * latency
    # the data path is half a source edge and one stage, and the middle flop's crossing is
    # aimed 1.5 steps after its clock, near where the aperture lay at ff_cold
    centre = clock + 0.5 * step - EDGE / 2
    latest_crossing = (TAPS / 2) * STAGGER + EDGE + 2 * step
    shift = (TAPS - 4) * STAGGER

    def decision(i):
        # read the latch before the sr stage, positive when the flop took the new ckv value
        first, second = ("outp", "outn") if i % 2 == 0 else ("outn", "outp")
        return f"let s = v(xf{i}.{first})[length(time) - 1] - v(xf{i}.{second})[length(time) - 1]"

    def run_and_report(tag, stop):
        block = ["reset", f"tran 1p {stop} 0 {MAX_STEP}"]
        for leaf in range(LEAVES):
            block.append(f"meas tran c{leaf} when v(ck{leaf})={half} rise=1")
            block.append(f"echo clock {tag} {leaf} $&c{leaf}")
        for i in range(TAPS):
            block.append(f"meas tran x{i} when v(a{i})=v(b{i}) cross=1")
            block.append(decision(i))
            block.append(f"echo cross {tag} {i} $&x{i} $&s")
        return block

    # alterparam and reset re-read the netlist but keep every instance's mismatch draw
    # (the input pair's vth was printed before and after a reset and did not change)
    lines += ["", ".option method=trap bypass=1 klu", ".control",
              f"set centre = {centre:.6g}", "set found = 0"]

    # staggered runs: data edges STAGGER apart, to find the common aperture between the last
    # flop that saw the new value and the first that did not. A run that finds no such pair
    # moves the stagger by nearly its span and is repeated.
    lines += [f"repeat {CENTRING_RUNS}", "if $found = 0", "echo centring $centre"]
    for i in range(TAPS):
        lines += [f"let t = $centre {(i - TAPS / 2) * STAGGER:+.6g}", f"alterparam td{i} = $&t"]
    lines += [f"let t = $centre + {latest_crossing:.6g}", f"if t < {clock:.6g}", f"let t = {clock:.6g}", "end",
              f"let t = t + {allowance:.6g}", 'set window = "$&t"']
    lines += run_and_report("centre", "$window")
    # even and odd flops see mirrored data edges and are centred apart
    lines += ["set newest0 = -1", "set oldest0 = 1", "set newest1 = -1", "set oldest1 = 1"]
    for i in range(TAPS):
        parity = i % 2
        lines += [f"let o{i} = x{i} - c{i // 4}", decision(i),
                  "if s > 0", f"if o{i} > $newest{parity}", f'set newest{parity} = "$&o{i}"', "end",
                  "else", f"if o{i} < $oldest{parity}", f'set oldest{parity} = "$&o{i}"', "end", "end"]
    lines += ["echo common 0 $newest0 $oldest0", "echo common 1 $newest1 $oldest1"]
    lines += ["if $oldest0 = 1 or $oldest1 = 1",
              f"let t = $centre + {shift:.6g}", 'set centre = "$&t"',
              "else", "if $newest0 = -1 or $newest1 = -1",
              f"let t = $centre - {shift:.6g}", 'set centre = "$&t"',
              "else", "set found = 1",
              "let aperture0 = ($newest0 + $oldest0) / 2", "let aperture1 = ($newest1 + $oldest1) / 2"]
    for i in range(TAPS):
        lines += [f"let m = $centre {(i - TAPS / 2) * STAGGER:+.6g} + aperture{i % 2} - o{i}",
                  f"let lo = m - {BRACKET}", f"let hi = m + {BRACKET}",
                  f'set lo{i} = "$&lo"', f'set hi{i} = "$&hi"']
    # bisection window: the latest bracketed crossing, then the latches' allowance
    lines += ["let t = aperture0", "if aperture1 > t", "let t = aperture1", "end",
              "if t < 0", "let t = 0", "end",
              f"let t = c0 + t + {BRACKET} + {allowance:.6g}", 'set stop = "$&t"',
              "end", "end", "destroy all", "end", "end"]

    lines += ["if $found = 1", f"repeat {BISECTION_STEPS}"]
    for i in range(TAPS):
        lines += [f"let m = ($lo{i} + $hi{i}) / 2", f'set mid{i} = "$&m"', f"alterparam td{i} = $&m"]
    lines += run_and_report("step", "$stop")
    for i in range(TAPS):
        # s positive: the flop took the new value, so the data edge may come later
        lines += [decision(i),
                  "if s > 0", f'set lo{i} = "$mid{i}"', "else", f'set hi{i} = "$mid{i}"', "end",
                  f"echo delay {i} $mid{i}"]
    lines += ["destroy all", "end"]
    lines += [f"echo bracket {i} $lo{i} $hi{i}" for i in range(TAPS)]
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def aperture_offsets(corner, folder, latency, step):
    """Per flop, clock arrival minus data crossing at which its decision flips."""
    log = common.ngspice(folder, "tdc_aperture", fixture_deck(corner, latency, step))
    clock, cross, delay, decisions, bracket = {}, {}, {}, {}, {}
    spans = {}
    for line in log.splitlines():
        words = line.split()
        try:
            if words[:1] == ["clock"]:
                clock[words[1], int(words[2])] = float(words[3])
            elif words[:1] == ["cross"]:
                cross[words[1], int(words[2])] = float(words[3])
                if words[1] == "step":
                    decisions.setdefault(int(words[2]), []).append(float(words[4]) > 0)
            elif words[:1] == ["delay"]:
                delay[int(words[1])] = float(words[2])
            elif words[:1] == ["bracket"]:
                bracket[int(words[1])] = (float(words[2]), float(words[3]))
            elif words[:1] == ["common"]:
                spans[int(words[1])] = (float(words[2]), float(words[3]))
        except (IndexError, ValueError):
            raise BenchError(f"unreadable fixture line: {line.strip()}") from None
    if len(spans) != 2 or not all(-1 < newest < oldest < 1 for newest, oldest in spans.values()):
        raise BenchError(f"{CENTRING_RUNS} staggered runs found no single aperture for the flops")
    if len(bracket) != TAPS or len(delay) != TAPS:
        raise BenchError("the aperture fixture did not report every flop")

    offsets = []
    for i in range(TAPS):
        if len(decisions.get(i, [])) != BISECTION_STEPS or len(set(decisions[i])) != 2:
            raise BenchError(f"flop {i} did not flip inside its bracket")
        # the data path is the same in every run, so its crossing moves with the source delay
        low, high = bracket[i]
        flip = (low + high) / 2
        crossing = cross["step", i] + flip - delay[i]
        offsets.append(clock["step", i // 4] - crossing)
    return offsets


def body(corner):
    folder = corner.folder
    crossings, table, log = tap_crossings(corner, folder, "tdc_crossing", with_fref=True)
    fref = single_edge(table, "v(fref)", corner.vdd / 2)
    if crossings[-1] > fref:
        raise BenchError("the ckv edge had not passed every tap before fref")
    arrivals = [single_edge(table, f"v(x1.ck{leaf})", corner.vdd / 2) for leaf in range(LEAVES + 1)]
    note(f"flop clock skew {(max(arrivals) - min(arrivals)) * 1e12:.2f} ps, the parity leaf "
         f"{(arrivals[LEAVES] - arrivals[0]) * 1e12:+.2f} ps from tap 0's")
    arrivals = arrivals[:LEAVES]
    wrong = wrong_taps(log, corner.vdd)
    if wrong:
        note(f"taps reading the wrong level: {' '.join(map(str, wrong))}")

    # the fixture copies the tdc's clock source and tree, so its windows are set from this run
    latency = sum(arrivals) / LEAVES - FREF_AT
    step = (crossings[-1] - crossings[0]) / (TAPS - 1)
    note(f"fref to flop clock {latency * 1e12:.1f} ps, chain step {step * 1e12:.2f} ps")
    offsets = aperture_offsets(corner, folder, latency, step)
    note(f"aperture offsets from {min(offsets) * 1e12:.2f} to {max(offsets) * 1e12:.2f} ps")

    # fref time, against the fixed ckv edge, at which flop i changes its decision
    edges = code_edges([crossings[i] + offsets[i] - (arrivals[i // 4] - fref) for i in range(TAPS)], wrong)
    edge_file = Path(folder) / "tdc_code_edges.txt"
    edge_file.write_text("".join(f"{edge * 1e12:.4f}\n" for edge in edges))

    figures = common.measure("dnl", edge_file)
    for name in ("dnl_lsb", "step_ps"):
        if name not in figures:
            raise BenchError(f"measure dnl gave no {name}")
        figure(name, float(figures[name]))


if __name__ == "__main__":
    common.main(body)
