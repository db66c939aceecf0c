#!/usr/bin/env python3

import re
from pathlib import Path

from common import BenchError, figure, main, ngspice, note

TEMPERATURES = (-40.0, -10.0, 27.0, 60.0, 95.0, 125.0)
HEADROOM_TEMPERATURES = (-40.0, 125.0)
SUPPLY_STEP = 0.05
RAMP_US = 1.0
STANDBY_AT_US = 3.0
WAKE_AT_US = 4.5
STOP_US = 7.0
STEP_NS = 2.0
EDGE_PS = 100
SETTLE_TOLERANCE = 0.01
FINAL_WINDOW_US = 0.5
NEVER_STARTED_US = 1000.0
NOISE_FREQUENCIES = (1e4, 1e6)
FALLBACK_STARTS = ("starting dynamic gmin stepping", "starting true gmin stepping", "starting source stepping",
                   "transient op started")

# switches, the enable inverter and the start-up branch are meant to leave saturation
NOT_SATURATED = {"xme", "xsw", "xgd", "xip", "xin", "xmu", "xmt", "xms", "xms2"}

LOAD = "xload ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=47"
LOAD_CURRENT = "@m.xload.msky130_fd_pr__pfet_01v8[id]"


class Condition:
    def __init__(self, name, vdd, temp, enabled=True):
        self.name = name
        self.vdd = vdd
        self.temp = temp
        self.enabled = enabled


def bias_devices(netlist):
    """(instance, model) of every transistor in the bias subcircuit."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+bias\s[^\n]*\n(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise BenchError(f"subcircuit bias not found in {netlist}")
    devices = []
    for line in body.group(1).splitlines():
        fields = line.split("$")[0].split()
        if len(fields) > 5 and fields[0][0] in "xX" and re.match(r"sky130_fd_pr__[np]fet", fields[5]):
            devices.append((fields[0].lower(), fields[5].lower()))
    if not devices:
        raise BenchError(f"no transistors found in the bias subcircuit of {netlist}")
    return devices


def operating_conditions(corner):
    conditions = [Condition("corner", corner.vdd, corner.temp),
                  Condition("low_supply", corner.vdd * (1 - SUPPLY_STEP), corner.temp),
                  Condition("high_supply", corner.vdd * (1 + SUPPLY_STEP), corner.temp)]
    conditions += [Condition(f"temp{index}", corner.vdd, temp) for index, temp in enumerate(TEMPERATURES)]
    conditions += [Condition(f"headroom{index}", corner.vdd, temp) for index, temp in enumerate(HEADROOM_TEMPERATURES)]
    conditions.append(Condition("standby", corner.vdd, corner.temp, enabled=False))
    return conditions


def probes(devices):
    names = ["i(vsup)", LOAD_CURRENT, "@m.xdut.xms.msky130_fd_pr__nfet_01v8[id]",
             "@m.xdut.xms2.msky130_fd_pr__nfet_01v8[id]"]
    for instance, model in devices:
        if instance not in NOT_SATURATED:
            names += [f"@m.xdut.{instance}.m{model}[vds]", f"@m.xdut.{instance}.m{model}[vdsat]"]
    return names


def bench_top(corner, supply, enable):
    return f"""{corner.includes(kit_cells=True)}
.option method=trap

* supply through the package to on-chip decoupling
vsup supply 0 {supply}
rsup supply pkg 1
lsup pkg vdd 1n
cdecouple vdd 0 100p

* en from the logic through a kit buffer
ven en_src 0 {enable}
ren en_src en_in 50
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xdut en ibias vdd 0 bias

* the dco's header diode
{LOAD}
cwire ibias 0 20f
"""


def operating_deck(corner, conditions, devices):
    lines = ["* bias operating points", bench_top(corner, corner.vdd, corner.vdd), ".control", "set num_threads=1"]
    for condition in conditions:
        level = condition.vdd if condition.enabled else 0
        lines += [f"set temp={condition.temp}", f"alter vsup dc={condition.vdd}", f"alter ven dc={level}", "op",
                  f"echo condition {condition.name}"]
        lines += [f"print {name}" for name in probes(devices)]
    lines += ["echo conditions done", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_conditions(log, names, keys):
    """{condition: {probe: value}} from the log of the operating-point deck; anything missing fails."""
    if "conditions done" not in log:
        raise BenchError("operating-point run did not reach its end")
    parts = re.split(r"^condition (\S+)\s*$", log.split("conditions done")[0], flags=re.M)
    found = {parts[index]: parts[index + 1] for index in range(1, len(parts) - 1, 2)}
    results = {}
    for name in names:
        if name not in found:
            raise BenchError(f"operating point {name} missing from the log")
        values = {}
        for key in keys:
            match = re.search(rf"^{re.escape(key)}\s*=\s*(\S+)\s*$", found[name], re.M | re.I)
            if not match:
                raise BenchError(f"{key} missing at operating point {name}")
            try:
                values[key] = float(match.group(1))
            except ValueError:
                raise BenchError(f"{key} at operating point {name} is not a number: {match.group(1)}") from None
        results[name] = values
    return results


def percent_per_volt(low, high, nominal, low_vdd, high_vdd):
    if nominal <= 0:
        raise BenchError("no bias current at the corner")
    return (high - low) / nominal / (high_vdd - low_vdd) * 100.0


def box_ppm_per_c(currents, reference):
    """Spread of the current over the temperatures (max - min), per degree of their span, against reference."""
    if len(currents) < 2 or reference <= 0:
        raise BenchError("temperature sweep needs two points and a current")
    temps = [temp for temp, _ in currents]
    values = [value for _, value in currents]
    return (max(values) - min(values)) / reference / (max(temps) - min(temps)) * 1e6


def worst_headroom(points, devices):
    """Smallest vds - vdsat (V) over the operating points and the saturated devices, and where it is."""
    worst = None
    for condition, values in points.items():
        for instance, model in devices:
            if instance in NOT_SATURATED:
                continue
            prefix = f"@m.xdut.{instance}.m{model}"
            if f"{prefix}[vds]" not in values or f"{prefix}[vdsat]" not in values:
                raise BenchError(f"no saturation figures for {instance} at {condition}")
            margin = values[f"{prefix}[vds]"] - values[f"{prefix}[vdsat]"]
            if worst is None or margin < worst[0]:
                worst = (margin, instance, condition)
    if worst is None:
        raise BenchError("no saturated device to judge")
    return worst


def stepped_operating_points(log):
    """Operating points of an ngspice log that plain Newton iteration did not reach.

    Every such point opens one chain of fallbacks (dynamic gmin, true gmin, source stepping, transient op), and a
    start that follows a failed method belongs to the chain already counted.
    """
    if "circuit:" not in log.lower():
        raise BenchError("not an ngspice log")
    count, chained = 0, False
    for line in log.splitlines():
        lower = line.strip().lower()
        if lower.endswith(FALLBACK_STARTS):
            count += not chained
            chained = False
        elif lower.endswith("stepping failed"):
            chained = True
        elif lower.endswith("completed"):
            chained = False
    return count


def read_columns(path, count):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            if number == 0:
                continue
            raise BenchError(f"{path.name} line {number + 1} is not numeric: {line.strip()[:60]}") from None
        if len(row) != count:
            raise BenchError(f"{path.name} line {number + 1} has {len(row)} columns, expected {count}")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path.name} holds no data")
    return rows


def settling_us(times, currents, expected, final_window):
    """Time (us) after which the current stays within the tolerance of its final value.

    The final value is the mean over the last final_window seconds. A run whose final value is under
    half of expected (the operating point) never started and gets NEVER_STARTED_US.
    """
    end = times[-1]
    tail = [current for time, current in zip(times, currents) if time >= end - final_window]
    if not tail:
        raise BenchError("start-up run too short for its final window")
    final = sum(tail) / len(tail)
    if expected <= 0:
        raise BenchError("no operating-point current to compare the start-up with")
    if final < 0.5 * expected:
        return NEVER_STARTED_US
    band = SETTLE_TOLERANCE * final
    settled = times[0]
    for time, current in zip(times, currents):
        if abs(current - final) > band:
            settled = time
    if settled >= end - final_window:
        return NEVER_STARTED_US
    return settled * 1e6


def startup_deck(corner, data):
    vdd = corner.vdd
    ramp = f"pwl(0 0 {RAMP_US}u {vdd})"
    enable = (f"pwl(0 0 {RAMP_US}u {vdd} {STANDBY_AT_US}u {vdd} {STANDBY_AT_US * 1e6 + EDGE_PS}p 0 "
              f"{WAKE_AT_US}u 0 {WAKE_AT_US * 1e6 + EDGE_PS}p {vdd})")
    return f"""* bias start-up from a supply ramp, standby and wake
{bench_top(corner, ramp, enable)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {LOAD_CURRENT} v(vdd)
tran {STEP_NS}n {STOP_US}u 0 {STEP_NS}n
wrdata {data} {LOAD_CURRENT} v(vdd)
.endc
.end
"""


def noise_deck(corner, data):
    # a zero-volt probe and a 1 V/A transresistance turn the output current into the noise output
    top = bench_top(corner, f"{corner.vdd} ac 1", corner.vdd).replace(
        "xload ibias ibias", "vprobe ibias load 0\nhprobe sense 0 vprobe 1\nxload load load")
    return f"""* bias output current noise
{top}
* sparse solver, because KLU breaks .noise
.option sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) vsup dec 10 1k 10meg
setplot noise1
wrdata {data} onoise_spectrum
.endc
.end
"""


def density_at(rows, frequency):
    """Value of a (frequency, density) table at frequency, interpolated linearly between its points."""
    points = sorted((row[0], row[1]) for row in rows)
    for (f0, v0), (f1, v1) in zip(points, points[1:]):
        if f0 <= frequency <= f1:
            if f1 == f0:
                return v0
            share = (frequency - f0) / (f1 - f0)
            return v0 + (v1 - v0) * share
    raise BenchError(f"noise sweep does not cover {frequency:g} Hz")


def bias_parameters(corner, folder):
    """Every bias figure at the corner, simulated in folder, as a dict."""
    folder = Path(folder)
    devices = bias_devices(corner.netlist)
    conditions = operating_conditions(corner)
    keys = probes(devices)
    log = ngspice(folder, "bias_op", operating_deck(corner, conditions, devices))
    points = parse_conditions(log, [condition.name for condition in conditions], keys)
    stepped = stepped_operating_points(log)

    def load_current(name):
        return points[name][LOAD_CURRENT]

    results = {}
    nominal = load_current("corner")
    by_name = {condition.name: condition for condition in conditions}
    results["bias_ua"] = nominal * 1e6
    results["bias_pct_per_v"] = percent_per_volt(load_current("low_supply"), load_current("high_supply"), nominal,
                                                 by_name["low_supply"].vdd, by_name["high_supply"].vdd)
    results["bias_ppm_per_c"] = box_ppm_per_c(
        [(by_name[f"temp{index}"].temp, load_current(f"temp{index}")) for index in range(len(TEMPERATURES))], nominal)
    judged = {name: points[name] for name in ["corner"] + [f"headroom{index}"
                                                            for index in range(len(HEADROOM_TEMPERATURES))]}
    margin, instance, where = worst_headroom(judged, devices)
    results["headroom_mv"] = margin * 1e3
    results["headroom_device"] = f"{instance} at {where} ({by_name[where].temp:g} C)"
    results["startup_leak_na"] = sum(abs(points["corner"][f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8[id]"])
                                     for name in ("xms", "xms2")) * 1e9
    results["supply_ua"] = -points["corner"]["i(vsup)"] * 1e6
    results["standby_ua"] = -points["standby"]["i(vsup)"] * 1e6

    data = "bias_startup.dat"
    stepped += stepped_operating_points(ngspice(folder, "bias_startup", startup_deck(corner, data)))
    rows = read_columns(folder / data, 3)
    start = [row for row in rows if row[0] < STANDBY_AT_US * 1e-6]
    results["startup_us"] = settling_us([row[0] for row in start], [row[1] for row in start], nominal,
                                        FINAL_WINDOW_US * 1e-6)
    wake = [row for row in rows if row[0] >= WAKE_AT_US * 1e-6]
    results["wake_us"] = settling_us([row[0] - WAKE_AT_US * 1e-6 for row in wake], [row[1] for row in wake],
                                     nominal, FINAL_WINDOW_US * 1e-6)

    data = "bias_noise.dat"
    stepped += stepped_operating_points(ngspice(folder, "bias_noise", noise_deck(corner, data)))
    results["op_stepped"] = stepped
    rows = read_columns(folder / data, 2)
    results["ibias_noise_pa_10khz"] = density_at(rows, NOISE_FREQUENCIES[0]) * 1e12
    results["ibias_noise_pa_1mhz"] = density_at(rows, NOISE_FREQUENCIES[1]) * 1e12
    return results


def body(corner):
    results = bias_parameters(corner, corner.folder)
    note(f"schematic, corner {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
         "ibias into the dco's header diode")
    note(f"smallest saturation margin: {results['headroom_device']}")
    if results["startup_us"] >= NEVER_STARTED_US:
        note("the bias did not start from the supply ramp")
    if results["wake_us"] >= NEVER_STARTED_US:
        note("the bias did not return from standby")
    note(f"operating points that needed gmin or source stepping: {results['op_stepped']} of "
         f"{len(operating_conditions(corner)) + 2}")
    for name in ("bias_ua", "bias_pct_per_v", "bias_ppm_per_c", "headroom_mv", "startup_us", "wake_us",
                 "startup_leak_na", "supply_ua", "standby_ua", "ibias_noise_pa_1mhz", "ibias_noise_pa_10khz",
                 "op_stepped"):
        figure(name, results[name])


if __name__ == "__main__":
    main(body)
