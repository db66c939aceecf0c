#!/usr/bin/env python3
"""Closed-loop lock at one corner: a settling run with behavioural DCO and counter, then ten samples on transistors
started in lock."""

import bisect
import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from statistics import median

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common
from common import BenchError, figure, note
import cosim
import dco
import lock_start
import loop
import loop_deck
import tdc
from loop_deck import Loop, REF_HZ

FCW = 10
TARGET_HZ = FCW * REF_HZ
START_ERROR_UI = 0.3
STEP_UI = 0.2
# the loop takes out 0.3 UI within 6 to 9 samples, and the integrator's overshoot then leaves a tail of up to
# 0.05 UI that decays with alpha/rho, 28 cycles; the last WINDOW_CYCLES are judged
SETTLE_CYCLES = 36
WINDOW_CYCLES = 10
TRANSISTOR_CYCLES = 10
# spur and power are read over the last SPUR_CYCLES of the RUN_CYCLES samples from the aligning one; they still
# hold the tail of the step's correction, whose code steps the spur then carries too
RUN_CYCLES = TRANSISTOR_CYCLES
SPUR_CYCLES = 6
# the logic aligns once two count increments equal FCW and a code has an edge: from the restored start that is
# fref edge ALIGN_EDGE (counted from 0), and the step shows STEP_SAMPLE samples after it
ALIGN_EDGE = 2
STEP_SAMPLE = 4
# the whole-transistor reference cycles of a corner, the reading run included
CYCLE_LIMIT = 15
# the reading run goes this far past the fref edge that it reads, and the flops' outputs are read this long after it
READING_TAIL = 1.0e-9
CODE_SETTLE = 0.8e-9
# a trace row is written at a ckr fall, half a reference period and the retimer's delay after its fref edge
ROW_TAIL = 0.6 / REF_HZ
# the stand-in's first rise, planned half a period in, comes well inside this
STAND_IN_RUN = 2e-9
MAX_STEP = 20e-12
DCO_TICK_PS = 2.0
CURVE_CODES = [0, 32, 64, 96, 128, 160, 192, 224, 255]
GAIN_STEP = 32
OPEN_LEAD = 3
START_SKIP = 0
MAX_JUMP_UI = 0.5
PHASE_OFFSET_UI = 0.25
# the first tap's clock and its chain pair, which place the converter's reading against fref and ckv
CONVERTER_PROBES = ["v(xtdc.ck0)", "v(xtdc.a0)", "v(xtdc.b0)"]


class Fit:
    """What the lock runs need from the block benches at this corner."""

    def __init__(self, band, points, duty, step_ps, table=None, chain_delay=0.0):
        self.band = band
        self.chain_delay = chain_delay
        self.table = table or {}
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

    def presets(self, integral=None, start_skip=START_SKIP):
        integral = self.preset - 128 if integral is None else integral
        return {"loop_enable": True, "fcw": FCW, "band": self.band, "preset_fine": self.preset,
                "preset_integral": integral, "dco_gain": REF_HZ / self.kdco,
                "tdc_norm": self.step_ui, "high_half_period": self.high_steps, "phase_offset": PHASE_OFFSET_UI,
                "open_lead": OPEN_LEAD, "start_skip": start_skip}


def characterise(corner, folder):
    """Band, fine curve, K_DCO, duty and TDC step at this corner, from the dco and tdc benches' own decks."""
    # the converter's chain shares nothing with the dco runs, so it runs beside them
    with ThreadPoolExecutor(max_workers=1) as pool:
        chain = pool.submit(tdc.chain_timing, corner, folder)
        table = dco.measure_bands(corner, folder)
        fit = dco_fit(corner, folder, table)
        step_ps, chain_delay = chain.result()
    return Fit(fit.band, fit.points, fit.duty, step_ps, table, chain_delay)


def dco_fit(corner, folder, table):
    """Band, fine curve and duty at this corner, on a provisional TDC step."""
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

    return Fit(band, points, float(duty["duty_pct"]) / 100, 38.0, table)


def write_stand_in(folder, fit, phase):
    periods = [f"{1e12 / fit.frequency(code):.6f}" for code in range(256)]
    text = f"{DCO_TICK_PS} {fit.duty:.5f} {phase % 1.0:.6f}\n" + "\n".join(periods) + "\n"
    (Path(folder) / "behav_dco.txt").write_text(text)


def settling_deck(corner, fit, libraries, phase, stop, name, state, currents):
    """Behavioural DCO and counter; receiver, retimer, TDC, bias and output buffer on transistors, started from
    the front end's and the bias's own settled node voltages."""
    write_stand_in(corner.folder, fit, phase)
    # the integrator starts at the stand-in's own code for the target, so the run starts with the phase error alone
    cosim.write_preset(corner.folder, fit.presets(fit.code_at(TARGET_HZ) - 128))
    logic = cosim.logic_instance(vpwr="vdd_logic", vgnd="0", vdd=corner.vdd)
    loop = Loop(corner, f"amphora-tick {name}: behavioural dco and vcount, other blocks on transistors",
                {"dco", "vcount"}, logic, libraries)
    loop.add("* the dco and vcount are behavioural stand-ins fitted to this corner's dco bench;"
             " every other block is a transistor netlist")
    loop.supplies(currents)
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
    # the stand-ins' nodes are not the transistor blocks'
    start = {node: value for node, value in state.items() if not node.startswith(("xdco.", "xvcount."))}
    return loop.text(stop, MAX_STEP, probes, f"{name}.dat", initial=start)


class Start:
    """The loop's start at this corner: the logic's levels after reset, the front end's operating point and
    receiver delays, the dco side's settled state, and the state that joins them."""

    def __init__(self, corner, fit):
        folder = Path(corner.folder)
        self.levels = lock_start.logic_levels(corner, folder, fit.presets())
        with ThreadPoolExecutor(max_workers=2) as pool:
            front = pool.submit(lock_start.front_end, corner, cycles_corner(corner).folder, self.levels)
            self.dco_state, self.dco_hz = lock_start.settle_dco(corner, folder, self.levels)
            self.front_state, self.receiver, self.tree = front.result()
        self.state, self.currents = lock_start.joined_state(corner, self.dco_state, self.front_state)
        # the converter reads ckv this long after fref: its clock tree less the chain's delay to tap 0
        self.sampling = self.tree - fit.chain_delay
        note(f"start: the first tap reads ckv {self.sampling * 1e12:.1f} ps after fref (clock tree "
             f"{self.tree * 1e12:.1f} ps, chain {fit.chain_delay * 1e12:.1f} ps)")


def stop_after(first_fref, cycles):
    """Long enough for the trace line that carries the PHE of the last of cycles reference edges."""
    return first_fref + cycles / REF_HZ + 0.7 / REF_HZ


def run(corner, name, deck):
    start = common.thread_ngspice_seconds()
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
    return data, rows, fref, (common.thread_ngspice_seconds() - start) / 60


def summary(rows):
    return " ".join(f"{row['phe']:+.3f}" for row in rows)


def stand_in_phase(fit, start, offset, lag, error):
    """Start phase of the behavioural dco that puts the converter's reading of the aligning edge error UI ahead of
    the lock point. The sine starts at time zero, the converter reads offset UI past fref's phase (from the reading
    run), and the stand-in runs at the preset's frequency from its start phase, counted in periods from its last
    rise, with its ckv lag UI late."""
    fref = ALIGN_EDGE / REF_HZ + start.receiver[ALIGN_EDGE]
    return (PHASE_OFFSET_UI - error - offset - fref * fit.f_preset + lag) % 1.0


def stand_in_lag(corner, fit, libraries, start):
    """How late the stand-in's ckv comes, in its periods, from the first 2 ns of the settling deck started half a
    period from a rise: the co-simulation's output delay, the bridge's edge, the kit inverter, and the slower ring
    of fine code 0 while the logic's outputs sit low before their first event."""
    name = "lock_stand_in"
    deck = settling_deck(corner, fit, libraries, 0.5, STAND_IN_RUN, name, start.state, start.currents)
    common.ngspice(corner.folder, name, deck)
    rises = loop_deck.edge_times(corner.folder / f"{name}.dat", "v(ckv)", corner.vdd / 2)
    if not rises:
        raise BenchError(f"{name}: no ckv rise in {STAND_IN_RUN * 1e9:.1f} ns")
    return rises[0] * fit.f_preset - 0.5


def settle(corner, fit, libraries, start, offset, lag):
    stop = stop_after(start.receiver[0], SETTLE_CYCLES)
    phase = stand_in_phase(fit, start, offset, lag, START_ERROR_UI)
    deck = settling_deck(corner, fit, libraries, phase, stop, "lock_settle", start.state, start.currents)
    data, rows, fref, cpu = run(corner, "lock_settle", deck)
    track = loop_deck.aligned(rows)
    faults = settling_verdict(track, fit.window_ui)
    for fault in faults:
        note(f"settling run lock_settle: {fault}")
    locked = not faults
    if track:
        note(f"settling run lock_settle: stand-in {lag:.4f} of a period late, start phase {phase:.4f}, start PHE {track[0]['phe']:+.3f} UI, "
             f"lock window +-{fit.window_ui:.4f} UI, PHE {summary(track)}")
        note(f"settling run lock_settle: fine codes {' '.join(str(row['fine']) for row in track)}")
    return locked, cpu


def cycles_corner(corner):
    """The corner with a run folder of its own, for the transistor runs made beside the settling run: the
    logic reads its preset from, and writes its trace to, the simulator's working folder."""
    apart = copy.copy(corner)
    apart.folder = Path(corner.folder) / "cycles"
    apart.folder.mkdir(exist_ok=True)
    return apart


def wrap(ui):
    return (ui + 0.5) % 1.0 - 0.5


def in_lock_start(corner, fit, start, error=0.0):
    """Integrator preset and the sine's delay that start the loop error UI from lock at the aligning edge.

    The rehearsal gives ckv's edges from the joined state with the logic driving the codes, and the reference is
    placed on them. The front end's own activity then moves the ring by a few MHz, and the converter reads the
    phase about 0.05 UI later than its clock tree less its chain predicts (its flops' apertures), so a reading run of
    the whole loop from the same state goes on until one code has been read. That code, read as the logic reads
    it, against fref's phase in the waveform gives the reading's offset, and ckv's frequency in the reading run
    carries the phase on to the aligning edge. The integrator is preset from that frequency.
    """
    rises = lock_start.rehearse(corner, corner.folder, fit.presets(), start.dco_state)
    rises, period = lock_start.extend(rises, (ALIGN_EDGE + 2) / REF_HZ)
    placed = lock_start.reference_delay(rises, PHASE_OFFSET_UI - error, ALIGN_EDGE, start.receiver, start.sampling)
    note(f"rehearsal lock_rehearsal: ckv at {1e-9 / period:.5f} GHz with the codes from the logic "
         f"({(1 / period - fit.f_preset) / 1e6:+.2f} MHz from the dco bench at the fine preset), the dco alone "
         f"{(start.dco_hz - fit.f_preset) / 1e6:+.2f} MHz; sine delayed {placed * 1e9:.4f} ns")

    # The reading run stops just after the converter has read the fref edge before the aligning one: codes are taken
    # from the flops' outputs, since the trace row that carries a sample comes a reference cycle later. The first
    # windows open where the restored counter puts them, so the later of the two edges that holds an edge is read.
    last = ALIGN_EDGE - 1
    stop = placed + last / REF_HZ + start.receiver[last] + READING_TAIL
    taps = [f"v(q{tap})" for tap in range(32)]
    deck = transistor_deck(corner, fit.presets(), placed, None, stop, "lock_reading", 0.0, start, taps)
    data, _, fref, cpu = run(corner, "lock_reading", deck)
    planned = [placed + index / REF_HZ + start.receiver[index] for index in range(ALIGN_EDGE)]
    if len(fref) != len(planned) or any(abs(got - want) > 1e-9 for got, want in zip(fref, planned)):
        raise BenchError(f"reading run lock_reading: fref edges at {' '.join(f'{edge * 1e9:.3f}' for edge in fref)} ns, "
                         f"planned at {' '.join(f'{edge * 1e9:.3f}' for edge in planned)}")
    codes = converter_codes(data, corner, [edge + CODE_SETTLE for edge in fref])
    readable = [index for index, code in enumerate(codes) if has_edge(code)]
    if not readable:
        raise BenchError(f"reading run lock_reading: the converter read {' '.join(f'{code:08x}' for code in codes)}")
    read = readable[-1]
    phases = loop_deck.fref_phases(data, corner.vdd / 2)
    near = [time for time in phases if abs(time - fref[read]) < 0.2e-9]
    if not near:
        raise BenchError(f"reading run lock_reading: no ckv phase at the fref edge {fref[read] * 1e9:.3f} ns")
    phase = phases[near[0]]
    code = codes[read]
    offset = wrap(lock_start.rise_age(code, fit.high_steps) * fit.step_ui - phase)

    # the ring runs a few MHz faster once the front end works, so its period is taken over the last reference cycle
    rises = loop_deck.edge_times(data, "v(ckv)", corner.vdd / 2, start=fref[-1] - 1 / REF_HZ, stop=fref[-1])
    if len(rises) < 6:
        raise BenchError("reading run lock_reading: too few ckv rises in the last reference cycle")
    reading_period = (rises[-1] - rises[0]) / (len(rises) - 1)
    span = (ALIGN_EDGE - read) / REF_HZ + start.receiver[ALIGN_EDGE] - start.receiver[read]
    predicted = wrap(PHASE_OFFSET_UI - phase - span / reading_period - offset)
    delay = (placed + (predicted - error) * reading_period) % reading_period
    integral = fit.preset - 128 - (1 / reading_period - TARGET_HZ) / fit.kdco
    note(f"reading run lock_reading: the converter read fref edge {read} as {code:08x}, {offset:+.4f} UI past its phase in "
         f"the waveform, ckv at {1e-9 / reading_period:.5f} GHz, PHE {predicted:+.4f} UI expected at the aligning "
         f"edge; sine delayed {delay * 1e9:.4f} ns, integrator preset {integral:.2f} codes, {stop * REF_HZ:.2f} "
         f"reference cycles, {cpu:.2f} CPU minutes")
    return delay, integral, stop * REF_HZ, offset, 1 / reading_period


def transistor_deck(corner, presets, delay, step_at, stop, name, step_ui, start, extra=()):
    """Every block on transistors, from the joined start state with uic and no operating point."""
    cosim.write_preset(corner.folder, presets)
    logic = cosim.logic_instance(vpwr="vdd_logic", vgnd="0", vdd=corner.vdd)
    loop = Loop(corner, f"amphora-tick {name}: every block on transistors", (), logic, {})
    loop.supplies(start.currents)
    loop.wires()
    loop.reference_sine(delay, step_ui=step_ui, step_at=step_at, ckv_hz=TARGET_HZ)
    loop.refrx()
    loop.retimer()
    loop.tdc()
    loop.vcount()
    loop.dco()
    loop.bias()
    loop.outbuf()
    probes = ["v(ckv)", "v(fref)", "v(ckr)", "v(clk_out)", "i(vip)", "i(vlogic)", *CONVERTER_PROBES, *extra]
    return loop.text(stop, MAX_STEP, probes, f"{name}.dat", initial=start.state)


def transistor_cycles(corner, fit, start, opening):
    delay, integral, reading_cycles = opening[:3]
    presets = fit.presets(integral)

    # the step ramps in over 2 ns from 1 ns after the fref edge before the one that must show it, while the sine
    # is far from a crossing
    before = ALIGN_EDGE + STEP_SAMPLE - 1
    step_at = delay + before / REF_HZ + start.receiver[min(before, len(start.receiver) - 1)] + 1e-9
    # the row that carries the last checked sample is written at the fall of the ckr after the next fref edge
    stop = delay + start.receiver[0] + (ALIGN_EDGE + RUN_CYCLES) / REF_HZ + ROW_TAIL
    cycles = reading_cycles + stop * REF_HZ
    figure("transistor_cycles", cycles, 4)
    if cycles > CYCLE_LIMIT:
        raise BenchError(f"the whole-transistor runs would take {cycles:.2f} reference cycles, {CYCLE_LIMIT} at most")
    deck = transistor_deck(corner, presets, delay, step_at, stop, "lock_cycles", STEP_UI, start)
    data, rows, fref, cpu = run(corner, "lock_cycles", deck)
    track = loop_deck.aligned(rows)
    if len(track) < RUN_CYCLES:
        raise BenchError(f"transistor cycles: {len(track)} aligned samples, {RUN_CYCLES} expected "
                         f"(PHE {summary(rows)})")
    if track[0]["fref"] is None:
        raise BenchError("transistor cycles: the first aligned sample has no fref edge")
    planned = delay + ALIGN_EDGE / REF_HZ + start.receiver[ALIGN_EDGE]
    if abs(track[0]["fref"] - planned) > 1e-9:
        note(f"transistor cycles lock_cycles: the logic aligned on the fref edge at {track[0]['fref'] * 1e9:.3f} ns, "
             f"not at {planned * 1e9:.3f} ns as planned")
    phases = loop_deck.fref_phases(data, corner.vdd / 2)
    near = [time for time in phases if abs(time - track[0]["fref"]) < 0.2e-9]
    if near:
        note(f"transistor cycles lock_cycles: first aligned fref edge at {track[0]['fref'] * 1e9:.3f} ns, "
             f"{phases[near[0]]:.4f} of the ckv period after a rise")
    note(f"transistor cycles lock_cycles: PHE {summary(track)}; fine {' '.join(str(row['fine']) for row in track)}; "
         f"counts {' '.join(str(row['count']) for row in track)}")
    return data, track, cpu, step_at, presets


def converter_codes(data, corner, moments):
    """The converter's code at each moment, from its flops' outputs q0 to q31 in the waveform (tap 0 the LSB)."""
    times, columns = loop_deck.read_table(data)
    missing = [tap for tap in range(32) if f"v(q{tap})" not in columns]
    if missing:
        raise BenchError(f"the waveform has no converter output q{missing[0]}")
    codes = []
    for moment in moments:
        levels = loop_deck.values_at(times, columns, moment)
        codes.append(sum(1 << tap for tap in range(32) if levels[f"v(q{tap})"] > corner.vdd / 2))
    return codes


def has_edge(code):
    """A TDC code with at least one transition between neighbouring taps."""
    return code not in (0, (1 << 32) - 1)


def track_faults(track):
    """Faults that no locked loop shows, common to both runs: a code with no edge, or a jump of PHE between
    neighbouring samples of more than half a UI.

    A count at fref that misses a ckv rise or takes one too many shows as a jump of about one UI. The counts
    themselves are not compared with FCW: the registered count steps by FCW +- 1 when fref crosses a ckv fall
    and the count at fref does so when fref crosses a rise, both in a loop that reads its phase right.
    """
    faults = []
    for index, row in enumerate(track):
        if not has_edge(row["code"]):
            faults.append(f"sample {index}: TDC code {row['code']:08x} has no edge")
    for index, (earlier, later) in enumerate(zip(track, track[1:]), start=1):
        jump = later["phe"] - earlier["phe"]
        if abs(jump) > MAX_JUMP_UI:
            faults.append(f"sample {index}: PHE jumps {jump:+.3f} UI")
    return faults


def settling_verdict(track, window_ui, window_cycles=WINDOW_CYCLES):
    """Reasons the settling run does not end in lock; an empty list is lock."""
    if len(track) < window_cycles + 2:
        return [f"{len(track)} aligned samples, too few to judge"]
    faults = track_faults(track)
    for index, row in enumerate(track[-window_cycles:], start=len(track) - window_cycles):
        if abs(row["phe"]) > window_ui:
            faults.append(f"sample {index}: PHE {row['phe']:+.3f} UI outside the lock window")
    return faults


def cycles_verdict(track, step_index, window_ui, kdco, period_before, period_after):
    """Reasons the transistor cycles do not show a held lock with a correct response to the phase step.

    step_index is the first sample that sees the step. The periods are ckv's mean period over the reference
    cycle before and after that sample's code reaches the DCO. An empty list is lock.
    """
    if len(track) < step_index + 2 or step_index < 1:
        return [f"{len(track)} samples with the step at {step_index}, too few to judge"]
    faults = track_faults(track)
    if abs(track[0]["phe"]) > window_ui:
        faults.append(f"first sample: PHE {track[0]['phe']:+.3f} UI, not started inside the window")
    stepped = track[step_index]
    phe = stepped["phe"]
    if abs(phe) <= window_ui:
        faults.append(f"sample {step_index}: PHE {phe:+.3f} UI does not show the step")
    else:
        wanted = 1 if phe * kdco > 0 else -1
        moved = stepped["fine"] - track[step_index - 1]["fine"]
        if moved * wanted <= 0:
            faults.append(f"sample {step_index}: fine code moved {moved:+d} against PHE {phe:+.3f} UI")
        # a positive PHE means the reference leads, so the DCO must run faster
        faster = period_after < period_before
        if faster != (phe > 0):
            faults.append(f"ckv period went {period_before * 1e12:.2f} to {period_after * 1e12:.2f} ps "
                          f"against PHE {phe:+.3f} UI")
    if abs(track[-1]["phe"]) > window_ui:
        faults.append(f"last sample: PHE {track[-1]['phe']:+.3f} UI, not back inside the window")
    return faults


# the logic's register map, addresses 0 to 11, in the order of cosim.PRESET_ORDER
MODEL_REGISTERS = ["Fcw", "Mode", "OverrideBand", "PresetFine", "PresetIntegral", "OverrideDcoGain",
                   "OverrideTdcNorm", "OverrideHighHalf", "OverrideLowHalf", "PhaseOffset", "OpenLead", "StartSkip"]


def model_params(corner, fit, retimer_delay, dac_settle):
    """The model's parameter file for the lock comparison, from the lock bench's own block measurements.

    Only the band in use is run, so the other bands carry their measured ends and a straight middle. The band in
    use carries every code the bench measured, the gain's codes around the preset among them, so the model has
    the K_DCO of the code the loop sits at (review D9). The DAC is taken as binary, and noise, pushing and
    temperature are off in this run.
    """
    bands = {}
    for band, (low, high) in fit.table.items():
        bands[band] = (low, 0.5 * (low + high), high)
    ends = (0, 128, 255)
    bands[fit.band] = tuple(fit.frequency(code) for code in ends)
    points = {fit.band: {code: value for code, value in fit.points.items() if code not in ends}}
    span = fit.frequency(255) - fit.frequency(0)
    weights = [span / 255 * 2 ** bit for bit in range(8)]
    scalars = {key: 0.0 for key in loop.SCALARS}
    scalars.update(tdc_step_ps=fit.step_ps, duty=fit.duty, retimer_delay_ps=retimer_delay * 1e12,
                   dac_settle_ps=dac_settle * 1e12, ring_pn_dbc_1mhz=-200, mirror_pn_dbc_1mhz=-200,
                   ring_flicker_corner_hz=1, mirror_flicker_corner_hz=1)
    return loop.params_text(corner.name, bands, weights, scalars, points)


def retimer_delay(data, corner):
    """Mean delay from a ckv fall to the ckr rise it makes, from the transistor run."""
    falls = loop_deck.edge_times(data, "v(ckv)", corner.vdd / 2, falling=True)
    rises = loop_deck.edge_times(data, "v(ckr)", corner.vdd / 2)
    delays = [rise - max(fall for fall in falls if fall < rise) for rise in rises if any(fall < rise for fall in falls)]
    if len(delays) < 4:
        raise BenchError("too few ckr rises to read the retimer's delay")
    return sum(delays) / len(delays)


def response_error(transistor, model, step_index, step_ui):
    """Largest difference of the two step responses, each taken from its own sample before the step, as a
    share of the step in percent."""
    if len(model) < len(transistor):
        raise BenchError(f"the model gave {len(model)} cycles, {len(transistor)} needed")
    base_t, base_m = transistor[step_index - 1], model[step_index - 1]
    errors = [abs((t - base_t) - (m - base_m)) for t, m in zip(transistor[step_index:], model[step_index:])]
    if not errors:
        raise BenchError("no cycle after the step to compare")
    return 100 * max(errors) / abs(step_ui)


def model_cycles(text):
    """PHE and excess phase of each cycle of the model's lock run, and its CPU seconds."""
    phe, excess, cpu = [], [], None
    for line in text.splitlines():
        fields = line.split()
        try:
            if fields and fields[0] == "cycle":
                phe.append(float(fields[2]))
                excess.append(float(fields[5]))
            elif fields and fields[0] == "cpu_seconds":
                cpu = float(fields[1])
        except (IndexError, ValueError):
            raise BenchError(f"garbled line from the model's lock run: {line}") from None
    if cpu is None or not phe:
        raise BenchError("the model's lock run printed no cycles")
    return phe, excess, cpu


class ModelRun:
    """The model's lock run from the transistor run's start with the same step, from its aligning sample on.

    A first run without the step finds the cycle where the model aligns (PHE reads zero before it), so the
    step lands on the same sample as in the transistor run. The phase is held at the start until that sample,
    so the start does not depend on how the model's dco drifts while the logic waits to align.
    """

    def __init__(self, presets, start_phe, step_index, cycles, params):
        self.cycles, self.step_index = cycles, step_index
        # a start exactly on zero would hide the aligning sample, and 1e-4 UI is a tenth of a picosecond
        if abs(start_phe) < 1e-4:
            start_phe = 1e-4
        self.arguments = ["lock", params, "--fcw", FCW, "--cycles", cycles + 40, *model_writes(presets),
                          "--start-phe", start_phe]
        phe, _, _ = model_cycles(loop.run_model(self.arguments))
        # PHE is read back through the host port one reference cycle after its sample
        self.aligned = next((index for index, value in enumerate(phe[1:]) if value != 0.0), None)
        if self.aligned is None:
            raise BenchError("the model did not align in its lock run")

    def held(self, step, shift=0.0):
        """PHE and excess phase per sample from the aligning one, with the phase held at the start until it and the
        dco's frequency moved by the share shift after it."""
        arguments = self.arguments + ["--hold-cycles", self.aligned + 1, "--shift", shift]
        if step:
            # the model's step delays the reference, the bench's advances it
            arguments += ["--step-ui", -STEP_UI, "--step-cycle", self.aligned + self.step_index]
        text = loop.run_model(arguments)
        phe, excess, _ = model_cycles(text)
        end = self.aligned + self.cycles
        return text, phe[1:][self.aligned:end], excess[self.aligned:end]

    def stepped(self, folder, shift):
        text, phe, excess = self.held(step=True, shift=shift)
        (folder / "lock_model.log").write_text(text)
        return phe, excess


def converter_offset(data, corner, rises):
    """Where the first tap reads ckv, against fref: the delay from a fref rise to its sampling clock less the
    delay from a ckv rise to the tap, as medians over the run. The tap is the mean of its pair's crossings."""
    level = corner.vdd / 2
    fref = loop_deck.edge_times(data, "v(fref)", level)
    clock = loop_deck.edge_times(data, "v(xtdc.ck0)", level)
    true = loop_deck.edge_times(data, "v(xtdc.a0)", level)
    complement = loop_deck.edge_times(data, "v(xtdc.b0)", level, falling=True)
    period = (rises[-1] - rises[0]) / max(len(rises) - 1, 1)
    tree = following_delays(fref, clock, period)
    taps = [0.5 * (a + b) for a, b in pairs_within(true, complement, 0.25 * period)]
    chain = [-delay for delay in following_delays(taps, rises, period, backwards=True)]
    if len(tree) < 4 or len(chain) < 4:
        raise BenchError("too few converter clock or tap edges to place its reading")
    return median(tree) - median(chain)


def following_delays(starts, ends, limit, backwards=False):
    """Delay from each start to the nearest end after it (before it, backwards), where that is under limit."""
    delays = []
    for start in starts:
        index = bisect.bisect_right(ends, start)
        if backwards:
            if index and start - ends[index - 1] < limit:
                delays.append(ends[index - 1] - start)
        elif index < len(ends) and ends[index] - start < limit:
            delays.append(ends[index] - start)
    return delays


def pairs_within(first, second, limit):
    """Each edge of first with the nearest edge of second, where they lie within limit of each other."""
    pairs = []
    for edge in first:
        index = bisect.bisect_left(second, edge)
        near = [second[k] for k in (index - 1, index) if 0 <= k < len(second)]
        if near:
            closest = min(near, key=lambda other: abs(other - edge))
            if abs(closest - edge) < limit:
                pairs.append((edge, closest))
    return pairs


def ckv_phase(rises, time):
    """ckv's phase at time in UI, counted from the first rise."""
    index = bisect.bisect_right(rises, time) - 1
    if index < 0 or index + 1 >= len(rises):
        raise BenchError(f"no ckv rises around {time * 1e9:.3f} ns")
    return index + (time - rises[index]) / (rises[index + 1] - rises[index])


def excess_phases(rises, edges):
    """ckv's phase at each fref edge less FCW UI a reference period from the first, in UI, as the model prints it."""
    return [ckv_phase(rises, edge) - FCW * REF_HZ * (edge - edges[0]) for edge in edges]


def model_writes(presets):
    """The model's register writes for the logic presets, mode last, since the sequencer leaves idle on it."""
    raw = cosim.preset_values(presets)
    writes = [argument for name, value in zip(MODEL_REGISTERS, raw) if name != "Mode"
              for argument in ("--set", f"{name}:{value & 0xffff}")]
    return writes + ["--set", f"Mode:{raw[MODEL_REGISTERS.index('Mode')]}"]


def model_cycles_arguments(params, presets):
    """The model's lock run over the settling run's cycles, from its start error, for the CPU comparison."""
    return ["lock", params, "--fcw", FCW, "--cycles", SETTLE_CYCLES, *model_writes(presets),
            "--start-phe", START_ERROR_UI]


def model_comparison(corner, fit, data, checked, step_index, presets, settle_cpu, reading, ring_hz):
    """model_error_pct and the CPU ratio against the settling run, from the model run from the same start.

    The model starts where the transistor converter read the first sample: fref's phase after a ckv rise, moved
    by the reading's offset that the reading run measured from a code, so both quantize the same phase. Its dco is
    moved off the bench's curve by the share that ring_hz, the ring's frequency in the reading run with the preset code
    held, shows. The responses are compared on ckv's excess phase, since PHE moves in converter steps of a sixth to a
    quarter of the step.
    """
    delay = retimer_delay(data, corner)
    # the DAC's delay is read where the step moved the code most, since a code that moves by one is lost in
    # the periods' own scatter
    moved = max(range(step_index, min(step_index + 3, len(checked))),
                key=lambda index: abs(checked[index]["fine"] - checked[index - 1]["fine"]))
    settle_time = loop.dac_settle(data, corner, checked[moved]["time"], *step_periods(data, corner, checked, moved))
    rises = loop_deck.edge_times(data, "v(ckv)", corner.vdd / 2)
    edges = [row["fref"] for row in checked]
    transistor = excess_phases(rises, edges)
    offset = converter_offset(data, corner, rises)
    start = (ckv_phase(rises, edges[0]) + reading) % 1.0
    start_phe = wrap(PHASE_OFFSET_UI - start)

    params = corner.folder / "lock_model.params"
    params.write_text(model_params(corner, fit, delay, settle_time))
    model = ModelRun(presets, start_phe, step_index, TRANSISTOR_CYCLES, params)
    # the offset comes from a run with the code held, because a drift read from the samples before the step also
    # carries whatever the code did there (review F1)
    shift = ring_hz - fit.frequency(fit.preset)
    model_phe, model_excess = model.stepped(corner.folder, shift / fit.frequency(fit.preset))

    figure("model_error_pct", response_error(transistor, model_excess, step_index, STEP_UI))
    figure("model_phe_error_pct", response_error([row["phe"] for row in checked], model_phe, step_index, STEP_UI))
    note(f"model_error_pct: ckv's excess phase in lock_model.log against lock_cycles, model with this bench's block "
         f"measurements (retimer delay {delay * 1e12:.0f} ps and dac settling {settle_time * 1e12:.0f} ps from "
         f"lock_cycles), the converter reading {reading:+.4f} UI past fref's phase (lock_reading; its first tap's clock "
         f"less its chain {offset * 1e12:.1f} ps), start PHE {start_phe:+.4f} UI, dco "
         f"{shift / 1e6:+.2f} MHz from its bench as in the reading run lock_reading with the preset code held")
    note(f"excess phase from the sample before the step, transistor "
         f"{' '.join(f'{value - transistor[step_index - 1]:+.3f}' for value in transistor)}, model "
         f"{' '.join(f'{value - model_excess[step_index - 1]:+.3f}' for value in model_excess)}")
    note(f"model_phe_error_pct: PHE of the same runs, model {' '.join(f'{value:+.3f}' for value in model_phe)}")
    _, _, model_settle_cpu = model_cycles(loop.run_model(model_cycles_arguments(params, presets)))
    figure("model_settle_cpu_seconds", model_settle_cpu, 3)
    figure("ngspice_over_model_cpu", settle_cpu * 60 / max(model_settle_cpu, 1e-3), 3)


def step_periods(data, corner, track, step_index):
    """ckv's mean period over the reference cycle before and after the step sample's code reaches the dco.

    A trace row's time is the ckr rise that registers the codes it lists, which is where the code changes.
    """
    change = track[step_index]["time"]
    rises = loop_deck.edge_times(data, "v(ckv)", corner.vdd / 2, start=change - 1 / REF_HZ,
                                 stop=change + 1 / REF_HZ)
    before = [rise for rise in rises if rise < change]
    after = [rise for rise in rises if rise > change + 1e-9]
    if len(before) < 4 or len(after) < 4:
        raise BenchError("too few ckv rises around the code change after the step")
    return (before[-1] - before[0]) / (len(before) - 1), (after[-1] - after[0]) / (len(after) - 1)


def body(corner):
    folder = corner.folder
    began = common.cpu_seconds()
    fit = characterise(corner, folder)
    note(f"block benches at {corner.name}: band {fit.band}, preset fine {fit.preset} "
         f"({fit.f_preset / 1e9:.5f} GHz), K_DCO {fit.kdco / 1e6:.4f} MHz a code, duty {100 * fit.duty:.1f} %, "
         f"TDC step {fit.step_ps:.2f} ps ({fit.step_ui:.4f} UI, high half period {fit.high_steps:.2f} steps)")
    note(f"block measurements: {(common.cpu_seconds() - began) / 60:.2f} CPU minutes")
    note("settling run lock_settle: the dco and vcount are behavioural stand-ins fitted to this corner's block "
         "benches; refrx, retimer, tdc, bias and outbuf are transistors, the logic is co-simulated")

    # the start state and the reading run are made once; the settling run and the transistor cycles then go side by
    # side, one ngspice each, in folders of their own
    libraries = {name: loop_deck.build_behavioural(folder, name) for name in ("dco", "vcount")}
    before = common.cpu_seconds()
    start = Start(corner, fit)
    figure("start_cpu_minutes", (common.cpu_seconds() - before) / 60, 3)
    apart = cycles_corner(corner)
    with ThreadPoolExecutor(max_workers=1) as pool:
        lagging = pool.submit(stand_in_lag, corner, fit, libraries, start)
        opening = in_lock_start(apart, fit, start)
        lag = lagging.result()
    with ThreadPoolExecutor(max_workers=1) as pool:
        settling = pool.submit(settle, corner, fit, libraries, start, opening[3], lag)
        try:
            data, track, cycles_cpu, step_at, presets = transistor_cycles(apart, fit, start, opening)
        finally:
            settle_locked, settle_cpu = settling.result()

    checked = track[:TRANSISTOR_CYCLES]
    after = [index for index, row in enumerate(checked) if row["fref"] is not None and row["fref"] > step_at]
    if not after:
        raise BenchError("transistor cycles: no sample after the step")
    step_index = after[0]
    period_before, period_after = step_periods(data, corner, checked, step_index)
    faults = cycles_verdict(checked, step_index, fit.window_ui, fit.kdco, period_before, period_after)
    for fault in faults:
        note(f"transistor cycles lock_cycles: {fault}")
    transistor_checks = not faults
    locked = settle_locked and transistor_checks

    figure("locked", int(locked))
    figure("settle_locked", int(settle_locked))
    figure("transistor_checks", int(transistor_checks))
    figure("start_phe_ui", track[0]["phe"])
    figure("step_phe_ui", checked[step_index]["phe"])
    figure("settle_cpu_minutes", settle_cpu, 3)
    figure("cycles_cpu_minutes", cycles_cpu, 3)

    note(f"settle_locked: settling run lock_settle, schematic, {corner.name}, behavioural dco and vcount, "
         f"{SETTLE_CYCLES} reference cycles from a {START_ERROR_UI} UI phase error")
    note(f"transistor_checks: transistor cycles lock_cycles, schematic, {corner.name}, every block on transistors, "
         f"started in lock from restored node voltages with uic, the first {TRANSISTOR_CYCLES} samples from the "
         f"aligning one with a {STEP_UI} UI step before sample {STEP_SAMPLE}; start_phe_ui is the first sample")
    report_model(corner, fit, data, checked, step_index, presets, settle_cpu, opening[3], opening[4])
    if not locked:
        note("spur and power are read only from a locked run, so neither is printed")
        return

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
    figure("ref_spur_dbc", float(spur["ref_spur_dbc"]))
    figure("power_mw", float(power["power_mw"]))
    figure("logic_buffer_mw", float(logic_power["power_mw"]))
    note(f"ref_spur_dbc: clk_out in lock_cycles over the last {SPUR_CYCLES} of {RUN_CYCLES} reference periods "
         f"({spur_from * 1e9:.3f} to {end * 1e9:.3f} ns), schematic, {corner.name}")
    note(f"power_mw: ip supply in lock_cycles over {RUN_CYCLES} whole reference periods from the aligned sample, "
         f"schematic, {corner.name}; logic_buffer_mw: the kit buffers' own supply over the same periods")


def report_model(corner, fit, data, checked, step_index, presets, settle_cpu, reading, ring_hz):
    # a failed comparison leaves model_error_pct unprinted, so its row fails, and keeps the lock figures
    try:
        model_comparison(corner, fit, data, checked, step_index, presets, settle_cpu, reading, ring_hz)
    except BenchError as error:
        note(f"model comparison failed: {error}")


if __name__ == "__main__":
    common.main(body)
