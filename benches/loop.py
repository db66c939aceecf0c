#!/usr/bin/env python3
"""Loop figures from the model, with its parameters measured by this corner's block benches."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common
import loop_deck
import noise
import standby
from common import BenchError, figure, note

MODEL = common.ROOT / "build" / "bin" / "amphora_model"
# the logic's clock-to-code delay that the co-simulation gives it (cosim.logic_instance), ahead of the dac
LOGIC_DELAY_PS = 300
REF_HZ = 100e6
BANDS = 32
DAC_BITS = 8
FINE_MID = 128
FINE_MAX = 255
FINE_STEP = 32
CKV_LOAD_FF = 40
# ngspice runs at once, each on one thread; LOOP_SIMULATORS lowers it where the machine is shared
SIMULATORS = int(os.environ.get("LOOP_SIMULATORS", "3"))

# dco decks
START_NS = 80.0
# the ring's start moves the header gate by several millivolts, which settle through the closed bypass with a
# time constant read from the first band deck. The code-step deck opens the bypass after OPEN_TIME_CONSTANTS of
# it, and the static decks read their window after STATIC_TIME_CONSTANTS, since they are used in pairs
OPEN_TIME_CONSTANTS = 3.0
STATIC_TIME_CONSTANTS = 2.5
# a dco without a header filter settles in nanoseconds
UNFILTERED_OPEN_NS = 120.0
GATE_PROBE = "v(xdco.vg)"
CODE_SETTLE_NS = 12.0
SETTLE_PERIODS = 2.0
# three whole periods of the dco bench's period bound, so that every window holds three rises
WINDOW_PERIODS = 3.05
# time steps in the fastest cycle of a deck: 25 steps in the dco bench's period bound read 0.03 to 0.08% below
# 50 steps in a band table at tt, where a fine step is 0.06%
STEPS_PER_CYCLE = 30
BAND_STEPS_PER_CYCLE = 25
# frequency headroom of a deck's time step over the fastest frequency measured for it before
MARGIN = 1.1
# codes besides 0, 128 and 255 that give the model the curve of the band in use
CURVE_CODES = (32, 64, 96, 160)
# the 96 and 160 steps repeat, because the ring's phase at a step moves the half-settled period by up to a cycle
STEP_CODES = (127, 128, 127, 96, 160, 96, 160, 96)
MEASURED_BITS = (7, 6, 5, 4)
# upward, so that each pair a code apart follows a small step: the ring creeps back for tens of nanoseconds
# after a code step, and at tt fine 64 read 1.4 MHz below fine 63 when it came straight from 255
WEIGHT_CODES = (0, 15, 16, 31, 32, 63, 64, 255)
# the settled part of a code step: from a period after the first within this share of the step of the mean of
# the last ones
SETTLED_SHARE = 0.1
NOISE_WIDTHS = 3.0
LAST_PERIODS = 3
# park's release: the ring is held for PARKED_NS, then runs KICK_RUN_NS, and at least KICK_RUN_TAUS closed time
# constants, with the bypass closed. The gate's gain is fitted over the periods whose gate sits within KICK_FIT_MV
# of its settled value, where it is near linear: at ss_hot 70 ns left the gate 16 mV off at its end
PARKED_NS = 5.0
KICK_RUN_NS = 70.0
KICK_RUN_TAUS = 3.0
KICK_SKIP_NS = 5.0
KICK_FIT_MV = 15.0
KICK_FIT_PERIODS = 8
# the filter's small-signal response from the bias node to the gate
AC_START_HZ = 1e3
AC_STOP_HZ = 100e6
AC_POINTS_PER_DECADE = 40
GATE_SCALARS = ["temp_c", "gate_tau_closed_ns", "gate_tau_open_us", "gate_kick_mv", "gate_hz_per_mv", "gate_coupling"]
SCALARS = ["tempco_ppm_per_c", "pushing_pct_per_v", "carry_kick_ps", "tdc_step_ps", "duty", "retimer_delay_ps",
           "dac_settle_ps", "ring_pn_dbc_1mhz", "ring_flicker_corner_hz", "mirror_pn_dbc_1mhz",
           "mirror_flicker_corner_hz", "refrx_jitter_fs", *GATE_SCALARS]


def params_text(corner_name, bands, weights, scalars, points=None):
    """The model's parameter file: bands maps each band to its frequencies at fine 0, 128 and 255 (Hz), and
    points, where given, maps a band to its frequencies (Hz) at further fine codes, by code."""
    if sorted(bands) != list(range(BANDS)):
        raise BenchError(f"band table has bands {sorted(bands)}, 0 to {BANDS - 1} needed")
    if len(weights) != DAC_BITS:
        raise BenchError(f"{len(weights)} dac bit weights, {DAC_BITS} needed")
    missing = [key for key in SCALARS if key not in scalars]
    if missing:
        raise BenchError("no measured value for " + ", ".join(missing))
    lines = [f"corner {corner_name}", f"ref_hz {REF_HZ:.6g}"]
    for band in range(BANDS):
        frequencies = bands[band]
        if len(frequencies) != 3 or not all(value > 0 for value in frequencies):
            raise BenchError(f"band {band} has frequencies {frequencies}")
        lines.append(f"band {band} " + " ".join(f"{value:.6e}" for value in frequencies))
    for band, by_code in sorted((points or {}).items()):
        if band not in bands:
            raise BenchError(f"fine points for band {band}, which has no row")
        for code, frequency in sorted(by_code.items()):
            if code in (0, FINE_MID, FINE_MAX) or not 0 < code < FINE_MAX or not frequency > 0:
                raise BenchError(f"fine point {code} at {frequency} Hz in band {band}")
            lines.append(f"fine_point {band} {code} {frequency:.6e}")
    lines += [f"dac_weight {bit} {weight:.6e}" for bit, weight in enumerate(weights)]
    lines += [f"{key} {float(scalars[key]):.6g}" for key in SCALARS]
    return "\n".join(lines) + "\n"


def run_model(arguments):
    if not MODEL.exists():
        raise BenchError(f"{MODEL} is missing: run 'make' first")
    done = subprocess.run([str(MODEL), *map(str, arguments)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"the model failed (exit {done.returncode}): {done.stderr.strip()[:400]}")
    return done.stdout


def model_figures(text):
    """name = value lines of the model's output."""
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise BenchError(f"garbled model line: {line}") from None
    return figures


FIGURES = ["bw_fcw7_mhz", "peaking_fcw7_db", "bw_fcw11_mhz", "peaking_fcw11_db", "coldstart_us", "jitter_ps",
           "jitter_ring_ps", "jitter_mirror_ps", "jitter_tdc_ps", "jitter_quantization_ps", "jitter_refrx_ps"]
EVENT_FIGURES = ["band_step_phe_ui", "band_step_failures", "temperature_ramp_losses", "temperature_ramp_unlocked_cycles",
                 "temperature_ramp_saturated_cycles", "gate_settled_phe_ui", "gate_late_phe_ui", "kdco_calibrated_mhz",
                 "relock_us", "relock_peak_phe_ui", "relock_unsettled", "relock_losses", "relock_wakes"]


def pole_time_constant(frequencies, ratios):
    """Time constant (s) of a first-order low-pass from its magnitude response: the -3 dB point against the
    lowest frequency's ratio, interpolated in log frequency."""
    if len(frequencies) < 3 or len(frequencies) != len(ratios):
        raise BenchError(f"{len(frequencies)} frequencies and {len(ratios)} ratios in the filter's response")
    if any(not value > 0 for value in frequencies) or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise BenchError("the filter's response frequencies are not positive and rising")
    level = ratios[0] / math.sqrt(2)
    if not ratios[0] > 0:
        raise BenchError(f"the filter passes {ratios[0]:.4g} at {frequencies[0]:.4g} Hz")
    for (low, above), (high, below) in zip(zip(frequencies, ratios), zip(frequencies[1:], ratios[1:])):
        if above >= level > below:
            share = (above - level) / (above - below)
            corner = math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
            if corner <= frequencies[1]:
                raise BenchError(f"the filter's corner at {corner:.4g} Hz lies at the sweep's start")
            return 1 / (2 * math.pi * corner)
    raise BenchError(f"the filter's response never falls 3 dB below {ratios[0]:.4g} up to {frequencies[-1]:.4g} Hz")


def exponential_fit(samples, start, tau):
    """Settled value and amplitude at start of value(t) = final + amplitude exp(-(t - start) / tau), by least
    squares over (time, value) samples with the time constant tau (s) given."""
    if len(samples) < 4:
        raise BenchError(f"{len(samples)} samples for an exponential fit, 4 needed")
    if not tau > 0:
        raise BenchError(f"time constant {tau} for an exponential fit")
    shapes = [math.exp(-(time - start) / tau) for time, _ in samples]
    values = [value for _, value in samples]
    count = len(samples)
    mean_shape, mean_value = sum(shapes) / count, sum(values) / count
    spread = sum((shape - mean_shape) ** 2 for shape in shapes)
    if spread <= 0:
        raise BenchError("the samples do not span the exponential")
    amplitude = sum((shape - mean_shape) * (value - mean_value) for shape, value in zip(shapes, values)) / spread
    return mean_value - amplitude * mean_shape, amplitude


def gate_gain(samples, final, limit):
    """Slope (Hz/V) of frequency against the gate's offset from final (V) by least squares, over (gate, frequency)
    pairs whose offset is within limit (V)."""
    near = [(gate - final, frequency) for gate, frequency in samples if abs(gate - final) <= limit]
    if len(near) < KICK_FIT_PERIODS:
        raise BenchError(f"{len(near)} periods with the gate within {limit * 1e3:.1f} mV of its settled value, "
                         f"{KICK_FIT_PERIODS} needed")
    count = len(near)
    mean_offset = sum(offset for offset, _ in near) / count
    mean_frequency = sum(frequency for _, frequency in near) / count
    spread = sum((offset - mean_offset) ** 2 for offset, _ in near)
    if spread <= 0:
        raise BenchError("the gate did not move over the fitted periods")
    return sum((offset - mean_offset) * (frequency - mean_frequency) for offset, frequency in near) / spread


def gate_coupling(static, fast):
    """Share of a fine step that the gate takes back at once, from the static and fast gains of the same step.
    It is negative where the first response is larger than the settled one."""
    if not static > 0 or not fast > 0:
        raise BenchError(f"gains of {static / 1e6:.4f} and {fast / 1e6:.4f} MHz a code")
    share = 1 - fast / static
    if not -0.5 < share < 0.5:
        raise BenchError(f"the fast gain is {fast / static:.3f} of the static one")
    return share


def line_fit(indices, times):
    """Least-squares line through edge times against their indices: (intercept, period)."""
    count = len(indices)
    if count < 3:
        raise BenchError(f"{count} edges in a fit window, 3 needed")
    index_mean = sum(indices) / count
    time_mean = sum(times) / count
    spread = sum((index - index_mean) ** 2 for index in indices)
    period = sum((index - index_mean) * (time - time_mean) for index, time in zip(indices, times)) / spread
    return time_mean - period * index_mean, period


def phase_kick(edges, before, after, step):
    """Shift (s) of the edge train at a code step against an ideal step of its period, positive when late.

    Lines are fitted to the edges inside the windows before and after, the step falls at time step, and the
    kick is the difference of the two lines at the first edge after it.
    """
    first, last = min(before[0], after[0]), max(before[1], after[1])
    train = [edge for edge in edges if first <= edge <= last]
    indexed = list(enumerate(train))
    early = [(index, edge) for index, edge in indexed if before[0] <= edge <= before[1]]
    late = [(index, edge) for index, edge in indexed if after[0] <= edge <= after[1]]
    if not early or not late or not before[1] <= step <= after[0]:
        raise BenchError("the kick's windows do not hold edges on both sides of the step")
    start_early, period_early = line_fit(*zip(*early))
    start_late, period_late = line_fit(*zip(*late))
    at = next(index for index, edge in indexed if edge > step)
    return (start_late + period_late * at) - (start_early + period_early * at)


def dac_settle(data, corner, change, period_before, period_after):
    """Delay (s) from the ckr rise that registers a code to the moment at which straight lines through ckv's rises
    before the change and after the ring has settled meet, from the transistor run. A pure delay of this length,
    with the new period taken at once, leaves ckv's phase where the ring's own settling leaves it."""
    rises = loop_deck.edge_times(data, "v(ckv)", corner.vdd / 2, start=change - 1 / REF_HZ, stop=change + 1 / REF_HZ)
    return phase_lines_meet(rises, change, period_before, period_after)


def phase_lines_meet(rises, change, period_before, period_after):
    """Time (s) after change at which the lines through the rises before it and through the settled rises after
    it meet. The periods before and after give the step's direction and size. The settled rises start one period
    after the first that comes within SETTLED_SHARE of the step, or NOISE_WIDTHS of the periods' own scatter before
    the change, of the last periods' mean."""
    before = [rise for rise in rises if rise <= change]
    after = [rise for rise in rises if rise > change]
    if len(before) < 3 or len(after) < LAST_PERIODS + 2:
        raise BenchError(f"{len(before)} ckv rises before and {len(after)} after the code change at "
                         f"{change * 1e9:.3f} ns")
    step = period_after - period_before
    periods = [later - earlier for earlier, later in zip(after, after[1:])]
    final = sum(periods[-LAST_PERIODS:]) / LAST_PERIODS
    start_early, period_early = line_fit(range(len(before)), before)
    moved = final - period_early
    if step == 0 or moved / step < 0.5:
        raise BenchError(f"the ckv period did not move after the code change at {change * 1e9:.3f} ns: "
                         f"{moved * 1e15:+.0f} fs against {step * 1e15:+.0f} fs")
    # in the closed loop the front end's load moves every period by a picosecond or so, in a pattern that repeats
    # each reference cycle
    early = [later - earlier for earlier, later in zip(before, before[1:])]
    scatter = math.sqrt(sum((value - period_early) ** 2 for value in early) / len(early))
    if abs(moved) <= scatter:
        raise BenchError(f"the ckv period moved {moved * 1e15:+.0f} fs after the code change at {change * 1e9:.3f} ns, "
                         f"within its own scatter of {scatter * 1e15:.0f} fs")
    tolerance = max(SETTLED_SHARE * abs(moved), NOISE_WIDTHS * scatter)
    inside = [index for index, period in enumerate(periods) if abs(period - final) <= tolerance]
    if not inside:
        raise BenchError(f"no ckv period after the code change at {change * 1e9:.3f} ns comes near its last ones")
    first = inside[0] + 1
    settled = after[first:]
    if len(settled) < 3:
        raise BenchError(f"the ckv period had not settled {(after[-1] - change) * 1e9:.2f} ns after the code change")
    indices = range(len(before) + first, len(before) + first + len(settled))
    start_late, period_late = line_fit(indices, settled)
    meeting = start_early + period_early * (start_late - start_early) / (period_early - period_late)
    return meeting - change


def window_frequencies(edges, windows):
    """Frequency (Hz) from the rising edges inside each window (s), first to last."""
    frequencies = []
    for start, stop in windows:
        inside = [edge for edge in edges if start <= edge <= stop]
        if len(inside) < 3:
            raise BenchError(f"{len(inside)} ckv rises between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, 3 needed")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return frequencies


def dac_weights(frequencies, measured=MEASURED_BITS):
    """Fine DAC bit weights (Hz) from the frequencies at codes 0, 2**k - 1, 2**k and 2**(k+1) - 1 of each measured
    bit k, from the MSB down; the bits below them split their share as binary.

    Bit k against the bits below it is read from both ends of its range, f(2**k) - f(0) + f(2**(k+1) - 1) -
    f(2**k - 1) against f(2**k - 1) - f(0) + f(2**(k+1) - 1) - f(2**k), so a bend of the frequency that is
    quadratic in the current cancels. The weights add up to f(255) - f(0).
    """
    top = 2 ** DAC_BITS - 1
    needed = sorted({0, top} | {code for bit in measured for code in (2 ** bit - 1, 2 ** bit)})
    missing = [code for code in needed if code not in frequencies]
    if missing:
        raise BenchError("no frequency at fine " + ", ".join(map(str, missing)))
    span = frequencies[top] - frequencies[0]
    if span <= 0:
        raise BenchError(f"fine 255 runs {span / 1e6:.2f} MHz from fine 0, so the dac does not raise the frequency")
    weights = [0.0] * DAC_BITS
    for bit in sorted(measured, reverse=True):
        if bit != DAC_BITS - 1 and bit + 1 not in measured:
            raise BenchError(f"bit {bit} is measured without the bit above it")
        low, high, end = 2 ** bit - 1, 2 ** bit, 2 ** (bit + 1) - 1
        own = frequencies[high] - frequencies[0] + frequencies[end] - frequencies[low]
        rest = frequencies[low] - frequencies[0] + frequencies[end] - frequencies[high]
        if own <= 0 or rest <= 0:
            raise BenchError(f"bit {bit} reads {own / 2e6:.3f} MHz against {rest / 2e6:.3f} MHz for the bits below")
        weights[bit] = span * own / (own + rest)
        span -= weights[bit]
    lowest = min(measured)
    for bit in range(lowest):
        weights[bit] = span * 2 ** bit / (2 ** lowest - 1)
    return weights


def input_sequences(ports, settings):
    """Levels (0 or 1) of every dco control input at each setting (band, code, bypass, hold, window)."""
    sequences = {}
    for port in ports:
        if port == "park":
            sequences[port] = [setting[5] if len(setting) > 5 else 0 for setting in settings]
        elif re.fullmatch(r"band[0-4]", port):
            sequences[port] = [band >> int(port[4]) & 1 for band, *_ in settings]
        elif re.fullmatch(r"fine[0-7]", port):
            sequences[port] = [code >> int(port[4]) & 1 for _, code, *_ in settings]
        elif port == "bypass":
            sequences[port] = [bypass for _, _, bypass, *_ in settings]
        elif port not in ("ibias", "ckv", "vdd", "vss"):
            raise BenchError(f"dco port {port} is not known to the loop bench")
    return sequences


def shared_inputs(sequences, separate=()):
    """Buffer groups: inputs that step through the same levels share one kit buffer, except those named in
    separate, which keep their own so that the skew between bits is that of the logic's own drivers."""
    groups = {}
    for port, levels in sequences.items():
        key = (port,) if port in separate else tuple(levels)
        groups.setdefault(key, []).append(port)
    return list(groups.values())


def oscillator_deck(corner, ports, title, settings, step_ps, probes, data, vdd=None, temp=None, separate=()):
    """A dco with its bias through the package stepped through settings (band, code, bypass, hold_ns,
    window_ns[, park]), the first hold after the start. Returns the deck and each setting's window (s)."""
    import dco

    vdd = corner.vdd if vdd is None else vdd
    starts, windows, time = [], [], 0.0
    for index, (_, _, _, hold, window, *_) in enumerate(settings):
        starts.append(time)
        time += hold + (START_NS if index == 0 else 0.0)
        windows.append(((time - window) * 1e-9, time * 1e-9))
    sequences = input_sequences(ports, settings)
    sequences["enable"] = [1] * len(settings)
    nets, sources = {}, []
    for index, group in enumerate(shared_inputs(sequences, separate)):
        node = f"in{index}"
        sources.append(noise.logic_input(node, node, sequences[group[0]], starts, vdd))
        nets.update({port: node for port in group})
    instance = ["0" if port == "vss" else nets.get(port, port) for port in ports]
    temperature = f".temp {temp:g}" if temp is not None else ""
    newline = "\n"
    text = f"""* {title}
{corner.includes(kit_cells=True)}
{dco.bias_include(corner)}
{temperature}
.option method=trap

* supply through the package to on-chip decoupling
vsup supply 0 {vdd:.6g}
rsup supply pkg 1
lsup pkg vdd 1n
cdecouple vdd 0 1n
vlogic vlogic 0 {vdd:.6g}

* codes and controls through kit buffers, one for the inputs that step alike
{newline.join(sources)}
xbias {nets["enable"]} ibias vdd 0 bias
xdco {" ".join(instance)} dco

* tdc, retimer, counter and output buffer inputs with wire
cload ckv 0 {CKV_LOAD_FF}f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(probes)}
tran 1p {time + 0.1:.3f}n 0 {step_ps:.2f}p
wrdata {data} {" ".join(probes)}
.endc
.end
"""
    return text, windows


def oscillator_run(corner, folder, ports, name, settings, step_ps, vdd=None, temp=None, separate=(), probes=(),
                   steps=STEPS_PER_CYCLE):
    """Frequencies (Hz) of each setting, the ckv rises and the windows; every measured cycle must hold steps
    time steps."""
    data = Path(folder) / f"{name}.dat"
    data.unlink(missing_ok=True)
    vectors = ["v(ckv)", *probes]
    text, windows = oscillator_deck(corner, ports, f"dco {name}", settings, step_ps, vectors, data.name, vdd, temp,
                                    separate)
    common.ngspice(folder, name, text)
    if not data.exists():
        raise BenchError(f"{name} wrote no waveform")
    edges = loop_deck.edge_times(data, "v(ckv)", (corner.vdd if vdd is None else vdd) / 2)
    frequencies = window_frequencies(edges, windows)
    fastest = max(frequencies)
    if fastest * step_ps * 1e-12 * steps > 1.0:
        raise BenchError(f"{name}: {fastest / 1e9:.4f} GHz runs faster than a {step_ps:.2f} ps step allows")
    return frequencies, edges, windows


def band_group(corner, folder, ports, index, gate):
    """Frequencies (Hz) at fine 0, 128 and 255 of one group of bands, from one transient, and with gate the
    header gate's time constant (s) through the closed bypass, from the deck's start.

    The group goes down at fine 0 and up at 128 and 255, and the code changes only in the group's slowest band,
    where the ring is slowest against the code buffers and the dac.
    """
    import dco

    group = dco.BAND_GROUPS[index]
    slowest = group[-1]

    def setting(band, code, after_code=False):
        hold = (CODE_SETTLE_NS if after_code else SETTLE_PERIODS * dco.period_ns(band)) + window_ns(band)
        return (band, code, 1, hold, window_ns(band))

    settings = [setting(band, 0) for band in group]
    for code in (FINE_MID, FINE_MAX):
        settings.append(setting(slowest, code, after_code=True))
        settings += [setting(band, code) for band in reversed(group[:-1])]
    step_ps = 1e12 / (BAND_STEPS_PER_CYCLE * dco.fastest_hz(group[0], corner.process))
    probes = [GATE_PROBE] if gate else []
    name = f"bands{index}"
    frequencies, _, windows = oscillator_run(corner, folder, ports, name, settings, step_ps,
                                             steps=BAND_STEPS_PER_CYCLE, probes=probes)
    table = {}
    for (band, code, *_), frequency in zip(settings, frequencies):
        table.setdefault(band, {})[code] = frequency
    tau = None
    if gate:
        # the second half of the first setting, which the ring's start alone disturbs
        tau = noise.gate_time_constant(Path(folder) / f"{name}.dat", "v(ckv)", GATE_PROBE, corner.vdd / 2,
                                       START_NS / 2 * 1e-9, windows[0][1])
        note(f"header gate through the closed bypass: time constant {tau * 1e9:.1f} ns, from {name} between "
             f"{START_NS / 2:g} and {windows[0][1] * 1e9:.1f} ns")
    return table, tau


def band_table(groups):
    """Frequencies (Hz) at fine 0, 128 and 255 of every band, and the gate's time constant (s), from the results
    of band_group."""
    table, tau = {}, None
    for part, part_tau in groups:
        table.update(part)
        tau = part_tau if part_tau is not None else tau
    bands = {band: (codes[0], codes[FINE_MID], codes[FINE_MAX]) for band, codes in table.items()}
    for band, (low, middle, high) in sorted(bands.items()):
        note(f"band {band:2d} {low / 1e9:.4f} {middle / 1e9:.4f} {high / 1e9:.4f} GHz")
    return bands, tau


def opening_ns(tau):
    """When a dco deck opens the bypass (ns from its start), from the gate's time constant (s) or without one."""
    return UNFILTERED_OPEN_NS if tau is None else OPEN_TIME_CONSTANTS * tau * 1e9


def code_steps(corner, folder, ports, band, fastest_hz, supply_node, tau=None):
    """Phase kicks of the 127/128 carry both ways, the mean delay of 64-code steps, the frequencies at the codes
    that weigh the DAC's upper bits, and at 96, 128 and 160 for K_DCO, from one transient in the band.

    Returns the worst kick (ps), the delay (ps), the frequencies by code (Hz) and the mean ring supply (V) at 96,
    128 and 160. The fine bits keep a kit buffer each. A dco with a bypass port starts with it closed for
    OPEN_TIME_CONSTANTS of the gate's time constant tau (s) and opens it one hold before the first step, as the
    logic does before it calibrates.
    """
    hold = CODE_SETTLE_NS + 3 * window_ns(band)
    opening = []
    if "bypass" in ports:
        opening = [(band, STEP_CODES[0], 1, max(opening_ns(tau) - START_NS, CODE_SETTLE_NS), window_ns(band))]
    steps = [(band, code, 0, hold, window_ns(band)) for code in STEP_CODES]
    weighed = [(band, code, 0, CODE_SETTLE_NS + 2 * window_ns(band), 2 * window_ns(band)) for code in WEIGHT_CODES]
    settings = opening + steps + weighed
    step_ps = 1e12 / (STEPS_PER_CYCLE * MARGIN * fastest_hz)
    separate = [f"fine{bit}" for bit in range(DAC_BITS)]
    probe = f"v(xdco.{supply_node})"
    frequencies, edges, windows = oscillator_run(corner, folder, ports, "code_steps", settings, step_ps,
                                                 separate=separate, probes=[probe])
    frequencies, windows = frequencies[len(opening):], windows[len(opening):]
    settings = settings[len(opening):]
    kicks = [phase_kick(edges, windows[index], windows[index + 1], windows[index][1]) for index in (0, 1)]

    def period(bounds):
        inside = [edge for edge in edges if bounds[0] <= edge <= bounds[1]]
        return line_fit(range(len(inside)), inside)[1]

    data = Path(folder) / "code_steps.dat"
    settles = [dac_settle(data, corner, windows[index][1], period(windows[index]), period(windows[index + 1]))
               for index in range(3, len(STEP_CODES) - 1)]
    settle = sum(settles) / len(settles)
    by_code = {}
    for (_, code, *_), frequency in zip(settings, frequencies):
        by_code.setdefault(code, []).append(frequency)
    by_code = {code: sum(values) / len(values) for code, values in by_code.items()}

    columns = noise.read_columns(data)
    times, supply = noise.column(columns, "time"), noise.column(columns, probe)
    supplies = []
    for index in (3, 1, 4):
        inside = [value for time, value in zip(times, supply) if windows[index][0] <= time <= windows[index][1]]
        supplies.append(sum(inside) / len(inside))
    note(f"code steps at band {band}: 127 to 128 {kicks[0] * 1e12:+.2f} ps, 128 to 127 {kicks[1] * 1e12:+.2f} ps of "
         f"kick; the phase lines of steps between 96 and 160 meet " + " ".join(f"{value * 1e12:.0f}" for value in settles)
         + f" ps after the source's edge, {settle * 1e12:.0f} ps on average")
    note("fine codes at band " + str(band) + ": " + ", ".join(f"{code} {value / 1e9:.5f}"
                                                               for code, value in sorted(by_code.items())) + " GHz")
    return max(kicks, key=abs) * 1e12, settle * 1e12, by_code, supplies


def static_frequency(corner, folder, ports, name, band, code, frequency_hz, vdd=None, temp=None, tau=None):
    """Frequency (Hz) of one static setting with the bypass closed, read STATIC_TIME_CONSTANTS of the gate's time
    constant tau (s) after the start."""
    hold = CODE_SETTLE_NS + window_ns(band)
    if tau is not None:
        hold = max(hold, STATIC_TIME_CONSTANTS * tau * 1e9 - START_NS)
    settings = [(band, code, 1, hold, window_ns(band))]
    step_ps = 1e12 / (STEPS_PER_CYCLE * MARGIN * frequency_hz)
    frequencies, _, _ = oscillator_run(corner, folder, ports, name, settings, step_ps, vdd, temp)
    return frequencies[0]


def gate_kick(corner, folder, ports, band, code, frequency_hz, tau):
    """Park's kick on the header gate (V from its settled value at the release) and the gate's gain (Hz/V), from
    one transient that releases park with the bypass closed. tau is the closed time constant (s)."""
    import dco

    run_ns = max(KICK_RUN_NS, KICK_SKIP_NS + KICK_RUN_TAUS * tau * 1e9)
    settings = [(band, code, 1, PARKED_NS - START_NS, 0.0, 1), (band, code, 1, run_ns, 0.0, 0)]
    step_ps = 1e12 / (STEPS_PER_CYCLE * MARGIN * frequency_hz)
    data = Path(folder) / "gate_kick.dat"
    data.unlink(missing_ok=True)
    text, _ = oscillator_deck(corner, ports, "dco gate kick", settings, step_ps, ["v(ckv)", GATE_PROBE], data.name)
    common.ngspice(folder, "gate_kick", text)
    release = PARKED_NS * 1e-9
    columns = dco.read_columns(data)
    times = dco.column(columns, "time")
    edges = [edge for edge in dco.crossings(times, dco.column(columns, "v(ckv)"), corner.vdd / 2)
             if edge >= release + KICK_SKIP_NS * 1e-9]
    gates = dco.cycle_means(times, dco.column(columns, GATE_PROBE), edges)
    final, kick = exponential_fit(gates, release, tau)
    frequencies = [(gate, 1 / (later - earlier)) for (_, gate), earlier, later in zip(gates, edges, edges[1:])]
    gain = gate_gain(frequencies, final, KICK_FIT_MV * 1e-3)
    note(f"park's release at band {band}, fine {code}: gate {kick * 1e3:+.2f} mV from its settled {final:.4f} V, "
         f"gain {gain / 1e9:+.3f} MHz/mV over the periods within {KICK_FIT_MV:g} mV, from gate_kick")
    return kick, gain


def gate_open_tau(corner, folder, ports, band, code):
    """Time constant (s) of the header filter with the bypass open, from the small-signal response of the gate to
    a current into the bias node, the ring at its operating point."""
    import dco

    levels = {**{f"band{bit}": band >> bit & 1 for bit in range(5)}, **{f"fine{bit}": code >> bit & 1 for bit in range(8)},
              "park": 0, "bypass": 0}
    nets = {port: ("hi" if levels[port] else "0") for port in levels}
    instance = ["0" if port == "vss" else nets.get(port, port) for port in ports]
    data = "gate_ac.dat"
    text = f"""* dco header filter, small signal
{corner.includes(kit_cells=True)}
{dco.bias_include(corner)}
.option klu
vsup vdd 0 {corner.vdd:.6g}
ven en 0 {corner.vdd:.6g}
vhi hi 0 {corner.vdd:.6g}
xbias en ibias vdd 0 bias
xdco {" ".join(instance)} dco
cload ckv 0 {CKV_LOAD_FF}f
iac 0 ibias dc 0 ac 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}
let ratio = mag(v(xdco.vg)/v(ibias))
wrdata {data} ratio
quit
.endc
.end
"""
    path = Path(folder) / data
    path.unlink(missing_ok=True)
    common.ngspice(folder, "gate_ac", text)
    columns = noise.read_columns(path)
    tau = pole_time_constant(noise.column(columns, "frequency"), noise.column(columns, "ratio"))
    note(f"header filter with the bypass open: time constant {tau * 1e6:.3f} us, from gate_ac")
    return tau


def window_ns(band):
    import dco

    return WINDOW_PERIODS * dco.period_ns(band)


def cut_transient(text, stop_ns):
    """A deck whose one .tran line stops at stop_ns."""
    text, count = re.subn(r"^\.tran (\S+) (\S+)n ", lambda match: f".tran {match.group(1)} {stop_ns:g}n ", text,
                          flags=re.M)
    if count != 1:
        raise BenchError(f"the deck has {count} .tran lines to cut, one needed")
    return text


def retimer_delay_ps(corner, folder, step_ps):
    """Mean delay from a ckv fall to ckr, from the retimer bench's deck cut after its sliding part."""
    import retimer

    # the park sequence after the sliding part is the retimer bench's own check and adds nothing to the delay
    text = cut_transient(retimer.deck(corner), retimer.RETIME_END_NS + retimer.FREF_NS)
    common.ngspice(folder, "retimer", text)
    data = folder / "retimer.dat"
    level = corner.vdd / 2
    _, _, delays = retimer.retime_check(retimer.edges(data, "v(fref)", level),
                                        retimer.edges(data, "v(ckv)", level, falling=True),
                                        retimer.edges(data, "v(ckr)", level),
                                        retimer.AMBIGUOUS_STEPS * step_ps * 1e-12)
    if not delays:
        raise BenchError("the retimer deck gave no retimed edge")
    return sum(delays) / len(delays) * 1e12


def converter_timing(corner, folder):
    """TDC step (ps) and retimer delay (ps)."""
    import tdc

    step = tdc.measure_step(corner, folder)
    return step, retimer_delay_ps(corner, folder, step)


def block_parameters(corner, folder):
    """Everything the model takes, from this corner's block benches (band rows, DAC weights, scalars and the fine
    points of the band in use), the noise part's CPU minutes and the blocks' standby power (mW). Independent
    decks run side by side, at most SIMULATORS at once, the chain from the band table to the impulse sensitivity
    first."""
    runs = loop_deck.Runs(SIMULATORS)
    try:
        return measured_parameters(corner, folder, runs)
    finally:
        runs.stop()


def measured_parameters(corner, folder, runs):
    import dco

    ports, body = noise.subcircuit(corner.netlist, "dco")
    _, supply_node = noise.ring_devices(body)
    filtered = "bypass" in ports
    groups = [runs.start(0, band_group, corner, folder, ports, index, filtered and index == 0)
              for index in range(len(dco.BAND_GROUPS))]
    converter = runs.start(3, converter_timing, corner, folder)
    standby_power = runs.start(4, standby_figures, corner, folder)
    receiver = noise.start_receiver(runs, corner, folder)

    bands, tau = band_table([group.result() for group in groups])
    band = dco.choose_band({band: (low, high) for band, (low, _, high) in bands.items()})
    low, mid, high = bands[band]
    steps = runs.start(0, code_steps, corner, folder, ports, band, high, supply_node, tau)
    statics = {name: runs.start(1, static_frequency, corner, folder, ports, name, band, FINE_MID, mid, vdd, temp, tau)
               for name, vdd, temp in (("temp_hot", None, corner.temp + dco.TEMP_STEP),
                                       ("temp_cold", None, corner.temp - dco.TEMP_STEP),
                                       ("supply_0.95", corner.vdd * 0.95, None),
                                       ("supply_1.05", corner.vdd * 1.05, None))}
    gate_runs = {}
    if filtered:
        for code in (FINE_MID - FINE_STEP, FINE_MID + FINE_STEP):
            gate_runs[code] = runs.start(1, static_frequency, corner, folder, ports, f"static_{code}", band, code, mid,
                                         None, None, tau)
        gate_runs["kick"] = runs.start(1, gate_kick, corner, folder, ports, band, FINE_MID, high, tau)
        gate_runs["open"] = runs.start(1, gate_open_tau, corner, folder, ports, band, FINE_MID)

    kick, settle, by_code, supplies = steps.result()
    weights = dac_weights(by_code)
    note(f"dac bit weights at band {band}: " + " ".join(f"{weight / 1e6:.4f}" for weight in weights)
         + " MHz, bit 0 first; " + f"the MSB is {weights[-1] / sum(weights[:-1]):.4f} of the bits below it")

    # The code-step deck opens the bypass at 127 and steps the codes within a small part of the open time
    # constant, so the gate holds the share it took back from each code's distance to 127. The model carries
    # that share itself, so the band in use takes the static curve about 127.
    fast = (by_code[FINE_MID + FINE_STEP] - by_code[FINE_MID - FINE_STEP]) / (2 * FINE_STEP)
    gains = {"fast": fast}
    gate = {"temp_c": corner.temp, "gate_tau_closed_ns": 0.0, "gate_tau_open_us": 0.0, "gate_kick_mv": 0.0,
            "gate_hz_per_mv": 0.0, "gate_coupling": 0.0}
    if filtered:
        low_static, high_static = gate_runs[FINE_MID - FINE_STEP].result(), gate_runs[FINE_MID + FINE_STEP].result()
        static = (high_static - low_static) / (2 * FINE_STEP)
        # a static gain far from the fast one (a DAC that is not monotonic across 128, as under a planted fault)
        # leaves no share the model can take, so the model runs without it and the loop is measured as it stands
        try:
            share = gate_coupling(static, fast)
        except BenchError as error:
            note(f"no gate share for the model: {error}")
            share = 0.0
        kick, gain = gate_runs["kick"].result()
        gate.update(gate_tau_closed_ns=tau * 1e9, gate_tau_open_us=gate_runs["open"].result() * 1e6,
                    gate_kick_mv=kick * 1e3, gate_hz_per_mv=gain * 1e-3, gate_coupling=share)
        gains["static"] = static
        origin = by_code[STEP_CODES[0]]
        by_code = {code: origin + (value - origin) / (1 - share) for code, value in by_code.items()}
        note(f"K_DCO at band {band}: static {static / 1e6:.4f} MHz a code with the bypass closed (static_96, "
             f"static_160), fast {fast / 1e6:.4f} with it open (code_steps), so the gate takes back {share:+.4f} "
             f"of a step")

    bands = dict(bands)
    bands[band] = (by_code[0], by_code[FINE_MID], by_code[FINE_MAX])
    points = {band: {code: by_code[code] for code in CURVE_CODES}}
    note(f"band {band} in the model: fine " + ", ".join(f"{code} {by_code[code] / 1e9:.5f}"
                                                        for code in sorted({0, FINE_MID, FINE_MAX, *CURVE_CODES}))
         + " GHz from the code-step deck")

    codes = [FINE_MID - FINE_STEP, FINE_MID, FINE_MID + FINE_STEP]
    fine = [by_code[code] for code in codes]
    point = {"band": band, "code": noise.target_code(codes, fine), "kdco": (fine[2] - fine[0]) / (2 * FINE_STEP),
             "codes": codes, "freqs": fine, "supplies": supplies, "gate_tau": tau}
    noise_figures = noise.noise_parameters(corner, folder, point, runs, receiver)

    hot, cold = statics["temp_hot"].result(), statics["temp_cold"].result()
    supplies_hz = [statics["supply_0.95"].result(), statics["supply_1.05"].result()]
    data = folder / "temp_hot.dat"
    end = float(data.read_text().rstrip().rsplit("\n", 1)[-1].split()[0])
    duty = common.measure("duty", data, "v(ckv)", "--level", corner.vdd / 2, "--from", end - 3e-9, "--to", end)
    if "duty_pct" not in duty:
        raise BenchError("no duty cycle from the temperature run")
    note(f"band {band} holds 1.0 GHz: {low / 1e9:.4f} to {high / 1e9:.4f} GHz; mid code {mid / 1e9:.5f} GHz, "
         f"{cold / 1e9:.5f} and {hot / 1e9:.5f} GHz at -+{dco.TEMP_STEP:g} C, {supplies_hz[0] / 1e9:.5f} and "
         f"{supplies_hz[1] / 1e9:.5f} GHz at -+5% supply")
    scalars = {
        "tempco_ppm_per_c": (hot - cold) / (2 * dco.TEMP_STEP) / mid * 1e6,
        "pushing_pct_per_v": (supplies_hz[1] - supplies_hz[0]) / (0.1 * corner.vdd) / mid * 100,
        "duty": float(duty["duty_pct"]) / 100,
        "carry_kick_ps": kick,
        "dac_settle_ps": settle + LOGIC_DELAY_PS,
    }
    scalars["tdc_step_ps"], scalars["retimer_delay_ps"] = converter.result()
    scalars.update({key: noise_figures[key] for key in SCALARS if key in noise_figures})
    scalars.update(gate)
    return bands, weights, scalars, points, runs.minutes("noise"), gains, standby_power.result()


def standby_figures(corner, folder):
    powers = standby.standby_powers(corner, folder)
    note("standby power by block: " + ", ".join(f"{block} {value * 1e3:.2f} uW" for block, value in powers.items())
         + "; the logic's own clock tree and flops are not in it")
    return standby.total_mw(powers)


def body(corner):
    folder = corner.folder
    bands, weights, scalars, points, noise_minutes, gains, standby_mw = block_parameters(corner, folder)
    params = folder / f"model_{corner.name}.params"
    params.write_text(params_text(corner.name, bands, weights, scalars, points))
    note(f"model parameters from this corner's dco, tdc and noise benches: {params}")

    # a loop that does not lock is measured as it stands, so that its figures fail their rows
    text = run_model(["figures", params, "--csv", folder / f"phase_noise_{corner.name}.csv"])
    (folder / "model.log").write_text(text)
    for line in text.splitlines():
        if line.startswith("note: "):
            note("model: " + line[len("note: "):])
    figures = model_figures(text)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError("the model printed no " + ", ".join(missing))
    for name in FIGURES:
        figure(name, figures[name])
    figure("noise_cpu_minutes", noise_minutes, 3)

    # a loop that does not lock runs these as it stands, and a model that stops here still leaves the figures above
    try:
        text = run_model(["events", params])
    except BenchError as error:
        raise BenchError(f"the model's band step, temperature ramp and relock runs failed: {error}") from None
    (folder / "model_events.log").write_text(text)
    for line in text.splitlines():
        if line.startswith("note: "):
            note("model: " + line[len("note: "):])
    events = model_figures(text)
    missing = [name for name in EVENT_FIGURES if name not in events]
    if missing:
        raise BenchError("the model printed no " + ", ".join(missing))
    for name in EVENT_FIGURES:
        figure(name, events[name])
    calibrated = events["kdco_calibrated_mhz"] * 1e6
    for name, value in gains.items():
        figure(f"kdco_{name}_mhz", value / 1e6)
        figure(f"kdco_calibrated_over_{name}", calibrated / value)
    for name in GATE_SCALARS[1:]:
        figure(name, scalars[name])
    figure("standby_mw", standby_mw)
    note(f"every loop figure comes from the model with parameters from the schematic block benches at "
         f"{corner.name}; jitter is an estimate from simulated sensitivities and device noise")


if __name__ == "__main__":
    common.main(body)
