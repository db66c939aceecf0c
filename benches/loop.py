#!/usr/bin/env python3
"""Loop figures from the model, with its parameters measured by this corner's block benches."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common
import loop_deck
from common import BenchError, figure, note

MODEL = common.ROOT / "build" / "bin" / "amphora_model"
# the logic's clock-to-code delay that the co-simulation gives it (cosim.logic_instance), ahead of the dac
LOGIC_DELAY_PS = 300
REF_HZ = 100e6
BANDS = 32
DAC_BITS = 8
SCALARS = ["tempco_ppm_per_c", "pushing_pct_per_v", "carry_kick_ps", "tdc_step_ps", "duty", "retimer_delay_ps",
           "dac_settle_ps", "ring_pn_dbc_1mhz", "ring_flicker_corner_hz", "mirror_pn_dbc_1mhz",
           "mirror_flicker_corner_hz", "refrx_jitter_fs"]


def params_text(corner_name, bands, weights, scalars):
    """The model's parameter file: bands maps each band to its frequencies at fine 0, 128 and 255 (Hz)."""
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
    """Time from the ckr rise that registers a code to the first ckv period that has moved half way to its new
    value, from the transistor run."""
    rises = loop_deck.edge_times(data, "v(ckv)", corner.vdd / 2, start=change, stop=change + 1 / REF_HZ)
    half = 0.5 * (period_after - period_before)
    for earlier, later in zip(rises, rises[1:]):
        if abs(later - earlier - period_before) > abs(half):
            return earlier - change
    raise BenchError("the ckv period did not move after the code change")


def code_steps(corner, folder, dco, band):
    """Worst phase kick (ps) of the fine DAC's 127/128 carry, both ways, and the settling time (ps) of a 64-code
    step from the code sources' edge, each through kit buffers."""
    window = dco.window_ns(band)
    hold = dco.CODE_SETTLE_NS + 3 * window
    codes = [127, 128, 127, 96, 160]
    settings = [(band, code, hold, window) for code in codes]
    max_step_ps = 1e12 / (dco.STEPS_PER_CYCLE * dco.fastest_hz(band))
    text, windows = dco.deck(corner, settings, max_step_ps, "code_steps.dat")
    common.ngspice(folder, "code_steps", text)
    data = folder / "code_steps.dat"
    edges = loop_deck.edge_times(data, "v(ckv)", corner.vdd / 2)
    kicks = [phase_kick(edges, windows[index], windows[index + 1], windows[index][1]) for index in (0, 1)]

    def period(bounds):
        inside = [edge for edge in edges if bounds[0] <= edge <= bounds[1]]
        return line_fit(range(len(inside)), inside)[1]

    settle = dac_settle(data, corner, windows[3][1], period(windows[3]), period(windows[4]))
    note(f"code steps at band {band}: 127 to 128 {kicks[0] * 1e12:+.2f} ps, 128 to 127 {kicks[1] * 1e12:+.2f} ps of "
         f"kick; 96 to 160 half settled {settle * 1e12:.0f} ps after the source's edge")
    return max(kicks, key=abs) * 1e12, settle * 1e12


def retimer_delay_ps(corner, folder, step_ps):
    """Mean delay from a ckv fall to ckr, from the retimer bench's deck."""
    import retimer

    common.ngspice(folder, "retimer", retimer.deck(corner))
    data = folder / "retimer.dat"
    level = corner.vdd / 2
    _, _, delays = retimer.retime_check(retimer.edges(data, "v(fref)", level),
                                        retimer.edges(data, "v(ckv)", level, falling=True),
                                        retimer.edges(data, "v(ckr)", level),
                                        retimer.AMBIGUOUS_STEPS * step_ps * 1e-12)
    if not delays:
        raise BenchError("the retimer deck gave no retimed edge")
    return sum(delays) / len(delays) * 1e12


def oscillator_parameters(corner, folder):
    """Band table at fine 0, 128 and 255, the DAC weights, temperature coefficient, pushing, duty and the carry
    kick, from the dco bench's own decks at this corner."""
    import copy
    import dco

    table = dco.measure_bands(corner, folder)
    middle = {}
    for index, group in enumerate(dco.BAND_GROUPS):
        settings = [(band, 128, 2 * dco.period_ns(band) + dco.window_ns(band), dco.window_ns(band)) for band in group]
        frequencies, _ = dco.run(corner, folder, f"bands_mid{index}", settings)
        middle.update(zip(group, frequencies))
    bands = {band: (table[band][0], middle[band], table[band][1]) for band in range(BANDS)}

    # the dac is taken as binary over the measured range of the band that holds 1.0 GHz
    band = dco.choose_band(table)
    low, high = table[band]
    weights = [(high - low) / 255 * 2 ** bit for bit in range(DAC_BITS)]

    hot = dco.fine_curve(corner, folder, band, [128], temp=corner.temp + dco.TEMP_STEP)[0]
    cold = dco.fine_curve(corner, folder, band, [128], temp=corner.temp - dco.TEMP_STEP)[0]
    supplies = []
    for scale in (0.95, 1.05):
        shifted = copy.copy(corner)
        shifted.vdd = corner.vdd * scale
        supplies.append(dco.fine_curve(shifted, folder, band, [128], name=f"supply_{scale:g}")[0])
    mid = middle[band]
    data = folder / f"fine_b{band}_t{corner.temp + dco.TEMP_STEP:g}.dat"
    end = float(data.read_text().rstrip().rsplit("\n", 1)[-1].split()[0])
    duty = common.measure("duty", data, "v(ckv)", "--level", corner.vdd / 2, "--from", end - 3e-9, "--to", end)
    if "duty_pct" not in duty:
        raise BenchError("no duty cycle from the temperature run")
    scalars = {
        "tempco_ppm_per_c": (hot - cold) / (2 * dco.TEMP_STEP) / mid * 1e6,
        "pushing_pct_per_v": (supplies[1] - supplies[0]) / (0.1 * corner.vdd) / mid * 100,
        "duty": float(duty["duty_pct"]) / 100,
    }
    scalars["carry_kick_ps"], scalars["dac_settle_ps"] = code_steps(corner, folder, dco, band)
    scalars["dac_settle_ps"] += LOGIC_DELAY_PS
    note(f"band {band} holds 1.0 GHz: {low / 1e9:.4f} to {high / 1e9:.4f} GHz; mid code {mid / 1e9:.5f} GHz, "
         f"{cold / 1e9:.5f} and {hot / 1e9:.5f} GHz at -+{dco.TEMP_STEP:g} C, {supplies[0] / 1e9:.5f} and "
         f"{supplies[1] / 1e9:.5f} GHz at -+5% supply")
    return bands, weights, scalars


def block_parameters(corner, folder):
    """Everything the model takes, from this corner's block benches."""
    import noise
    import tdc

    bands, weights, scalars = oscillator_parameters(corner, folder)
    scalars["tdc_step_ps"] = tdc.measure_step(corner, folder)
    scalars["retimer_delay_ps"] = retimer_delay_ps(corner, folder, scalars["tdc_step_ps"])
    noise_figures = noise.noise_parameters(corner, folder)
    scalars.update({key: noise_figures[key] for key in SCALARS if key in noise_figures})
    return bands, weights, scalars


def body(corner):
    folder = corner.folder
    bands, weights, scalars = block_parameters(corner, folder)
    params = folder / f"model_{corner.name}.params"
    params.write_text(params_text(corner.name, bands, weights, scalars))
    note(f"model parameters from this corner's dco, tdc and noise benches: {params}")

    text = run_model(["figures", params, "--csv", folder / f"phase_noise_{corner.name}.csv"])
    (folder / "model.log").write_text(text)
    figures = model_figures(text)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError("the model printed no " + ", ".join(missing))
    for name in FIGURES:
        figure(name, figures[name])
    note(f"every loop figure comes from the model with parameters from the schematic block benches at "
         f"{corner.name}; jitter is an estimate from simulated sensitivities and device noise")


if __name__ == "__main__":
    common.main(body)
