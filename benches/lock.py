#!/usr/bin/env python3
"""Closed-loop lock at one corner: a settling run with behavioural DCO and counter, then 16 reference cycles on transistors."""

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
import loop
import loop_deck
import tdc
from loop_deck import Loop, REF_HZ

FCW = 10
TARGET_HZ = FCW * REF_HZ
START_ERROR_UI = 0.3
STEP_UI = 0.2
# the loop settled from 0.3 UI within 6 to 9 samples at every corner, and the last WINDOW_CYCLES are judged
SETTLE_CYCLES = 26
WINDOW_CYCLES = 10
TRANSISTOR_CYCLES = 10
RUN_CYCLES = 16
SPUR_CYCLES = 6
# the logic aligns once two count increments equal FCW and a code has an edge, about the fourth sample
PILOT_CYCLES = 5
PILOT_ATTEMPTS = 4
PILOT_TOLERANCE_UI = 0.02
FIRST_FREF = 2.5e-9
MAX_STEP = 20e-12
DCO_TICK_PS = 2.0
CKV_LOAD = 40e-15
CURVE_CODES = [0, 32, 64, 96, 128, 160, 192, 224, 255]
GAIN_STEP = 32
OPEN_LEAD = 3
START_SKIP = 2
# The logic's outputs sit low for 0.4 ns at the operating point and every block starts at once. The fref
# phase still moved by 0.16 to 0.3 UI a reference cycle over the first 80 ns at tt (receiver and dco
# settling), so that alignment did not fall on the same edge in the loop prefix and in the transistor
# cycles, and the dco's frequency was still rising by 4 MHz a reference cycle at 110 ns. The transistor runs
# skip this many more samples, to about 140 ns, before aligning.
ALIGN_DELAY = 12
# ckv periods in each of the three runs that extrapolate the loop's settled frequency
SETTLE_CHUNK = 10
PREFIX_CYCLES = ALIGN_DELAY + START_SKIP + 4
MAX_JUMP_UI = 0.5
PHASE_OFFSET_UI = 0.25
# the first tap's clock and its chain pair, which place the converter's reading against fref and ckv
CONVERTER_PROBES = ["v(xtdc.ck0)", "v(xtdc.a0)", "v(xtdc.b0)"]


class Fit:
    """What the lock runs need from the block benches at this corner."""

    def __init__(self, band, points, duty, step_ps, table=None):
        self.band = band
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

    def presets(self, start_skip=START_SKIP, integral=None):
        integral = self.preset - 128 if integral is None else integral
        return {"loop_enable": True, "fcw": FCW, "band": self.band, "preset_fine": self.preset,
                "preset_integral": integral, "dco_gain": REF_HZ / self.kdco,
                "tdc_norm": self.step_ui, "high_half_period": self.high_steps, "phase_offset": PHASE_OFFSET_UI,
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
    return Fit(band, points, float(duty["duty_pct"]) / 100, step_ps, table)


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
    phase, cpu, tried = 0.0, 0.0, []
    # PHE is read in TDC steps, so half a step is as close as a start can be told apart
    tolerance = max(PILOT_TOLERANCE_UI, 0.5 * fit.step_ui)
    for attempt in range(attempts):
        data, rows, fref, minutes = run(corner, "lock_pilot",
                                        settling_deck(corner, fit, libraries, phase, stop, "lock_pilot"))
        cpu += minutes
        first = loop_deck.aligned(rows)
        if not first or not fref:
            raise BenchError("pilot run: the logic never aligned")
        note(f"pilot run lock_pilot {attempt + 1}: start phase {phase % 1:.4f}, first aligned PHE "
             f"{first[0]['phe']:+.4f} UI, {minutes:.2f} CPU minutes")
        miss = first[0]["phe"] - error
        if abs(miss) <= tolerance:
            return phase, receiver_delay(fref), fref[0], cpu
        tried.append((phase, first[0]["phe"]))
        phase = next_pilot_phase(tried, error, fit.step_ui)
    raise BenchError(f"the pilot runs did not bring the first PHE within {tolerance:.4f} UI of {error} UI "
                     f"in {attempts} attempts (last {first[0]['phe']:+.4f} UI)")


def next_pilot_phase(tried, error, step_ui):
    """The stand-in's next start phase from the pilots so far, (phase, first aligned PHE) in order.

    PHE falls by about one UI for one period of later start, except near a ckv edge, where the converter's taps
    are uneven. After two pilots the secant of the last two is used where it falls; a move that left the reading
    unchanged is followed by one of at least a TDC step.
    """
    phase, phe = tried[-1]
    miss = phe - error
    if len(tried) >= 2:
        earlier_phase, earlier_phe = tried[-2]
        slope = (phe - earlier_phe) / (phase - earlier_phase) if phase != earlier_phase else 0.0
        if slope < -0.2:
            return phase - miss / slope
    return phase + (1 if miss > 0 else -1) * max(abs(miss), step_ui)


def settle(corner, fit, libraries, phase, first_fref):
    stop = stop_after(first_fref, SETTLE_CYCLES)
    data, rows, fref, cpu = run(corner, "lock_settle", settling_deck(corner, fit, libraries, phase, stop, "lock_settle"))
    track = loop_deck.aligned(rows)
    faults = settling_verdict(track, fit.window_ui)
    for fault in faults:
        note(f"settling run lock_settle: {fault}")
    locked = not faults
    note(f"settling run lock_settle: start PHE {track[0]['phe']:+.3f} UI, lock window +-{fit.window_ui:.4f} UI, "
         f"PHE {summary(track)}")
    note(f"settling run lock_settle: fine codes {' '.join(str(row['fine']) for row in track)}")
    return locked, cpu


def cycles_corner(corner):
    """The corner with a run folder of its own, for the transistor runs made beside the settling run: the
    logic reads its preset from, and writes its trace to, the simulator's working folder."""
    apart = copy.copy(corner)
    apart.folder = Path(corner.folder) / "cycles"
    apart.folder.mkdir(exist_ok=True)
    return apart


def loop_prefix(corner, fit, receiver, name="lock_prefix"):
    """The transistor loop from the start, with the reference undelayed, up to PREFIX_CYCLES reference cycles.

    Returns the first aligned sample, its fref edge and ckr, and the ckv rises before that ckr.
    """
    stop = first_reference(receiver) + PREFIX_CYCLES / REF_HZ + 2.5e-9
    deck = transistor_deck(corner, fit.presets(START_SKIP + ALIGN_DELAY), 0.0, None, stop, name, 0.0)
    data, rows, fref, cpu = run(corner, name, deck)
    track = loop_deck.aligned(rows)
    if not track or track[0]["fref"] is None:
        raise BenchError(f"the logic did not align within {PREFIX_CYCLES} reference cycles of the loop prefix")
    aligned_fref, ckr = track[0]["fref"], track[0]["time"]
    rises = loop_deck.edge_times(data, "v(ckv)", corner.vdd / 2, start=aligned_fref - 4 / REF_HZ, stop=ckr)
    if len(rises) < 3 * SETTLE_CHUNK + 1:
        raise BenchError("too few ckv rises in the loop prefix")
    return track[0], rises, receiver_delay(fref), cpu


def reference_delay(phe, period):
    """Delay of the reference that brings a PHE read at alignment to zero.

    A later fref reads a smaller PHE, one UI for one ckv period. A negative PHE is taken through the next
    rise, because the alignment that follows removes the whole UI.
    """
    return (phe % 1.0) * period


def settled_frequency(rises, chunk=SETTLE_CHUNK):
    """The frequency that ckv settles to, from its mean over three runs of chunk periods that end at the last rise.

    The dco and bias are still settling when the logic aligns (at tt the frequency rose 12, 8 and 4 MHz over the
    last three reference cycles before it), so a geometric approach is extrapolated to its end. Differences that
    do not shrink give the last run's frequency.
    """
    if len(rises) < 3 * chunk + 1:
        raise BenchError(f"{len(rises)} ckv rises, {3 * chunk + 1} needed to extrapolate the frequency")
    ends = [len(rises) - 1 - 3 * chunk + k * chunk for k in range(4)]
    first, second, third = (chunk / (rises[b] - rises[a]) for a, b in zip(ends, ends[1:]))
    earlier, later = second - first, third - second
    ratio = later / earlier if earlier else 0.0
    if not 0.0 < ratio < 0.9:
        return third
    return third + later * ratio / (1 - ratio)


def start_settings(fit, rises, aligned, error=0.0):
    """Reference delay and integrator preset that start the loop in lock at the aligned fref edge.

    The reference is moved by the epsilon that the converter read in the loop prefix, while the sine still
    starts at its mean. The dco runs off its own bench's frequency in the loop and is still settling when the
    logic aligns, so the integrator is preset from the frequency that the loop's own ckv settles to.
    """
    latest = (rises[-1] - rises[-6]) / 5
    delay = reference_delay(aligned["phe"] - error, latest)
    settled = settled_frequency(rises)
    integral = fit.preset - 128 - (settled - TARGET_HZ) / fit.kdco
    note(f"loop prefix: aligned at {aligned['time'] * 1e9:.2f} ns with PHE {aligned['phe']:+.4f} UI, ckv period "
         f"{latest * 1e12:.1f} ps, settling to {settled / 1e9:.5f} GHz ({(settled - fit.f_preset) / 1e6:+.2f} MHz "
         f"from the dco bench at the fine preset), reference delayed {delay * 1e12:.1f} ps, integrator preset "
         f"{integral:.2f} codes")
    return delay, integral


def settled_start(corner, fit, receiver, error=0.0):
    """Integrator preset, reference delay, receiver delay and first aligned fref edge, for a first aligned PHE of
    error UI.

    The dco starts from the loop's own operating point. Holding the ring and bias at a snapshot of a free-running
    dco made that operating point fail at ss_hot and ff_cold, and the alignment waits for the dco to settle.
    """
    aligned, rises, receiver, cpu = loop_prefix(corner, fit, receiver)
    delay, integral = start_settings(fit, rises, aligned, error)
    return integral, delay, receiver, aligned["fref"] + delay, cpu


def first_reference(receiver):
    """The first fref rise no earlier than FIRST_FREF, with the sine starting at time zero."""
    edge = receiver % (1 / REF_HZ)
    while edge < FIRST_FREF:
        edge += 1 / REF_HZ
    return edge


def transistor_deck(corner, presets, delay, step_at, stop, name, step_ui):
    """Every block on transistors, from the loop's operating point."""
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
    probes = ["v(ckv)", "v(fref)", "v(ckr)", "v(clk_out)", "i(vip)", "i(vlogic)", *CONVERTER_PROBES]
    return loop.text(stop, MAX_STEP, probes, f"{name}.dat")


def transistor_cycles(corner, fit, receiver):
    integral, delay, receiver, aligned_fref, start_cpu = settled_start(corner, fit, receiver)

    # the step ramps in 1.5 ns after the zero crossing that makes the aligned fref, so the second sample has it
    step_at = aligned_fref - receiver % (0.5 / REF_HZ) + 1.5e-9
    deck = transistor_deck(corner, fit.presets(START_SKIP + ALIGN_DELAY, integral), delay, step_at,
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
    return data, track, cpu + start_cpu, step_at, fit.presets(START_SKIP + ALIGN_DELAY, integral)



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

    Only the band in use is run, so the other bands carry their measured ends and a straight middle. The DAC is
    taken as binary over the band's measured fine range, and noise, pushing and temperature are off in this run.
    """
    bands = {}
    for band, (low, high) in fit.table.items():
        bands[band] = (low, 0.5 * (low + high), high)
    bands[fit.band] = (fit.frequency(0), fit.frequency(128), fit.frequency(255))
    span = fit.frequency(255) - fit.frequency(0)
    weights = [span / 255 * 2 ** bit for bit in range(8)]
    scalars = {key: 0.0 for key in loop.SCALARS}
    scalars.update(tdc_step_ps=fit.step_ps, duty=fit.duty, retimer_delay_ps=retimer_delay * 1e12,
                   dac_settle_ps=dac_settle * 1e12, ring_pn_dbc_1mhz=-200, mirror_pn_dbc_1mhz=-200,
                   ring_flicker_corner_hz=1, mirror_flicker_corner_hz=1)
    return loop.params_text(corner.name, bands, weights, scalars)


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

    def drift(self):
        """Excess phase gained a reference cycle before the step, in UI."""
        _, _, excess = self.held(step=False)
        return excess_drift(excess, self.step_index)

    def stepped(self, folder, shift):
        text, phe, excess = self.held(step=True, shift=shift)
        (folder / "lock_model.log").write_text(text)
        return phe, excess


def excess_drift(excess, step_index):
    if step_index < 2 or len(excess) < step_index:
        raise BenchError("the drift before the step needs two samples ahead of it")
    return (excess[step_index - 1] - excess[0]) / (step_index - 1)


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


def model_comparison(corner, fit, data, checked, step_index, presets, periods, settle_cpu):
    """model_error_pct and the CPU ratio against the settling run, from the model run from the same start.

    The model starts where the transistor converter read the first sample: fref's phase after a ckv rise, moved
    by the converter's own offset, so both quantize the same phase. Its dco runs at the frequency that the
    transistor dco had in the loop before the step. The responses are compared on ckv's excess phase, since PHE
    moves in converter steps of a sixth to a quarter of the step.
    """
    delay = retimer_delay(data, corner)
    settle_time = loop.dac_settle(data, corner, checked[step_index]["time"], *periods)
    rises = loop_deck.edge_times(data, "v(ckv)", corner.vdd / 2)
    edges = [row["fref"] for row in checked]
    transistor = excess_phases(rises, edges)
    offset = converter_offset(data, corner, rises)
    start = ckv_phase(rises, edges[0] + offset) % 1.0
    start_phe = (PHASE_OFFSET_UI - start + 0.5) % 1.0 - 0.5

    params = corner.folder / "lock_model.params"
    params.write_text(model_params(corner, fit, delay, settle_time))
    model = ModelRun(presets, start_phe, step_index, TRANSISTOR_CYCLES, params)
    shift = (excess_drift(transistor, step_index) - model.drift()) * REF_HZ
    model_phe, model_excess = model.stepped(corner.folder, shift / TARGET_HZ)

    figure("model_error_pct", response_error(transistor, model_excess, step_index, STEP_UI))
    figure("model_phe_error_pct", response_error([row["phe"] for row in checked], model_phe, step_index, STEP_UI))
    note(f"model_error_pct: ckv's excess phase in lock_model.log against lock_cycles, model with this bench's block "
         f"measurements (retimer delay {delay * 1e12:.0f} ps and dac settling {settle_time * 1e12:.0f} ps from "
         f"lock_cycles), first tap {offset * 1e12:.1f} ps behind fref, start PHE {start_phe:+.4f} UI, dco "
         f"{shift / 1e6:+.2f} MHz from its bench as in the loop before the step")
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
    start = common.cpu_seconds()
    fit = characterise(corner, folder)
    note(f"block benches at {corner.name}: band {fit.band}, preset fine {fit.preset} "
         f"({fit.f_preset / 1e9:.5f} GHz), K_DCO {fit.kdco / 1e6:.4f} MHz a code, duty {100 * fit.duty:.1f} %, "
         f"TDC step {fit.step_ps:.2f} ps ({fit.step_ui:.4f} UI, high half period {fit.high_steps:.2f} steps)")
    note(f"block measurements: {(common.cpu_seconds() - start) / 60:.2f} CPU minutes")
    note("settling run lock_settle: the dco and vcount are behavioural stand-ins fitted to this corner's block "
         "benches; refrx, retimer, tdc, bias and outbuf are transistors, the logic is co-simulated")

    # The pilot finds the stand-in's start phase and the receiver's delay; the settling run and the transistor
    # runs then go side by side, one ngspice each, in folders of their own.
    libraries = {name: loop_deck.build_behavioural(folder, name) for name in ("dco", "vcount")}
    phase, receiver, first_fref, pilot_cpu = pilot(corner, fit, libraries)
    with ThreadPoolExecutor(max_workers=1) as pool:
        settling = pool.submit(settle, corner, fit, libraries, phase, first_fref)
        try:
            data, track, cycles_cpu, step_at, presets = transistor_cycles(cycles_corner(corner), fit, receiver)
        finally:
            settle_locked, settle_cpu = settling.result()
    settle_cpu += pilot_cpu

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
         f"the first {TRANSISTOR_CYCLES} samples with a {STEP_UI} UI step before the second; start_phe_ui is "
         f"the first sample")
    report_model(corner, fit, data, checked, step_index, presets, (period_before, period_after), settle_cpu)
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


def report_model(corner, fit, data, checked, step_index, presets, periods, settle_cpu):
    # a failed comparison leaves model_error_pct unprinted, so its row fails, and keeps the lock figures
    try:
        model_comparison(corner, fit, data, checked, step_index, presets, periods, settle_cpu)
    except BenchError as error:
        note(f"model comparison failed: {error}")


if __name__ == "__main__":
    common.main(body)
