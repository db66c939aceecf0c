#!/usr/bin/env python3
"""Closed-loop lock at one corner: a settling run with behavioural DCO and counter, then 16 reference cycles on transistors."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common
from common import BenchError, figure, note
import cosim
import dco
import loop_deck
import tdc
from loop_deck import Loop, REF_HZ

FCW = 10
TARGET_HZ = FCW * REF_HZ
START_ERROR_UI = 0.3
STEP_UI = 0.2
SETTLE_CYCLES = 40
WINDOW_CYCLES = 10
TRANSISTOR_CYCLES = 10
RUN_CYCLES = 16
SPUR_CYCLES = 6
PILOT_CYCLES = 4
PILOT_ATTEMPTS = 3
PILOT_TOLERANCE_UI = 0.02
FIRST_FREF = 2.5e-9
MAX_STEP = 20e-12
DCO_TICK_PS = 2.0
CKV_LOAD = 40e-15
CURVE_CODES = [0, 32, 64, 96, 128, 160, 192, 224, 255]
GAIN_STEP = 32
SNAPSHOT_STOP = 60e-9
SNAPSHOT_FROM = 45e-9
SETTLED_CHANGE = 1e-3
OPEN_LEAD = 3
START_SKIP = 2
# the logic's outputs sit low for 0.4 ns at the operating point and every block starts at once, and the dco
# took about 45 ns to recover at tt, so the transistor runs skip this many more samples before aligning
ALIGN_DELAY = 5


class Fit:
    """What the lock runs need from the block benches at this corner."""

    def __init__(self, band, points, duty, step_ps):
        self.band = band
        self.points = dict(sorted(points.items()))
        self.duty = duty
        self.step_ps = step_ps
        self.preset = round(self.code_at(TARGET_HZ))
        low, high = max(0, self.preset - GAIN_STEP), min(255, self.preset + GAIN_STEP)
        self.kdco = (self.frequency(high) - self.frequency(low)) / (high - low)
        self.f_preset = self.frequency(self.preset)
        self.period = 1.0 / TARGET_HZ
        self.step_ui = step_ps * 1e-12 / self.period
        self.high_steps = duty * self.period / (step_ps * 1e-12)
        self.window_ui = max(0.05, 2 * self.step_ui)

    def frequency(self, code):
        codes = list(self.points)
        for low, high in zip(codes, codes[1:]):
            if low <= code <= high:
                share = (code - low) / (high - low)
                return self.points[low] + share * (self.points[high] - self.points[low])
        raise BenchError(f"fine code {code} outside the measured curve")

    def code_at(self, frequency):
        codes = list(self.points)
        for low, high in zip(codes, codes[1:]):
            f_low, f_high = self.points[low], self.points[high]
            if min(f_low, f_high) <= frequency <= max(f_low, f_high) and f_low != f_high:
                return low + (frequency - f_low) / (f_high - f_low) * (high - low)
        raise BenchError(f"band {self.band} does not reach {frequency / 1e9:.3f} GHz")

    def presets(self, start_skip=START_SKIP, integral=None):
        integral = self.preset - 128 if integral is None else integral
        return {"loop_enable": True, "fcw": FCW, "band": self.band, "preset_fine": self.preset,
                "preset_integral": integral, "dco_gain": REF_HZ / self.kdco,
                "tdc_norm": self.step_ui, "high_half_period": self.high_steps, "phase_offset": 0.25,
                "open_lead": OPEN_LEAD, "start_skip": start_skip}


def characterise(corner, folder):
    """Band, fine curve, K_DCO, duty and TDC step at this corner, from the dco and tdc benches' own decks."""
    table = dco.measure_bands(corner, folder)
    band = dco.choose_band(table)
    curve = dco.fine_curve(corner, folder, band, CURVE_CODES, name="lock_curve")
    points = dict(zip(CURVE_CODES, curve))
    rough = Fit(band, points, 0.5, 38.0)

    # the gain is taken as calibration takes it, over +-32 codes, and the last setting holds the preset for the duty
    codes = [max(0, rough.preset - GAIN_STEP), min(255, rough.preset + GAIN_STEP), rough.preset]
    around = dco.fine_curve(corner, folder, band, codes, name="lock_gain")
    points.update(zip(codes, around))
    data = Path(folder) / "lock_gain.dat"
    if not data.exists():
        raise BenchError("the gain run left no waveform")
    end = float(data.read_text().rstrip().rsplit("\n", 1)[-1].split()[0])
    duty = common.measure("duty", data, "v(ckv)", "--level", corner.vdd / 2, "--from", end - 3e-9, "--to", end)
    if "duty_pct" not in duty:
        raise BenchError("no duty cycle from the gain run")

    step_ps = tdc.measure_step(corner, folder)
    return Fit(band, points, float(duty["duty_pct"]) / 100, step_ps)


def write_stand_in(folder, fit, phase):
    periods = [f"{1e12 / fit.frequency(code):.6f}" for code in range(256)]
    text = f"{DCO_TICK_PS} {fit.duty:.5f} {phase % 1.0:.6f}\n" + "\n".join(periods) + "\n"
    (Path(folder) / "behav_dco.txt").write_text(text)


def settling_deck(corner, fit, libraries, phase, stop, name):
    """Behavioural DCO and counter; receiver, retimer, TDC, bias and output buffer on transistors."""
    write_stand_in(corner.folder, fit, phase)
    cosim.write_preset(corner.folder, fit.presets())
    logic = cosim.logic_instance(vpwr="vdd_logic", vgnd="0", vdd=corner.vdd)
    loop = Loop(corner, f"amphora-tick {name}: behavioural dco and vcount, other blocks on transistors",
                {"dco", "vcount"}, logic, libraries)
    loop.add("* the dco and vcount are behavioural stand-ins fitted to this corner's dco bench;"
             " every other block is a transistor netlist")
    loop.supplies()
    loop.wires()
    loop.reference_sine()
    loop.refrx()
    loop.retimer()
    loop.tdc()
    loop.vcount()
    loop.dco()
    loop.bias()
    # the dco's mirror diode, so that the bias sinks its current into the load it has in the loop
    loop.add("xibias_load ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=50")
    loop.outbuf()
    probes = ["v(ckv)", "v(fref)", "v(ckr)", "v(clk_out)", "i(vip)", "i(vlogic)"]
    return loop.text(stop, MAX_STEP, probes, f"{name}.dat")


def stop_after(first_fref, cycles):
    """Long enough for the trace line that carries the PHE of the last of cycles reference edges."""
    return first_fref + cycles / REF_HZ + 0.7 / REF_HZ


def run(corner, name, deck):
    start = common.cpu_seconds()
    for stale in ("logic_trace.txt", f"{name}.dat"):
        (corner.folder / stale).unlink(missing_ok=True)
    common.ngspice(corner.folder, name, deck, timeout_minutes=120)
    data = corner.folder / f"{name}.dat"
    if not data.exists():
        raise BenchError(f"{name} wrote no waveform")
    rows = loop_deck.read_trace(corner.folder)
    (corner.folder / f"{name}_trace.txt").write_text((corner.folder / "logic_trace.txt").read_text())
    edges = loop_deck.edge_times(data, "v(fref)", corner.vdd / 2)
    # a start-up pulse of the receiver is not a reference edge
    fref = [edge for index, edge in enumerate(edges)
            if any(abs(later - edge - 1 / REF_HZ) < 1e-9 for later in edges[index + 1:index + 3])
            or (index and abs(edge - edges[index - 1] - 1 / REF_HZ) < 1e-9)]
    loop_deck.sampled_fref(rows, fref)
    return data, rows, fref, (common.cpu_seconds() - start) / 60


def lock_phase(rows, phases):
    """Where fref sits after a ckv rise, in ckv periods, when PHE is zero."""
    values = []
    for row in rows:
        near = [time for time in phases if row["fref"] is not None and abs(time - row["fref"]) < 0.2e-9]
        if near:
            values.append(phases[near[0]] + row["phe"])
    if not values:
        raise BenchError("no fref phase matches the trace")
    # phases near 0 and 1 are the same place, so average around the first
    reference = values[0]
    unwrapped = [value - round(value - reference) for value in values]
    return (sum(unwrapped) / len(unwrapped)) % 1.0


def summary(rows):
    return " ".join(f"{row['phe']:+.3f}" for row in rows)


def receiver_delay(fref):
    """Receiver delay from the sine's rising zero crossing, folded into one reference period (the sine starts at 0)."""
    delays = [edge % (1 / REF_HZ) for edge in fref[2:]]
    if not delays:
        raise BenchError("too few reference edges for the receiver delay")
    return sum(delays) / len(delays)


def pilot(corner, fit, libraries, error=START_ERROR_UI, attempts=PILOT_ATTEMPTS):
    """A few cycles of the settling deck, to find the stand-in's start phase that gives the wanted first PHE.

    PHE falls as the stand-in starts later in its period, one UI for one period, except near a ckv edge, where
    the converter's taps are uneven, so a second pilot corrects the first.
    """
    stop = stop_after(1 / REF_HZ, PILOT_CYCLES)
    phase, cpu = 0.0, 0.0
    for attempt in range(attempts):
        data, rows, fref, minutes = run(corner, "lock_pilot",
                                        settling_deck(corner, fit, libraries, phase, stop, "lock_pilot"))
        cpu += minutes
        first = loop_deck.aligned(rows)
        if not first or not fref:
            raise BenchError("pilot run: the logic never aligned")
        note(f"pilot run lock_pilot {attempt + 1}: start phase {phase % 1:.4f}, first aligned PHE "
             f"{first[0]['phe']:+.4f} UI, {minutes:.2f} CPU minutes")
        if attempt == 0:
            placement = lock_phase(first[:1], loop_deck.fref_phases(data, corner.vdd / 2))
            receiver = receiver_delay(fref)
        miss = first[0]["phe"] - error
        if abs(miss) <= PILOT_TOLERANCE_UI:
            break
        phase += miss
    return phase, placement, receiver, fref[0], cpu


def settle(corner, fit):
    libraries = {name: loop_deck.build_behavioural(corner.folder, name) for name in ("dco", "vcount")}
    phase, _, _, first_fref, pilot_cpu = pilot(corner, fit, libraries)

    stop = stop_after(first_fref, SETTLE_CYCLES)
    data, rows, fref, cpu = run(corner, "lock_settle", settling_deck(corner, fit, libraries, phase, stop, "lock_settle"))
    track = loop_deck.aligned(rows)
    if len(track) < WINDOW_CYCLES + 2:
        raise BenchError(f"settling run: {len(track)} aligned cycles, too few to judge")
    last = track[-WINDOW_CYCLES:]
    locked = all(abs(row["phe"]) <= fit.window_ui for row in last)
    placement = lock_phase(last, loop_deck.fref_phases(data, corner.vdd / 2))
    note(f"settling run lock_settle: start PHE {track[0]['phe']:+.3f} UI, lock window +-{fit.window_ui:.4f} UI, "
         f"PHE {summary(track)}")
    note(f"settling run lock_settle: fine codes {' '.join(str(row['fine']) for row in track)}")
    return locked, cpu + pilot_cpu, placement, receiver_delay(fref)


def code_sources(corner, fit):
    levels = {f"band{k}": fit.band >> k & 1 for k in range(5)}
    levels.update({f"fine{k}": fit.preset >> k & 1 for k in range(8)})
    levels.update({"park": 0, "bias_en": 1})
    lines = []
    for net, level in levels.items():
        lines += [f"v{net} {net}_src 0 {level * corner.vdd:.4g}", f"r{net} {net}_src {net}_in 50",
                  f"x{net} {net}_in 0 0 vdd_logic vdd_logic {net} sky130_fd_sc_hd__buf_2"]
    return lines


def oscillator_deck(corner, name, drive, stop, probes):
    """The dco and bias alone with the loop's ckv load, driven by drive (code sources or the logic)."""
    lines = [f"* amphora-tick {name}: dco and bias alone", corner.includes(kit_cells=True),
             ".option method=trap bypass=1 klu",
             f"vip vip_src 0 {corner.vdd:.4g}", "rip vip_src vip_r 1", "lip vip_r vdd 1n", "cip vdd 0 200p",
             f"vlogic vdd_logic 0 {corner.vdd:.4g}", *drive,
             "xbias bias_en ibias vdd 0 bias",
             "xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 park ibias ckv vdd 0 dco",
             f"cload ckv 0 {CKV_LOAD:.3g}"]
    lines += [".control", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}",
              f"tran 1p {stop:.4g} 0 10p", f"wrdata {name}.dat {' '.join(probes)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def period_change(rises):
    """Largest relative change of the ckv period from one cycle to the next over the given rises."""
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    return max(abs(later - earlier) / earlier for earlier, later in zip(periods, periods[1:]))


def ring_snapshot(corner, fit, name="lock_ring"):
    """The dco and bias free running at the preset codes, with their internal nodes saved for a starting state."""
    nodes = ([f"xdco.{node}" for node in loop_deck.subckt_nodes(corner.netlist, "dco")]
             + [f"xbias.{node}" for node in loop_deck.subckt_nodes(corner.netlist, "bias")] + ["ibias"])
    probes = ["v(ckv)"] + [f"v({node})" for node in nodes]
    start = common.cpu_seconds()
    common.ngspice(corner.folder, name, oscillator_deck(corner, name, code_sources(corner, fit), SNAPSHOT_STOP,
                                                        probes))
    data = corner.folder / f"{name}.dat"
    rises = loop_deck.edge_times(data, "v(ckv)", corner.vdd / 2, start=SNAPSHOT_FROM)
    if len(rises) < 5:
        raise BenchError("the dco did not run in the ring snapshot")
    change = period_change(rises)
    note(f"ring snapshot: period {1e12 * (rises[-1] - rises[0]) / (len(rises) - 1):.1f} ps after "
         f"{SNAPSHOT_FROM * 1e9:.0f} ns, largest change {100 * change:.3f} % a cycle")
    if change > SETTLED_CHANGE:
        raise BenchError(f"the dco had not settled in the ring snapshot ({100 * change:.3f} % a cycle)")
    return data, nodes, rises, (common.cpu_seconds() - start) / 60


def loop_prefix(corner, fit, voltages, receiver, name="lock_prefix"):
    """The transistor loop from the start until just after the logic aligns, with the reference undelayed.

    The logic aligns on the first sample after the skipped ones whose code has an edge, and the count-driven
    window misses some edges before alignment, so the aligned fref edge is read from this run's trace.
    """
    stop = first_reference(receiver) + (ALIGN_DELAY + 1) / REF_HZ + 2.5e-9
    deck = transistor_deck(corner, fit.presets(START_SKIP + ALIGN_DELAY), voltages, 0.0, None, stop, name, 0.0)
    data, rows, fref, cpu = run(corner, name, deck)
    track = loop_deck.aligned(rows)
    if not track or track[0]["fref"] is None:
        raise BenchError(f"the logic did not align within the loop prefix ({stop * 1e9:.1f} ns)")
    aligned_fref, ckr = track[0]["fref"], track[0]["time"]
    rises = loop_deck.edge_times(data, "v(ckv)", corner.vdd / 2, start=aligned_fref - 2 / REF_HZ, stop=ckr)
    if len(rises) < 24:
        raise BenchError("too few ckv rises in the loop prefix")
    return aligned_fref, ckr, rises, receiver_delay(fref), cpu


def start_settings(fit, rises, planned, ckr, placement):
    """Reference delay and integrator preset that start the loop in lock at the fref edge planned.

    The ring's phase after the start-up does not follow its starting voltages one for one, so the reference
    is moved instead, by under one ckv period, while the sine still starts at its mean. The dco runs faster in
    the loop than on its own bench, so the integrator is preset from the loop's own period, taken over the
    last cycles before the aligning ckr edge changes the code.
    """
    before = [rise for rise in rises if rise <= planned]
    period = (before[-1] - before[-6]) / 5
    delay = (before[-1] + placement * period - planned) % period
    cycle = (len(before) - 1) // 2
    older = (before[-1 - cycle] - before[-1 - 2 * cycle]) / cycle
    newer = (before[-1] - before[-1 - cycle]) / cycle
    change = abs(newer - older) / newer / cycle
    latest = (rises[-1] - rises[-6]) / 5
    integral = fit.preset - 128 - (1 / latest - TARGET_HZ) / fit.kdco
    note(f"loop prefix: fref edge at {planned * 1e9:.2f} ns aligned, ckv period {period * 1e12:.1f} ps before it "
         f"changing by {100 * change:.3f} % a cycle, reference delayed {delay * 1e12:.1f} ps; ckv period "
         f"{latest * 1e12:.1f} ps before the ckr edge at {ckr * 1e9:.2f} ns, "
         f"{(1 / latest - fit.f_preset) / 1e6:+.2f} MHz from the dco bench at the fine preset, integrator preset "
         f"{integral:.2f} codes")
    return delay, integral, change


def settled_start(corner, fit, receiver, placement):
    """Starting voltages, integrator preset, reference delay, receiver delay and first aligned fref edge."""
    data, nodes, rises, snapshot_cpu = ring_snapshot(corner, fit)
    voltages = {node: loop_deck.value_at(data, f"v({node})", rises[0]) for node in nodes}
    planned, ckr, rises, receiver, cpu = loop_prefix(corner, fit, voltages, receiver)
    delay, integral, _ = start_settings(fit, rises, planned, ckr, placement)
    return voltages, integral, delay, receiver, planned + delay, snapshot_cpu + cpu


def first_reference(receiver):
    """The first fref rise no earlier than FIRST_FREF, with the sine starting at time zero."""
    edge = receiver % (1 / REF_HZ)
    while edge < FIRST_FREF:
        edge += 1 / REF_HZ
    return edge


def transistor_deck(corner, presets, voltages, delay, step_at, stop, name, step_ui):
    """Every block on transistors, from the dco and bias voltages given."""
    cosim.write_preset(corner.folder, presets)
    logic = cosim.logic_instance(vpwr="vdd_logic", vgnd="0", vdd=corner.vdd)
    loop = Loop(corner, f"amphora-tick {name}: every block on transistors", (), logic, {})
    loop.supplies()
    loop.wires()
    loop.reference_sine(delay, step_ui=step_ui, step_at=step_at, ckv_hz=TARGET_HZ)
    loop.refrx()
    loop.retimer()
    loop.tdc()
    loop.vcount()
    loop.dco()
    loop.bias()
    loop.outbuf()
    loop.initial.update(voltages)
    probes = ["v(ckv)", "v(fref)", "v(ckr)", "v(clk_out)", "i(vip)", "i(vlogic)"]
    return loop.text(stop, MAX_STEP, probes, f"{name}.dat")


def transistor_cycles(corner, fit, placement, receiver):
    voltages, integral, delay, receiver, aligned_fref, start_cpu = settled_start(corner, fit, receiver, placement)

    # the step ramps in 1.5 ns after the zero crossing that makes the aligned fref, so the second sample has it
    step_at = aligned_fref - receiver % (0.5 / REF_HZ) + 1.5e-9
    deck = transistor_deck(corner, fit.presets(START_SKIP + ALIGN_DELAY, integral), voltages, delay, step_at,
                           stop_after(aligned_fref, RUN_CYCLES), "lock_cycles", STEP_UI)
    data, rows, fref, cpu = run(corner, "lock_cycles", deck)
    track = loop_deck.aligned(rows)
    if len(track) < RUN_CYCLES:
        raise BenchError(f"transistor cycles: {len(track)} aligned samples, {RUN_CYCLES} expected")
    if track[0]["fref"] is None:
        raise BenchError("transistor cycles: the first aligned sample has no fref edge")
    if abs(track[0]["fref"] - aligned_fref) > 1e-9:
        note(f"transistor cycles lock_cycles: the logic aligned on the fref edge at {track[0]['fref'] * 1e9:.3f} ns, "
             f"not at {aligned_fref * 1e9:.3f} ns as planned")
    phases = loop_deck.fref_phases(data, corner.vdd / 2)
    near = [time for time in phases if abs(time - track[0]["fref"]) < 0.2e-9]
    if near:
        note(f"transistor cycles lock_cycles: first aligned fref edge at {track[0]['fref'] * 1e9:.3f} ns, "
             f"{phases[near[0]]:.4f} of the ckv period after a rise")
    note(f"transistor cycles lock_cycles: PHE {summary(track)}; fine {' '.join(str(row['fine']) for row in track)}; "
         f"counts {' '.join(str(row['count']) for row in track)}")
    return data, track, cpu + start_cpu, step_at


def check_counts(track):
    """Every increment of the registered count equals FCW."""
    steps = [(later["count"] - earlier["count"]) % 16 for earlier, later in zip(track, track[1:])]
    return bool(steps) and all(step == FCW for step in steps), steps


def check_correction(track, step_at, fit):
    """After the step, the fine code moves the way that reduces PHE."""
    after = [index for index, row in enumerate(track) if row["fref"] is not None and row["fref"] > step_at]
    if not after or after[0] == 0:
        return False, "no sample after the step"
    index = after[0]
    phe = track[index]["phe"]
    moved = track[index]["fine"] - track[index - 1]["fine"]
    wanted = 1 if phe * fit.kdco > 0 else -1
    right = abs(phe) > fit.window_ui and moved * wanted > 0
    return right, f"PHE after the step {phe:+.3f} UI, fine {track[index - 1]['fine']} to {track[index]['fine']}"


def body(corner):
    folder = corner.folder
    start = common.cpu_seconds()
    fit = characterise(corner, folder)
    note(f"block benches at {corner.name}: band {fit.band}, preset fine {fit.preset} "
         f"({fit.f_preset / 1e9:.5f} GHz), K_DCO {fit.kdco / 1e6:.4f} MHz a code, duty {100 * fit.duty:.1f} %, "
         f"TDC step {fit.step_ps:.2f} ps ({fit.step_ui:.4f} UI, high half period {fit.high_steps:.2f} steps)")
    note(f"block measurements: {(common.cpu_seconds() - start) / 60:.2f} CPU minutes")
    note("settling run lock_settle: the dco and vcount are behavioural stand-ins fitted to this corner's block "
         "benches; refrx, retimer, tdc, bias and outbuf are transistors, the logic is co-simulated")

    settle_locked, settle_cpu, placement, receiver = settle(corner, fit)
    data, track, cycles_cpu, step_at = transistor_cycles(corner, fit, placement, receiver)

    checked = track[:TRANSISTOR_CYCLES]
    counts_right, steps = check_counts(checked)
    correction_right, correction = check_correction(checked, step_at, fit)
    note(f"transistor cycles lock_cycles: count increments {' '.join(map(str, steps))} over the first "
         f"{TRANSISTOR_CYCLES} samples, {correction}")
    transistor_checks = counts_right and correction_right

    # spur and power windows are whole nominal reference periods from the aligned fref edge, since the
    # received edges wander by a few ps
    aligned_fref = track[0]["fref"]
    spur_from = aligned_fref + (RUN_CYCLES - SPUR_CYCLES) / REF_HZ
    end = aligned_fref + RUN_CYCLES / REF_HZ
    spur = common.measure("spur", data, "v(clk_out)", "--level", corner.vdd / 2, "--fref", REF_HZ,
                          "--from", spur_from, "--to", end)
    power = common.measure("power", data, "i(vip)", "--vdd", corner.vdd, "--from", aligned_fref, "--to", end)
    logic_power = common.measure("power", data, "i(vlogic)", "--vdd", corner.vdd, "--from", aligned_fref,
                                 "--to", end)
    for name, result, key in (("spur", spur, "ref_spur_dbc"), ("power", power, "power_mw"),
                              ("logic power", logic_power, "power_mw")):
        if key not in result:
            raise BenchError(f"no {name} figure from the transistor cycles")
    note(f"spur window: clk_out in lock_cycles from {spur_from * 1e9:.3f} to {end * 1e9:.3f} ns, reference "
         f"cycles {RUN_CYCLES - SPUR_CYCLES + 1} to {RUN_CYCLES} after alignment ({SPUR_CYCLES} whole periods)")

    figure("locked", int(settle_locked and transistor_checks))
    figure("settle_locked", int(settle_locked))
    figure("transistor_checks", int(transistor_checks))
    figure("start_phe_ui", track[0]["phe"])
    figure("ref_spur_dbc", float(spur["ref_spur_dbc"]))
    figure("power_mw", float(power["power_mw"]))
    figure("logic_buffer_mw", float(logic_power["power_mw"]))
    figure("settle_cpu_minutes", settle_cpu, 3)
    figure("cycles_cpu_minutes", cycles_cpu, 3)
    note(f"settle_locked: settling run lock_settle, schematic, {corner.name}, behavioural dco and vcount, "
         f"{SETTLE_CYCLES} reference cycles from a {START_ERROR_UI} UI phase error")
    note(f"transistor_checks: transistor cycles lock_cycles, schematic, {corner.name}, every block on transistors, "
         f"the first {TRANSISTOR_CYCLES} samples with a {STEP_UI} UI step before the second; start_phe_ui is "
         f"the first sample")
    note(f"ref_spur_dbc: clk_out in lock_cycles over the last {SPUR_CYCLES} of {RUN_CYCLES} reference periods, "
         f"schematic, {corner.name}")
    note(f"power_mw: ip supply in lock_cycles over {RUN_CYCLES} whole reference periods from the aligned sample, "
         f"schematic, {corner.name}; logic_buffer_mw: the kit buffers' own supply over the same periods")


if __name__ == "__main__":
    common.main(body)
