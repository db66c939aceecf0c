#!/usr/bin/env python3
"""Ring DCO with its bias: band table, fine-tune gain, temperature coefficient and power.

The lock bench imports two functions from here. Frequencies are in Hz, and every run is a
transient at the corner's own temperature unless temp (degrees C) is given.

    measure_bands(corner, folder) -> {band: (f_code0, f_code255)} for bands 0 to 31
    fine_curve(corner, folder, band, codes, temp=None) -> [f at each fine code], in the order given
"""

import re
from pathlib import Path

from common import ROOT, BenchError, main, measure, figure, ngspice, note

BANDS = 32
FINE_MAX = 255
FINE_MID = 128
KDCO_STEP = 32
TARGET_HZ = 1.0e9
RANGE_HZ = (0.7e9, 1.1e9)
TEMP_STEP = 20.0

# the slowest band starts 57 ns after the supply at ss, -40 C and 1.71 V
START_NS = 80.0
CODE_SETTLE_NS = 12.0
STEPS_PER_CYCLE = 50
BAND_GROUPS = (range(0, 10), range(10, 21), range(21, 32))
EDGE_PS = 60
CKV_LOAD_FF = 40


def period_ns(band):
    # a little above the ss_hot period, so that every window holds three whole periods
    return 1.0 + 2.0 * band / (BANDS - 1)


def fastest_hz(band):
    # above the ff_cold frequency at code 255; sets the time step of a run, and run() checks it
    return 2.4e9 / (1 + 0.06 * band)


def window_ns(band):
    return 3.3 * period_ns(band)


def code_source(name, node, levels, times, vdd):
    """A PWL source stepping through levels (0 or 1) at the given times (ns), with real edges."""
    points = [f"0 {levels[0] * vdd}"]
    for level, previous, time in zip(levels[1:], levels, times[1:]):
        if level != previous:
            points += [f"{time}n {previous * vdd}", f"{time * 1000 + EDGE_PS}p {level * vdd}"]
    return (f"v{name} {name}_src 0 pwl({' '.join(points)})\n"
            f"r{name} {name}_src {name}_in 50\n"
            f"x{name} {name}_in 0 0 vlogic vlogic {node} sky130_fd_sc_hd__buf_2")


def bias_include(corner):
    """The bias schematic, for a configuration that lists the dco alone and judges its bias as schematic."""
    if re.search(r"^\.subckt\s+bias\s", corner.netlist.read_text(), re.M | re.I):
        return ""
    return f".include {ROOT / 'ip' / 'bias.spice'}"


def deck(corner, settings, max_step_ps, data, temp=None):
    """settings: list of (band, fine, hold_ns, window_ns). Returns the deck and each setting's window (s)."""
    starts = []
    windows = []
    time = 0.0
    for index, (band, fine, hold, window) in enumerate(settings):
        starts.append(time)
        time += hold + (START_NS if index == 0 else 0.0)
        windows.append(((time - window) * 1e-9, time * 1e-9))
    stop = time + 0.1

    sources = []
    for bit in range(5):
        sources.append(code_source(f"band{bit}", f"band{bit}", [s[0] >> bit & 1 for s in settings], starts, corner.vdd))
    for bit in range(8):
        sources.append(code_source(f"fine{bit}", f"fine{bit}", [s[1] >> bit & 1 for s in settings], starts, corner.vdd))
    temperature = f".temp {temp}" if temp is not None else ""

    text = f"""* dco testbench
{corner.includes(kit_cells=True)}
{bias_include(corner)}
{temperature}
.option method=trap

* supply through the package to on-chip decoupling
vsup supply 0 {corner.vdd}
rsup supply pkg 1
lsup pkg vdd 1n
cdecouple vdd 0 1n

* logic supply for the code buffers
vlogic vlogic 0 {corner.vdd}

* codes through kit buffers
{chr(10).join(sources)}
ven en_src 0 {corner.vdd}
ren en_src en_in 50
xen en_in 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
vpark park_src 0 0
rpark park_src park_in 50
xpark park_in 0 0 vlogic vlogic park sky130_fd_sc_hd__buf_2

xbias en ibias vdd 0 bias
xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 park ibias ckv vdd 0 dco

* tdc, retimer, counter and output buffer inputs with wire
cload ckv 0 {CKV_LOAD_FF}f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.3f}n 0 {max_step_ps:.2f}p
wrdata {data} v(ckv) i(vsup)
.endc
.end
"""
    return text, windows


def run(corner, folder, name, settings, temp=None, power_at=None):
    """Simulate the settings; return their frequencies (Hz) and, for index power_at, the supply power (mW)."""
    folder = Path(folder)
    max_step_ps = 1e12 / (STEPS_PER_CYCLE * fastest_hz(min(band for band, _, _, _ in settings)))
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    text, windows = deck(corner, settings, max_step_ps, data.name, temp)
    ngspice(folder, name, text)
    if not data.exists():
        raise BenchError(f"{name} wrote no waveform")

    frequencies = []
    for (band, fine, _, _), (start, stop) in zip(settings, windows):
        result = measure("freq", data, "v(ckv)", "--level", corner.vdd / 2, "--from", start, "--to", stop)
        if "freq_hz" not in result or int(float(result.get("edges", 0))) < 3:
            raise BenchError(f"{name}: no frequency at band {band} fine {fine}")
        frequencies.append(float(result["freq_hz"]))
        if frequencies[-1] * max_step_ps * 1e-12 * STEPS_PER_CYCLE > 1.0:
            raise BenchError(f"{name}: band {band} fine {fine} runs faster than the time step allows")

    power = None
    if power_at is not None:
        start, stop = windows[power_at]
        result = measure("power", data, "i(vsup)", "--vdd", corner.vdd, "--from", start, "--to", stop)
        if "power_mw" not in result:
            raise BenchError(f"{name}: no power")
        power = float(result["power_mw"])
    return frequencies, power


def measure_bands(corner, folder):
    """Frequencies (Hz) at fine codes 0 and 255 of every band, from one transient a group of bands."""
    table = {}
    for index, group in enumerate(BAND_GROUPS):
        # down the group at code 0 and back up at code 255, so that all but one step change the band alone
        settings = [(band, 0, 2 * period_ns(band) + window_ns(band), window_ns(band)) for band in group]
        settings += [(band, FINE_MAX, (CODE_SETTLE_NS if band == group[-1] else 2 * period_ns(band)) + window_ns(band),
                      window_ns(band)) for band in reversed(group)]
        frequencies, _ = run(corner, folder, f"bands{index}", settings)
        for (band, code, _, _), frequency in zip(settings, frequencies):
            low, high = table.get(band, (None, None))
            table[band] = (frequency, high) if code == 0 else (low, frequency)
    return table


def fine_curve(corner, folder, band, codes, temp=None, power_at=None, name=None):
    """Frequencies (Hz) at the given fine codes of one band; with power_at, also the power (mW) there."""
    window = window_ns(band)
    settings = [(band, code, CODE_SETTLE_NS + window, window) for code in codes]
    label = name or f"fine_b{band}" + ("" if temp is None else f"_t{temp:g}")
    frequencies, power = run(corner, folder, label, settings, temp, power_at)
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


def body(corner):
    folder = corner.folder
    table = measure_bands(corner, folder)
    for band in range(BANDS):
        low, high = table[band]
        note(f"band {band:2d} {low / 1e9:.4f} {high / 1e9:.4f} GHz")

    band = choose_band(table)
    # equal upward steps, so the mirror's settling tail is alike at every point
    codes = [FINE_MID - 2 * KDCO_STEP, FINE_MID - KDCO_STEP, FINE_MID, FINE_MID + KDCO_STEP, FINE_MID + 2 * KDCO_STEP]
    curve, power = fine_curve(corner, folder, band, codes, power_at=2)
    low_step, mid, high_step = curve[1:4]
    note(f"chosen band {band}, fine codes {' '.join(map(str, codes))}: "
         + " ".join(f"{f / 1e9:.5f}" for f in curve) + " GHz")

    hot = fine_curve(corner, folder, band, [FINE_MID], temp=corner.temp + TEMP_STEP)[0]
    cold = fine_curve(corner, folder, band, [FINE_MID], temp=corner.temp - TEMP_STEP)[0]
    note(f"band {band} mid code at {corner.temp - TEMP_STEP:g} and {corner.temp + TEMP_STEP:g} C: "
         f"{cold / 1e9:.5f} {hot / 1e9:.5f} GHz")

    figure("fmin_ghz", table[BANDS - 1][0] / 1e9)
    figure("fmax_ghz", table[0][1] / 1e9)
    figure("overlap_pct", worst_overlap(table), 3)
    figure("kdco_mhz", (high_step - low_step) / (2 * KDCO_STEP) / 1e6)
    figure("tc_ppm_per_c", (hot - cold) / (2 * TEMP_STEP) / mid * 1e6, 3)
    figure("power_mw", power)


if __name__ == "__main__":
    main(body)
