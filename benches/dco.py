#!/usr/bin/env python3
"""Ring DCO with its bias, driven by kit cells and loaded by the next stages' inputs on ckv.

The lock and loop benches import measure_bands, choose_band, fine_curve, run and deck. Frequencies are in
Hz, and every run is a transient at the corner's own temperature unless temp (degrees C) is given.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from common import ROOT, BenchError, main, measure, figure, ngspice, note

BANDS = 32
FINE_MAX = 255
FINE_MID = 128
KDCO_STEP = 32
TARGET_HZ = 1.0e9
RANGE_HZ = (0.7e9, 1.1e9)
TEMP_STEP = 20.0
SUPPLY_STEP = 0.05
SUPPLY_RAMP_NS = 2.0
CARRIES = (31, 63, 127, 191, 223)

# every run starts with the bypass closed. The ring's start moves the gate by about 8 mV and park's release
# by about 45 mV, and the gate then settles with a time constant of 40 to 64 ns over the corners, so runs
# that cannot read it first open the bypass after 3.7 of the longest
START_NS = 240.0
PARKED_START_NS = 165.0
CODE_STEP_NS = 65.0
BAND_RUNS = 2
BAND_STEPS_PER_CYCLE = 20
DAC_STEPS_PER_CYCLE = 25
# the dac run opens the bypass after this many of the gate's time constants, read from the band run. The
# temperature runs keep the bypass closed and are read sooner, since both start alike and only their
# difference is used
SETTLE_TIME_CONSTANTS = 3.7
STATIC_TIME_CONSTANTS = 2.5
PARK_RELEASE_NS = 2.0
BYPASS_OPEN_NS = 3.0
CODE_SETTLE_NS = 4.0
STEPS_PER_CYCLE = 50
BAND_GROUPS = (range(0, 11), range(11, 22), range(22, 32))
EDGE_PS = 60
CKV_WIRE_FF = 20
OUT_LOAD_PF = 0.5
GATE_SETTLED_V = 0.5e-3
# time steps of the runs after the band table are set for this much above the highest code-255 frequency of the
# bands they use, which covers the supply and temperature steps
FASTEST_MARGIN = 1.1

# carry run: cycles fitted before and after each step, and cycles left out after it while the dac settles
KICK_BEFORE = 5
KICK_SKIP = 2
KICK_AFTER = 5

# code launch as the logic does it. The reference rises at each setting's start, and the register inputs move
# CODE_LEAD_NS ahead of it. In the fastest and slowest bands in use the codes toggle FREF_PHASES times, each
# toggle 1/FREF_PHASES of a period longer than TOGGLE_PERIODS, so the reference edges step across ckv's phase
FIRST_FREF_NS = 4.0
CODE_LEAD_NS = 1.0
FREF_PHASES = 4
TOGGLE_PERIODS = 3

# the first stages of the retimer, counter and tdc, which are what ckv drives in each of them; the tdc's
# window is shut, so its chain sees the nand alone
RETIMER_INPUT = """xret_p ret_clk ckv vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xret_n ret_clk ckv 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
cret ret_clk 0 15f"""
NEXT_STAGES = """xcnt_p cnt_ckvb ckv vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcnt_n cnt_ckvb ckv 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
ccnt cnt_ckvb 0 10f
xtdc_p1 tdc_g ckv vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xtdc_p2 tdc_g quiet vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xtdc_n1 tdc_g ckv tdc_m 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtdc_n2 tdc_m quiet 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
ctdc tdc_g 0 10f"""

# ckr's loads besides the register: the counter's ckr buffer, with what it drives, and the wire
CKR_LOAD = """xcnt_ckr_p cnt_ckrb ckr vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xcnt_ckr_n cnt_ckrb ckr 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
ccnt_ckr cnt_ckrb 0 10f
cw_ckr ckr 0 20f"""


def period_ns(band):
    # a little above the ss_hot period at fine code 0, so that every window holds its whole periods
    return 1.1 + 2.4 * band / (BANDS - 1)


PROCESS_FASTER = {"ss": 0.8, "tt": 1.0, "ff": 1.35}


def fastest_hz(band, process="ff"):
    # above the frequency at code 255 at the process's corner; sets the time step of a run, and run() checks it
    return 1.75e9 * PROCESS_FASTER.get(process, 1.35) / (1 + 0.055 * band)


def window_ns(band):
    return 2.6 * period_ns(band)


def schematic_include(corner, cell):
    """The cell's schematic, for a configuration whose netlist lacks it."""
    if re.search(rf"^\.subckt\s+{cell}\s", corner.netlist.read_text(), re.M | re.I):
        return ""
    return f".include {ROOT / 'ip' / f'{cell}.spice'}"


def bias_include(corner):
    """The bias schematic, for a configuration that lists the dco alone and judges its bias as schematic."""
    return schematic_include(corner, "bias")


def outbuf_include(corner):
    return schematic_include(corner, "outbuf")


def pwl(levels, times, vdd):
    points = [f"0 {levels[0] * vdd}"]
    for level, previous, time in zip(levels[1:], levels, times[1:]):
        if level != previous:
            points += [f"{time}n {previous * vdd}", f"{time * 1000 + EDGE_PS}p {level * vdd}"]
    return " ".join(points)


def code_source(name, node, levels, times, vdd):
    """A PWL source stepping through levels (0 or 1) at the given times (ns), through a kit buffer."""
    return (f"v{name} {name}_src 0 pwl({pwl(levels, times, vdd)})\n"
            f"r{name} {name}_src {name}_in 50\n"
            f"x{name} {name}_in 0 0 vlogic vlogic {node} sky130_fd_sc_hd__buf_2")


def shared_inputs(sequences):
    """Groups of inputs whose level sequences are equal, each as (name, sequence, [inputs])."""
    groups = {}
    for port, levels in sequences.items():
        groups.setdefault(tuple(levels), []).append(port)
    return [(f"in{index}", list(levels), ports) for index, (levels, ports) in enumerate(groups.items())]


def fref_levels(starts):
    """Levels and times (ns) of a reference that rises at each setting start after the first, and at FIRST_FREF_NS
    in the first, and falls half way to the next rise."""
    rises = [FIRST_FREF_NS] + list(starts[1:])
    if any(later <= earlier for earlier, later in zip(rises, rises[1:])):
        raise BenchError("the reference edges are not in order: the first setting is shorter than FIRST_FREF_NS")
    levels, times = [0], [0.0]
    for rise, following in zip(rises, rises[1:] + [None]):
        levels += [1, 0] if following is not None else [1]
        times += [rise, 0.5 * (rise + following)] if following is not None else [rise]
    return levels, times


def launch_levels(levels, starts):
    """Levels and times (ns) of a register input that must hold setting k's level at the reference rise of setting
    k: it moves CODE_LEAD_NS ahead of that rise."""
    held, changes = [levels[0]], [0.0]
    for level, start in zip(levels[1:], starts[1:]):
        if level != held[-1]:
            held.append(level)
            changes.append(start - CODE_LEAD_NS)
    return held, changes


def input_sources(sequences, times, vdd, flops):
    """Kit buffers for the dco's inputs, one for each group that steps alike. With flops, the fine codes are
    launched as the logic launches them: fref from a kit buffer, ckr from the retimer netlist on ckv, and each bit
    registered on ckr's rise by its own kit flop into its own kit buffer. The retimer sits on the next stages'
    supply, which the power figure leaves out."""
    lines = []
    nodes = {}
    if flops:
        levels, changes = fref_levels(times)
        lines += [code_source("fref", "fref", levels, changes, vdd),
                  f"cw_fref fref 0 {CKV_WIRE_FF}f",
                  "xretimer fref ckv park ckr vdd_load 0 retimer",
                  CKR_LOAD]
    for name, levels, ports in shared_inputs(sequences):
        fine = [port for port in ports if port.startswith("fine")]
        if flops and fine:
            held, changes = launch_levels(levels, times)
            lines += [f"v{name} {name}_src 0 pwl({pwl(held, changes, vdd)})", f"r{name} {name}_src {name}_d 50"]
            for port in fine:
                lines += [f"x{port}_q ckr {name}_d 0 0 vlogic vlogic {port}_q sky130_fd_sc_hd__dfxtp_1",
                          f"x{port} {port}_q 0 0 vlogic vlogic {port} sky130_fd_sc_hd__buf_2"]
                nodes[port] = port
        others = [port for port in ports if not (flops and fine and port in fine)]
        if others:
            lines.append(code_source(name, name, levels, times, vdd))
            for port in others:
                nodes[port] = name
    return "\n".join(lines), nodes


def timeline(settings, start_ns=START_NS):
    """Start of each setting and its measuring window (s). settings are (band, fine, hold, window) in ns, and
    the first setting holds start_ns longer."""
    starts, windows = [], []
    time = 0.0
    for index, (_, _, hold, window) in enumerate(settings):
        starts.append(time)
        time += hold + (start_ns if index == 0 else 0.0)
        windows.append(((time - window) * 1e-9, time * 1e-9))
    return starts, windows, time


def deck(corner, settings, max_step_ps, data, temp=None, probes=("v(ckv)", "i(vsup)"), bypass_open=True,
         flops=False, start_ns=START_NS, parked_start=False, supply=None, supply_steps=()):
    """The testbench text and each setting's window (s). The bypass is closed for the first start_ns and, with
    bypass_open, opens then. With parked_start the dco is parked at the operating point and released early.
    supply_steps are (setting index, scale) pairs that ramp the dco and bias supply at those settings' starts."""
    starts, windows, stop = timeline(settings, start_ns)
    vdd = corner.vdd if supply is None else supply
    opening = start_ns if bypass_open else None
    times = list(starts)
    sequences = {f"band{bit}": [s[0] >> bit & 1 for s in settings] for bit in range(5)}
    sequences.update({f"fine{bit}": [s[1] >> bit & 1 for s in settings] for bit in range(8)})
    sources, nodes = input_sources(sequences, times, vdd, flops)
    control = []
    control.append(code_source("bypass", "bypass", [1, 0] if opening else [1], [0.0, opening or 0.0], vdd))
    control.append(code_source("park", "park", [1, 0] if parked_start else [0], [0.0, PARK_RELEASE_NS], vdd))
    control.append(code_source("quiet", "quiet", [0], [0.0], vdd))
    control.append(code_source("en", "en", [1], [0.0], vdd))
    ports = " ".join(nodes[f"band{bit}"] for bit in range(5)) + " " + " ".join(nodes[f"fine{bit}"] for bit in range(8))
    temperature = f".temp {temp}" if temp is not None else ""
    points = [f"0 {vdd}"]
    level = vdd
    for index, scale in supply_steps:
        points += [f"{starts[index]}n {level}", f"{starts[index] + SUPPLY_RAMP_NS}n {vdd * scale}"]
        level = vdd * scale
    supply_source = f"pwl({' '.join(points)})" if supply_steps else f"{vdd}"

    text = f"""* dco testbench
{corner.includes(kit_cells=True)}
{bias_include(corner)}
{outbuf_include(corner)}
{schematic_include(corner, "saff") if flops else ""}
{schematic_include(corner, "retimer") if flops else ""}
{temperature}
.option method=trap klu itl1=1000

* dco and bias supply, and the next stages' supply, each through the package to on-chip decoupling
vsup supply 0 {supply_source}
rsup supply pkg 1
lsup pkg vdd 1n
cdecouple vdd 0 1n
vsupl supply_load 0 {vdd}
rsupl supply_load pkg_load 1
lsupl pkg_load vdd_load 1n
cdecouple_load vdd_load 0 1n

* logic supply for the kit cells that drive the inputs
vlogic vlogic 0 {vdd}

* codes, bypass and park through kit cells
{sources}
{chr(10).join(control)}

xbias en ibias vdd 0 bias
xdco {ports} park bypass ibias ckv vdd 0 dco

* next stages on ckv
xout ckv clk_out vdd_load 0 outbuf
cout clk_out 0 {OUT_LOAD_PF}p
{NEXT_STAGES}
{"" if flops else RETIMER_INPUT}
cwire ckv 0 {CKV_WIRE_FF}f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(probes)}
tran 1p {stop + 0.1:.3f}n 0 {max_step_ps:.2f}p
wrdata {data} {' '.join(probes)}
quit
.endc
.end
"""
    return text, windows


def read_columns(path):
    """Columns of a wrdata file with vector names, by name; a missing or garbled file is a failure."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds no samples")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(columns, name):
    if name not in columns:
        raise BenchError(f"no vector {name} in the waveform")
    return columns[name]


def crossings(times, values, level, rising=True):
    """Times (s) where values cross level in the given direction, interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def cycle_means(times, values, edges):
    """Mean of values over each period between consecutive edges, as (mid time, mean)."""
    means = []
    index = 0
    for start, stop in zip(edges, edges[1:]):
        while index < len(times) and times[index] < start:
            index += 1
        area = 0.0
        position = index
        while position + 1 < len(times) and times[position + 1] <= stop:
            area += 0.5 * (values[position] + values[position + 1]) * (times[position + 1] - times[position])
            position += 1
        span = times[position] - times[index] if position > index else 0.0
        if span > 0.5 * (stop - start):
            means.append((0.5 * (start + stop), area / span))
    return means


def settled_value(samples, still=0.02e-3):
    """Final value and time constant of an exponential from three equal parts of (time, value) samples
    taken at its end; the last part's mean is taken as settled when the parts move by less than still."""
    if len(samples) < 6:
        raise BenchError("too few samples to judge settling")
    third = len(samples) // 3
    parts = [samples[index * third:(index + 1) * third] for index in range(3)]
    means = [sum(value for _, value in part) / len(part) for part in parts]
    spacing = (parts[2][0][0] - parts[0][0][0]) / 2
    first, second = means[1] - means[0], means[2] - means[1]
    if abs(second) < still:
        return means[2], None
    ratio = second / first if first else 0.0
    if not 0.0 < ratio < 0.95:
        raise BenchError(f"not an exponential settling: steps {first * 1e3:.3f} and {second * 1e3:.3f} mV")
    return means[2] + second * ratio / (1 - ratio), -spacing / math.log(ratio)


def settle_time(samples, final, tolerance, since):
    """Time (s) from since until the samples stay within tolerance of final."""
    late = [time for time, value in samples if abs(value - final) > tolerance]
    if not late:
        return 0.0
    if late[-1] >= samples[-1][0]:
        raise BenchError("still outside the tolerance at the end of the samples")
    return late[-1] - since


def step_ps(settings, process, steps_per_cycle, fastest=None):
    """Longest time step (ps) for steps_per_cycle steps in a period at fastest (Hz), or at the bound of
    fastest_hz for the fastest band in the settings."""
    bound = fastest if fastest is not None else fastest_hz(min(band for band, *_ in settings), process)
    if bound <= 0:
        raise BenchError(f"no frequency bound for the time step: {bound}")
    return 1e12 / (steps_per_cycle * bound)


def run(corner, folder, name, settings, temp=None, power_at=None, probes=("v(ckv)", "i(vsup)"),
        steps_per_cycle=STEPS_PER_CYCLE, fastest=None, **options):
    """Simulate the settings; return their frequencies (Hz) and, for index power_at, the supply power (mW). The
    time step is set by fastest (Hz), a bound taken from the band table, or else by fastest_hz."""
    folder = Path(folder)
    max_step_ps = step_ps(settings, corner.process, steps_per_cycle, fastest)
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    probes = tuple(probes) + tuple(probe for probe in ("v(xdco.vg)",) if probe not in probes)
    text, windows = deck(corner, settings, max_step_ps, data.name, temp, probes, **options)
    ngspice(folder, name, text)
    if not data.exists():
        raise BenchError(f"{name} wrote no waveform")
    supply = options.get("supply") or corner.vdd

    frequencies = []
    for (band, fine, _, window), (start, stop) in zip(settings, windows):
        if window <= 0:
            frequencies.append(None)
            continue
        result = measure("freq", data, "v(ckv)", "--level", supply / 2, "--from", start, "--to", stop)
        if "freq_hz" not in result or int(float(result.get("edges", 0))) < 3:
            raise BenchError(f"{name}: no frequency at band {band} fine {fine}")
        frequencies.append(float(result["freq_hz"]))
        if frequencies[-1] * max_step_ps * 1e-12 * steps_per_cycle > 1.0:
            raise BenchError(f"{name}: band {band} fine {fine} runs faster than the time step allows")

    if options.get("bypass_open", True):
        check_gate(corner, data, name, options.get("start_ns", START_NS) * 1e-9, supply)

    power = None
    if power_at is not None:
        start, stop = windows[power_at]
        result = measure("power", data, "i(vsup)", "--vdd", supply, "--from", start, "--to", stop)
        if "power_mw" not in result:
            raise BenchError(f"{name}: no power")
        power = float(result["power_mw"])
    return frequencies, power


def gate_samples(data, supply, start, stop):
    columns = read_columns(data)
    times = column(columns, "time")
    edges = [edge for edge in crossings(times, column(columns, "v(ckv)"), supply / 2) if start <= edge <= stop]
    return cycle_means(times, column(columns, "v(xdco.vg)"), edges)


def check_gate(corner, data, name, opening, supply):
    """The gate must be within GATE_SETTLED_V of its final value when the bypass opens."""
    samples = gate_samples(data, supply, opening - 45e-9, opening)
    final, _ = settled_value(samples)
    residual = abs(samples[-1][1] - final)
    if residual > GATE_SETTLED_V:
        raise BenchError(f"{name}: the header gate was {residual * 1e3:.2f} mV from its settled value when "
                         "the bypass opened")


def window_frequency(edges, start, stop):
    """Mean frequency (Hz) over the whole periods between start and stop (s)."""
    inside = [edge for edge in edges if start <= edge <= stop]
    if len(inside) < 2:
        raise BenchError(f"fewer than two ckv rises between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def band_settings():
    """Down the bands at code 0 and back up at code 255, so that one step alone changes the fine code; the
    gate takes about 5% of that step and needs a few of its time constants. Each window holds two rises at
    ss_hot."""
    settings = [(band, 0, 0.3 * period_ns(band) + 2.3 * period_ns(band), 2.3 * period_ns(band))
                for band in range(BANDS)]
    settings += [(band, FINE_MAX, (CODE_STEP_NS if band == BANDS - 1 else 0.3 * period_ns(band))
                  + 2.3 * period_ns(band), 2.3 * period_ns(band)) for band in reversed(range(BANDS))]
    return settings


def measure_bands(corner, folder):
    """Frequencies (Hz) at fine codes 0 and 255 of every band, from one transient with the bypass closed, as
    band search runs after park's release. The time step is set for 20 steps in the fastest band's period, which reads its
    frequency about 0.15% low against 50 steps (tt, 1.57 GHz)."""
    settings = band_settings()
    max_step_ps = 1e12 / (BAND_STEPS_PER_CYCLE * fastest_hz(0, corner.process))
    # a ring that outruns its process's bound (slow and cold, say) is measured once more on a step set from
    # the fastest frequency that the first run read
    for attempt in range(BAND_RUNS):
        table, fastest = band_run(corner, folder, settings, max_step_ps)
        if fastest * max_step_ps * 1e-12 * BAND_STEPS_PER_CYCLE <= 1.0:
            return table
        note(f"bands: {fastest / 1e9:.3f} GHz runs faster than a {max_step_ps:.1f} ps step allows, so the band "
             "run is repeated on a shorter step")
        max_step_ps = 1e12 / (BAND_STEPS_PER_CYCLE * fastest * FASTEST_MARGIN)
    raise BenchError(f"bands: {fastest / 1e9:.3f} GHz still runs faster than the time step allows")


def band_run(corner, folder, settings, max_step_ps):
    """The band table (Hz by band, codes 0 and 255) of one band run, and its fastest frequency."""
    data = Path(folder) / "bands.dat"
    data.unlink(missing_ok=True)
    text, windows = deck(corner, settings, max_step_ps, data.name, probes=("v(ckv)", "v(xdco.vg)"),
                         bypass_open=False, parked_start=True, start_ns=PARKED_START_NS)
    ngspice(folder, "bands", text)
    columns = read_columns(data)
    edges = crossings(column(columns, "time"), column(columns, "v(ckv)"), corner.vdd / 2)
    table = {}
    for (band, code, _, _), (start, stop) in zip(settings, windows):
        frequency = window_frequency(edges, start, stop)
        low, high = table.get(band, (None, None))
        table[band] = (frequency, high) if code == 0 else (low, frequency)
    return table, max(max(pair) for pair in table.values())


def fine_curve(corner, folder, band, codes, temp=None, power_at=None, name=None, **options):
    """Frequencies (Hz) at the given fine codes of one band, with the bypass open once the gate has settled;
    with power_at, also the power (mW) there."""
    window = window_ns(band)
    settings = [(band, code, CODE_SETTLE_NS + window, window) for code in codes]
    label = name or f"fine_b{band}" + ("" if temp is None else f"_t{temp:g}")
    frequencies, power = run(corner, folder, label, settings, temp, power_at, **options)
    return (frequencies, power) if power_at is not None else frequencies


def choose_band(table, target=TARGET_HZ):
    """The band that puts the target nearest mid fine code, from a straight line through codes 0 and 255."""
    best = None
    for band, (low, high) in table.items():
        if not low < target < high:
            continue
        code = FINE_MAX * (target - low) / (high - low)
        if best is None or abs(code - FINE_MID) < best[1]:
            best = (band, abs(code - FINE_MID))
    if best is None:
        raise BenchError(f"no band holds {target / 1e9:g} GHz")
    return best[0]


def worst_overlap(table):
    """Worst overlap (%) of adjacent bands, either of which reaches into the operating range."""
    worst = None
    for band in range(BANDS - 1):
        faster, slower = table[band], table[band + 1]
        if not any(low < RANGE_HZ[1] and high > RANGE_HZ[0] for low, high in (faster, slower)):
            continue
        span = min(faster[1] - faster[0], slower[1] - slower[0])
        overlap = 100.0 * (slower[1] - faster[0]) / span
        worst = overlap if worst is None else min(worst, overlap)
    if worst is None:
        raise BenchError("no band reaches into 0.7 to 1.1 GHz")
    return worst


def relative_change(low, high):
    return (high - low) / (0.5 * (high + low))


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting for the small normal equations of phase_kick."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column_index in range(size):
        pivot = max(range(column_index, size), key=lambda row: abs(rows[row][column_index]))
        if abs(rows[pivot][column_index]) < 1e-30:
            raise BenchError("phase fit is singular")
        rows[column_index], rows[pivot] = rows[pivot], rows[column_index]
        for row in range(column_index + 1, size):
            factor = rows[row][column_index] / rows[column_index][column_index]
            for index in range(column_index, size + 1):
                rows[row][index] -= factor * rows[column_index][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][index] * result[index]
                                            for index in range(row + 1, size))) / rows[row][row]
    return result


def phase_kick(edges, switch, before=KICK_BEFORE, skip=KICK_SKIP, after=KICK_AFTER):
    """Phase error (s) that a code step leaves against an ideal frequency step, at the first ckv rise after
    switch (the dac's switching). Edges are ckv rise times (s). One fit takes both sides: a common quadratic
    drift, and after the step its own offset and period; the offset is the kick, positive when the edges come
    late."""
    edges = sorted(edges)
    later = [index for index, time in enumerate(edges) if time > switch]
    if not later:
        raise BenchError(f"no ckv edge after the step at {switch:.4e} s")
    step = later[0]
    if step < before or step + skip + after > len(edges):
        raise BenchError(f"too few ckv edges around the step at {switch:.4e} s")
    period = (edges[step] - edges[step - before]) / before
    rows, values = [], []
    for index in list(range(step - before, step + 1)) + list(range(step + skip, step + skip + after)):
        cycle = index - step
        late = 1.0 if cycle > 0 else 0.0
        rows.append([1.0, cycle, cycle * cycle, late, late * cycle])
        values.append((edges[index] - edges[step]) / period)
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(5)] for i in range(5)]
    right = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(5)]
    return solve(normal, right)[3] * period


def worst_kick(kicks):
    """The carry step whose kick has the largest magnitude, and that kick."""
    if not kicks:
        raise BenchError("no carry kicks")
    return max(kicks.items(), key=lambda item: abs(item[1]))


def retime_margins(arrivals, pulses):
    """Time (s) between each code arrival and the nearer of the retiming pulses around it. pulses are (start,
    end) pairs; an arrival inside a pulse gives a negative margin."""
    if not arrivals:
        raise BenchError("no code arrival to judge")
    pulses = sorted(pulses)
    margins = []
    for arrival in arrivals:
        before = [end for start, end in pulses if start <= arrival]
        after = [start for start, _ in pulses if start > arrival]
        if not before or not after:
            raise BenchError(f"no retiming pulse on both sides of the arrival at {arrival:.4e} s")
        margins.append(min(arrival - before[-1], after[0] - arrival))
    return margins


def launch(rise, ckr_rises, falls):
    """The phase of a reference rise after the ckv fall before it, as a share of that period, and the ckv fall that
    took it: the last fall before the ckr rise that follows. A rise just after a fall can still be taken by that
    fall, inside the retimer's aperture, so it may be the fall before the rise or either of the two after it."""
    before = [fall for fall in falls if fall <= rise]
    after = [fall for fall in falls if fall > rise]
    made = [time for time in ckr_rises if time > rise]
    if not before or len(after) < 2:
        raise BenchError(f"ckv falls do not bracket the reference rise at {rise:.4e} s")
    if not made:
        raise BenchError(f"no ckr rise followed the reference rise at {rise:.4e} s")
    taken = [fall for fall in falls if fall < made[0]][-1]
    if taken not in (before[-1], *after[:2]):
        raise BenchError(f"the ckr rise at {made[0]:.4e} s came from no fall near the reference rise")
    return (rise - before[-1]) / (after[0] - before[-1]), taken


def joined_windows(first, second):
    """The union of two lists of (start, end) windows (s), overlapping ones joined."""
    joined = []
    for start, end in sorted(first + second):
        if joined and start <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], end))
        else:
            joined.append((start, end))
    return joined


def retime_coverage(margins, toggled, targets=RANGE_HZ, tolerance=0.1):
    """For each target frequency (Hz), the band whose code toggles ran nearest it, that frequency and the band's
    smallest retiming margin (s). margins and toggled map a band to its margin and its frequency during the
    toggles; a target with no toggles within tolerance of it is a failure."""
    covered = {}
    for target in targets:
        near = [(abs(frequency - target), band) for band, frequency in toggled.items()
                if abs(frequency - target) <= tolerance * target]
        if not near:
            raise BenchError(f"no code toggles ran within {100 * tolerance:g}% of {target / 1e9:g} GHz")
        band = min(near)[1]
        if band not in margins:
            raise BenchError(f"band {band} toggled but has no retiming margin")
        covered[target] = (band, toggled[band], margins[band])
    return covered


def pulse_windows(times, values, level, low=False):
    """(start, end) times (s) of the pulses in values, high ones or, with low, low ones."""
    rises = crossings(times, values, level, rising=not low)
    falls = crossings(times, values, level, rising=low)
    windows = []
    for rise in rises:
        ends = [fall for fall in falls if fall > rise]
        if ends:
            windows.append((rise, ends[0]))
    return windows


def carry_settings(band, period, fast_band, slow_band, fast_period, slow_period):
    """Gain codes, then each carry up and back, then code toggles in the fastest and slowest bands in use;
    each setting is (band, fine, hold, window) in ns."""
    window = 3.6 * period
    hold = (KICK_BEFORE + KICK_SKIP + KICK_AFTER + 2) * period
    # a code reaches the dac within three ckv periods of the reference rise: the fall that takes the rise, the
    # register and its buffer, and the retiming pulse
    settings = [(band, code, BYPASS_OPEN_NS + 3 * period + CODE_SETTLE_NS + window, window)
                for code in (FINE_MID - KDCO_STEP, FINE_MID + KDCO_STEP, FINE_MID)]
    steps = []
    lead = (3 + KICK_BEFORE + 1) * period
    for code in CARRIES:
        for before, after in ((code, code + 1), (code + 1, code)):
            if settings[-1][1] != before:
                settings.append((band, before, lead, 0.0))
            settings.append((band, after, hold, 0.0))
            steps.append((before, after, len(settings) - 1))
    toggles = []
    for other, other_period in ((fast_band, fast_period), (slow_band, slow_period)):
        settings.append((other, FINE_MID, TOGGLE_PERIODS * other_period, 0.0))
        for count in range(FREF_PHASES):
            settings.append((other, FINE_MID - 1 if count % 2 == 0 else FINE_MID,
                             (TOGGLE_PERIODS + 1.0 / FREF_PHASES) * other_period, 0.0))
            toggles.append(len(settings) - 1)
    # the supply steps with the bypass open, so the gate follows vdd through the filter capacitor and the
    # bias's own change stays behind the filter
    supplies = []
    for scale in (1.0, 1 - SUPPLY_STEP, 1 + SUPPLY_STEP):
        settings.append((band, FINE_MID, (SUPPLY_RAMP_NS if scale != 1.0 else 3 * period) + CODE_SETTLE_NS
                         + 2 * period + window, window))
        supplies.append((len(settings) - 1, scale))
    return settings, steps, toggles, supplies


def dac_run(corner, folder, band, period_s, fast_band, slow_band, table, start_ns):
    """One run at the band that holds 1.0 GHz: K_DCO, power, the carry kicks, and the retiming margin there and
    in the fastest and slowest bands in use, with the codes launched as the logic launches them."""
    period = period_s * 1e9
    fast_period = 2e9 / sum(table[fast_band])
    slow_period = 2e9 / sum(table[slow_band])
    settings, steps, toggles, supplies = carry_settings(band, period, fast_band, slow_band, fast_period, slow_period)
    probes = (["v(ckv)", "i(vsup)", "v(fref)", "v(ckr)", "v(xdco.pulse)", "v(xdco.pulseb)"]
              + [f"v(xdco.i{bit})" for bit in range(8)])
    name = f"dac_b{band}"
    gain = settings[:3]
    fastest = FASTEST_MARGIN * max(table[other][1] for other in (band, fast_band, slow_band))
    frequencies, power = run(corner, folder, name, settings, power_at=2, probes=probes, flops=True,
                             start_ns=start_ns, steps_per_cycle=DAC_STEPS_PER_CYCLE, fastest=fastest,
                             supply_steps=[step for step in supplies if step[1] != 1.0])
    supplied = [frequencies[index] for index, _ in supplies]
    frequencies = frequencies[:len(gain)]
    data = Path(folder) / f"{name}.dat"
    columns = read_columns(data)
    times = column(columns, "time")
    level = corner.vdd / 2
    edges = crossings(times, column(columns, "v(ckv)"), level)
    falls = crossings(times, column(columns, "v(ckv)"), level, rising=False)
    fref_rises = crossings(times, column(columns, "v(fref)"), level)
    ckr_rises = crossings(times, column(columns, "v(ckr)"), level)
    # the pass gates conduct while either line is on, and the pmos line lags by its inverter
    pulses = joined_windows(pulse_windows(times, column(columns, "v(xdco.pulse)"), level),
                            pulse_windows(times, column(columns, "v(xdco.pulseb)"), level, low=True))
    starts, _, _ = timeline(settings, start_ns)

    def arrivals(index):
        """Times (s) at which the code of setting index reaches the pass gates, one for each bit that moves."""
        source = starts[index] * 1e-9
        stop = (starts[index + 1] * 1e-9) if index + 1 < len(starts) else times[-1]
        found = []
        for bit in range(8):
            if (settings[index][1] ^ settings[index - 1][1]) >> bit & 1:
                moved = [time for time in crossings(times, column(columns, f"v(xdco.i{bit})"), level)
                         + crossings(times, column(columns, f"v(xdco.i{bit})"), level, rising=False)
                         if source < time < stop]
                if not moved:
                    raise BenchError(f"{name}: bit {bit} did not reach the dco after setting {index}")
                found.append(min(moved))
        return found

    kicks = {}
    margins = {}
    for before, after, index in steps:
        arrived = arrivals(index)
        taken = [start for start, _ in pulses if start > max(arrived)]
        if not taken:
            raise BenchError(f"{name}: no retiming pulse after the step {before} to {after}")
        kicks[(before, after)] = phase_kick(edges, taken[0])
        margins.setdefault(band, []).extend(retime_margins(arrived, pulses))
    toggled = {}
    launches = []
    for index in toggles:
        other = settings[index][0]
        arrived = arrivals(index)
        margin = min(retime_margins(arrived, pulses))
        margins.setdefault(other, []).append(margin)
        rise = [time for time in fref_rises if time >= starts[index] * 1e-9]
        if not rise:
            raise BenchError(f"{name}: no reference rise at setting {index}")
        phase, fall = launch(rise[0], ckr_rises, falls)
        launches.append((other, phase, max(arrived) - fall, margin))
        toggled.setdefault(other, []).append(window_frequency(edges, starts[index] * 1e-9,
                                                              (starts[index] + settings[index][2]) * 1e-9))
    kdco = (frequencies[1] - frequencies[0]) / (2 * KDCO_STEP)
    pushing = 100.0 * relative_change(supplied[1], supplied[2]) / (2 * SUPPLY_STEP * corner.vdd)
    return {"kdco": kdco, "mid": frequencies[2], "power": power, "kicks": kicks, "supplied": supplied,
            "pushing": pushing, "margins": {key: min(values) for key, values in margins.items()},
            "toggled": {key: sum(values) / len(values) for key, values in toggled.items()}, "launches": launches}


def wake_settle(corner, folder):
    """Time (s) from park's release until the header gate stays within GATE_SETTLED_V of its settled value, and
    the closed bypass's time constant (s), from the start of the band run. A gate still outside at the band
    table's start is carried on along the exponential fitted to its tail."""
    data = Path(folder) / "bands.dat"
    release = PARK_RELEASE_NS * 1e-9
    samples = gate_samples(data, corner.vdd, release, PARKED_START_NS * 1e-9)
    final, tau = settled_value(samples[len(samples) // 2:])
    if tau is None:
        raise BenchError("the gate's time constant could not be read from the band run")
    end, last = samples[-1]
    if abs(last - final) <= GATE_SETTLED_V:
        return settle_time(samples, final, GATE_SETTLED_V, release), tau
    return end + tau * math.log(abs(last - final) / GATE_SETTLED_V) - release, tau


def static_frequency(corner, folder, band, code, name, start_ns, fastest, temp=None, supply=None):
    """Frequency (Hz) at one code with the bypass closed, start_ns after the ring's start, at a time step for
    fastest (Hz). Only differences of these runs are used, so they share the dac run's steps a cycle."""
    window = 3.6 * period_ns(band)
    frequencies, _ = run(corner, folder, name, [(band, code, window, window)], temp, probes=("v(ckv)",),
                         steps_per_cycle=DAC_STEPS_PER_CYCLE, fastest=fastest, bypass_open=False,
                         start_ns=start_ns, supply=supply)
    return frequencies[0]


def band_table(corner):
    table = measure_bands(corner, corner.folder)
    for band in range(BANDS):
        low, high = table[band]
        note(f"band {band:2d} {low / 1e9:.4f} {high / 1e9:.4f} GHz")
    return table


def range_figures(table):
    missing = [band for band in range(BANDS) if None in table.get(band, (None, None))]
    if missing:
        raise BenchError(f"the band table has no frequencies for bands {missing}")
    figure("fmin_ghz", table[BANDS - 1][0] / 1e9)
    figure("fmax_ghz", table[0][1] / 1e9)
    figure("overlap_pct", worst_overlap(table), 3)


def range_body(corner):
    range_figures(band_table(corner))


def body(corner):
    folder = corner.folder
    table = band_table(corner)
    wake, tau = wake_settle(corner, folder)

    band = choose_band(table)
    fast_band = choose_band(table, RANGE_HZ[1])
    slow_band = choose_band(table, RANGE_HZ[0])
    low, high = table[band]
    start_ns = SETTLE_TIME_CONSTANTS * tau * 1e9
    static_ns = STATIC_TIME_CONSTANTS * tau * 1e9
    fastest = FASTEST_MARGIN * high

    # the dac run and the four static runs are independent, so they run side by side, one ngspice each
    def static_runs():
        hot = static_frequency(corner, folder, band, FINE_MID, "hot", static_ns, fastest, temp=corner.temp + TEMP_STEP)
        cold = static_frequency(corner, folder, band, FINE_MID, "cold", static_ns, fastest,
                                temp=corner.temp - TEMP_STEP)
        supplies = [static_frequency(corner, folder, band, FINE_MID, f"supply_{scale:g}", static_ns, fastest,
                                     supply=corner.vdd * scale) for scale in (1 - SUPPLY_STEP, 1 + SUPPLY_STEP)]
        return hot, cold, supplies

    with ThreadPoolExecutor(max_workers=2) as pool:
        statics = pool.submit(static_runs)
        dac = dac_run(corner, folder, band, 2.0 / (low + high), fast_band, slow_band, table, start_ns)
        hot, cold, supplies = statics.result()

    for (before, after), kick in dac["kicks"].items():
        note(f"carry {before} to {after}: {kick * 1e12:+.2f} ps")
    for other, margin in dac["margins"].items():
        note(f"band {other}: smallest retiming margin {margin * 1e12:.0f} ps")
    for target, (other, frequency, margin) in retime_coverage(dac["margins"], dac["toggled"]).items():
        note(f"codes toggled at {frequency / 1e9:.3f} GHz (band {other}, for {target / 1e9:g} GHz): smallest "
             f"retiming margin {margin * 1e12:.0f} ps")
    for other, phase, delay, margin in dac["launches"]:
        note(f"band {other}, fref {phase:.2f} of a period after a ckv fall: codes at the pass gates "
             f"{delay * 1e12:.0f} ps after the fall that made ckr, margin {margin * 1e12:.0f} ps")
    (kick_from, kick_to), kick = worst_kick(dac["kicks"])
    note(f"worst carry {kick_from} to {kick_to}")

    stepped = dac["supplied"][1:]
    note(f"band {band} holds 1.0 GHz: {low / 1e9:.4f} to {high / 1e9:.4f} GHz, mid code {dac['mid'] / 1e9:.5f} GHz; "
         f"{cold / 1e9:.5f} and {hot / 1e9:.5f} GHz at -+{TEMP_STEP:g} C, {supplies[0] / 1e9:.5f} and "
         f"{supplies[1] / 1e9:.5f} GHz at -+{100 * SUPPLY_STEP:g}% supply in runs of their own, "
         f"{stepped[0] / 1e9:.5f} and {stepped[1] / 1e9:.5f} GHz on supply steps with the bypass open")
    note(f"bands in use at 0.7 and 1.1 GHz: {slow_band} and {fast_band}; closed bypass time constant "
         f"{tau * 1e9:.1f} ns, so the dac run opened the bypass at {start_ns:.0f} ns")

    range_figures(table)
    figure("fine_range_pct", 100.0 * relative_change(low, high), 3)
    figure("kdco_mhz", dac["kdco"] / 1e6)
    figure("tc_ppm_per_c", relative_change(cold, hot) / (2 * TEMP_STEP) * 1e6, 3)
    figure("power_mw", dac["power"])
    figure("carry_kick_ps", abs(kick) * 1e12)
    figure("pushing_pct_per_v", 100.0 * relative_change(*supplies) / (2 * SUPPLY_STEP * corner.vdd))
    figure("pushing_open_pct_per_v", dac["pushing"])
    figure("retime_margin_ps", min(dac["margins"].values()) * 1e12)
    figure("code_arrival_ps", max(delay for _, _, delay, _ in dac["launches"]) * 1e12)
    figure("wake_settle_us", wake * 1e6)
    figure("gate_tau_closed_ns", tau * 1e9)


def chosen_body(argv):
    parser = argparse.ArgumentParser(prog="dco.py", description="dco testbench")
    parser.add_argument("--range", action="store_true",
                        help="the band table alone, for the range figures (fmin_ghz, fmax_ghz, overlap_pct)")
    return range_body if parser.parse_args(argv).range else body


if __name__ == "__main__":
    main(chosen_body(sys.argv[1:]))
