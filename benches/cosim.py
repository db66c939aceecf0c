"""SPICE text for the co-simulated logic (amphora_logic through d_cosim and Verilator).

logic_preset.txt holds one decimal integer a line, the raw register value, in
the order of the register map's addresses 0 to 11:

    0  fcw                integer, 7 to 11
    1  mode               bit 0 run, bit 1 override (acquisition from these presets)
    2  band               band used in override mode, 0 to 31
    3  preset_fine        fine code held until alignment, 0 to 255
    4  preset_integral    integrator start in fine LSBs, signed Q8.8
    5  dco_gain           f_R / K_DCO in fine LSBs per (UI per reference cycle), Q9.7
    6  tdc_norm           TDC step over the ckv period (UI per step), Q0.16
    7  high_half_period   ckv high half period in TDC steps, Q6.4
    8  low_half_period    ckv low half period in TDC steps, Q6.4
    9  phase_offset       UI, Q0.12
    10 open_lead          ckv cycles, 0 to 15
    11 start_skip         ckr cycles before alignment may happen, 0 to 15

cosim_top reads it from the simulator's working folder at time zero and marks
the override gains as written. It appends one line a ckr rise to
logic_trace.txt there: time in ns, PHE in UI (0 until alignment), fine, band,
integrator in fine LSBs, count, TDC code in hex, then parity, sequencer state,
tracking, locked and failed.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COSIM_LIBRARY = ROOT / "build" / "cosim" / "cosim_top.so"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

INPUT_NODES = (["ckr"] + [f"q{i}" for i in range(31, -1, -1)] + ["parity"]
               + [f"cnt{i}" for i in range(3, -1, -1)])
OUTPUT_NODES = ([f"band{i}" for i in range(4, -1, -1)] + [f"fine{i}" for i in range(7, -1, -1)]
                + ["park", "bypass", "bias_en", "tdc_en", "refrx_low", "wide"]
                + [f"open_at{i}" for i in range(3, -1, -1)] + ["locked"])

# outputs that the wrapper sends inverted, restored by a kit inverter in place of a buffer
INVERTED_OUTPUTS = {"bias_en"}

MODE_BITS = ["run", "override"]
MODE_RESET = {"run": True, "override": False}

# name: (default in physical units or None, scale to the raw value, raw minimum, raw maximum)
PRESETS = {
    "fcw": (10, 1, 7, 11),
    "band": (16, 1, 0, 31),
    "preset_fine": (128, 1, 0, 255),
    "preset_integral": (0.0, 256, -32768, 32767),
    "dco_gain": (None, 128, 1, 65535),
    "tdc_norm": (None, 65536, 1, 65535),
    "high_half_period": (None, 16, 1, 1023),
    "low_half_period": (None, 16, 1, 1023),
    "phase_offset": (0.25, 4096, 0, 4095),
    "open_lead": (3, 1, 0, 15),
    "start_skip": (0, 1, 0, 15),
}
GAINS = ["dco_gain", "tdc_norm", "high_half_period", "low_half_period"]
PRESET_ORDER = ["fcw", "mode", "band", "preset_fine", "preset_integral", "dco_gain", "tdc_norm",
                "high_half_period", "low_half_period", "phase_offset", "open_lead", "start_skip"]


def preset_values(presets):
    """Raw register values in file order, from named presets in physical units.

    loop_enable stands for run and override together. In override mode the
    four gains must be given, except low_half_period, which defaults to the
    period (1 / tdc_norm) less the high half. Other registers keep their reset
    values, and gains that override mode does not use are written as 0.
    """
    presets = dict(presets)
    if presets.pop("loop_enable", False):
        presets.update(run=True, override=True)
    unknown = set(presets) - set(PRESETS) - set(MODE_BITS)
    if unknown:
        raise ValueError("unknown logic presets: " + ", ".join(sorted(unknown)))
    mode = {name: bool(presets.get(name, MODE_RESET[name])) for name in MODE_BITS}
    if "low_half_period" not in presets and "tdc_norm" in presets and "high_half_period" in presets:
        presets["low_half_period"] = 1 / presets["tdc_norm"] - presets["high_half_period"]
    if mode["override"]:
        missing = [name for name in GAINS if name not in presets]
        if missing:
            raise ValueError("override mode needs the logic presets " + ", ".join(missing))
    raw = {}
    for name, (default, scale, low, high) in PRESETS.items():
        if name not in presets and default is None:
            raw[name] = 0
            continue
        value = round(presets.get(name, default) * scale)
        if not low <= value <= high:
            raise ValueError(f"logic preset {name} out of range ({presets.get(name, default)})")
        raw[name] = value
    raw["mode"] = sum(1 << bit for bit, name in enumerate(MODE_BITS) if mode[name])
    return [raw[name] for name in PRESET_ORDER]


def write_preset(folder, presets):
    """Write logic_preset.txt in the simulator's working folder and return its path."""
    path = Path(folder) / "logic_preset.txt"
    path.write_text("".join(f"{value}\n" for value in preset_values(presets)))
    return path


def logic_instance(vpwr="vdd_logic", vgnd="vss_logic", vdd=1.8, prefix="logic", library=COSIM_LIBRARY,
                   input_delay=20e-12, logic_delay=300e-12, edge=100e-12, load_inputs=True):
    """SPICE lines of the logic: bridges, the d_cosim instance and the kit output buffers.

    The deck must include the kit's standard-cell netlist and have the analog
    nodes ckr, q0..q31, parity and cnt0..cnt3. Keep the transient's maximum
    step well under logic_delay: d_cosim truncates a step that ran past a new
    output, and with 1.2 ns steps that ended in "timestep too small". The
    outputs band0..band4, fine0..fine7, park, bypass, bias_en, tdc_en,
    refrx_low, wide, open_at0..open_at3 and locked are driven by
    sky130_fd_sc_hd__buf_2 cells on vpwr and vgnd, and bias_en, which the
    wrapper sends inverted, by a sky130_fd_sc_hd__inv_2. With load_inputs each
    input also drives a sky130_fd_sc_hd__inv_1 on the same supply.
    """
    digital_in = [f"{prefix}_d_{node}" for node in INPUT_NODES]
    digital_out = [f"{prefix}_d_{node}" for node in OUTPUT_NODES]
    buffer_in = [f"{prefix}_a_{node}" for node in OUTPUT_NODES]
    lines = [
        f"* {prefix}: amphora_logic co-simulated by Verilator",
        f"a{prefix}_in [{' '.join(INPUT_NODES)}] [{' '.join(digital_in)}] {prefix}_adc",
        f".model {prefix}_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
        f"rise_delay={input_delay:g} fall_delay={input_delay:g}",
        f"a{prefix} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {prefix}_cosim",
        f'.model {prefix}_cosim d_cosim simulation="{Path(library).resolve()}" delay={logic_delay:g}',
        f"a{prefix}_out [{' '.join(digital_out)}] [{' '.join(buffer_in)}] {prefix}_dac",
        f".model {prefix}_dac dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        f"t_rise={edge:g} t_fall={edge:g}",
    ]
    for node, source in zip(OUTPUT_NODES, buffer_in):
        cell = "sky130_fd_sc_hd__inv_2" if node in INVERTED_OUTPUTS else "sky130_fd_sc_hd__buf_2"
        lines.append(f"x{prefix}_buf_{node} {source} {vgnd} {vgnd} {vpwr} {vpwr} {node} {cell}")
    if load_inputs:
        for node in INPUT_NODES:
            lines.append(f"x{prefix}_load_{node} {node} {vgnd} {vgnd} {vpwr} {vpwr} {prefix}_load_{node}_y "
                         "sky130_fd_sc_hd__inv_1")
    return "\n".join(lines) + "\n"


SMOKE_COUNTS = [3, 13, 7, 1, 11, 5]
SMOKE_PRESETS = {"loop_enable": True, "fcw": 10, "band": 9, "preset_fine": 100, "preset_integral": -3.5,
                 "dco_gain": 150.0, "tdc_norm": 0.0427, "high_half_period": 8.9}
SMOKE_PHE = 0.25 - 6.5 * 0.0427


def smoke_deck(header):
    """The logic alone: ckr every 10 ns, a code with its rise 6.5 steps old and a count that steps by FCW."""
    q_high = range(0, 7)
    lines = ["amphora_logic co-simulation smoke deck", header,
             f".include {KIT_CELLS}",
             "vlogic vdd_logic 0 1.8", "vground vss_logic 0 0", "vhigh high 0 1.8", "vlow low 0 0",
             "vckr ckr_source 0 pulse(0 1.8 2n 50p 50p 4.95n 10n)", "rckr ckr_source ckr 50"]
    lines += [f"rq{i} {'high' if i in q_high else 'low'} q{i} 1" for i in range(32)]
    # each count is held across the ckr fall that samples it, and every count is odd, as is parity
    lines += ["rparity high parity 1"]
    for bit in range(4):
        points = []
        for index, count in enumerate(SMOKE_COUNTS):
            level = 1.8 * (count >> bit & 1)
            start = 0 if index == 0 else 9.5 + 10 * (index - 1)
            points += [f"{start + (0.05 if index else 0):g}n {level:g}", f"{9.45 + 10 * index:g}n {level:g}"]
        lines += [f"vcnt{bit} cnt{bit}_source 0 pwl({' '.join(points)})", f"rcnt{bit} cnt{bit}_source cnt{bit} 50"]
    lines += [logic_instance().rstrip(), ".control", "set num_threads=1", "tran 10p 60n 0 20p"]
    lines += [f"meas tran level_fine{bit} find v(fine{bit}) at=59n" for bit in range(8)]
    lines += ["meas tran level_band0 find v(band0) at=59n", "meas tran level_bypass find v(bypass) at=59n",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def smoke_check(folder):
    """Run the smoke deck in folder and check the trace. Returns a list of failures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("logic_trace.txt", "smoke.log"):
        (folder / stale).unlink(missing_ok=True)
    if not COSIM_LIBRARY.exists():
        return [f"{COSIM_LIBRARY} is missing (make cosim)"]
    header = os.environ.get("SIGNOFF_HEADER")
    header = f".include {header}" if header else f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt"
    write_preset(folder, SMOKE_PRESETS)
    (folder / "smoke.cir").write_text(smoke_deck(header))
    done = subprocess.run(["ngspice", "-b", "smoke.cir"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "smoke.log").write_text(log)
    failures = []
    if done.returncode != 0 or "aborted" in log or "too small" in log:
        failures.append(f"ngspice failed (exit {done.returncode}), see {folder / 'smoke.log'}")
    trace = folder / "logic_trace.txt"
    rows = [line.split() for line in trace.read_text().splitlines()] if trace.exists() else []
    if len(rows) != len(SMOKE_COUNTS) or any(len(row) != 12 for row in rows):
        return failures + [f"trace has {len(rows)} lines, expected {len(SMOKE_COUNTS)} of 12 fields"]

    # Rises at 2, 12, ... 52 ns. The first enters acquisition, two count
    # increments equal to FCW follow, and PHR aligns on the third sample,
    # after which PHE holds the quarter-period offset less the rise's age.
    counts = [int(row[5]) for row in rows]
    if counts != [0] + SMOKE_COUNTS[:-1]:
        failures.append(f"trace counts {counts}, expected {[0] + SMOKE_COUNTS[:-1]}")
    phes = [float(row[1]) for row in rows]
    if any(phes[:3]) or any(abs(phe - SMOKE_PHE) > 0.001 for phe in phes[3:]):
        failures.append(f"trace PHE {phes}, expected 0 for three rows then {SMOKE_PHE:.4f}")
    if [row[8] for row in rows[1:]] != ["5"] * (len(rows) - 1) or rows[-1][3] != "9":
        failures.append(f"sequencer states {[row[8] for row in rows]} and band {rows[-1][3]}, "
                        "expected acquisition (5) at band 9")
    fine = int(rows[-1][2])
    if not 118 <= fine <= 126:
        failures.append(f"fine code {fine} after alignment, expected 118 to 126 from the preset and PHE")

    figures = {}
    for line in log.splitlines():
        if line.startswith("level_") and "=" in line:
            name, value = line.split("=", 1)
            figures[name.strip()] = float(value.split()[0])
    expected = {f"level_fine{bit}": fine >> bit & 1 for bit in range(8)}
    expected.update(level_band0=1, level_bypass=0)
    for name, bit in expected.items():
        volts = figures.get(name)
        if volts is None or (volts > 1.6 if bit else volts < 0.2) is False:
            failures.append(f"{name[6:]} after its kit buffer reads {volts} V, expected {'high' if bit else 'low'}")
    return failures


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "check":
        sys.exit("usage: cosim.py check FOLDER")
    problems = smoke_check(sys.argv[2])
    for problem in problems:
        print("FAIL", problem)
    print("co-simulation smoke deck:", "failed" if problems else "passed")
    sys.exit(1 if problems else 0)
