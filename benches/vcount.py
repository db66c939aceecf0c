#!/usr/bin/env python3
"""Variable-phase counter testbench."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common
import loop_deck
import pd
from common import BenchError, figure, note

ROOT = Path(__file__).resolve().parent.parent
FASTEST = (0, 255)
DCO_SETTLE = 50e-9
# 14 rises span about 10 ns in the fastest band at tt
DCO_RISES = 14
SLOWEST_GHZ = 0.7
POWER_GHZ = 1.0
REF_PERIOD = 10e-9
EDGE = 60e-12
# estimated retimer delay after a ckv falling edge, used only to place open_at changes and reads
RETIMER_DELAY = 0.35e-9
# estimated delay of the ckv driver inverter, used only to place ckr in the stimulus
DRIVER_DELAY = 30e-12
WINDOW_LEAD_UI = 2.25
CLOSE_LIMIT = 0.4e-9
BITS = 4
# flop inputs of the counter and of its carry look-ahead
NEXT_STATE = ("qb0", "d1", "d2", "d3", "de2", "de3")


class Stimulus:
    """Edge times of one run, worked out before it is simulated."""

    def __init__(self, ghz, duty, cycles, wide_from=None, wide_always=False):
        self.period = 1e-9 / ghz
        self.duty = duty
        self.cycles = cycles
        self.ckv_delay = 0.3e-9

        self.release = self.ckv_rise(self.after(self.ckv_rise, 1.0e-9)) + 20e-12
        first_ref = 2.3e-9 + 0.37 * self.period
        self.fref = [first_ref + k * REF_PERIOD for k in range(cycles)]

        self.ckr_rise, self.ckr_fall = [], []
        for at in self.fref:
            self.ckr_rise.append(self.ckv_fall(self.after(self.ckv_fall, at)) + RETIMER_DELAY)
            self.ckr_fall.append(self.ckv_fall(self.after(self.ckv_fall, at + REF_PERIOD / 2)) + RETIMER_DELAY)
        # room for a retimer up to 1.5 ns slower than planned (473 ps at ss, -40 C and 1.71 V)
        self.stop = self.ckr_fall[-1] + 2.0e-9

        # open_at for the window that ckr k closes, set as the logic would, about 2.25 cycles before fref
        self.open_at = []
        for at in self.fref:
            index = self.after(self.ckv_rise, at - WINDOW_LEAD_UI * self.period)
            edges_since_release = index - self.after(self.ckv_rise, self.release) + 1
            self.open_at.append((edges_since_release - 1) % 16)

        self.wide_always = wide_always
        self.wide_at = None
        if wide_always:
            self.wide_at = 0.0
        elif wide_from is not None:
            self.wide_at = self.ckr_rise[wide_from - 1] + 1e-9

    # the driver inverts, so a rising source edge is a falling ckv edge at the block
    def ckv_fall(self, n):
        return self.ckv_delay + EDGE / 2 + n * self.period + DRIVER_DELAY

    def ckv_rise(self, n):
        return self.ckv_fall(n) + (1 - self.duty) * self.period

    def after(self, edge, at):
        """Index of the first edge at or after time at."""
        n = max(0, int((at - edge(0)) / self.period) - 1)
        while edge(n) < at:
            n += 1
        return n


def pwl(points, vdd, start=0):
    text, state = [f"0 {vdd * start}"], start
    for at, level in points:
        text.append(f"{at - EDGE / 2:.5e} {vdd * state}")
        text.append(f"{at + EDGE / 2:.5e} {vdd * level}")
        state = level
    return "pwl(" + " ".join(text) + ")"


def level_points(start, changes):
    """PWL points of a logic level that starts at start and takes each (time, level) in turn."""
    points, state = [], start
    for at, level in changes:
        if level != state:
            points.append((at, level))
            state = level
    return points


def missing_cells(corner, cells):
    """Include lines for cells that this bench's netlist lacks, taken from the project's own schematics."""
    text = corner.netlist.read_text().lower()
    lines = []
    for cell in cells:
        if f".subckt {cell} " not in text:
            path = ROOT / "ip" / f"{cell}.spice"
            if not path.exists():
                raise BenchError(f"{cell} is neither in the netlist nor at {path}")
            note(f"{cell} is not in this bench's netlist: its schematic {path.relative_to(ROOT)} is included")
            lines.append(f".include {path}")
    return lines


def dco_clock(corner, includes):
    """Frequency (Hz) and duty of the dco's fastest setting at this corner, loaded as in the loop, from the pilot
    deck benches/pd_pilot.cir: DCO_RISES rises from DCO_SETTLE on."""
    readings, _ = pd.run_pilot(corner, corner.folder / "vcount_dco", [FASTEST], settle_time=DCO_SETTLE,
                               block=DCO_RISES, blocks=(1, 1), includes=includes)
    period, high = readings[FASTEST]
    return 1 / period, high / period


def deck(corner, name, stim, data, includes):
    vdd = corner.vdd
    period = stim.period
    low = (1 - stim.duty) * period
    ckv_src = f"pulse(0 {vdd} {stim.ckv_delay:.5e} {EDGE} {EDGE} {low - EDGE:.5e} {period:.5e})"
    fref_src = (f"pulse(0 {vdd} {stim.fref[0] - EDGE / 2:.5e} {EDGE} {EDGE} {REF_PERIOD / 2 - EDGE:.5e} "
                f"{REF_PERIOD:.5e})")

    rstb_src = pwl([(stim.release, 1)], vdd)
    if stim.wide_at is None:
        wide_src = "dc 0"
    elif stim.wide_always:
        wide_src = f"dc {vdd}"
    else:
        wide_src = pwl([(stim.wide_at, 1)], vdd)

    # open_at changes 1 ns after the ckr that closed the previous window
    open_sources = []
    for bit in range(BITS):
        levels = [(code >> bit) & 1 for code in stim.open_at]
        changes = [(stim.ckr_rise[k - 1] + 1e-9, levels[k]) for k in range(1, stim.cycles)]
        open_sources.append(pwl(level_points(levels[0], changes), vdd, levels[0]))

    lines = [
        f"vcount {name}",
        corner.includes(kit_cells=True),
        *includes,
        "",
        "* supplies",
        f"vsup sup_src 0 dc {vdd}",
        "rsup sup_src sup_l 1",
        "lsup sup_l vdd_dut 1n",
        "cdec vdd_dut 0 200p",
        f"vbench bench_src 0 dc {vdd}",
        "rbench bench_src bench_l 1",
        "lbench bench_l vdd_b 1n",
        "cbench vdd_b 0 200p",
        "",
        "* ckv through a driver inverter",
        f"vckv ckv_src 0 {ckv_src}",
        "rckv ckv_src ckv_in 50",
        "xdrv ckv_in 0 0 vdd_b vdd_b ckv sky130_fd_sc_hd__inv_2",
        "",
        "* retimed reference from the retimer, on the bench supply",
        f"vfref fref_src 0 {fref_src}",
        "rfref fref_src fref 50",
        "vpark park_src 0 dc 0",
        "rpark park_src park_in 50",
        "xbpark park_in 0 0 vdd_b vdd_b park sky130_fd_sc_hd__buf_2",
        "xretimer fref ckv park ckr vdd_b 0 retimer",
        "cw_ckr ckr 0 20f",
        "",
        "* logic outputs through kit buffers",
        f"vrstb rstb_src 0 {rstb_src}",
        "rrstb rstb_src rstb_in 50",
        "xbrstb rstb_in 0 0 vdd_b vdd_b rstb sky130_fd_sc_hd__buf_2",
        f"vwide wide_src 0 {wide_src}",
        "rwide wide_src wide_in 50",
        "xbwide wide_in 0 0 vdd_b vdd_b wide sky130_fd_sc_hd__buf_2",
    ]
    for bit in range(BITS):
        lines += [
            f"vopen{bit} open{bit}_src 0 {open_sources[bit]}",
            f"ropen{bit} open{bit}_src open{bit}_in 50",
            f"xbopen{bit} open{bit}_in 0 0 vdd_b vdd_b open_at{bit} sky130_fd_sc_hd__buf_2",
        ]
    lines += [
        "",
        "xdut " + " ".join({"vdd": "vdd_dut", "vss": "0"}.get(port, port)
                           for port in loop_deck.subckt_ports(corner.netlist, "vcount")) + " vcount",
        "",
        "* loads: logic inputs, wire, the tdc chain gate and the parity split",
        "xllsb lsb 0 0 vdd_b vdd_b lsb_out sky130_fd_sc_hd__inv_4",
    ]
    for bit in range(BITS):
        lines += [
            f"xlcnt{bit} cnt{bit} 0 0 vdd_b vdd_b cnt{bit}_out sky130_fd_sc_hd__buf_1",
            f"ccnt{bit} cnt{bit} 0 10f",
        ]
    lines += [
        "xlopen tdc_open 0 0 vdd_b vdd_b tdc_open_out sky130_fd_sc_hd__buf_1",
        "copen tdc_open 0 15f",
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stim.stop:.5e} 0 {period / 50:.5e}",
        "wrdata " + data.name + " v(ckv) v(ckr) v(rstb) v(tdc_open) "
        + " ".join(f"v(cnt{bit})" for bit in range(BITS)) + " v(xdut.rclk) "
        + " ".join(f"v(xdut.qb{bit})" for bit in range(BITS)) + " v(xdut.clk) "
        + " ".join(f"v(xdut.{node})" for node in NEXT_STATE) + " i(vsup)",
    ]
    for k, at in enumerate(stim.ckr_fall):
        for bit in range(BITS):
            lines.append(f"meas tran cnt_{k}_{bit} find v(cnt{bit}) at={at:.5e}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def edges(data, signal, level, falling=False):
    arguments = [str(common.MEASURE), "edges", str(data), signal, "--level", str(level)]
    if falling:
        arguments.append("--falling")
    if not common.MEASURE.exists():
        raise BenchError(f"{common.MEASURE} is missing: run 'make' first")
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"measure edges {signal} failed: {done.stderr.strip()}")
    times = [float(line.split()[2]) for line in done.stdout.splitlines() if line.startswith("edge ")]
    counted = [line for line in done.stdout.splitlines() if line.startswith("count = ")]
    if not counted or int(counted[0].split("=")[1]) != len(times):
        raise BenchError(f"measure edges {signal} gave a garbled list")
    return times


def sampled_counts(log, stim, vdd):
    values = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0].startswith("cnt_") and parts[1] == "=":
            values[parts[0]] = float(parts[2])
    counts = []
    for k in range(stim.cycles):
        count = 0
        for bit in range(BITS):
            key = f"cnt_{k}_{bit}"
            if key not in values:
                raise BenchError(f"measure {key} is missing")
            level = values[key]
            if 0.2 * vdd < level < 0.8 * vdd:
                count = None
                break
            count |= (level > vdd / 2) << bit
        counts.append(count)
    return counts


def margins(data, nodes, clock, release, level):
    """Time from the last change of any node to each clock edge, and from the edge to the next change."""
    changes = []
    for node in nodes:
        changes += edges(data, f"v(xdut.{node})", level)
        changes += edges(data, f"v(xdut.{node})", level, falling=True)
    changes = sorted(at for at in changes if at > release)
    setup, hold = [], []
    for at in clock:
        before = [change for change in changes if change <= at]
        later = [change for change in changes if change > at]
        if before and later:
            setup.append(at - before[-1])
            hold.append(later[0] - at)
    return setup, hold


def between(times, start, stop):
    return [at for at in times if start < at <= stop]


def run(corner, includes, name, ghz, duty, cycles, wide_from=None, wide_always=False):
    stim = Stimulus(ghz, duty, cycles, wide_from, wide_always)
    data = corner.folder / f"{name}.txt"
    log = common.ngspice(corner.folder, name, deck(corner, name, stim, data, includes))
    half = corner.vdd / 2
    result = {"stim": stim, "data": data}

    ckv = edges(data, "v(ckv)", half)
    ckr = edges(data, "v(ckr)", half)
    ckr_fall = edges(data, "v(ckr)", half, falling=True)
    release = edges(data, "v(rstb)", half)
    if len(ckr) != cycles or len(ckr_fall) != cycles or len(release) != 1:
        raise BenchError(f"{name}: stimulus edges missing (ckr {len(ckr)} rises and {len(ckr_fall)} falls of {cycles}, "
                         f"rstb {len(release)})")
    release = release[0]

    # the register must hold every ckv rise before the ckv fall that made ckr; the next rise may come before
    # ckr itself when the retimer's delay exceeds the low half period, and must not be counted
    counts = sampled_counts(log, stim, corner.vdd)
    ckv_fall = edges(data, "v(ckv)", half, falling=True)
    errors = 0
    for k in range(cycles):
        made_by = [fall for fall in ckv_fall if fall < ckr[k]]
        if not made_by:
            raise BenchError(f"{name}: no ckv fall before ckr {k}")
        expected = len(between(ckv, release, made_by[-1])) % 16
        if counts[k] != expected:
            errors += 1
            note(f"{name}: cycle {k} count {counts[k]} where {expected} was expected")
    result["count_errors"] = errors

    # setup and hold at the register, against every change of the counter
    rclk = edges(data, "v(xdut.rclk)", half)
    setup, hold = margins(data, [f"qb{bit}" for bit in range(BITS)], rclk, release, half)
    if not setup:
        raise BenchError(f"{name}: no register clock edge between counter changes")
    result["setup"], result["hold"] = min(setup), min(hold)

    # the counter's own next-state path against its clock
    clk = edges(data, "v(xdut.clk)", half)
    slack, _ = margins(data, NEXT_STATE, clk, release, half)
    if not slack:
        raise BenchError(f"{name}: no counter clock edge between next-state changes")
    result["next_state"] = min(slack)

    # tdc window
    opens = edges(data, "v(tdc_open)", half)
    shuts = edges(data, "v(tdc_open)", half, falling=True)
    window_errors, wide_errors = 0, 0
    open_delay, close_delay, wide_delay = [], [], []
    for k in range(1, cycles):
        wide = stim.wide_at is not None and stim.wide_at < ckr_fall[k - 1] - 1e-9
        opened = between(opens, ckr[k - 1], ckr[k])
        closed = between(shuts, ckr[k], ckr[k] + CLOSE_LIMIT)
        stray = between(shuts, ckr[k - 1] + CLOSE_LIMIT, ckr[k])
        if wide:
            good = (len(opened) == 1 and ckr_fall[k - 1] < opened[0] < ckr_fall[k - 1] + CLOSE_LIMIT
                    and len(closed) == 1 and not stray)
            if good:
                wide_delay.append(opened[0] - ckr_fall[k - 1])
            else:
                wide_errors += 1
                note(f"{name}: wide window {k} opens at {opened} and closes at {closed}")
            continue
        good = len(opened) == 1 and len(closed) == 1 and not stray
        if good:
            trigger = [at for at in ckv if at < opened[0]][-1]
            count_before = (len(between(ckv, release, trigger)) - 1) % 16
            good = count_before == stim.open_at[k] and opened[0] - trigger < stim.period
            open_delay.append(opened[0] - trigger)
        if good:
            close_delay.append(closed[0] - ckr[k])
        else:
            window_errors += 1
            note(f"{name}: window {k} for open_at {stim.open_at[k]} opens at {opened} and closes at {closed}")
    result["window_errors"], result["wide_errors"] = window_errors, wide_errors
    result["open_delay"] = max(open_delay) if open_delay else None
    result["close_delay"] = max(close_delay) if close_delay else None
    result["wide_delay"] = max(wide_delay) if wide_delay else None
    result["ckr"] = ckr
    return result


def body(corner):
    includes = missing_cells(corner, ["saff", "retimer", "bias", "dco"])
    fastest_hz, duty = dco_clock(corner, includes)
    note(f"dco at band {FASTEST[0]} fine {FASTEST[1]}: {fastest_hz / 1e9:.4f} GHz, duty {100 * duty:.1f}%; "
         "every run takes this duty")

    fast = run(corner, includes, "vcount_fastest", fastest_hz / 1e9, duty, 5, wide_always=True)
    slow = run(corner, includes, "vcount_slowest", SLOWEST_GHZ, duty, 6, wide_from=4)
    runs = [fast, slow]
    if corner.name == "tt":
        nominal = run(corner, includes, "vcount_nominal", POWER_GHZ, duty, 4)
        runs.append(nominal)
        ckr = nominal["ckr"]
        power = common.measure("power", nominal["data"], "i(vsup)", "--vdd", corner.vdd,
                               "--from", ckr[1], "--to", ckr[3])
        if "power_mw" not in power:
            raise BenchError("measure power gave no power_mw")

    figure("count_errors", sum(result["count_errors"] for result in runs))
    figure("window_errors", sum(result["window_errors"] for result in runs))
    figure("wide_errors", sum(result["wide_errors"] for result in runs))
    figure("setup_margin_ps", fast["setup"] * 1e12)
    figure("hold_margin_ps", fast["hold"] * 1e12)
    figure("next_state_margin_ps", fast["next_state"] * 1e12)
    for key in ("open_delay", "close_delay", "wide_delay"):
        timed = [result[key] for result in runs if result[key] is not None]
        if not timed:
            raise BenchError(f"no good window to give {key}")
        figure(f"{key}_ps", max(timed) * 1e12)
    if corner.name == "tt":
        figure("power_mw", float(power["power_mw"]))


if __name__ == "__main__":
    common.main(body)
