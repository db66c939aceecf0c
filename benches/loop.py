#!/usr/bin/env python3
"""Loop figures from the model, with its parameters measured by this corner's block benches."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common
from common import BenchError, figure, note

MODEL = common.ROOT / "build" / "bin" / "amphora_model"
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


def block_parameters(corner, folder):
    """Everything the model takes, from this corner's block benches."""
    import dco
    import noise
    import tdc

    oscillator = dco.dco_parameters(corner, folder)
    noise_figures = noise.noise_parameters(corner, folder)
    scalars = {key: oscillator[key] for key in ("tempco_ppm_per_c", "pushing_pct_per_v", "carry_kick_ps", "duty",
                                                "dac_settle_ps") if key in oscillator}
    scalars["tdc_step_ps"] = tdc.measure_step(corner, folder)
    scalars["retimer_delay_ps"] = oscillator.get("retimer_delay_ps")
    scalars.update({key: noise_figures[key] for key in SCALARS if key in noise_figures})
    bands = {band: oscillator["bands"][band] for band in range(BANDS)}
    weights = [oscillator[f"dac_weight{bit}_hz"] for bit in range(DAC_BITS)]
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
