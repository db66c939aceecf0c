#!/usr/bin/env python3
"""Open-loop phase noise of the ring DCO by source, and the edge jitter of the reference receiver.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate built from simulated sensitivities and .noise of the devices at frozen bias
points. The loop bench imports noise_parameters(corner, folder, point, runs, receiver) and hands it the
operating point it has measured, its side-by-side runs and the receiver's piece of work.
"""

import math
import re
from pathlib import Path

import loop_deck
from common import BenchError, figure, main, ngspice, note

TARGET_HZ = 1.0e9
FINE_MID = 128
FINE_STEP = 32
FINE_MAX = 255
BANDS = 32
RING = ("n1", "n2", "n3")
SUPPLY = "vr"
CKV_LOAD_FF = 40
FREF_LOAD_FF = 80
EDGE_PS = 60
OFFSET_HZ = 1.0e6

START_NS = 60.0
SETTLED_SHARE = 0.02
SEARCH_STEPS_PER_CYCLE = 50
KICKS_PER_NODE = 7
SUPPLY_KICKS = 4
KICK_FC = 2.0
KICK_EDGE_PS = 5.0
KICK_FLAT_PS = 10.0
KICK_SETTLE_NS = {"n1": 6.0, "n2": 6.0, "n3": 6.0, "vr": 12.0}
KICK_FIT_NS = 5.0
KICK_OFFSETS = (0.0, 0.5)
# the kicked runs start from node voltages taken once the dco has settled. A dco with a header filter settles
# with the bypass closed for SETTLE_TIME_CONSTANTS of the gate's time constant, which the loop bench reads, and
# the state is taken OPEN_SETTLE_NS after the bypass opens, since the kicks run with it open, as in lock
UNFILTERED_SETTLE_NS = 60.0
SETTLE_TIME_CONSTANTS = 3.0
OPEN_SETTLE_NS = 10.0
STATE_TAIL_NS = 4.0
SETTLE_STEPS_PER_CYCLE = 30
KICK_LEAD_NS = 8.0
# the kicks go to decks of their own by node, which run side by side. The first node's doubled kicks are judged
# against its single ones, so they share a deck. Each deck keeps one kicked copy beside its reference, because
# three kicked copies beside one reference took twice the simulator time a copy (tt)
DECK_NODES = (RING[:1], RING[1:], (SUPPLY,))
SIMULATORS = 3
GATE_STILL_RATIO = 20.0
PERIOD_WINDOW_NS = 10.0
ISF_STEP_PS = 8.0
LINEARITY_RANGE = (1.8, 2.2)
NOISE_PHASES = 24
NOISE_GRID = "dec 10 1k 1g"

RECEIVER_AMPLITUDE = 0.5
RECEIVER_HZ = 100e6
RECEIVER_STOP_NS = 80.0
RECEIVER_WINDOW_NS = (40.0, 80.0)
RECEIVER_BAND_HZ = (10e3, 10e9)
RECEIVER_STAGES = ("y", "z", "fref")
SLOPE_SPAN_V = 0.02
TRIP_RANGE = (0.2, 0.8)
TRIP_STEP_MV = 2
# every point of the trip sweeps needs gmin stepping at ff_cold, so each sweep finds its crossing on a coarse grid
# first and then takes the fine grid, on the same origin, only around it
TRIP_COARSE_MV = 10
TRIP_WINDOW_MV = 16


# waveform files and crossings

def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds no data")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path.name} line {number}: {len(fields)} fields against {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path.name} line {number}: not a number") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise BenchError(f"{path.name} line {number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def read_spectrum(path):
    """Frequency and noise density (unit/sqrt(Hz)) from a wrdata file of onoise_spectrum."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} is missing")
    frequencies, densities = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or number == 1 and line.split() == ["frequency", "onoise_spectrum"]:
            continue
        fields = line.split()
        try:
            frequency, density = (float(field) for field in fields)
        except ValueError:
            raise BenchError(f"{path.name} line {number}: expected a frequency and a density") from None
        if not (frequency > 0 and density >= 0 and math.isfinite(density)):
            raise BenchError(f"{path.name} line {number}: frequency or density out of range")
        if frequencies and frequency <= frequencies[-1]:
            raise BenchError(f"{path.name} line {number}: frequencies do not rise")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 3:
        raise BenchError(f"{path.name} holds fewer than three points")
    return frequencies, densities


def column(columns, name):
    if name not in columns:
        raise BenchError(f"vector {name} missing from the waveform")
    return columns[name]


def crossings(times, values, level, rising=True, start=None, stop=None):
    result = []
    for index in range(len(times) - 1):
        first, second = values[index], values[index + 1]
        if rising and first < level <= second or not rising and first > level >= second:
            time = times[index] + (level - first) * (times[index + 1] - times[index]) / (second - first)
            if (start is None or time >= start) and (stop is None or time <= stop):
                result.append(time)
    return result


def sample(times, values, time):
    """Linear interpolation of a waveform at one time."""
    low, high = 0, len(times) - 1
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"time {time:g} s lies outside the waveform")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    weight = 0.0 if span == 0 else (time - times[low]) / span
    return values[low] + weight * (values[high] - values[low])


def frequency(times, values, level, start, stop):
    edges = crossings(times, values, level, True, start, stop)
    if len(edges) < 3:
        raise BenchError(f"fewer than three edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def slope_at(times, values, level, rising, near, span=SLOPE_SPAN_V):
    """Slope (V/s) of the last edge through level at or before the time near, over span around level."""
    sign = 1 if rising else -1
    centres = [time for time in crossings(times, values, level, rising) if time <= near + 1e-15]
    if not centres:
        raise BenchError(f"no edge through {level:.3f} V before {near * 1e9:.2f} ns")
    centre = centres[-1]
    ends = []
    for offset in (-sign * span / 2, sign * span / 2):
        found = crossings(times, values, level + offset, rising)
        if not found:
            raise BenchError(f"the edge at {centre * 1e9:.2f} ns does not cross {level + offset:.3f} V")
        ends.append(min(found, key=lambda time: abs(time - centre)))
    if not ends[0] <= centre <= ends[1] or ends[1] == ends[0]:
        raise BenchError(f"the edge at {centre * 1e9:.2f} ns is not monotonic over {span * 1e3:.0f} mV")
    return sign * span / (ends[1] - ends[0])


# impulse sensitivity

def match_edges(reference, kicked):
    """Pairs of reference and kicked edge times, one for one from the reference edge nearest the first
    kicked edge; the two copies may start their oscillation at different phases."""
    if len(reference) < 2 or len(kicked) < 2:
        raise BenchError("too few edges to compare the kicked and reference runs")
    period = (reference[-1] - reference[0]) / (len(reference) - 1)
    first = min(range(len(reference)), key=lambda index: abs(reference[index] - kicked[0]))
    pairs = list(zip(reference[first:], kicked))
    for (ref_a, kick_a), (ref_b, kick_b) in zip(pairs, pairs[1:]):
        if abs((kick_b - ref_b) - (kick_a - ref_a)) > period / 4:
            raise BenchError(f"the kicked copy slips against the reference near {kick_b * 1e9:.3f} ns")
    return pairs


def line_at(points, time):
    """Least-squares line through (time, value) points, evaluated at time."""
    count = len(points)
    mean_time = sum(point[0] for point in points) / count
    mean_value = sum(point[1] for point in points) / count
    spread = sum((point[0] - mean_time) ** 2 for point in points)
    slope = 0.0 if spread == 0 else sum((t - mean_time) * (v - mean_value) for t, v in points) / spread
    return mean_value + slope * (time - mean_time)


def kick_steps(reference, kicked, kicks, settle, start, stop, least=4):
    """Permanent edge shift (s), phase (0 to 1), local period (s) and residual settling (s) of each kick.

    kicks: (time, node, charge); settle: node -> settling time (s). The difference of kicked and
    reference edge times is fitted with a line on each side of a kick and both lines are taken to the
    kick, so a period drifting alike in both copies cancels and a slow differential drift is removed.
    The residual is how far the first settled edges sit from the line after the kick.
    """
    pairs = match_edges(reference, kicked)
    results = []
    for index, (time, node, _) in enumerate(kicks):
        previous = kicks[index - 1][0] + settle[kicks[index - 1][1]] if index else start
        following = kicks[index + 1][0] if index + 1 < len(kicks) else stop

        # windows go by the kicked copy's edges. The reference may lead by most of a cycle, and its
        # last edge before a kick is then paired with a kicked edge after it.
        before = [(kick, kick - ref) for ref, kick in pairs if previous <= kick < time]
        after = [(kick, kick - ref) for ref, kick in pairs if time + settle[node] <= kick < following]
        if len(before) < least or len(after) < least:
            raise BenchError(f"too few settled edges around the kick at {time * 1e9:.2f} ns")
        shift = line_at(after, time) - line_at(before, time)
        residual = max(abs(value - line_at(after, edge)) for edge, value in after[:2])
        earlier = [kick for _, kick in pairs if kick <= time]
        later = [ref for ref, _ in pairs if ref > time]
        if len(earlier) < 2 or not later:
            raise BenchError(f"the kick at {time * 1e9:.2f} ns is outside the compared edges")
        period = earlier[-1] - earlier[-2]
        results.append((shift, (time - earlier[-1]) / period % 1.0, period, residual))
    return results


def sensitivities(steps, kicks):
    """(node, phase, sensitivity in rad/C, charge) of each kick; a later edge is a negative sensitivity."""
    return [(node, phase, -2 * math.pi * shift / period / charge, charge)
            for (shift, phase, period, _), (_, node, charge) in zip(steps, kicks)]


def periodic_interpolate(phases, values, phase):
    pairs = sorted(zip(phases, values))
    if len(pairs) < 2:
        raise BenchError("an impulse sensitivity needs at least two samples")
    extended = [(pairs[-1][0] - 1.0, pairs[-1][1])] + pairs + [(pairs[0][0] + 1.0, pairs[0][1])]
    phase %= 1.0
    for (left, low), (right, high) in zip(extended, extended[1:]):
        if left <= phase <= right:
            return low if right == left else low + (high - low) * (phase - left) / (right - left)
    raise BenchError(f"phase {phase} not covered")


def phase_distance(first, second):
    """Distance of two phases around the cycle, never quite zero."""
    apart = abs(first - second) % 1.0
    return max(min(apart, 1.0 - apart), 1e-9)


def linearity_ratios(measured, doubled, least=0.3, error=0.05):
    """Shift of each doubled kick over that of a single kick at its phase, judged only where it can be.

    measured: node -> (phases, sensitivities) of the single kicks; doubled: (node, phase, sensitivity,
    charge). A doubled kick is judged when the nearest single kick reaches least of the node's peak and
    the slope from that kick toward the doubled one, times the phase between the two, stays under error
    of its value. Near an edge the sensitivity moves by several percent of its peak in a hundredth of a
    cycle, so a doubled kick there says nothing about linearity.
    """
    ratios = []
    for node, phase, value, _ in doubled:
        if node not in measured:
            raise BenchError(f"a doubled kick on {node}, which has no single kicks")
        phases, values = measured[node]
        if len(phases) < 3:
            raise BenchError(f"node {node} has fewer than three single kicks")
        pairs = sorted(zip(phases, values))
        peak = max(abs(sample) for sample in values)
        nearest = min(range(len(pairs)), key=lambda index: phase_distance(pairs[index][0], phase))
        centre, level = pairs[nearest]
        later = (phase - centre) % 1.0 < 0.5
        where, other = pairs[(nearest + 1) % len(pairs)] if later else pairs[nearest - 1]
        slope = abs(other - level) / phase_distance(where, centre)
        if abs(level) >= least * peak and slope * phase_distance(phase, centre) < error * abs(level):
            ratios.append(value / periodic_interpolate(phases, values, phase) * 2)
    if not ratios:
        raise BenchError("no doubled kick landed where the sensitivity is large and flat enough to judge")
    return ratios


def periodic_mean(phases, values, power=1):
    """Mean of values**power over one cycle, with linear interpolation between unevenly spaced samples."""
    pairs = sorted(zip(phases, values))
    extended = pairs + [(pairs[0][0] + 1.0, pairs[0][1])]
    total = 0.0
    for (left, low), (right, high) in zip(extended, extended[1:]):
        if power == 1:
            total += (right - left) * (low + high) / 2
        else:
            total += (right - left) * (low * low + low * high + high * high) / 3
    return total


def isf_stats(phases, values):
    """Rms and dc of a sampled periodic function."""
    return math.sqrt(periodic_mean(phases, values, 2)), periodic_mean(phases, values)


def charge_swing(times, currents, start, stop):
    """Swing (C) of the running integral of the net current into a node over one cycle, and its residue."""
    charge, lowest, highest = 0.0, 0.0, 0.0
    for index in range(len(times) - 1):
        left, right = max(times[index], start), min(times[index + 1], stop)
        if right <= left:
            continue

        # the cycle starts and ends mid-edge, where the current peaks, so partial steps count
        span = times[index + 1] - times[index]
        slope = (currents[index + 1] - currents[index]) / span
        at_left = currents[index] + slope * (left - times[index])
        at_right = currents[index] + slope * (right - times[index])
        charge += (at_left + at_right) / 2 * (right - left)
        lowest, highest = min(lowest, charge), max(highest, charge)
    return highest - lowest, charge


# noise arithmetic

def white_floor(frequencies, psd):
    """White part of a power density, from its top three points on an even log grid (S = W + F/f**a)."""
    low, middle, high = psd[-3:]
    ratio_low, ratio_high = frequencies[-2] / frequencies[-3], frequencies[-1] / frequencies[-2]
    if abs(ratio_low / ratio_high - 1) > 1e-3:
        raise BenchError("the top of the noise grid is not evenly spaced in log frequency")
    upper, lower = low - middle, middle - high
    if lower <= 0 or upper <= lower:
        return high
    return high - lower / (upper / lower - 1)


def corner_frequency(frequencies, excess, floor):
    """Highest frequency at which a falling excess density equals the floor, interpolated in log-log."""
    if floor <= 0:
        raise BenchError("no white floor")
    for index in range(len(frequencies) - 1, 0, -1):
        if excess[index - 1] >= floor > excess[index]:
            if excess[index] <= 0:
                return frequencies[index - 1]
            fraction = math.log(excess[index - 1] / floor) / math.log(excess[index - 1] / excess[index])
            return math.exp(math.log(frequencies[index - 1])
                            + fraction * math.log(frequencies[index] / frequencies[index - 1]))
    if excess[-1] >= floor:
        raise BenchError("the excess stays above the floor over the whole grid")
    raise BenchError("the excess never reaches the floor on the grid")


def log_interpolate(frequencies, values, frequency_hz):
    for index in range(len(frequencies) - 1):
        left, right = frequencies[index], frequencies[index + 1]
        if left <= frequency_hz <= right:
            fraction = math.log(frequency_hz / left) / math.log(right / left)
            return values[index] + fraction * (values[index + 1] - values[index])
    raise BenchError(f"{frequency_hz:g} Hz lies outside the grid")


def dbc_per_hz(phase_psd):
    """Single-sideband phase noise from a one-sided phase density (rad^2/Hz)."""
    if phase_psd <= 0:
        raise BenchError("phase noise density is not positive")
    return 10 * math.log10(phase_psd / 2)


def ring_noise(devices, frequencies):
    """White and flicker phase-rate densities of the ring (rad^2/s^2/Hz, the latter at each frequency).

    devices: one (sensitivity in rad/C at each noise phase, [drain-current density in A^2/Hz at each
    frequency] at each noise phase) for every device.
    """
    white_total = 0.0
    flicker_total = [0.0] * len(frequencies)
    for gains, spectra in devices:
        if len(gains) != len(spectra):
            raise BenchError("sensitivity and noise are not sampled at the same phases")
        floors = [white_floor(frequencies, psd) for psd in spectra]
        white_total += sum(gain * gain * floor for gain, floor in zip(gains, floors)) / len(gains)
        for index in range(len(frequencies)):
            amplitude = sum(gain * math.sqrt(max(psd[index] - floor, 0.0))
                            for gain, psd, floor in zip(gains, spectra, floors)) / len(gains)
            flicker_total[index] += amplitude * amplitude
    return white_total, flicker_total


def phase_psd(rate_psd, offset_hz):
    return rate_psd / (2 * math.pi * offset_hz) ** 2


def current_noise_dbc(gain_hz_per_a, current_psd, offset_hz):
    """Phase noise of an oscillator whose frequency follows a noisy current (A^2/Hz) with a gain in Hz/A."""
    return dbc_per_hz(gain_hz_per_a ** 2 * current_psd / offset_hz ** 2)


def integrate(frequencies, psd, low, high):
    """Integral of a density over [low, high], trapezoids in log frequency, for a grid that covers it."""
    if frequencies[0] > low * 1.001 or frequencies[-1] < high * 0.999:
        raise BenchError(f"the grid does not span {low:g} to {high:g} Hz")
    total = 0.0
    for index in range(len(frequencies) - 1):
        left, right = max(frequencies[index], low), min(frequencies[index + 1], high)
        if right <= left:
            continue
        psd_left = log_interpolate(frequencies, psd, left)
        psd_right = log_interpolate(frequencies, psd, right)
        total += (right - left) * (psd_left + psd_right) / 2
    return total


def edge_jitter(noise_rms, slopes):
    """Rms edge jitter (s) of a chain from each stage's output noise (V rms) and edge slope (V/s)."""
    if len(noise_rms) != len(slopes) or not slopes:
        raise BenchError("one slope is needed for every stage")
    if any(slope == 0 for slope in slopes):
        raise BenchError("a stage has a flat edge")
    return math.sqrt(sum((noise / slope) ** 2 for noise, slope in zip(noise_rms, slopes)))


# netlist reading

def subcircuit(netlist, name):
    """Ports and device lines of one subcircuit, with continuations joined and comments dropped."""
    lines = []
    for raw in Path(netlist).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1].lower() == name:
            body = []
            for inner in lines[index + 1:]:
                if inner.lower().startswith(".ends"):
                    return [port.lower() for port in fields[2:]], body
                body.append(inner)
            raise BenchError(f"subcircuit {name} has no .ends")
    raise BenchError(f"subcircuit {name} not found in {netlist}")


def transistors(body):
    """(name, drain, gate, source, bulk, model, parameters) of every MOSFET instance."""
    devices = []
    for line in body:
        fields = line.split()
        if len(fields) >= 6 and fields[0].lower().startswith("x") and "fet" in fields[5].lower():
            devices.append((fields[0].lower(), *[node.lower() for node in fields[1:5]], fields[5], fields[6:]))
    return devices


def ring_devices(body):
    """The ring's inverter devices by node, checked to be one NMOS and one PMOS a node, and the ring supply."""
    by_node = {node: [] for node in RING}
    for device in transistors(body):
        name, drain, gate, source, bulk, model, _ = device
        if drain in RING and gate in RING:
            by_node[drain].append(device)
    supplies = set()
    for node, devices in by_node.items():
        kinds = sorted("p" if "pfet" in device[5] else "n" for device in devices)
        if kinds != ["n", "p"]:
            raise BenchError(f"ring node {node} is not driven by one NMOS and one PMOS")
        supplies.update(device[3] for device in devices if "pfet" in device[5])
    if len(supplies) != 1:
        raise BenchError(f"the ring's PMOS sources are not one node: {sorted(supplies)}")
    return by_node, supplies.pop()


# decks

def logic_input(name, node, levels, times, vdd):
    """A logic-driven input: a source through 50 ohm into a kit buffer, stepping levels at times (ns)."""
    points = [f"0 {levels[0] * vdd}"]
    for level, previous, time in zip(levels[1:], levels, times[1:]):
        if level != previous:
            points += [f"{time}n {previous * vdd}", f"{time * 1000 + EDGE_PS}p {level * vdd}"]
    waveform = f"pwl({' '.join(points)})" if len(points) > 1 else f"dc {levels[0] * vdd}"
    return (f"v{name} {name}_src 0 {waveform}\n"
            f"r{name} {name}_src {name}_in 50\n"
            f"x{name} {name}_in 0 0 vlogic vlogic {node} sky130_fd_sc_hd__buf_2")


def dco_instance(ports, suffix="", levels=None):
    """The dco instance line; with levels, static inputs are tied to the shared buffer of their level."""
    nodes = []
    for port in ports:
        if port == "vss":
            nodes.append("0")
        elif port == "bypass" or levels is None and re.fullmatch(r"band[0-4]|fine[0-7]|park", port):
            nodes.append(port + suffix)
        elif re.fullmatch(r"band[0-4]|fine[0-7]|park", port):
            nodes.append(("high" if levels[port] else "low") + suffix)
        elif port in ("ibias", "ckv", "vdd"):
            nodes.append(port + suffix)
        else:
            raise BenchError(f"dco port {port} is not known to the noise bench")
    return f"xdco{suffix} {' '.join(nodes)} dco"


def input_levels(ports, band, code, bypass):
    levels = {f"band{bit}": band >> bit & 1 for bit in range(5)}
    levels.update({f"fine{bit}": code >> bit & 1 for bit in range(8)})
    levels.update({"park": 0, "bypass": bypass})
    return {port: level for port, level in levels.items() if port in ports}


def dco_copy(corner, ports, suffix, settings, times, bypass, shared, opening_ns=None, supply_current=None):
    """One DCO with its bias, package supply and ckv load; settings (band, fine) are stepped at times (ns).

    With shared set, the codes are static and every input of one level hangs on one kit buffer, except the
    bypass, which keeps its own and opens at opening_ns when that is given. supply_current (A) starts the
    package inductor for a run from restored node voltages.
    """
    vdd = corner.vdd
    start = "" if supply_current is None else f" ic={supply_current:.6e}"
    lines = ["* supply through the package to on-chip decoupling",
             f"vsup{suffix} supply{suffix} 0 {vdd}",
             f"rsup{suffix} supply{suffix} pkg{suffix} 1",
             f"lsup{suffix} pkg{suffix} vdd{suffix} 1n{start}",
             f"cdecouple{suffix} vdd{suffix} 0 1n",
             "* codes and controls through kit buffers"]
    if shared:
        # fifteen idle buffers more than doubled the run time, so static inputs share one buffer per level
        levels = input_levels(ports, *settings[0], bypass)
        levels.pop("bypass", None)
        lines.append(logic_input(f"high{suffix}", f"high{suffix}", [1], [0], vdd))
        lines.append(logic_input(f"low{suffix}", f"low{suffix}", [0], [0], vdd))
        if "bypass" in ports:
            steps = ([1, 0], [0.0, opening_ns]) if opening_ns is not None else ([bypass], [0.0])
            lines.append(logic_input(f"bypass{suffix}", f"bypass{suffix}", *steps, vdd))
        lines.append(f"xbias{suffix} high{suffix} ibias{suffix} vdd{suffix} 0 bias")
        lines.append(dco_instance(ports, suffix, levels))
    else:
        for bit in range(5):
            lines.append(logic_input(f"band{bit}{suffix}", f"band{bit}{suffix}",
                                     [s[0] >> bit & 1 for s in settings], times, vdd))
        for bit in range(8):
            lines.append(logic_input(f"fine{bit}{suffix}", f"fine{bit}{suffix}",
                                     [s[1] >> bit & 1 for s in settings], times, vdd))
        lines.append(logic_input(f"park{suffix}", f"park{suffix}", [0], [0], vdd))
        lines.append(logic_input(f"en{suffix}", f"en{suffix}", [1], [0], vdd))
        if "bypass" in ports:
            lines.append(logic_input(f"bypass{suffix}", f"bypass{suffix}", [bypass], [0], vdd))
        lines.append(f"xbias{suffix} en{suffix} ibias{suffix} vdd{suffix} 0 bias")
        lines.append(dco_instance(ports, suffix))
    lines += ["* next stages on ckv", f"cload{suffix} ckv{suffix} 0 {CKV_LOAD_FF}f"]
    return "\n".join(lines)


def dco_deck(corner, title, copies, extra, control, initial=None):
    """A deck of dco copies; initial maps node names to the voltages that a run with uic starts from."""
    newline = "\n"
    conditions = newline.join(loop_deck.initial_conditions(initial)) if initial else ""
    return f"""* {title}
{corner.includes(kit_cells=True)}
vlogic vlogic 0 {corner.vdd}

{(newline + newline).join(copies)}

{extra}
{conditions}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def search_run(corner, folder, ports, name, settings, windows, probes=()):
    """Frequencies (Hz) and mean ring supply (V) in each window (ns) of a stepped run."""
    times = [0.0] + [windows[index][1] for index in range(len(settings) - 1)]
    stop = windows[-1][1] + 0.1
    step = 1e3 / (SEARCH_STEPS_PER_CYCLE * 2.4)
    vectors = " ".join(["v(ckv)", "v(xdco.vr)", *probes])
    control = (f"save {vectors}\n"
               f"tran 1p {stop:.2f}n 0 {step:.2f}p\n"
               f"wrdata {name}.dat {vectors}")
    copy = dco_copy(corner, ports, "", settings, times, 1, False)
    # no device bypass: with it the oscillator drifted for tens of nanoseconds and settled 30% slow
    text = dco_deck(corner, f"dco frequency search {name}", [copy], ".option method=trap", control)
    ngspice(folder, name, text)
    columns = read_columns(Path(folder) / f"{name}.dat")
    times_s = column(columns, "time")
    ckv = column(columns, "v(ckv)")
    supply = column(columns, "v(xdco.vr)")
    frequencies, supplies = [], []
    for start, stop_ns in windows:
        frequencies.append(frequency(times_s, ckv, corner.vdd / 2, start * 1e-9, stop_ns * 1e-9))
        if frequencies[-1] > 1e12 / (SEARCH_STEPS_PER_CYCLE * step):
            raise BenchError(f"{name}: {frequencies[-1] / 1e9:.3f} GHz runs faster than the time step allows")
        inside = [value for time, value in zip(times_s, supply) if start * 1e-9 <= time <= stop_ns * 1e-9]
        supplies.append(sum(inside) / len(inside))
    return frequencies, supplies


def stepped_windows(periods_ns, start=START_NS):
    windows, time = [], start
    for period in periods_ns:
        time += 2.0 + 3.0 * period
        windows.append((time - 3.0 * period, time))
    return windows


def nearest_band(bands, frequencies, target=TARGET_HZ):
    """The band whose frequency at mid code is nearest the target, with the period taken as linear in the
    band between the bands measured."""
    pairs = sorted(zip(bands, frequencies))
    estimates = {}
    for (left, low), (right, high) in zip(pairs, pairs[1:]):
        for band in range(left, right + 1):
            estimates[band] = 1.0 / (1.0 / low + (1.0 / high - 1.0 / low) * (band - left) / (right - left))
    return min(estimates, key=lambda band: abs(estimates[band] - target))


def gate_time_constant(data, clock, gate, level, start, stop):
    """Time constant (s) of the header gate's settling between start and stop (s), from its mean over each period
    of the clock. A gate that is already still there is taken to have settled by GATE_STILL_RATIO over the
    window, which bounds its time constant."""
    import dco

    columns = read_columns(data)
    times = column(columns, "time")
    edges = crossings(times, column(columns, clock), level, True, start, stop)
    samples = dco.cycle_means(times, column(columns, gate), edges)
    _, tau = dco.settled_value(samples)
    if tau is None:
        return (stop - start) / math.log(GATE_STILL_RATIO)
    return tau


def settled_once(frequencies, name):
    """Drop a run's warm-up setting, which is repeated last, after checking that the two agree."""
    if abs(frequencies[0] / frequencies[-1] - 1) > SETTLED_SHARE:
        raise BenchError(f"{name}: the first setting reads {frequencies[0] / 1e9:.4f} GHz and its repeat "
                         f"{frequencies[-1] / 1e9:.4f} GHz, so the start-up had not settled")
    return frequencies[1:]


def target_code(codes, frequencies, target=TARGET_HZ):
    """Fine code for the target, interpolated in the first segment between measured codes that spans it, else
    extrapolated along the rising segment at the measured code nearest it, else that code."""
    pairs = list(zip(codes, frequencies))
    for (low, f_low), (high, f_high) in zip(pairs, pairs[1:]):
        if f_low != f_high and min(f_low, f_high) <= target <= max(f_low, f_high):
            return min(max(round(low + (target - f_low) * (high - low) / (f_high - f_low)), 0), FINE_MAX)
    nearest = min(range(len(pairs)), key=lambda index: abs(pairs[index][1] - target))
    first = min(nearest, len(pairs) - 2)
    (low, f_low), (high, f_high) = pairs[first:first + 2]
    if f_high <= f_low:
        return pairs[nearest][0]
    return min(max(round(low + (target - f_low) * (high - low) / (f_high - f_low)), 0), FINE_MAX)


def operating_point(corner, folder, ports):
    """Band, fine code and K_DCO near 1.0 GHz, with the fine curve used for the current gain."""
    bands = list(range(0, BANDS, 4)) + [BANDS - 1]
    settings = [(bands[0], FINE_MID)] + [(band, FINE_MID) for band in bands]
    windows = stepped_windows([1.0 + 2.0 * band / (BANDS - 1) for band, _ in settings])
    gate = ["v(xdco.vg)"] if "bypass" in ports else []
    band_freqs, _ = search_run(corner, folder, ports, "search_bands", settings + [settings[0]],
                               windows + stepped_windows([1.0], windows[-1][1])[:1], gate)
    band_freqs = settled_once(band_freqs, "search_bands")[:-1]
    tau = None
    if gate:
        # the second half of the first setting, which the ring's start alone disturbs
        tau = gate_time_constant(Path(folder) / "search_bands.dat", "v(ckv)", gate[0], corner.vdd / 2,
                                 START_NS / 2 * 1e-9, windows[0][1] * 1e-9)
        note(f"header gate through the closed bypass: time constant {tau * 1e9:.1f} ns")
    note("fine " + str(FINE_MID) + " by band: " + ", ".join(f"{band} {value / 1e9:.4f}"
                                                           for band, value in zip(bands, band_freqs)) + " GHz")
    band = nearest_band(bands, band_freqs)

    codes = [FINE_MID - FINE_STEP, FINE_MID, FINE_MID + FINE_STEP]
    settings = [(band, FINE_MID)] + [(band, code) for code in codes] + [(band, FINE_MID)]
    windows = stepped_windows([1.0] * len(settings))
    fine_freqs, supplies = search_run(corner, folder, ports, "search_fine", settings, windows)
    fine_freqs = settled_once(fine_freqs, "search_fine")[:-1]
    supplies = supplies[1:-1]
    kdco = (fine_freqs[2] - fine_freqs[0]) / (codes[2] - codes[0])
    if kdco <= 0:
        raise BenchError(f"the fine code does not raise the frequency (K_DCO {kdco / 1e6:.3f} MHz)")
    code = target_code(codes, fine_freqs)
    note(f"band {band}, fine {' '.join(map(str, codes))}: " + " ".join(f"{f / 1e9:.5f}" for f in fine_freqs)
         + " GHz, ring supply " + " ".join(f"{v:.4f}" for v in supplies) + " V")
    return {"band": band, "code": code, "kdco": kdco, "codes": codes, "freqs": fine_freqs, "supplies": supplies,
            "gate_tau": tau}


def kick_items(offset=0.0):
    """(node, phase, charge in fC) of every kick in order; offset moves every phase by that share of a slot."""

    # one node at a time, so that a small error in the period shifts its phases alike and they
    # still cover the cycle
    plan = []
    for node in RING:
        for index in range(KICKS_PER_NODE):
            plan.append((node, (index + 0.5 + offset) / KICKS_PER_NODE, KICK_FC))

            # a doubled kick one slot later lands within a hundredth of a cycle of the single one
            if node == RING[0]:
                plan.append((node, (index + 0.5 + offset) / KICKS_PER_NODE, 2 * KICK_FC))
    for index in range(SUPPLY_KICKS):
        plan.append((SUPPLY, (index + 0.25 + offset) / SUPPLY_KICKS, KICK_FC))
    return plan


def kick_room_ns(node):
    return KICK_SETTLE_NS[node] + KICK_FIT_NS


def place_kicks(items, period, start_ns=KICK_LEAD_NS):
    """(time (s), node, charge (C)) of each item from start_ns, each at its own share of a cycle after the last
    settled, and the end of the last one's room (s)."""
    kicks, earliest = [], start_ns * 1e-9
    origin = earliest
    for node, phase, charge in items:
        cycles = math.ceil((earliest - origin) / period - phase)
        time = origin + (cycles + phase) * period
        kicks.append((time, node, charge * 1e-15))
        earliest = time + kick_room_ns(node) * 1e-9
    return kicks, earliest


def kick_layout(period, offset=0.0):
    """The plan's kicks of each deck of DECK_NODES, each deck's from KICK_LEAD_NS, with the deck's stop (s)."""
    items = kick_items(offset)
    return [place_kicks([item for item in items if item[0] in nodes], period) for nodes in DECK_NODES]


def kick_sources(kicks):
    charge_time = KICK_EDGE_PS + KICK_FLAT_PS
    lines = []
    for node in sorted({kick[1] for kick in kicks}):
        points = ["0 0"]
        for time, target, charge in kicks:
            if target != node:
                continue
            start = time * 1e12 - KICK_EDGE_PS - KICK_FLAT_PS / 2
            peak = charge / (charge_time * 1e-12)
            points += [f"{start:.3f}p 0", f"{start + KICK_EDGE_PS:.3f}p {peak:.6g}",
                       f"{start + KICK_EDGE_PS + KICK_FLAT_PS:.3f}p {peak:.6g}",
                       f"{start + 2 * KICK_EDGE_PS + KICK_FLAT_PS:.3f}p 0"]
        lines.append(f"ikick_{node} 0 xdco.{node} pwl({' '.join(points)})")
    return "\n".join(lines)


def current_vector(device, instance="xdco_ref"):
    name, _, _, _, _, model, _ = device
    return f"@m.{instance}.{name}.m{model.lower()}[id]"


def copy_state(state, suffix):
    """Node voltages of a dco copy built with no suffix, renamed for the copy with suffix; vlogic is shared."""
    renamed = {}
    for name, value in state.items():
        head, dot, rest = name.partition(".")
        if dot:
            renamed[f"{head}{suffix}.{rest}"] = value
        elif name == "vlogic":
            renamed[name] = value
        elif name.endswith(("_src", "_in")):
            base, _, tail = name.rpartition("_")
            renamed[f"{base}{suffix}_{tail}"] = value
        else:
            renamed[name + suffix] = value
    return renamed


def low_moment(times, values, level):
    """Middle of the last whole low half period of a clock: after a fall and before the rise that follows it."""
    rises = crossings(times, values, level)
    for fall in reversed(crossings(times, values, level, rising=False)):
        later = [rise for rise in rises if rise > fall]
        if later:
            return 0.5 * (fall + later[0])
    raise BenchError("no whole low half period of ckv")


def settled_state(corner, folder, ports, point):
    """Node voltages of the dco at the noise point once it has settled, and the package inductor's current.

    A dco with a header filter runs with the bypass closed for SETTLE_TIME_CONSTANTS of the gate's time constant
    (point's gate_tau, s), then with it open for OPEN_SETTLE_NS. The state is taken in a low half period of
    ckv, so that the ring's fast edges are not split between two timepoints.
    """
    if "bypass" in ports:
        if not point.get("gate_tau"):
            raise BenchError("a dco with a header filter needs its gate's time constant to settle")
        opening = SETTLE_TIME_CONSTANTS * point["gate_tau"] * 1e9
        stop = opening + OPEN_SETTLE_NS
    else:
        opening, stop = None, UNFILTERED_SETTLE_NS
    step = 1e12 / (SETTLE_STEPS_PER_CYCLE * 1.1 * max(point["freqs"]))
    copy = dco_copy(corner, ports, "", [(point["band"], point["code"])], [0.0], 1, True, opening_ns=opening)
    control = (f"save all\ntran 1p {stop:.3f}n {stop - STATE_TAIL_NS:.3f}n {step:.2f}p\n"
               f"wrdata settle_state.txt all")
    ngspice(folder, "settle_state", dco_deck(corner, "dco settling before the kicks", [copy], ".option method=trap",
                                             control))
    times, columns = loop_deck.read_table(Path(folder) / "settle_state.txt")
    if "ckv" not in columns or "vsup#branch" not in columns:
        raise BenchError("the settling run saved no ckv or no supply current")
    moment = low_moment(times, columns["ckv"], corner.vdd / 2)
    values = loop_deck.values_at(times, columns, moment)
    note(f"dco settled for {stop:.1f} ns" + (f", the bypass opened at {opening:.1f} ns" if opening else "")
         + f"; state taken at {moment * 1e9:.3f} ns with ckv low")
    return loop_deck.node_voltages(values), -values["vsup#branch"]


def free_period(corner, folder, ports, point, state, current):
    """Period (s) of the DCO from its settled state, as the impulse sensitivity run starts, at that run's step.

    The fine search drives the codes through other buffers and interpolates between codes. Its period
    came out 0.3 % off, which bunched every kick of a node into a quarter of the cycle.
    """
    setting = [(point["band"], point["code"])]
    stop = KICK_LEAD_NS + PERIOD_WINDOW_NS
    control = (f"save v(xdco.{RING[0]})\n"
               f"tran 1p {stop:.3f}n 0 {ISF_STEP_PS}p uic\n"
               f"wrdata free_period.dat v(xdco.{RING[0]})")
    copy = dco_copy(corner, ports, "", setting, [0.0], 0, True, supply_current=current)
    text = dco_deck(corner, "dco period before the kicks", [copy], ".option method=trap", control, state)
    ngspice(folder, "free_period", text)
    columns = read_columns(Path(folder) / "free_period.dat")
    return window_period(column(columns, "time"), column(columns, f"v(xdco.{RING[0]})"),
                         (stop - PERIOD_WINDOW_NS) * 1e-9, stop * 1e-9)


def window_period(times, values, start, stop):
    """Mean period (s) of the rising edges through the middle of the swing between start and stop."""
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise BenchError(f"no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return 1.0 / frequency(times, values, (max(inside) + min(inside)) / 2, start, stop)


def isf_run(corner, folder, ports, point, by_node, state, current, kicks, stop, name):
    """One transient of a kicked DCO beside an equal one left alone, both from the settled state; returns the
    waveforms."""
    devices = [device for node in RING for device in by_node[node]]
    vectors = ([f"v(xdco.{RING[0]})", f"v(xdco_ref.{SUPPLY})"] + [f"v(xdco_ref.{node})" for node in RING]
               + [current_vector(device) for device in devices])
    control = (f"save {' '.join(vectors)}\n"
               f"tran 1p {stop * 1e9:.3f}n 0 {ISF_STEP_PS}p uic\n"
               f"wrdata {name}.dat {' '.join(vectors)}")
    # the bypass is open, as in lock: a kick's pull on the header gate stays on the filter capacitor for
    # microseconds and shows as a change of period, which the line after the kick takes up
    setting = [(point["band"], point["code"])]
    copies = [dco_copy(corner, ports, "", setting, [0.0], 0, True, supply_current=current),
              dco_copy(corner, ports, "_ref", setting, [0.0], 0, True, supply_current=current)]
    initial = {**copy_state(state, ""), **copy_state(state, "_ref")}
    text = dco_deck(corner, "dco impulse sensitivity", copies,
                    ".option method=trap\n* charge kicks into the ring nodes and the ring supply\n"
                    + kick_sources(kicks), control, initial)
    ngspice(folder, name, text)
    return read_columns(Path(folder) / f"{name}.dat")


def isf_deck(corner, folder, ports, point, by_node, state, current, index):
    """Sensitivity samples (node, phase, rad/C, charge) of the single kicks of one impulse sensitivity deck, with
    the reference copy's waveforms and the cycle before the deck's middle kick, in which the ring's charge swing
    and noise bias points are read. A deck that fails its checks is repeated once with its kicks KICK_OFFSETS[1]
    of a slot later: at ss_hot one kick once left the ring running 40 ppm off until the next kick, and a doubled
    kick once read 2.22 times its single."""
    for attempt, offset in enumerate(KICK_OFFSETS):
        name = f"isf{index}" + ("_moved" if attempt else "")
        try:
            kicks, stop = kick_layout(point["period"], offset)[index]
            columns = isf_run(corner, folder, ports, point, by_node, state, current, kicks, stop, name)
            return isf_samples(columns, kicks, stop, by_node, name)
        except BenchError as error:
            if attempt + 1 == len(KICK_OFFSETS):
                raise
            note(f"impulse sensitivity deck {name}: {error}; repeated with the kicks moved by "
                 f"{KICK_OFFSETS[attempt + 1]:g} of a slot")


def isf_samples(columns, kicks, stop, by_node, name):
    """Checks and sensitivity samples of one deck's waveforms; see isf_deck."""
    times = column(columns, "time")
    node_waves = {node: column(columns, f"v(xdco_ref.{node})") for node in RING}
    supply_wave = column(columns, f"v(xdco_ref.{SUPPLY})")
    middle = len(kicks) // 2
    window = (kicks[middle][0] - KICK_FIT_NS * 1e-9, kicks[middle][0])
    inside = [value for time, value in zip(times, node_waves[RING[0]]) if window[0] <= time <= window[1]]
    level = (max(inside) + min(inside)) / 2
    reference = crossings(times, node_waves[RING[0]], level)
    kicked = crossings(times, column(columns, f"v(xdco.{RING[0]})"), level)
    settle = {node: value * 1e-9 for node, value in KICK_SETTLE_NS.items()}
    start = kicks[0][0] - KICK_FIT_NS * 1e-9
    steps = kick_steps([edge for edge in reference if edge > start - 2e-9],
                       [edge for edge in kicked if edge > start - 2e-9], kicks, settle, start, stop)
    samples = sensitivities(steps, kicks)
    worst_residual = max(step[3] for step in steps)
    largest = max(abs(step[0]) for step in steps)
    note(f"{name}: largest shift {largest * 1e15:.1f} fs, worst residual settling {worst_residual * 1e15:.2f} fs")
    if worst_residual > 0.05 * largest:
        raise BenchError("kicks have not settled before the next one")

    # charge swing from one cycle of the reference copy, mid-run
    cycle = [edge for edge in reference if window[0] <= edge <= window[1]][-2:]
    if len(cycle) < 2:
        raise BenchError("no whole reference cycle before the middle kick")
    q_max = {}
    for node in RING:
        pmos, nmos = sorted(by_node[node], key=lambda device: "nfet" in device[5])
        source = column(columns, current_vector(pmos))
        sink = column(columns, current_vector(nmos))
        swing, residue = charge_swing(times, [p - n for p, n in zip(source, sink)], *cycle)
        if abs(residue) > 0.05 * swing:
            raise BenchError(f"node {node}: charge over a cycle does not close ({residue / swing:.2f} of the swing)")
        q_max[node] = swing

    # linearity, in the deck that has the doubled kicks
    single = [sample for sample in samples if sample[3] == KICK_FC * 1e-15]
    doubled = [sample for sample in samples if sample[3] != KICK_FC * 1e-15]
    if doubled:
        nodes = sorted({sample[0] for sample in single})
        measured = {node: ([s[1] for s in single if s[0] == node], [s[2] for s in single if s[0] == node])
                    for node in nodes}
        ratios = linearity_ratios(measured, doubled)
        note("doubled kicks shift " + " ".join(f"{r:.3f}" for r in ratios) + f" times the single kick, judged at "
             f"{len(ratios)} of {len(doubled)} phases where the sensitivity is large and flat")
        if not all(LINEARITY_RANGE[0] <= ratio <= LINEARITY_RANGE[1] for ratio in ratios):
            raise BenchError("doubled kicks do not double the shift")
    return {"samples": single, "q_max": q_max, "cycle": tuple(cycle), "times": times, "node_waves": node_waves,
            "supply_wave": supply_wave}


def ring_noise_deck(corner, folder, by_node, supply_node, biases):
    """Each ring device held at each bias point; returns the drain-current densities by device and phase."""
    lines = []
    commands = []
    names = []
    for node in RING:
        for device in by_node[node]:
            name, drain, gate, source, bulk, model, parameters = device
            for phase, levels in enumerate(biases):
                tag = f"{name}_{phase}"
                terminals = []
                for role, net in (("g", gate), ("s", source), ("b", bulk)):
                    if net == "vss":
                        terminals.append("0")
                    elif net in levels:
                        terminals.append(f"{role}_{tag}")
                        lines.append(f"v{role}_{tag} {role}_{tag} 0 dc {levels[net]:.6f}")
                    else:
                        raise BenchError(f"ring device {name} has terminal {net} with no level")
                lines.append(f"{name}_{phase} d_{tag} {terminals[0]} {terminals[1]} {terminals[2]} "
                             f"{model} {' '.join(parameters)}")
                lines.append(f"vhold_{tag} h_{tag} 0 dc {levels[drain]:.6f} ac 1")
                lines.append(f"vsense_{tag} d_{tag} h_{tag} 0")
                lines.append(f"hsense_{tag} out_{tag} 0 vsense_{tag} 1")
                commands.append(f"noise v(out_{tag}) vhold_{tag} {NOISE_GRID}")
                commands.append("setplot previous")
                commands.append(f"wrdata ring_{tag}.dat onoise_spectrum")
                names.append((node, name, "pfet" in model.lower(), tag))
    newline = "\n"
    text = f"""* ring device noise at frozen bias points
{corner.includes()}
.option sparse

{newline.join(lines)}

.control
set num_threads=1
op
{newline.join(commands)}
.endc
.end
"""
    ngspice(folder, "ring_noise", text)
    spectra = {}
    grid = None
    for node, name, pmos, tag in names:
        frequencies, densities = read_spectrum(Path(folder) / f"ring_{tag}.dat")
        if grid is not None and frequencies != grid:
            raise BenchError("ring noise spectra are not on one grid")
        grid = frequencies
        spectra.setdefault((node, name, pmos), []).append([density * density for density in densities])
    return grid, list(spectra.items())


def header_noise(corner, folder, ports, point, supply_node, hold_level):
    """Header current density into the held ring supply, and the LSB current from three fine codes."""
    hold_nodes = [f"xdco.{node}" for node in RING]
    extra = [".option sparse",
             "* ring supply held, ring nodes at the supply so the ring devices carry no current from it",
             f"vhold hold 0 dc {hold_level:.6f} ac 1",
             f"vsense xdco.{supply_node} hold 0",
             "hsense out 0 vsense 1"]
    for index, node in enumerate(hold_nodes):
        extra.append(f"vring{index} {node} 0 dc {hold_level:.6f}")
    control = ["op"]
    for code, supply in zip(point["codes"], point["supplies"]):
        for bit in range(8):
            control.append(f"alter vfine{bit} dc = {(code >> bit & 1) * corner.vdd}")
        control.append(f"alter vhold dc = {supply:.6f}")
        for index in range(len(RING)):
            control.append(f"alter vring{index} dc = {supply:.6f}")
        control += ["op", "print i(vsense)"]
    for bit in range(8):
        control.append(f"alter vfine{bit} dc = {(point['code'] >> bit & 1) * corner.vdd}")
    control.append(f"alter vhold dc = {hold_level:.6f}")
    for index in range(len(RING)):
        control.append(f"alter vring{index} dc = {hold_level:.6f}")
    control += ["op", "print i(vsense)", f"noise v(out) vhold {NOISE_GRID}", "setplot previous",
                "wrdata header.dat onoise_spectrum"]
    copy = dco_copy(corner, ports, "", [(point["band"], point["code"])], [0.0], 0, False)
    text = dco_deck(corner, "dco header current noise", [copy], "\n".join(extra), "\n".join(control))
    log = ngspice(folder, "header_noise", text)
    currents = [float(value) for value in re.findall(r"^i\(vsense\)\s+=\s+(\S+)", log, re.MULTILINE)]
    if len(currents) != len(point["codes"]) + 1:
        raise BenchError(f"header noise run printed {len(currents)} currents, expected {len(point['codes']) + 1}")
    frequencies, densities = read_spectrum(Path(folder) / "header.dat")
    return frequencies, [density * density for density in densities], currents


def receiver_instance(index, source, held):
    lines = [source.format(index=index),
             f"rref{index} src{index} ref{index} 50",
             f"vlow{index} low{index}_src 0 dc 0",
             f"rlow{index} low{index}_src low{index}_in 50",
             f"xlow{index} low{index}_in 0 0 vlogic vlogic low{index} sky130_fd_sc_hd__buf_2",
             f"xrx{index} ref{index} low{index} fref{index} vdd 0 refrx",
             f"cload{index} fref{index} 0 {FREF_LOAD_FF}f"]
    if held:
        lines.append(f"vheld{index} xrx{index}.{held} 0 dc {{held{index}}}")
    return "\n".join(lines)


def receiver_deck(corner, title, instances, control, parameters=""):
    return f"""* {title}
{corner.includes(kit_cells=True)}
{parameters}

* supply through the package to on-chip decoupling
vsup supply 0 {corner.vdd}
rsup supply pkg 1
lsup pkg vdd 1n
cdecouple vdd 0 200p
vlogic vlogic 0 {corner.vdd}

{chr(10).join(instances)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def sweep(path, name):
    """The swept value (the file's first column) and one result of a dc sweep."""
    columns = read_columns(path)
    return next(iter(columns.values())), column(columns, name)


def trip_sweep(source, probe, level, low, high, data):
    """Control lines of a dc sweep of source over low to high (V) on the TRIP_STEP_MV grid from low, written to
    data, around the first fall of probe through level (a number or a $variable), found on the TRIP_COARSE_MV grid."""
    step, window = TRIP_STEP_MV * 1e-3, TRIP_WINDOW_MV * 1e-3
    return [f"dc {source} {low:.6f} {high:.6f} {TRIP_COARSE_MV * 1e-3:g}",
            f"meas dc {source}_coarse when {probe}={level} fall=1",
            f"let {source}_first = {low:.6f} + {step:g} * floor(({source}_coarse - {window:g} - {low:.6f}) / {step:g})",
            f"let {source}_last = {source}_first + {2 * window + step:g}",
            f"dc {source} $&{source}_first $&{source}_last {step:g}",
            f"wrdata {data} {probe}"]


def receiver_jitter(corner, folder):
    """Rms edge jitter (s) of fref's rising and falling edges, with the stage figures behind it."""
    _, body = subcircuit(corner.netlist, "refrx")
    drains = {device[1] for device in transistors(body)}
    for node in RECEIVER_STAGES[:-1]:
        if node not in drains:
            raise BenchError(f"refrx has no stage output {node}")

    # trip levels of the last two stages, each with its input held
    sine = "vref{index} src{index} 0 sin(0 %g %g)" % (RECEIVER_AMPLITUDE, RECEIVER_HZ)
    quiet = "vref{index} src{index} 0 dc 0 ac 1"
    instances = [receiver_instance(1, quiet, "y"), receiver_instance(2, quiet, "z")]
    # the sweeps cover the middle of the rail alone, as every point needs gmin stepping at ff_cold
    low, high = (share * corner.vdd for share in TRIP_RANGE)
    middle = corner.vdd / 2
    control = "\n".join(trip_sweep("vheld2", "v(fref2)", f"{middle:.6f}", low, high, "trip_z.dat")
                         + [f"meas dc level_z when v(fref2)={middle:.6f} fall=1", "set level_z = $&level_z"]
                         + trip_sweep("vheld1", "v(xrx1.z)", "$level_z", low, high, "trip_y.dat"))
    ngspice(folder, "receiver_trip", receiver_deck(corner, "refrx trip levels", instances, control,
                                                   f".option sparse\n.param held1=0 held2=0"))
    sweep_z, trip_z = sweep(Path(folder) / "trip_z.dat", "v(fref2)")
    level_z = (crossings(sweep_z, trip_z, middle, False) or [None])[0]
    sweep_y, trip_y = sweep(Path(folder) / "trip_y.dat", "v(xrx1.z)")
    level_y = (crossings(sweep_y, trip_y, level_z, False) or [None])[0] if level_z is not None else None
    if level_z is None or level_y is None:
        raise BenchError("no trip level found for the squaring stages")

    # output noise of each stage at its trip point
    instances = [receiver_instance(1, quiet, None), receiver_instance(2, quiet, "y"),
                 receiver_instance(3, quiet, "z")]
    outputs = ("xrx1.y", "xrx2.z", "fref3")
    commands = []
    for index, output in enumerate(outputs):
        commands += [f"noise v({output}) vref{index + 1} dec 20 1k 10g", "setplot previous",
                     f"wrdata receiver_noise{index + 1}.dat onoise_spectrum"]
    ngspice(folder, "receiver_noise", receiver_deck(
        corner, "refrx stage noise", instances, "op\n" + "\n".join(commands),
        f".option sparse\n.param held2={level_y:.6f} held3={level_z:.6f}"))
    noise_rms = []
    for index in range(len(outputs)):
        frequencies, densities = read_spectrum(Path(folder) / f"receiver_noise{index + 1}.dat")
        noise_rms.append(math.sqrt(integrate(frequencies, [d * d for d in densities], *RECEIVER_BAND_HZ)))

    # edge slopes with the sine through 50 ohm
    control = (f"tran 1p {RECEIVER_STOP_NS}n 0 5p\n"
               f"wrdata receiver_edges.dat v(xrx1.y) v(xrx1.z) v(fref1)")
    ngspice(folder, "receiver_edges", receiver_deck(
        corner, "refrx edges", [receiver_instance(1, sine, None)], control, ".option method=trap"))
    columns = read_columns(Path(folder) / "receiver_edges.dat")
    times = column(columns, "time")
    waves = [column(columns, name) for name in ("v(xrx1.y)", "v(xrx1.z)", "v(fref1)")]
    levels = (level_y, level_z, middle)
    jitter = {}
    for edge, rising in (("rise", True), ("fall", False)):
        last = crossings(times, waves[2], middle, rising, *(t * 1e-9 for t in RECEIVER_WINDOW_NS))
        if not last:
            raise BenchError(f"no {edge} edge of fref in the window")
        slopes = []
        directions = (rising, not rising, rising)
        for wave, level, direction in zip(waves, levels, directions):
            slopes.append(slope_at(times, wave, level, direction, last[-1]))
        jitter[edge] = edge_jitter(noise_rms, slopes)
        note(f"refrx {edge} edge: stage noise " + " ".join(f"{v * 1e3:.3f}" for v in noise_rms)
             + " mV rms, slopes " + " ".join(f"{abs(s) * 1e-9:.3f}" for s in slopes) + " V/ns")
    note(f"refrx trip levels: y {level_y:.4f} V, z {level_z:.4f} V")
    return jitter


def worst_edge(jitter):
    if not jitter:
        raise BenchError("no receiver edge")
    return max(jitter.values())


def ring_start(corner, folder, ports, point):
    """The settled state, the package inductor's current and the period before the kicks."""
    state, current = settled_state(corner, folder, ports, point)
    return state, current, free_period(corner, folder, ports, point, state, current)


def start_receiver(runs, corner, folder):
    """The receiver's jitter as a piece of work of its own, which needs nothing else."""
    return runs.start(2, receiver_jitter, corner, folder, group="noise")


def noise_parameters(corner, folder, point=None, runs=None, receiver=None):
    """Phase-noise estimates of the DCO at the band and fine code nearest 1.0 GHz, and receiver jitter.

    point: the band, the fine code for 1.0 GHz, K_DCO, and the frequencies and ring supply at three fine codes
    (keys band, code, kdco, codes, freqs, supplies), when a bench has measured them already. runs: the bench's
    side-by-side runs, which charge these decks to the group noise; receiver: the future of start_receiver, when
    the bench has started it already.
    """
    folder = Path(folder)
    ports, body = subcircuit(corner.netlist, "dco")
    by_node, supply_node = ring_devices(body)
    if supply_node != SUPPLY:
        raise BenchError(f"the ring supply is {supply_node}, not {SUPPLY}")
    note("estimate from simulated sensitivities and .noise at frozen bias points, as devices are silent in "
         f"transient; schematic, corner {corner.name}, dco {'with' if 'bypass' in ports else 'without'} bypass port")
    own = runs is None
    if own:
        runs = loop_deck.Runs(SIMULATORS)
    try:
        return estimates(corner, folder, ports, by_node, point, runs, receiver)
    finally:
        if own:
            runs.stop()


def estimates(corner, folder, ports, by_node, point, runs, receiver):
    if receiver is None:
        receiver = start_receiver(runs, corner, folder)

    # operating point
    if not point:
        point = runs.start(0, operating_point, corner, folder, ports, group="noise").result()
    point = dict(point)
    state, current, point["period"] = runs.start(0, ring_start, corner, folder, ports, point, group="noise").result()
    note(f"period before the kicks {point['period'] * 1e12:.2f} ps, the fine search expected "
         f"{1e12 / (point['freqs'][1] + point['kdco'] * (point['code'] - FINE_MID)):.2f} ps")

    # impulse sensitivity, the decks side by side
    decks = [runs.start(0, isf_deck, corner, folder, ports, point, by_node, state, current, index, group="noise")
             for index in range(len(DECK_NODES))]
    results = [deck.result() for deck in decks]
    samples = [sample for result in results for sample in result["samples"]]
    measured = {node: ([s[1] for s in samples if s[0] == node], [s[2] for s in samples if s[0] == node])
                for node in RING + (SUPPLY,)}
    for node, (phases, _) in measured.items():
        if len(phases) < 3:
            raise BenchError(f"node {node} has {len(phases)} single kicks, 3 needed")
    first = results[0]
    q_max, times = first["q_max"], first["times"]
    node_waves, supply_wave = first["node_waves"], first["supply_wave"]
    cycle_start, cycle_stop = first["cycle"]
    period = cycle_stop - cycle_start

    stats = {}
    for node in RING:
        phases, values = measured[node]
        gamma = [value * q_max[node] for value in values]
        stats[node] = isf_stats(phases, gamma)
        note(f"node {node}: q_max {q_max[node] * 1e15:.1f} fC, gamma rms {stats[node][0]:.4f}, "
             f"dc {stats[node][1]:.4f}, by phase " + " ".join(f"{p:.3f} {g:+.3f}" for p, g in sorted(zip(phases, gamma))))
    note(f"{SUPPLY}: sensitivity by phase in rad/fC " + " ".join(
        f"{p:.3f} {v * 1e-15:+.5f}" for p, v in sorted(zip(*measured[SUPPLY]))))
    isf_rms = math.sqrt(sum(rms * rms for rms, _ in stats.values()) / len(RING))
    isf_dc = sum(dc for _, dc in stats.values()) / len(RING)

    # ring device noise at frozen bias points; a pmos takes its charge from the ring supply
    noise_phases = [index / NOISE_PHASES for index in range(NOISE_PHASES)]
    biases = []
    for phase in noise_phases:
        time = cycle_start + phase * period
        levels = {node: sample(times, node_waves[node], time) for node in RING}
        levels[SUPPLY] = sample(times, supply_wave, time)
        levels["vdd"] = corner.vdd
        biases.append(levels)
    # header and bias mirror, beside the ring devices
    supply_mean = [value for time, value in zip(times, supply_wave) if cycle_start <= time <= cycle_stop]
    supply_mean = sum(supply_mean) / len(supply_mean)
    header = runs.start(0, header_noise, corner, folder, ports, point, SUPPLY, supply_mean, group="noise")
    frequencies, devices = runs.start(0, ring_noise_deck, corner, folder, by_node, SUPPLY, biases,
                                      group="noise").result()
    on_grid = {node: [periodic_interpolate(*measured[node], phase) for phase in noise_phases]
               for node in RING + (SUPPLY,)}
    weighted = []
    for (node, _, pmos), spectra in devices:
        gains = on_grid[node]
        if pmos:
            gains = [gain - supply for gain, supply in zip(gains, on_grid[SUPPLY])]
        weighted.append((gains, spectra))
    white, flicker = ring_noise(weighted, frequencies)
    ring_pn = dbc_per_hz(phase_psd(white, OFFSET_HZ))
    ring_corner = corner_frequency(frequencies, flicker, white)
    note(f"ring phase noise at 1 MHz with flicker: "
         f"{dbc_per_hz(phase_psd(white + log_interpolate(frequencies, flicker, OFFSET_HZ), OFFSET_HZ)):.2f} dBc/Hz")

    mirror_grid, mirror_psd, currents = header.result()
    # the low-frequency gain from current into the ring supply to frequency is the dc of its sensitivity
    current_gain = isf_stats(*measured[SUPPLY])[1] / (2 * math.pi)
    if current_gain <= 0:
        raise BenchError("charge into the ring supply does not advance the phase")
    lsb_current = abs(currents[2] - currents[0]) / (point["codes"][2] - point["codes"][0])
    note(f"cross-check from the fine steps: K_DCO {point['kdco'] / 1e6:.3f} MHz over an LSB of "
         f"{lsb_current * 1e9:.1f} nA, {point['kdco'] / max(lsb_current, 1e-15) / 1e12:.4f} MHz/uA")
    mirror_at_offset = log_interpolate(mirror_grid, mirror_psd, OFFSET_HZ)
    mirror_floor = white_floor(mirror_grid, mirror_psd)
    mirror_pn = current_noise_dbc(current_gain, mirror_floor, OFFSET_HZ)
    mirror_corner = corner_frequency(mirror_grid, [psd - mirror_floor for psd in mirror_psd], mirror_floor)
    note(f"header current {abs(currents[-1]) * 1e3:.4f} mA, gain "
         f"{current_gain / 1e12:.4f} MHz/uA, noise {math.sqrt(mirror_at_offset) * 1e12:.2f} pA/rtHz at 1 MHz "
         f"({current_noise_dbc(current_gain, mirror_at_offset, OFFSET_HZ):.2f} dBc/Hz with flicker), "
         f"floor {math.sqrt(mirror_floor) * 1e12:.2f} pA/rtHz")

    return {
        "ring_pn_dbc_1mhz": ring_pn,
        "ring_flicker_corner_hz": ring_corner,
        "mirror_pn_dbc_1mhz": mirror_pn,
        "mirror_flicker_corner_hz": mirror_corner,
        "refrx_jitter_fs": worst_edge(receiver.result()) * 1e15,
        "isf_rms": isf_rms,
        "isf_dc": isf_dc,
        "band": point["band"],
        "fine_code": point["code"],
        "freq_ghz": 1.0 / period / 1e9,
        "current_gain_mhz_per_ua": current_gain / 1e12,
    }


def body(corner):
    for name, value in noise_parameters(corner, corner.folder).items():
        figure(name, value)


if __name__ == "__main__":
    main(body)
