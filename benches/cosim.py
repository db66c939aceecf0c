"""SPICE text for the co-simulated logic (amphora_logic through d_cosim and Verilator).

logic_preset.txt holds one decimal integer a line, the raw register value, in
this order (the register map's addresses 0 to 10):

    0  fcw               integer, 7 to 11
    1  mode              bit 0 loop enable, 1 park, 2 wide, 3 bias_en, 4 tdc_en, 5 refrx_low
    2  band              0 to 31
    3  preset_fine       0 to 255
    4  preset_integral   integrator preset in fine LSBs, signed Q8.8
    5  dco_gain          f_R / K_DCO in fine LSBs per (UI per reference cycle), Q9.7
    6  tdc_norm          TDC step over the ckv period (UI per step), Q0.16
    7  high_half_period  ckv high half period in TDC steps, Q6.4
    8  phase_offset      UI, Q0.12
    9  open_lead         ckv cycles, 0 to 15
    10 start_skip        ckr cycles, 0 to 15

cosim_top reads it from the simulator's working folder at time zero and
appends one line a ckr rise to logic_trace.txt there: time in ns, PHE in UI,
fine, band, integrator in fine LSBs, count, TDC code in hex.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COSIM_LIBRARY = ROOT / "build" / "cosim" / "cosim_top.so"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

INPUT_NODES = ["ckr"] + [f"q{i}" for i in range(31, -1, -1)] + [f"cnt{i}" for i in range(3, -1, -1)]
OUTPUT_NODES = ([f"band{i}" for i in range(4, -1, -1)] + [f"fine{i}" for i in range(7, -1, -1)]
                + ["park", "bias_en", "tdc_en", "refrx_low", "wide"] + [f"open_at{i}" for i in range(3, -1, -1)])

MODE_BITS = ["loop_enable", "park", "wide", "bias_en", "tdc_en", "refrx_low"]

# name: (register reset value in physical units, scale to the raw value, raw minimum, raw maximum)
PRESETS = {
    "fcw": (10, 1, 7, 11),
    "band": (16, 1, 0, 31),
    "preset_fine": (128, 1, 0, 255),
    "preset_integral": (0.0, 256, -32768, 32767),
    "dco_gain": (143.0, 128, 0, 65535),
    "tdc_norm": (2490 / 65536, 65536, 0, 65535),
    "high_half_period": (211 / 16, 16, 0, 1023),
    "phase_offset": (0.25, 4096, 0, 4095),
    "open_lead": (3, 1, 0, 15),
    "start_skip": (2, 1, 0, 15),
}
MODE_RESET = {"loop_enable": False, "park": False, "wide": False, "bias_en": True, "tdc_en": True,
              "refrx_low": False}
PRESET_ORDER = ["fcw", "mode", "band", "preset_fine", "preset_integral", "dco_gain", "tdc_norm",
                "high_half_period", "phase_offset", "open_lead", "start_skip"]


def preset_values(presets):
    """Raw register values in file order, from named presets in physical units (the rest at reset)."""
    unknown = set(presets) - set(PRESETS) - set(MODE_BITS)
    if unknown:
        raise ValueError("unknown logic presets: " + ", ".join(sorted(unknown)))
    raw = {}
    for name, (reset, scale, low, high) in PRESETS.items():
        value = round(presets.get(name, reset) * scale)
        if not low <= value <= high:
            raise ValueError(f"logic preset {name} out of range ({presets[name]})")
        raw[name] = value
    raw["mode"] = sum(1 << bit for bit, name in enumerate(MODE_BITS) if presets.get(name, MODE_RESET[name]))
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
    nodes ckr, q0..q31 and cnt0..cnt3. Keep the transient's maximum step well
    under logic_delay: d_cosim truncates a step that ran past a new output,
    and with 1.2 ns steps that ended in "timestep too small". The outputs band0..band4, fine0..fine7,
    park, bias_en, tdc_en, refrx_low, wide and open_at0..open_at3 are driven
    by sky130_fd_sc_hd__buf_2 cells on vpwr and vgnd. With load_inputs each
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
        lines.append(f"x{prefix}_buf_{node} {source} {vgnd} {vgnd} {vpwr} {vpwr} {node} sky130_fd_sc_hd__buf_2")
    if load_inputs:
        for node in INPUT_NODES:
            lines.append(f"x{prefix}_load_{node} {node} {vgnd} {vgnd} {vpwr} {vpwr} {prefix}_load_{node}_y "
                         "sky130_fd_sc_hd__inv_1")
    return "\n".join(lines) + "\n"


def smoke_deck(header):
    """A deck with the logic, a ckr pulse and constant inputs (rise at tap 6, count 10)."""
    q_high = range(0, 7)
    lines = ["amphora_logic co-simulation smoke deck", header,
             f".include {KIT_CELLS}",
             "vlogic vdd_logic 0 1.8", "vground vss_logic 0 0", "vhigh high 0 1.8", "vlow low 0 0",
             "vckr ckr_source 0 pulse(0 1.8 2n 50p 50p 4.95n 10n)", "rckr ckr_source ckr 50"]
    lines += [f"rq{i} {'high' if i in q_high else 'low'} q{i} 1" for i in range(32)]
    lines += [f"rcnt{i} {'high' if (10 >> i) & 1 else 'low'} cnt{i} 1" for i in range(4)]
    lines += [logic_instance().rstrip(), ".control", "set num_threads=1", "tran 10p 60n 0 20p",
              "meas tran fine_msb find v(fine7) at=59n", "meas tran fine_bit2 find v(fine2) at=59n",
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
    write_preset(folder, {"loop_enable": True, "fcw": 10, "preset_integral": -3.5, "preset_fine": 100})
    (folder / "smoke.cir").write_text(smoke_deck(header))
    done = subprocess.run(["ngspice", "-b", "smoke.cir"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "smoke.log").write_text(log)
    failures = []
    if done.returncode != 0 or "aborted" in log or "too small" in log:
        failures.append(f"ngspice failed (exit {done.returncode}), see {folder / 'smoke.log'}")
    trace = folder / "logic_trace.txt"
    rows = [line.split() for line in trace.read_text().splitlines()] if trace.exists() else []
    # rises at 2, 12, ... 52 ns; skip two, align, then PHE steps by FCW against a frozen count
    expected = [("0.00000", "100", "0000000000"), ("0.00000", "100", "0a0000007f"),
                ("0.00293", "125", "0a0000007f"), ("-5.99707", "0", "0a0000007f"),
                ("4.00293", "255", "0a0000007f"), ("-1.99707", "53", "0a0000007f")]
    if len(rows) != len(expected):
        failures.append(f"trace has {len(rows)} lines, expected {len(expected)}")
    for row, (phe, fine, code) in zip(rows, expected):
        seen = (row[1], row[2], f"{int(row[5]):02x}{row[6]}")
        if seen != (phe, fine, code):
            failures.append(f"trace line at {row[0]} ns reads {seen}, expected {(phe, fine, code)}")
    figures = {}
    for line in log.splitlines():
        if line.startswith("fine_") and "=" in line:
            name, value = line.split("=", 1)
            figures[name.strip()] = float(value.split()[0])
    levels = [figures.get(name, float("nan")) for name in ("fine_msb", "fine_bit2")]
    if not (levels[0] < 0.2 and levels[1] > 1.6):
        failures.append(f"fine7 and fine2 after the buffers read {levels} V, expected low and high")
    return failures


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "check":
        sys.exit("usage: cosim.py check FOLDER")
    problems = smoke_check(sys.argv[2])
    for problem in problems:
        print("FAIL", problem)
    print("co-simulation smoke deck:", "failed" if problems else "passed")
    sys.exit(1 if problems else 0)
