#!/usr/bin/env python3
"""Phase-detector transfer testbench: receiver, retimer, TDC with parity and counter on transistors.

The sweep is the deck benches/pd.cir, its settling run benches/pd_settle.cir and its pilot benches/pd_pilot.cir.
This driver writes their includes for each target, runs them and reads their tables and echo lines.
"""

import concurrent.futures
import math
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common
import loop_deck
from common import BenchError, figure, note

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
# fastest first, so that the bands are taken in rising order
TARGETS = ((1.1e9, 11), (1.0e9, 10), (0.7e9, 7))
TAPS = 32
BITS = 4
BANDS = 32
FINE_MID = 128
REF_AMPLITUDE = 0.5
MAX_STEP = 30e-12

PILOT_SETTINGS = ((0, 255), (0, FINE_MID), (8, FINE_MID), (16, FINE_MID), (24, FINE_MID), (31, FINE_MID),
                  (31, 0))
# the pilot counts ckv rises, so its windows hold whole periods in every band. Its first setting runs in blocks
# until two blocks agree within PILOT_SETTLED, and the blocks give the gate's time constant; every further
# setting skips PILOT_SKIP rises and measures over PILOT_WINDOW. PILOT_LIMIT only ends a stopped ring.
PILOT_START = 2e-9
PILOT_BLOCK = 48
PILOT_MIN_BLOCKS = 5
PILOT_MAX_BLOCKS = 20
PILOT_SETTLED = 2e-3
PILOT_SKIP = 24
PILOT_WINDOW = 9
PILOT_LIMIT = 6e-6

# each sweep slips fref by 1/SWEEP_SAMPLES of a ckv period a reference cycle, with two cycles more than a
# whole period for the change of reference frequency at its start and the last ckr fall at its end.
# The header gate settles through the closed bypass with a time constant of 50 to 100 ns after park's release,
# so the bias, dco and receiver settle in a small run of their own until the ring's period is within
# SETTLED_SHARE of its final value by the pilot's fit, and each sweep starts from that state.
# The front end then settles for START_SETTLE, after the counter's reset at 4 ns in the deck, before the period
# is measured. A drift of 0.01% during a sweep already costs 2% of its coverage, and the sweep's step beats with
# the ckv period, which moves the mean of a few periods by up to 0.1%. The period over the first half of the
# sweep therefore sets the rate of its second half, so that the whole sweep slips by its planned share.
SWEEP_SAMPLES = 16
EXTRA_CYCLES = 2
RETIME_PERIODS = 2
SETTLED_SHARE = 1e-4
START_SETTLE = 6e-9
MEASURE_PERIODS = 6
MISREAD_UI = 0.5
CLOSE = 0.005
# a Newton solve that fails costs at least 100 iterations of the whole circuit before ngspice cuts the step by 8.
# At ff_cold the dco's retiming pulse generator fails about twice a ckv period at steps of 30 to 60 ps (the kit's
# charge model at -40 C) and converges at 20 ps, the lock bench's step. The settling run, at 30 ps, shows it: where
# it cut more than CUT_LIMIT steps a ckv period over its last COUNT_WINDOW, the sweeps take SHORT_STEP instead of
# LONG_STEP
LONG_STEP = 60e-12
SHORT_STEP = 20e-12
CUT_LIMIT = 0.2
COUNT_WINDOW = 40e-9

# columns of the sweep's table that the analysis reads
PROBES = (["v(ckv)", "v(fref)", "v(ckr)", "v(parity)"] + [f"v(cnt{bit})" for bit in range(BITS)]
          + [f"v(q{k})" for k in range(TAPS)]
          + ["v(xtdc.ck0)", "v(xtdc.ckpar)", "v(xtdc.a0)", "v(xtdc.b0)", "v(xtdc.pa1)", "v(xtdc.pb1)",
             "v(xtdc.xfpar.outp)", "v(xtdc.xfpar.outn)", "v(xretimer.clk)", "v(xretimer.frefb)"])
RUNS = 3


def dco_ports(corner, includes=()):
    """Ports of the dco from the bench's netlist, or from an included file for a bench that lacks it."""
    for line in includes:
        path = Path(line.split(None, 1)[1])
        if path.name == "dco.spice":
            return loop_deck.subckt_ports(path, "dco")
    return loop_deck.subckt_ports(corner.netlist, "dco")


def pilot_include(corner, settings, settle_time=PILOT_START, block=PILOT_BLOCK, blocks=(PILOT_MIN_BLOCKS,
                  PILOT_MAX_BLOCKS), settled=PILOT_SETTLED, skip=PILOT_SKIP, window=PILOT_WINDOW,
                  step=MAX_STEP / 2, includes=()):
    """Settings of benches/pd_pilot.cir: the dco's instance and the (band, fine) list with the pilot's counts
    and longest step. settle_time is when the first setting's blocks start."""
    if not settings or window < 3 or block < 3:
        raise BenchError("the pilot needs a setting and at least three rises a window")
    nets = {"vss": "0", "ckv": "ckv", "ibias": "ibias", "vdd": "vdd", "bypass": "code_high", "park": "park"}
    ports = dco_ports(corner, includes)
    unknown = [port for port in ports if port not in nets and not port.startswith(("band", "fine"))]
    if unknown:
        raise BenchError(f"the pilot has no driver for the dco's {', '.join(unknown)}")
    vdd = corner.vdd
    settings_text = {"vdd": vdd, "half": vdd / 2, "low": 0.3 * vdd, "settle_time": settle_time,
                     "pilot_limit": PILOT_LIMIT, "max_step": step, "block_rises": block,
                     "min_blocks": blocks[0], "max_blocks": blocks[1], "settled_share": settled,
                     "skip_rises": skip, "window_rises": window}
    lines = [f"* pilot settings (band/fine): {' '.join(f'{band}/{fine}' for band, fine in settings)}", *includes,
             f"xdco {' '.join(nets.get(port, port) for port in ports)} dco", ".control"]
    lines += [f"set {name} = {value:.9g}" for name, value in settings_text.items()]
    # each list ends in an unused entry, because ngspice cannot index a vector of one
    lines += [f"set settings = {len(settings)}",
              "compose bands values " + " ".join(str(band) for band, _ in settings) + " 0",
              "compose fines values " + " ".join(str(fine) for _, fine in settings) + " 0", ".endc", ""]
    return "\n".join(lines)


def pilot_readings(log, settings):
    """(period, high) in s for each setting and the first setting's blocks as (start, period), from the
    pilot's echo lines."""
    found, blocks = {}, []
    for line in log.splitlines():
        words = line.split()
        if words[:1] not in (["setting"], ["block"]):
            continue
        try:
            if words[0] == "block":
                if len(words) != 8 or words[2] != "time" or words[4] != "period" or words[6] != "high":
                    raise ValueError
                blocks.append((float(words[3]), float(words[5])))
                continue
            if len(words) != 10 or words[2:9:2] != ["band", "fine", "period", "high"]:
                raise ValueError
            index, band, fine = int(words[1]), int(float(words[3])), int(float(words[5]))
            period, high = float(words[7]), float(words[9])
        except ValueError:
            raise BenchError(f"unreadable pilot line: {line}") from None
        if index >= len(settings) or settings[index] != (band, fine) or index in found:
            raise BenchError(f"the pilot printed a stray setting: {line}")
        if not 0 < high < period:
            raise BenchError(f"pilot band {band} fine {fine}: a high time of {high * 1e12:.1f} ps in a "
                             f"{period * 1e12:.1f} ps period")
        found[index] = (period, high)
    if sorted(found) != list(range(len(settings))):
        raise BenchError(f"the pilot measured {len(found)} of {len(settings)} settings")
    if not blocks:
        raise BenchError("the pilot printed no block of its first setting")
    return {settings[index]: value for index, value in found.items()}, blocks


def settling_fit(blocks, rises):
    """Final period (s), its exponential's amplitude at time zero (s) and time constant (s), fitted to the
    first setting's block periods after the first block; each block is placed at its middle rise."""
    points = [(start + (rises - 1) / 2 * period, period) for start, period in blocks[1:]]
    if len(points) < 3:
        raise BenchError(f"the pilot's first setting ran {len(blocks)} blocks, too few for its time constant")
    periods = [period for _, period in points]
    if max(periods) - min(periods) <= SETTLED_SHARE * min(periods):
        return statistics.mean(periods), 0.0, 0.0
    times = [at for at, _ in points]
    span = times[-1] - times[0]

    def fitted(tau):
        basis = [math.exp(-(at - times[0]) / tau) for at in times]
        mean_basis, mean_period = statistics.mean(basis), statistics.mean(periods)
        spread = sum((b - mean_basis) ** 2 for b in basis)
        amplitude = sum((b - mean_basis) * (p - mean_period) for b, p in zip(basis, periods)) / spread
        final = mean_period - amplitude * mean_basis
        error = sum((final + amplitude * b - p) ** 2 for b, p in zip(basis, periods))
        return error, final, amplitude * math.exp(times[0] / tau)

    # time constants from span / 20 to 500 spans, on a coarse grid and then a fine one around its best
    grid = [span / 20 * 10 ** (step / 100) for step in range(401)]
    best = min(range(len(grid)), key=lambda step: fitted(grid[step])[0])
    if best in (0, len(grid) - 1):
        raise BenchError(f"the pilot's blocks give no time constant between {grid[0] * 1e9:.1f} and "
                         f"{grid[-1] * 1e9:.0f} ns")
    fine = [grid[best - 1] * (grid[best + 1] / grid[best - 1]) ** (step / 200) for step in range(201)]
    tau = min(fine, key=lambda value: fitted(value)[0])
    _, final, amplitude = fitted(tau)
    if not 0 < final:
        raise BenchError("the pilot's blocks give no final period")
    return final, amplitude, tau


def settle_length(final, amplitude, tau, share=SETTLED_SHARE, least=0.0):
    """Time (s) from zero until the fitted period is within share of its final value, at least least."""
    start = abs(amplitude) / final
    if start <= share:
        return least
    return max(least, tau * math.log(start / share))


def static_codes(corner, band, fine, park="code_low"):
    """Dco port nets for one setting: every static code on one kit buffer for each level."""
    nets = {"vss": "0", "ckv": "ckv", "ibias": "ibias", "vdd": "vdd"}
    for port in dco_ports(corner):
        if port.startswith("band"):
            nets[port] = ("code_low", "code_high")[band >> int(port[4:]) & 1]
        elif port.startswith("fine"):
            nets[port] = ("code_low", "code_high")[fine >> int(port[4:]) & 1]
        elif port == "bypass":
            nets[port] = "code_high"
        elif port == "park":
            nets[port] = park
    return nets


def read_raw_end(path):
    """Node voltages and branch currents at the last point of an ascii raw file."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path.name} is not an ascii raw file") from None
    fields = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if len(fields) < count or len(fields) % count:
        raise BenchError(f"{path.name} holds a partial point")
    try:
        last = [float(field) for field in fields[-count:]]
    except ValueError:
        raise BenchError(f"garbled value in {path.name}") from None
    return dict(zip(names, last))


# nets whose settled state a sweep takes over; the code nets are set by their buffers
CARRIED = ("vdd", "vdd_logic", "vip_r", "vlogic_r", "ckv", "ibias", "fref", "ref_in")
CARRIED_BLOCKS = ("xdco.", "xbias.", "xrefrx.")


def initial_state(state, vdd):
    """.ic lines of a sweep from the settled state (every carried net and the phase's fraction), and the supply
    inductors' currents."""
    values = {}
    for name, value in state.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node in CARRIED or node.startswith(CARRIED_BLOCKS):
            values[node] = value
    missing = [net for net in CARRIED if net not in values]
    if missing or not any(node.startswith("xdco.") for node in values):
        raise BenchError(f"the settled state lacks {', '.join(missing) or 'the dco'}")
    phase = next((state[name] for name in ("phase", "v(phase)") if name in state), None)
    currents = {}
    for name, value in state.items():
        lower = name.lower()
        if lower.startswith("i(") and lower.endswith(")"):
            currents[lower[2:-1]] = value
        elif lower.endswith("#branch"):
            currents[lower[:-7]] = value
    if phase is None or "lip" not in currents or "llogic" not in currents:
        raise BenchError("the settled state lacks the reference phase or a supply current")
    values["phase"] = phase % 1.0
    values["code_high"], values["code_low"] = vdd, 0.0
    pairs = [f"v({node})={value:.9g}" for node, value in sorted(values.items())]
    lines = [".ic " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return lines, currents


def corner_include(corner):
    return "\n".join([f"* corner {corner.name}", corner.includes(kit_cells=True), ""])


def run_include(corner, segment):
    """Run-time settings of one sweep: the reference's first rate, the dco's codes and the control times."""
    nets = static_codes(corner, segment["band"], segment["fine"], park="park")
    settings = {"settle_stop": segment["settle"], "measure_from": segment["measure_from"],
                "measure_to": segment["measure_to"], "correct_at": segment["correct_at"],
                "sweep_stop": segment["end"], "half": corner.vdd / 2, "periods": MEASURE_PERIODS,
                "rises": MEASURE_PERIODS + 1, "long_periods": segment["long_periods"],
                "long_rises": segment["long_periods"] + 1, "fcw": segment["fcw"], "samples": SWEEP_SAMPLES,
                "max_step": segment.get("max_step", LONG_STEP), "count_window": COUNT_WINDOW}
    lines = [f"* {segment['target'] / 1e9:.1f} GHz: band {segment['band']} fine {segment['fine']}",
             f".param first_rate={segment['first_rate']:.6f} ref_amplitude={REF_AMPLITUDE}",
             f"xdco {' '.join(nets.get(port, port) for port in dco_ports(corner))} dco",
             ".control"]
    lines += [f"set {name} = {value:.9g}" for name, value in settings.items()]
    return "\n".join(lines + [".endc", ""])


def state_include(state, vdd):
    ic_lines, currents = initial_state(state, vdd)
    return "\n".join(["* settled bias, dco and receiver; the front end starts at its logic levels",
                      f".param ip_current={currents['lip']:.9g} logic_current={currents['llogic']:.9g}",
                      *ic_lines, ""])


# waveform helpers

def read_table(path):
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise BenchError(f"garbled row in {path.name}: {line[:80]}")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    if not columns[names[0]]:
        raise BenchError(f"{path.name} holds no rows")
    return columns


def crossings(time, values, level, falling=False):
    """Times at which values cross level in one direction, linearly interpolated."""
    found = []
    for k in range(1, len(values)):
        before, after = values[k - 1] - level, values[k] - level
        if (not falling and before < 0 <= after) or (falling and before > 0 >= after):
            found.append(time[k - 1] + (time[k] - time[k - 1]) * before / (before - after))
    return found


def value_at(time, values, when):
    low, high = 0, len(time) - 1
    if not time[0] <= when <= time[-1]:
        raise BenchError(f"no waveform at {when:.4e} s")
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    weight = 0.0 if span == 0 else (when - time[low]) / span
    return values[low] + weight * (values[high] - values[low])


def last_before(times, when):
    earlier = [t for t in times if t <= when]
    return earlier[-1] if earlier else None


def first_after(times, when):
    for t in times:
        if t > when:
            return t
    return None


# decoding

def edges_in_code(code):
    """Rise and fall positions in a tap code (tap 0 newest), each half way between its two taps."""
    rises, falls = [], []
    for k in range(len(code) - 1):
        if code[k] == 1 and code[k + 1] == 0:
            rises.append(k + 0.5)
        elif code[k] == 0 and code[k + 1] == 1:
            falls.append(k + 0.5)
    return rises, falls


def half_periods(codes):
    """High and low half periods in taps, means over every code that shows both edges, as the logic's
    calibration takes them. A code's half period is a whole number of taps, one more or less with the sample's
    phase, so a median is out by up to a tap where the mean over a swept period is not."""
    high, low = [], []
    for code in codes:
        rises, falls = edges_in_code(code)
        if rises and falls:
            if rises[0] < falls[0]:
                low.append(falls[0] - rises[0])
            else:
                high.append(rises[0] - falls[0])
    if not high or not low:
        raise BenchError("the sweep never showed a whole high and a whole low half period")
    return statistics.mean(high), statistics.mean(low)


def rise_age(code, high_taps, low_taps):
    """Taps from the last ckv rise to the sample, from the rise where it is in range, else from the fall."""
    rises, falls = edges_in_code(code)
    if rises:
        return rises[0]
    if falls:
        return falls[0] + high_taps
    raise BenchError("a code shows no ckv edge")


def count_at_fref(registered, parity, age, tap0, window):
    """Of the registered count and the one before, the count at fref: parity decides, tap 0 near a rise."""
    if age < window:
        return registered if tap0 else (registered - 1) % 16
    return registered if (registered & 1) == parity else (registered - 1) % 16


def decode(samples, fcw, window):
    """PHE per sample in UI, from the bench's own reading of the phase detector."""
    high_taps, low_taps = half_periods([sample["code"] for sample in samples])
    period_taps = high_taps + low_taps
    phe, total, previous = [], 0, None
    for index, sample in enumerate(samples):
        age = rise_age(sample["code"], high_taps, low_taps)
        count = count_at_fref(sample["count"], sample["parity"], age, sample["code"][0], window)
        if previous is not None:
            total += (count - previous) % 16
        previous = count
        phe.append(index * fcw - total - age / period_taps)
    return phe, period_taps


def misreads(phe, truth, fcw):
    """Samples whose PHE is off the line of the true phase by more than half a UI."""
    offsets = [value - (index * fcw - true) for index, (value, true) in enumerate(zip(phe, truth))]
    centre = statistics.median(offsets)
    return [index for index, offset in enumerate(offsets) if abs(offset - centre) > MISREAD_UI]


def worst_step(phe, truth, fcw, period_taps):
    """Largest change of the transfer's error between neighbouring samples, in TDC steps."""
    errors = [value - (index * fcw - true) for index, (value, true) in enumerate(zip(phe, truth))]
    return max(abs(b - a) for a, b in zip(errors, errors[1:])) * period_taps


def window_gaps(parity_point, retime_window, period, step):
    """Gaps in taps between the parity flop's window, one step wide, and the retimer and tap-0 window.

    Times are fref phases after a ckv rise (s). The parity window follows each rise, the retimer and tap-0
    window precedes each fall, so both sides of one period are checked.
    """
    half = step / 2
    parity = (parity_point - half, parity_point + half)
    retime = (retime_window[0] - half, retime_window[1] + half)
    after_rise = retime[0] - parity[1]
    before_next_rise = parity[0] + period - retime[1]
    return min(after_rise, before_next_rise) / step


# runs

def run_pilot(corner, work, settings, **options):
    """Readings of benches/pd_pilot.cir at the settings, run in work (see pilot_readings)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "pd_corner.inc").write_text(corner_include(corner))
    (work / "pd_pilot.inc").write_text(pilot_include(corner, settings, **options))
    log = common.ngspice(work, "pd_pilot", (BENCHES / "pd_pilot.cir").read_text())
    return pilot_readings(log, settings)


def pilot(corner, folder):
    """Period (s) at each pilot setting, and the settling run's length (s) from the first setting's blocks."""
    # the settling run's 30 ps longest step, against 15 ps, halves the pilot's time and moves its periods by
    # under 0.15% at tt
    readings, blocks = run_pilot(corner, Path(folder) / "pd_pilot", PILOT_SETTINGS, step=MAX_STEP)
    final, amplitude, tau = settling_fit(blocks, PILOT_BLOCK)
    if len(blocks) >= PILOT_MAX_BLOCKS:
        note(f"pilot: band {PILOT_SETTINGS[0][0]} fine {PILOT_SETTINGS[0][1]} had not settled within "
             f"{PILOT_SETTLED:.0e} after {len(blocks)} blocks, so its later periods are read on a moving ring")
    settle = settle_length(final, amplitude, tau, least=max(2 * tau, blocks[1][0], 2 * COUNT_WINDOW))
    note(f"pilot: band {PILOT_SETTINGS[0][0]} fine {PILOT_SETTINGS[0][1]} settled from "
         f"{blocks[0][1] * 1e12:.1f} to {blocks[-1][1] * 1e12:.1f} ps in {len(blocks)} blocks, fitted "
         f"{final * 1e12:.1f} ps with a time constant of {tau * 1e9:.1f} ns, so the settling run takes "
         f"{settle * 1e9:.0f} ns")
    return {setting: period for setting, (period, _) in readings.items()}, settle


def candidates(pilot_result):
    """(band, fine, period) for every band and fine code: the mid-code period on straight lines between the
    pilot's bands, scaled by the fine code's share of the period, on a straight line from mid code to the pilot
    setting beyond it (the fastest band's above mid code, the slowest band's below)."""
    def between(a, b, share):
        return a + share * (b - a)

    middle = sorted(band for band, fine in pilot_result if fine == FINE_MID)
    periods = {}
    for band in range(BANDS):
        for low, high in zip(middle, middle[1:]):
            if low <= band <= high:
                periods[band] = between(pilot_result[low, FINE_MID], pilot_result[high, FINE_MID],
                                        (band - low) / (high - low))
                break
    shares = {FINE_MID: 1.0}
    for (band, fine), value in pilot_result.items():
        if fine == FINE_MID:
            continue
        for code in range(min(fine, FINE_MID), max(fine, FINE_MID) + 1):
            shares[code] = between(1.0, value / pilot_result[band, FINE_MID], (code - FINE_MID) / (fine - FINE_MID))
    return [(band, code, period * share) for band, period in periods.items() for code, share in shares.items()]


def choose(pilot_result, target):
    """The setting nearest mid code among those within CLOSE of the target, else the nearest in frequency."""
    found = candidates(pilot_result)
    close = [c for c in found if abs(1 / c[2] - target) <= CLOSE * target]
    if close:
        band, fine, period = min(close, key=lambda c: (abs(c[1] - FINE_MID), abs(1 / c[2] - target)))
    else:
        band, fine, period = min(found, key=lambda c: abs(1 / c[2] - target))
    if abs(1 / period - target) > 0.2 * target:
        raise BenchError(f"no dco setting within 20% of {target / 1e9:.1f} GHz")
    if abs(1 / period - target) > 0.02 * target:
        note(f"the dco reaches {1e-9 / period:.3f} GHz at best for {target / 1e9:.1f} GHz (band {band} fine {fine}); "
             "that segment runs there")
    return band, fine, period


def plan(pilot_result):
    """One sweep for each target, each on its own time axis; the sweep's length allows 3% on the pilot's period."""
    segments = []
    for target, fcw in TARGETS:
        band, fine, period = choose(pilot_result, target)
        measure_from = START_SETTLE
        measure_to = measure_from + (MEASURE_PERIODS + 1.5) * period * 1.3
        # the retimer can hold the last sample's ckr fall back by up to a ckv period, so the run goes on for
        # RETIME_PERIODS past the last edge that analyse takes
        end = (measure_to + (SWEEP_SAMPLES + EXTRA_CYCLES) * (fcw + 1 / SWEEP_SAMPLES) * period * 1.03
               + RETIME_PERIODS * period)
        correct_at = (measure_to + end) / 2
        # the reference runs from the start at the pilot's estimate
        segments.append({"target": target, "fcw": fcw, "band": band, "fine": fine, "period": period,
                         "first_rate": 1e-6 / (period * (fcw + 1 / SWEEP_SAMPLES)),
                         "measure_from": measure_from, "measure_to": measure_to, "end": end,
                         "correct_at": correct_at, "long_periods": int((correct_at - measure_to) / period / 1.1)})
    return segments


def prepare(corner, work, segment):
    """A run folder with the includes of one segment."""
    work = Path(work)
    work.mkdir(exist_ok=True)
    for name in ("pd_settled.raw", "pd_sweep.txt", "pd_state.inc"):
        (work / name).unlink(missing_ok=True)
    (work / "pd_front.inc").write_text((BENCHES / "pd_front.inc").read_text())
    (work / "pd_corner.inc").write_text(corner_include(corner))
    (work / "pd_run.inc").write_text(run_include(corner, segment))
    return work


def settling_run(corner, folder, segment):
    """The settled state of the bias, dco and receiver at a segment's codes, as the text of pd_state.inc, and
    the steps that the run cut."""
    work = prepare(corner, Path(folder) / "pd_settle", segment)
    start = common.thread_ngspice_seconds()
    log = common.ngspice(work, "pd_settle", (BENCHES / "pd_settle.cir").read_text())
    cuts = rejected_steps(log)
    note(f"settling run at band {segment['band']} fine {segment['fine']}: {segment['settle'] * 1e9:.0f} ns in "
         f"{(common.thread_ngspice_seconds() - start) / 60:.2f} CPU minutes, {cuts} steps cut in its last "
         f"{COUNT_WINDOW * 1e9:.0f} ns")
    return state_include(read_raw_end(work / "pd_settled.raw"), corner.vdd), cuts


def sweep_step(cuts, span, period):
    """Longest step (s) of the sweeps from the steps that the settling run cut over span (s) of a ring at period
    (s)."""
    if not (span > 0 and period > 0) or cuts < 0:
        raise BenchError("the sweep's step needs the settling run's length, its period and its cut steps")
    return SHORT_STEP if cuts / (span / period) > CUT_LIMIT else LONG_STEP


def sweep(corner, folder, segment, state):
    """The sweep of one target from the settled state, a deck of benches/ run in a folder of its own with the
    includes written for it; the segment gains its reference period."""
    work = prepare(corner, Path(folder) / f"pd_{segment['target'] / 1e9:.1f}ghz", segment)
    (work / "pd_state.inc").write_text(state)
    start = common.thread_ngspice_seconds()
    log = common.ngspice(work, "pd", (BENCHES / "pd.cir").read_text())
    rate = segment_rates(log, [segment])[0]
    segment["ref_period"] = 1 / rate
    points, iterations = solver_counts(log)
    note(f"{segment['target'] / 1e9:.1f} GHz: reference at {rate / 1e6:.4f} and then "
         f"{corrected_rate(log, segment, rate) / 1e6:.4f} MHz; the sweep took "
         f"{(common.thread_ngspice_seconds() - start) / 60:.2f} CPU minutes, {points} timepoints at "
         f"{iterations / points:.1f} Newton iterations each")
    table = read_table(work / "pd_sweep.txt")
    missing = [name for name in PROBES if name not in table]
    if missing:
        raise BenchError(f"pd_sweep.txt lacks {', '.join(missing)}")
    return table


def rejected_steps(log):
    """Time steps that the settling run rejected or cut over its last COUNT_WINDOW, from its two rusage lines."""
    found = [line for line in log.splitlines() if line.startswith("Rejected timepoints =")]
    if len(found) != 2:
        raise BenchError(f"the settling run printed {len(found)} counts of rejected time steps for 2")
    try:
        half_way, end = (int(line.split("=")[1]) for line in found)
    except ValueError:
        raise BenchError(f"unreadable solver lines: {'; '.join(found)}") from None
    if end < half_way:
        raise BenchError(f"the settling run's rejected steps fell from {half_way} to {end}")
    return end - half_way


def solver_counts(log):
    """Timepoints and Newton iterations of a transient, from ngspice's rusage lines."""
    found = {}
    for line in log.splitlines():
        for key, name in (("Transient timepoints", "points"), ("Transient iterations", "iterations")):
            if line.startswith(key + " ="):
                try:
                    found[name] = int(line.split("=")[1])
                except ValueError:
                    raise BenchError(f"unreadable solver line: {line}") from None
    if sorted(found) != ["iterations", "points"] or found["points"] <= 0:
        raise BenchError("the sweep printed no timepoint and iteration counts")
    return found["points"], found["iterations"]


def segment_rates(log, segments):
    """Reference frequency (Hz) set for each segment, from the sweep's echo lines.

    Each line carries the measured ckv period with the rate made from it, so that a failed measurement, which
    leaves the previous segment's rate in place, is caught. The period must lie within 30% of the plan's.
    """
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["segment"]:
            continue
        try:
            if len(words) != 6 or words[2] != "period" or words[4] != "rate":
                raise ValueError
            found[int(words[1])] = (float(words[3]), float(words[5]) * 1e6)
        except ValueError:
            raise BenchError(f"unreadable rate line: {line}") from None
    if sorted(found) != list(range(len(segments))):
        raise BenchError(f"the sweep set {len(found)} reference frequencies for {len(segments)} segments")
    rates = []
    for index, segment in enumerate(segments):
        total, rate = found[index]
        period = total / MEASURE_PERIODS
        if not 0.7 < period / segment["period"] < 1.3:
            raise BenchError(f"segment {index} measured a ckv period of {period * 1e12:.1f} ps against "
                             f"{segment['period'] * 1e12:.1f} ps planned")
        expected = 1 / (period * (segment["fcw"] + 1 / SWEEP_SAMPLES))
        if abs(rate / expected - 1) > 1e-4:
            raise BenchError(f"segment {index} set {rate / 1e6:.4f} MHz for a period that needs {expected / 1e6:.4f} MHz")
        rates.append(rate)
    return rates


def corrected_rate(log, segment, rate):
    """Reference frequency (Hz) of the sweep's second half, from its echo line, checked against the period over
    the first half that it carries: the second half slips by twice the planned share less what the first slipped."""
    lines = [line.split() for line in log.splitlines() if line.startswith("correction")]
    if len(lines) != 1:
        raise BenchError(f"the sweep printed {len(lines)} rate corrections")
    words = lines[0]
    try:
        if len(words) != 5 or words[1] != "period" or words[3] != "rate":
            raise ValueError
        period, second = float(words[2]) / segment["long_periods"], float(words[4]) * 1e6
    except ValueError:
        raise BenchError(f"unreadable correction line: {' '.join(words)}") from None
    first_period = 1 / (rate * (segment["fcw"] + 1 / SWEEP_SAMPLES))
    if abs(period / first_period - 1) > 0.01:
        raise BenchError(f"the ckv period moved from {first_period * 1e12:.1f} to {period * 1e12:.1f} ps "
                         "during the sweep")
    slipped = (1 / rate - segment["fcw"] * period) / period
    slip = 2 / SWEEP_SAMPLES - slipped
    expected = 1 / (period * (segment["fcw"] + slip))
    if abs(second / expected - 1) > 1e-4:
        raise BenchError(f"the correction set {second / 1e6:.4f} MHz where {expected / 1e6:.4f} MHz was due")
    return second


def parity_margin(clock, read_at, next_clock, decided, level, vdd):
    """Time from the parity latch's decision to the ckr fall that reads parity (s), or None when parity is still
    undecided or between levels at that fall.

    clock and next_clock are the parity flop's clock edge and its next one (None past the end of the run),
    decided is the latch's first decision after clock (None if there is none) and level the parity output at
    read_at. A latch that has not decided by its next clock is an error.
    """
    if not clock < read_at:
        raise BenchError(f"the ckr fall at {read_at:.4e} s comes before the parity clock at {clock:.4e} s")
    if decided is None or (next_clock is not None and decided > next_clock):
        raise BenchError(f"the parity flop clocked at {clock:.4e} s never decided")
    if decided < clock:
        raise BenchError(f"a parity decision at {decided:.4e} s comes before its clock at {clock:.4e} s")
    if decided > read_at or abs(level - vdd / 2) < 0.4 * vdd:
        return None
    return read_at - decided


def timing_of(edges, later, limit):
    """Delay from each edge to the first of later within limit; the median, or None."""
    delays = []
    for edge in edges:
        found = first_after(later, edge)
        if found is not None and found - edge < limit:
            delays.append(found - edge)
    return statistics.median(delays) if delays else None


def analyse(table, vdd, segment, waves):
    """Samples, true phases and timing of one segment."""
    time = table["time"]
    half = vdd / 2
    period_guess = segment["ref_period"] / (segment["fcw"] + 1 / SWEEP_SAMPLES)
    first = segment["measure_to"] + 0.5 * segment["ref_period"]
    last = segment["end"] - 0.6 * segment["ref_period"] - RETIME_PERIODS * segment["period"]

    def inside(times, margin=0.0):
        return [t for t in times if first - margin < t < last + margin]

    ckv_rise = inside(waves["ckv_rise"], 2e-9)
    ckv_fall = inside(waves["ckv_fall"], 2e-9)
    fref_rise = inside(waves["fref_rise"])
    if len(fref_rise) < SWEEP_SAMPLES // 2:
        raise BenchError(f"segment at {segment['target'] / 1e9:.1f} GHz holds only {len(fref_rise)} fref edges")

    samples, truth, decisions, margins = [], [], [], []
    for edge in fref_rise:
        read_at = first_after(waves["ckr_fall"], edge + 0.5 * segment["ref_period"] - 2 * period_guess)
        last_rise, next_rise = last_before(ckv_rise, edge), first_after(ckv_rise, edge)
        if read_at is None or read_at > edge + segment["ref_period"] or last_rise is None or next_rise is None:
            raise BenchError(f"no ckr or ckv edges around the fref edge at {edge:.4e} s")
        code = [int(value_at(time, table[f"v(q{k})"], read_at) > half) for k in range(TAPS)]
        count = sum(int(value_at(time, table[f"v(cnt{bit})"], read_at) > half) << bit for bit in range(BITS))
        parity = int(value_at(time, table["v(parity)"], read_at) > half)
        samples.append({"code": code, "count": count, "parity": parity})
        index = waves["ckv_rise"].index(last_rise)
        truth.append(index + (edge - last_rise) / (next_rise - last_rise))

        clock = first_after(waves["parity_clock"], edge)
        if clock is None or clock > read_at:
            raise BenchError(f"no parity clock between the fref edge at {edge:.4e} s and the ckr fall")
        level = value_at(time, table["v(parity)"], read_at)
        decided = first_after(waves["latch_done"], clock)
        margins.append(parity_margin(clock, read_at, first_after(waves["parity_clock"], clock), decided, level,
                                     vdd))
        if decided is not None:
            decisions.append(decided - clock)

    limit = 2 * period_guess
    timing = {
        "period": (ckv_rise[-1] - ckv_rise[0]) / (len(ckv_rise) - 1),
        "high": timing_of(ckv_rise, ckv_fall, limit),
        "tree0": timing_of(fref_rise, waves["ck0"], limit),
        "tree8": timing_of(fref_rise, waves["parity_clock"], limit),
        "lsb": timing_of(ckv_rise, waves["pair"], limit),
        "chain_rise": timing_of(ckv_rise, waves["tap0_rise"], limit),
        "chain_fall": timing_of(ckv_fall, waves["tap0_fall"], limit),
        "retime_clock": timing_of(ckv_fall, waves["retime_clock"], limit),
        "retime_data": timing_of(fref_rise, waves["retime_data"], limit),
        "decision": max(decisions),
        "margins": margins,
    }
    missing = [name for name, value in timing.items() if value is None]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the segment at {segment['target'] / 1e9:.1f} GHz")
    return samples, truth, timing


def waveforms(table, vdd):
    """Edge lists of the whole sweep, found once."""
    time = table["time"]
    half = vdd / 2
    tap0 = [a - b for a, b in zip(table["v(xtdc.a0)"], table["v(xtdc.b0)"])]
    pair = [a - b for a, b in zip(table["v(xtdc.pa1)"], table["v(xtdc.pb1)"])]
    latch = [abs(a - b) for a, b in zip(table["v(xtdc.xfpar.outp)"], table["v(xtdc.xfpar.outn)"])]
    data = [a - b for a, b in zip(table["v(fref)"], table["v(xretimer.frefb)"])]
    return {
        "ckv_rise": crossings(time, table["v(ckv)"], half),
        "ckv_fall": crossings(time, table["v(ckv)"], half, falling=True),
        "fref_rise": crossings(time, table["v(fref)"], half),
        "ckr_fall": crossings(time, table["v(ckr)"], half, falling=True),
        "ck0": crossings(time, table["v(xtdc.ck0)"], half),
        "parity_clock": crossings(time, table["v(xtdc.ckpar)"], half),
        "tap0_rise": crossings(time, tap0, 0.0),
        "tap0_fall": crossings(time, tap0, 0.0, falling=True),
        "pair": sorted(crossings(time, pair, 0.0) + crossings(time, pair, 0.0, falling=True)),
        "latch_done": crossings(time, latch, 0.8 * vdd),
        "retime_clock": crossings(time, table["v(xretimer.clk)"], half),
        "retime_data": crossings(time, data, 0.0),
    }


def write_samples(path, samples):
    """One line a sample in the replay top's format: tdc_q in hex, parity, registered count in decimal."""
    lines = []
    for sample in samples:
        value = sum(bit << k for k, bit in enumerate(sample["code"]))
        lines.append(f"{value:08x} {sample['parity']} {sample['count']}")
    Path(path).write_text("\n".join(lines) + "\n")


def replay(folder, path, fcw, samples):
    """PHE per sample from the logic's own decoder and phase detector, None before it aligns or with no phase,
    or None for the whole sweep when it never aligns.

    The half periods and the step are the bench's own measurements from the codes, in the logic's formats.
    """
    top = ROOT / "benches" / "pd_replay.sv"
    if not shutil.which("iverilog"):
        raise BenchError("iverilog is not on PATH")
    binary = Path(folder) / "pd_replay.vvp"
    if not binary.exists():
        sources = [str(top)] + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv") if p.name != "cosim_top.sv")
        done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"pd_replay did not compile: {(done.stdout + done.stderr).strip()[:300]}")
    high_taps, low_taps = half_periods([sample["code"] for sample in samples])
    arguments = [f"+samples={path}", f"+fcw={fcw}", f"+tdc_norm={round(65536 / (high_taps + low_taps))}",
                 f"+high_half={round(16 * high_taps)}", f"+low_half={round(16 * low_taps)}", "+phase_offset=0"]
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, cwd=folder)
    if done.returncode != 0 or "fatal" in done.stdout.lower():
        raise BenchError(f"pd_replay failed: {(done.stdout + done.stderr).strip()[:300]}")
    values, aligned = {}, None
    for line in done.stdout.splitlines():
        fields = line.split()
        try:
            if fields[:1] == ["sample"] and len(fields) == 4 and fields[2] == "phe":
                values[int(fields[1])] = None if fields[3] == "nan" else float(fields[3])
            elif fields[:1] == ["aligned"] and aligned is None:
                aligned = int(fields[1])
        except ValueError:
            raise BenchError(f"unreadable pd_replay line: {line}") from None
    if sorted(values) != list(range(len(samples))):
        raise BenchError(f"pd_replay printed {len(values)} PHE values for {len(samples)} samples")
    if aligned is None:
        note(f"the logic never aligned on {Path(path).name}: its misreads are taken from the bench's reading")
        return None
    return [values[k] if k >= aligned else None for k in range(len(samples))]


def logic_misreads(phe, truth, fcw):
    """Misreads of the logic's PHE from its alignment on; a sample with no phase after alignment is one."""
    first = next((k for k, value in enumerate(phe) if value is not None), len(phe))
    offsets = {k: phe[k] - (k * fcw - truth[k]) for k in range(first, len(phe)) if phe[k] is not None}
    if not offsets:
        raise BenchError("the logic gave no phase after it aligned")
    centre = statistics.median(offsets.values())
    return [k for k in range(first, len(phe)) if k not in offsets or abs(offsets[k] - centre) > MISREAD_UI]


def body(corner):
    folder = corner.folder
    pilot_result, settle = pilot(corner, folder)
    note("pilot periods: " + ", ".join(f"band {band} fine {fine} {period * 1e12:.1f} ps"
                                       for (band, fine), period in pilot_result.items()))
    segments = plan(pilot_result)
    for segment in segments:
        segment["settle"] = settle
    # one settling run at the first target's codes starts every sweep. After a change of codes the settled
    # ring is within 0.02% of its new period from 25 ns on (1.1 to 0.7 GHz at tt), which each sweep's rate
    # correction covers. The targets then run side by side, RUNS at a time
    state, cuts = settling_run(corner, folder, segments[0])
    step = sweep_step(cuts, COUNT_WINDOW, segments[0]["period"])
    note(f"the settling run cut {cuts / (COUNT_WINDOW / segments[0]['period']):.2f} steps a ckv period, "
         f"so the sweeps take a longest step of {step * 1e12:.0f} ps")
    for segment in segments:
        segment["max_step"] = step
    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS) as pool:
        tables = list(pool.map(lambda segment: sweep(corner, folder, segment, state), segments))
    have_replay = (ROOT / "benches" / "pd_replay.sv").exists()

    total_misreads, worst, duty, gaps, leads, decisions, margins, coverage = 0, 0.0, [], [], [], [], [], []
    lsb_times, parity_clocks = [], []
    for segment, table in zip(segments, tables):
        fcw = segment["fcw"]
        tag = f"{segment['target'] / 1e9:.1f} GHz"
        samples, truth, timing = analyse(table, corner.vdd, segment, waveforms(table, corner.vdd))
        sample_file = Path(folder) / f"pd_samples_{segment['target'] / 1e9:.1f}ghz.txt"
        write_samples(sample_file, samples)

        # fref phases after a ckv rise at which each flop's clock meets its data crossing
        period = timing["period"]
        parity_point = timing["lsb"] - timing["tree8"]
        tap0_point = timing["high"] + timing["chain_fall"] - timing["tree0"]
        retime_point = timing["high"] + timing["retime_clock"] - timing["retime_data"]
        _, period_taps = decode(samples, fcw, 0.0)
        step = period / period_taps
        gap = window_gaps(parity_point, sorted((tap0_point, retime_point)), period, step)
        lead = (retime_point - tap0_point) / step

        # the bench's own reading puts the tap-0 window half way between the two flop windows, in code taps
        origin = timing["chain_rise"] - timing["tree0"]
        window = ((parity_point - origin) + (min(tap0_point, retime_point) - origin)) / 2 / step
        own, _ = decode(samples, fcw, window)
        logic = replay(folder, sample_file, fcw, samples) if have_replay else None
        wrong = logic_misreads(logic, truth, fcw) if logic is not None else misreads(own, truth, fcw)

        # a parity still undecided at the ckr fall that reads it is a misread whatever the decoder made of it
        undecided = [index for index, margin in enumerate(timing["margins"]) if margin is None]
        wrong = sorted(set(wrong) | set(undecided))
        settled = [margin for margin in timing["margins"] if margin is not None]
        covered = abs(truth[-1] - truth[0] - (len(truth) - 1) * fcw)
        if covered < 1.0:
            note(f"{tag}: the sweep covered only {covered:.2f} of a ckv period, as the dco drifted during it")

        note(f"{tag}: band {segment['band']} fine {segment['fine']}, ckv {1e-9 / period:.4f} GHz, duty {100 * timing['high'] / period:.1f}%, "
             f"{len(samples)} samples over {covered:.2f} of a period, step {step * 1e12:.1f} ps, "
             f"{len(wrong)} misreads, {len(misreads(own, truth, fcw))} by the bench's reading")
        note(f"{tag}: lsb at the parity flop {timing['lsb'] * 1e12:.0f} ps after a ckv rise, ckv fall at "
             f"{timing['high'] * 1e12:.0f} ps, parity clock {timing['tree8'] * 1e12:.0f} ps and tap-0 clock "
             f"{timing['tree0'] * 1e12:.0f} ps after fref")
        note(f"{tag}: parity flop meets the lsb {parity_point * 1e12:.0f} ps after a ckv rise "
             f"({(parity_point - origin) / step:.1f} taps in the code), tap 0 meets the fall at "
             f"{tap0_point * 1e12:.0f} ps and the retimer at {retime_point * 1e12:.0f} ps, parity gap {gap:.2f} taps, "
             f"retimer {lead:.2f} taps behind tap 0")
        if settled:
            note(f"{tag}: slowest parity decision {timing['decision'] * 1e12:.0f} ps after its clock, parity settled "
                 f"at least {min(settled) * 1e12:.0f} ps before the ckr fall that reads it")
        for index in undecided:
            note(f"{tag}: parity undecided at the ckr fall of sample {index}")
        for index in wrong:
            note(f"{tag}: misread at sample {index}, code {''.join(map(str, samples[index]['code']))}, "
                 f"count {samples[index]['count']}, parity {samples[index]['parity']}")
        total_misreads += len(wrong)
        worst = max(worst, worst_step(own, truth, fcw, period_taps))
        duty.append(100.0 * timing["high"] / period)
        coverage.append(covered)
        gaps.append(gap)
        leads.append(lead)
        decisions.append(timing["decision"])
        margins += settled
        lsb_times.append(timing["lsb"])
        parity_clocks.append(timing["tree8"])

    if have_replay:
        note("PHE from the logic's decoder and phase detector (benches/pd_replay.sv)")
    else:
        note("benches/pd_replay.sv is not there yet: PHE from the bench's own reading of the parity rule")
    figure("misreads", total_misreads)
    figure("worst_step_lsb", worst)
    figure("duty_pct", min(duty))
    figure("parity_gap_taps", min(gaps))
    figure("retimer_lead_taps", max(leads))
    figure("lsb_after_rise_ps", max(lsb_times) * 1e12)
    figure("parity_clock_after_fref_ps", min(parity_clocks) * 1e12)
    figure("parity_decision_ps", max(decisions) * 1e12)
    if margins:
        figure("parity_settle_margin_ps", min(margins) * 1e12)
    figure("coverage_periods", min(coverage))


if __name__ == "__main__":
    common.main(body)
