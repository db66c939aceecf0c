#!/usr/bin/env python3
"""Ring DCO with its bias and the real loads on ckv: bands, fine-tune gain, DAC bit weights, temperature
coefficient, supply pushing and the phase kick of the fine DAC's carries.

The lock and loop benches import measure_bands, fine_curve, choose_band, bit_weights and dco_parameters.
Frequencies are in Hz, and every run is a transient at the corner's own temperature unless temp is given.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import ROOT, BenchError, main, measure, figure, ngspice, note

BANDS = 32
FINE_MAX = 255
FINE_MID = 128
KDCO_STEP = 32
TARGET_HZ = 1.0e9
RANGE_HZ = (0.7e9, 1.1e9)
TEMP_STEP = 20.0
SUPPLY_STEP = 0.05
CARRIES = (31, 63, 127, 191, 223)

START_NS = 20.0
CODE_SETTLE_NS = 6.0
WEIGHT_SETTLE_NS = 6.0
STEPS_PER_CYCLE = 50
BAND_GROUPS = (range(0, 11), range(11, 22), range(22, 32))
# typical band 0 frequency at fine 0, its slope over the bands, and each process's period against typical,
# with a margin; run() stops when a window holds fewer than three edges or a period has too few steps
TYPICAL_HZ = 1.47e9
BAND_SLOPE = 0.075
PROCESS_SLOWER = {"tt": 1.2, "ss": 1.75, "ff": 1.2, "sf": 1.5, "fs": 1.5}
PROCESS_FASTER = {"tt": 1.1, "ss": 0.85, "ff": 1.55, "sf": 1.1, "fs": 1.1}
EDGE_PS = 60
OUT_LOAD_PF = 0.5
CKV_WIRE_FF = 20

# carry run: cycles fitted before and after each step, and cycles left out after it while the dac settles
KICK_BEFORE = 8
KICK_SKIP = 3
KICK_AFTER = 8
BYPASS_SETTLE_NS = 30.0

# the bias on a supply of its own that is not stepped, for the dco's own share of the pushing
FIXED_BIAS = """vfixed fixed_src 0 {vdd}
rfixed fixed_src fixed_pkg 1
lfixed fixed_pkg fixed 1n
cfixed fixed 0 1n
xbias en ibias fixed 0 bias"""

# loads on ckv and where their other inputs go: quiet is a kit buffer's low output, fref_low a 50 ohm low
LOADS = {
    "outbuf": {"clk_out": "clk_out"},
    "tdc": {"fref": "fref_low", "tdc_open": "quiet", "en": "quiet", "lsb": "quiet"},
    "retimer": {"fref": "fref_low", "park": "quiet"},
    "vcount": {"ckr": "quiet", "rstb": "quiet", "wide": "quiet",
               **{f"open_at{bit}": "quiet" for bit in range(4)}},
}
# the whole tdc netlist costs about four times the rest of the deck while its window is shut, and ckv then
# sees only its chain gate, so most runs put a kit nand2 of about the same input there; check_load()
# compares the two at the chosen band
TDC_STAND_IN = "xload_tdc_gate ckv quiet 0 0 vdd_load vdd_load tdc_gate_y sky130_fd_sc_hd__nand2_4"
NEEDED = ("dco", "bias", "saff", "outbuf", "tdc", "retimer", "vcount")


def period_ns(band, process):
    """Longest period expected at fine code 0 of the band at this process."""
    return PROCESS_SLOWER.get(process, 1.75) * (1 + BAND_SLOPE * band) / TYPICAL_HZ * 1e9


def fastest_hz(band, process):
    """Highest frequency expected at fine code 255 of the band; sets the time step of a run."""
    return PROCESS_FASTER.get(process, 1.55) * 1.2 * TYPICAL_HZ / (1 + BAND_SLOPE * band)


def window_ns(band, process):
    return 3.2 * period_ns(band, process)


def subckt_ports(text, cell):
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if not found:
        return None
    return [port for port in found.group(1).replace("\n+", " ").split() if "=" not in port]


def netlist_includes(corner):
    """The netlist, then the ip netlist of every needed cell that it lacks, with each cell's ports."""
    text = corner.netlist.read_text()
    lines = [corner.includes(kit_cells=True)]
    ports = {}
    for cell in NEEDED:
        found = subckt_ports(text, cell)
        if found is None:
            path = ROOT / "ip" / f"{cell}.spice"
            if not path.exists():
                raise BenchError(f"no subcircuit {cell} in {corner.netlist} and no {path}")
            found = subckt_ports(path.read_text(), cell)
            if found is None:
                raise BenchError(f"{path} holds no subcircuit {cell}")
            lines.append(f".include {path}")
        ports[cell] = found
    return "\n".join(lines), ports


def load_instances(ports, whole_tdc=False):
    lines = [] if whole_tdc else [TDC_STAND_IN]
    for cell, nets in LOADS.items():
        if cell == "tdc" and not whole_tdc:
            continue
        if "ckv" not in ports[cell]:
            raise BenchError(f"{cell} has no ckv port")
        names = []
        for port in ports[cell]:
            if port == "ckv":
                names.append("ckv")
            elif port == "vdd":
                names.append("vdd_load")
            elif port == "vss":
                names.append("0")
            else:
                names.append(nets.get(port, f"{cell}_{port}"))
        lines.append(f"xload_{cell} {' '.join(names)} {cell}")
    return "\n".join(lines)


def pwl(levels, times, vdd):
    """PWL points for a logic level that takes levels (0 or 1) at times (ns), with real edges."""
    points = [f"0 {levels[0] * vdd}"]
    for level, previous, time in zip(levels[1:], levels, times[1:]):
        if level != previous:
            points += [f"{time}n {previous * vdd}", f"{time * 1000 + EDGE_PS}p {level * vdd}"]
    return " ".join(points)


def code_sources(settings, starts, vdd, flops=False):
    """Band, fine and bypass through kit buffers; with flops, the fine bits first pass kit flops on ckv, so
    that they change a clock-to-output delay after a ckv rise, as the logic's do."""
    lines = []
    for bit in range(5):
        lines += [f"vband{bit} band{bit}_src 0 pwl({pwl([s[0] >> bit & 1 for s in settings], starts, vdd)})",
                  f"rband{bit} band{bit}_src band{bit}_in 50",
                  f"xband{bit} band{bit}_in 0 0 vlogic vlogic band{bit} sky130_fd_sc_hd__buf_2"]
    if flops:
        lines.append("xckq ckv 0 0 vlogic vlogic ckq sky130_fd_sc_hd__buf_2")
    for bit in range(8):
        lines += [f"vfine{bit} fine{bit}_src 0 pwl({pwl([s[1] >> bit & 1 for s in settings], starts, vdd)})",
                  f"rfine{bit} fine{bit}_src fine{bit}_d 50"]
        if flops:
            lines += [f"xfineq{bit} ckq fine{bit}_d 0 0 vlogic vlogic fine{bit}_q sky130_fd_sc_hd__dfxtp_1",
                      f"xfine{bit} fine{bit}_q 0 0 vlogic vlogic fine{bit} sky130_fd_sc_hd__buf_2"]
        else:
            lines.append(f"xfine{bit} fine{bit}_d 0 0 vlogic vlogic fine{bit} sky130_fd_sc_hd__buf_2")
    lines += [f"vbypass bypass_src 0 pwl({pwl([s[2] for s in settings], starts, vdd)})",
              "rbypass bypass_src bypass_in 50",
              "xbypass bypass_in 0 0 vlogic vlogic bypass sky130_fd_sc_hd__buf_2"]
    return "\n".join(lines)


def timeline(settings):
    """Start of each setting and its measuring window (s); settings are (band, fine, bypass, hold, window) in ns."""
    starts, windows = [], []
    time = 0.0
    for index, (_, _, _, hold, window) in enumerate(settings):
        starts.append(time)
        time += hold + (START_NS if index == 0 else 0.0)
        windows.append(((time - window) * 1e-9, time * 1e-9))
    return starts, windows, time


def deck(corner, settings, max_step_ps, data, probes, temp=None, supply=None, fixed_bias=False,
         flops=False, whole_tdc=False):
    """The testbench text and each setting's window."""
    starts, windows, stop = timeline(settings)
    includes, ports = netlist_includes(corner)
    vdd = corner.vdd if supply is None else supply
    temperature = f".temp {temp}" if temp is not None else ""
    initial = ".ic v(xdco.n1)=0 v(xdco.ckl)=0 " + " ".join(
        f"v(xdco.qb{bit})={0 if settings[0][1] >> bit & 1 else corner.vdd}" for bit in range(8))
    if fixed_bias:
        bias = FIXED_BIAS.format(vdd=corner.vdd)
    else:
        bias = "xbias en ibias vdd 0 bias"

    text = f"""* dco testbench
{includes}
{temperature}
.option method=trap bypass=1 klu itl1=1000 gminsteps=50 srcsteps=50

* the ring and the retiming flops start from a valid state: at the ring's balance point the flops' outputs
* sit mid-rail and the dac drivers draw about 0.3 A, and the operating point with the bias then fails
{initial}

* dco and bias supply, and the next stages' supply, each through the package to on-chip decoupling
vsup supply 0 {vdd}
rsup supply pkg 1
lsup pkg vdd 1n
cdecouple vdd 0 1n
vsupl supply_load 0 {vdd}
rsupl supply_load pkg_load 1
lsupl pkg_load vdd_load 1n
cdecouple_load vdd_load 0 1n

* logic supply for the code buffers and flops
vlogic vlogic 0 {corner.vdd}

* codes and static inputs through kit cells
{code_sources(settings, starts, corner.vdd, flops)}
ven en_src 0 {corner.vdd}
ren en_src en_in 50
xen en_in 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
vpark park_src 0 0
rpark park_src park_in 50
xpark park_in 0 0 vlogic vlogic park sky130_fd_sc_hd__buf_2
vquiet quiet_src 0 0
rquiet quiet_src quiet_in 50
xquiet quiet_in 0 0 vlogic vlogic quiet sky130_fd_sc_hd__buf_2
rfref fref_low 0 50

{bias}
xdco {' '.join(port if port != 'vss' else '0' for port in ports['dco'])} dco

* next stages on ckv: output buffer into its load, tdc chain input, retimer and counter clock
{load_instances(ports, whole_tdc)}
cout clk_out 0 {OUT_LOAD_PF}p
cwire ckv 0 {CKV_WIRE_FF}f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop + 0.1:.3f}n 0 {max_step_ps:.2f}p
wrdata {data} {' '.join(probes)}
quit
.endc
.end
"""
    return text, windows


def run(corner, folder, name, settings, temp=None, power_at=None, supply=None, fixed_bias=False,
        probes=("v(ckv)", "i(vsup)"), whole_tdc=False):
    """Simulate the settings; return their frequencies (Hz) and, for index power_at, the supply power (mW)."""
    folder = Path(folder)
    max_step_ps = 1e12 / (STEPS_PER_CYCLE * fastest_hz(min(s[0] for s in settings), corner.process))
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    text, windows = deck(corner, settings, max_step_ps, data.name, probes, temp, supply, fixed_bias,
                         whole_tdc=whole_tdc)
    ngspice(folder, name, text)
    if not data.exists():
        raise BenchError(f"{name} wrote no waveform")

    frequencies = []
    for (band, fine, _, _, _), (start, stop) in zip(settings, windows):
        result = measure("freq", data, "v(ckv)", "--level", corner.vdd / 2, "--from", start, "--to", stop)
        if "freq_hz" not in result or int(float(result.get("edges", 0))) < 3:
            raise BenchError(f"{name}: no frequency at band {band} fine {fine}")
        frequencies.append(float(result["freq_hz"]))
        if frequencies[-1] * max_step_ps * 1e-12 * STEPS_PER_CYCLE > 1.0:
            raise BenchError(f"{name}: band {band} fine {fine} runs faster than the time step allows")

    power = None
    if power_at is not None:
        start, stop = windows[power_at]
        result = measure("power", data, "i(vsup)", "--vdd", corner.vdd if supply is None else supply,
                         "--from", start, "--to", stop)
        if "power_mw" not in result:
            raise BenchError(f"{name}: no power")
        power = float(result["power_mw"])
    return frequencies, power


def measure_bands(corner, folder):
    """Frequencies (Hz) at fine codes 0 and 255 of every band, from one transient a group of bands."""
    table = {}
    for index, group in enumerate(BAND_GROUPS):
        # down the group at code 0 and back up at code 255, so that all but one step change the band alone
        period = {band: period_ns(band, corner.process) for band in group}
        window = {band: window_ns(band, corner.process) for band in group}
        settings = [(band, 0, 1, 0.6 * period[band] + window[band], window[band]) for band in group]
        settings += [(band, FINE_MAX, 1, (CODE_SETTLE_NS if band == group[-1] else 0.6 * period[band]) + window[band],
                      window[band]) for band in reversed(group)]
        frequencies, _ = run(corner, folder, f"bands{index}", settings)
        for (band, code, _, _, _), frequency in zip(settings, frequencies):
            low, high = table.get(band, (None, None))
            table[band] = (frequency, high) if code == 0 else (low, frequency)
    return table


def fine_curve(corner, folder, band, codes, temp=None, power_at=None, name=None, supply=None,
               fixed_bias=False, settle_ns=CODE_SETTLE_NS, whole_tdc=False):
    """Frequencies (Hz) at the given fine codes of one band; with power_at, also the power (mW) there."""
    window = window_ns(band, corner.process)
    settings = [(band, code, 1, settle_ns + window, window) for code in codes]
    label = name or f"fine_b{band}" + ("" if temp is None else f"_t{temp:g}")
    frequencies, power = run(corner, folder, label, settings, temp, power_at, supply, fixed_bias,
                             whole_tdc=whole_tdc)
    return (frequencies, power) if power_at is not None else frequencies


def choose_band(table):
    """The band that puts the target nearest mid fine code, from a straight line through codes 0 and 255."""
    best = None
    for band, (low, high) in table.items():
        if not low < TARGET_HZ < high:
            continue
        code = FINE_MAX * (TARGET_HZ - low) / (high - low)
        if best is None or abs(code - FINE_MID) < best[1]:
            best = (band, abs(code - FINE_MID))
    if best is None:
        raise BenchError("no band holds 1.0 GHz")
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


def weight_codes():
    """Bits switched on one at a time from code 0 up to 255, so that every step is a single bit's weight."""
    return [(1 << count) - 1 for count in range(9)]


def weights_from(codes, frequencies):
    """Bit weights (Hz) from the frequencies at weight_codes(): each is the step that its bit made."""
    if len(codes) != len(frequencies) or codes != weight_codes():
        raise BenchError("bit weights need one frequency at each of weight_codes()")
    return [high - low for low, high in zip(frequencies, frequencies[1:])]


def bit_weights(corner, folder, band):
    """The frequency at fine code 0 and the eight DAC bit weights (Hz) of one band."""
    codes = weight_codes()
    frequencies = fine_curve(corner, folder, band, codes, name=f"weights_b{band}", settle_ns=WEIGHT_SETTLE_NS)
    zero = frequencies[0]
    return zero, weights_from(codes, frequencies)


def relative_change(low, high):
    return (high - low) / (0.5 * (high + low))


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting for the small normal equations of phase_kick."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-30:
            raise BenchError("phase fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][index] * result[index]
                                            for index in range(row + 1, size))) / rows[row][row]
    return result


def phase_kick(edges, switch, before=KICK_BEFORE, skip=KICK_SKIP, after=KICK_AFTER):
    """Phase error (s) that a code step leaves against an ideal frequency step at the first ckv rise after
    switch (the edge that retimes the code). Edges are ckv rise times (s). One fit takes both sides: a common
    quadratic drift, and after the step its own offset and period; the offset is the kick, positive when
    the edges come late."""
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


def carry_settings(band, period):
    """Each carry up and back down, with bypass closed while the start settles and open from then on.
    period is the ckv period (ns) near the carries."""
    hold = (KICK_BEFORE + KICK_SKIP + KICK_AFTER + 4) * period
    settings = [(band, CARRIES[0], 1, BYPASS_SETTLE_NS, 0.0), (band, CARRIES[0], 0, hold, 0.0)]
    steps = []
    for code in CARRIES:
        for before, after in ((code, code + 1), (code + 1, code)):
            if settings[-1][1] != before:
                settings.append((band, before, 0, hold, 0.0))
            settings.append((band, after, 0, hold, 0.0))
            steps.append((before, after, len(settings) - 1))
    return settings, steps


def carry_kicks(corner, folder, band, frequency):
    """Phase kick (s) of every carry step of one band, keyed by (from, to), and the frequency step (Hz) at
    the bypass opening. frequency is the band's frequency near mid code (Hz)."""
    period = 1e9 / frequency
    settings, steps = carry_settings(band, period)
    name = f"carries_b{band}"
    max_step_ps = 1e12 / (STEPS_PER_CYCLE * fastest_hz(band, corner.process))
    data = Path(folder) / f"{name}.dat"
    data.unlink(missing_ok=True)
    text, _ = deck(corner, settings, max_step_ps, data.name, ("v(ckv)", "v(fine7)", "v(bypass)"), flops=True)
    ngspice(folder, name, text)
    if not data.exists():
        raise BenchError(f"{name} wrote no waveform")

    starts, _, stop = timeline(settings)
    level = corner.vdd / 2
    edges = edge_list(data, "v(ckv)", level)
    kicks = {}
    for before, after, index in steps:
        # the flop on ckv takes the new code at the first rise after the source's edge, the dco at the next
        source = starts[index] * 1e-9 + EDGE_PS * 0.5e-12
        taken = [edge for edge in edges if edge > source]
        if len(taken) < 2:
            raise BenchError(f"{name}: no ckv edges after the step {before} to {after}")
        kicks[(before, after)] = phase_kick(edges, taken[0] + 1e-12)

    # bypass step: frequency over the 8 periods before and after the bypass opens, against the 1-LSB step
    opening = starts[1] * 1e-9
    before_edges = [edge for edge in edges if opening - 10 * period * 1e-9 < edge < opening]
    after_edges = [edge for edge in edges if opening + 2 * period * 1e-9 < edge
                   < opening + 12 * period * 1e-9]
    if len(before_edges) < 4 or len(after_edges) < 4:
        raise BenchError(f"{name}: too few edges around the bypass opening")
    frequency_before = (len(before_edges) - 1) / (before_edges[-1] - before_edges[0])
    frequency_after = (len(after_edges) - 1) / (after_edges[-1] - after_edges[0])
    return kicks, frequency_after - frequency_before


def edge_list(data, signal, level):
    result = measure_lines("edges", data, signal, "--level", level)
    edges = [float(line.split()[2]) for line in result if line.startswith("edge ")]
    if not edges:
        raise BenchError(f"no edges of {signal} in {data}")
    return edges


def measure_lines(*arguments):
    import subprocess
    from common import MEASURE
    if not MEASURE.exists():
        raise BenchError(f"{MEASURE} is missing: run 'make' first")
    done = subprocess.run([str(MEASURE), *map(str, arguments)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"measure {' '.join(map(str, arguments))} failed: {done.stderr.strip()}")
    return done.stdout.splitlines()


def worst_kick(kicks):
    """The carry step whose kick has the largest magnitude, and that kick."""
    if not kicks:
        raise BenchError("no carry kicks")
    return max(kicks.items(), key=lambda item: abs(item[1]))


def check_load(corner, folder, band):
    """Relative frequency change at mid code when the whole tdc netlist takes the place of its stand-in."""
    stand_in = fine_curve(corner, folder, band, [FINE_MID], name=f"load_b{band}_stand_in")[0]
    whole = fine_curve(corner, folder, band, [FINE_MID], name=f"load_b{band}_tdc", whole_tdc=True)[0]
    return relative_change(stand_in, whole)


def dco_parameters(corner, folder):
    """Every figure of the dco bench at this corner, in a dict."""
    table = measure_bands(corner, folder)
    band = choose_band(table)

    codes = [FINE_MID - KDCO_STEP, FINE_MID + KDCO_STEP, FINE_MID - KDCO_STEP, FINE_MID]
    curve, power = fine_curve(corner, folder, band, codes, power_at=3, name=f"gain_b{band}")
    kdco = (curve[1] - curve[0]) / (2 * KDCO_STEP)
    mid = curve[3]

    kicks, bypass_step = carry_kicks(corner, folder, band, mid)

    zero, weights = bit_weights(corner, folder, band)

    hot = fine_curve(corner, folder, band, [FINE_MID], temp=corner.temp + TEMP_STEP)[0]
    cold = fine_curve(corner, folder, band, [FINE_MID], temp=corner.temp - TEMP_STEP)[0]

    pushing = {}
    for fixed in (False, True):
        pair = []
        for sign in (-1, 1):
            supply = corner.vdd * (1 + sign * SUPPLY_STEP)
            label = f"push_b{band}_{'fixed' if fixed else 'bias'}_{'high' if sign > 0 else 'low'}"
            pair.append(fine_curve(corner, folder, band, [FINE_MID], name=label, supply=supply,
                                   fixed_bias=fixed)[0])
        pushing[fixed] = 100.0 * relative_change(*pair) / (2 * SUPPLY_STEP * corner.vdd)

    # the whole tdc costs about ten CPU minutes a run, so its load is checked at the typical corner alone
    load_error = check_load(corner, folder, band) if corner.name == "tt" else None
    (kick_from, kick_to), kick = worst_kick(kicks)

    result = {
        "table": table, "band": band, "curve": dict(zip(codes, curve)), "hot": hot, "cold": cold,
        "kicks": kicks, "worst_carry": (kick_from, kick_to),
        "fmin_ghz": table[BANDS - 1][0] / 1e9,
        "fmax_ghz": table[0][1] / 1e9,
        "overlap_pct": worst_overlap(table),
        "kdco_mhz": kdco / 1e6,
        "tempco_ppm_per_c": relative_change(cold, hot) / (2 * TEMP_STEP) * 1e6,
        "pushing_pct_per_v": pushing[False],
        "pushing_dco_pct_per_v": pushing[True],
        "carry_kick_ps": abs(kick) * 1e12,
        "bypass_step_lsb": bypass_step / kdco,
        "band_f0_ghz": zero / 1e9,
        "power_mw": power,
        "mid_ghz": mid / 1e9,
        "tdc_load_error_pct": None if load_error is None else 100.0 * load_error,
    }
    for bit, weight in enumerate(weights):
        result[f"dac_weight{bit}_hz"] = weight
    return result


FIGURES = ("fmin_ghz", "fmax_ghz", "overlap_pct", "kdco_mhz", "tempco_ppm_per_c", "pushing_pct_per_v",
           "pushing_dco_pct_per_v", "carry_kick_ps", "bypass_step_lsb", "band_f0_ghz", "power_mw", "tdc_load_error_pct",
           *(f"dac_weight{bit}_hz" for bit in range(8)))


def body(corner):
    result = dco_parameters(corner, corner.folder)
    for band in range(BANDS):
        low, high = result["table"][band]
        note(f"band {band:2d} {low / 1e9:.4f} {high / 1e9:.4f} GHz")
    note(f"chosen band {result['band']}, fine " + ", ".join(
        f"{code}: {frequency / 1e9:.5f}" for code, frequency in result["curve"].items()) + " GHz")
    note(f"mid code at {corner.temp - TEMP_STEP:g} and {corner.temp + TEMP_STEP:g} C: "
         f"{result['cold'] / 1e9:.5f} {result['hot'] / 1e9:.5f} GHz")
    for (before, after), kick in result["kicks"].items():
        note(f"carry {before} to {after}: {kick * 1e12:+.2f} ps")
    note(f"worst carry {result['worst_carry'][0]} to {result['worst_carry'][1]}")
    figure("band_chosen", result["band"])
    for name in FIGURES:
        if result[name] is None:
            note(f"{name.replace('_', ' ')} not measured at this corner")
            continue
        figure(name, float(result[name]), 5 if name.startswith("dac_") or name.endswith("ghz") else 4)


if __name__ == "__main__":
    main(body)
