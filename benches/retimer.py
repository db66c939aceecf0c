#!/usr/bin/env python3

import bisect
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import tdc
from common import MEASURE, BenchError, main, measure, figure, ngspice, note

FREF_NS = 10.0
FREF_START_NS = 2.0
SLIDE_CYCLES = 24
CKV_NS = FREF_NS / (10 - 1 / SLIDE_CYCLES)
RETIME_END_NS = FREF_START_NS + FREF_NS * (SLIDE_CYCLES + 2)
PARK_START_NS = RETIME_END_NS + 4 * FREF_NS
PARK_SPACING_NS = 8 * FREF_NS
PARK_LENGTH_NS = 3 * FREF_NS
DCO_STOP_NS = 2.0
DCO_START_NS = 1.0

# park rise and fall phases, as fractions of the reference period after the fref rising edge
PARK_PHASES = [(0.03, 0.60), (0.18, 0.02), (0.45, 0.30), (0.52, 0.497), (0.70, 0.85), (0.97, 0.10),
               (0.503, 0.998), (0.995, 0.503)]
STOP_NS = PARK_START_NS + PARK_SPACING_NS * len(PARK_PHASES)

# fref within two tdc steps of a ckv falling edge may be taken by either edge, as the logic allows
AMBIGUOUS_STEPS = 2
# a ckr pulse, high or low, under a quarter of the reference period is a runt
RUNT_NS = FREF_NS / 4


def park_sources():
    park = ["0 0"]
    run = ["0 {vdd}"]
    for k, (rise, fall) in enumerate(PARK_PHASES):
        start = PARK_START_NS + PARK_SPACING_NS * k + FREF_START_NS + FREF_NS * rise
        end = PARK_START_NS + PARK_SPACING_NS * k + PARK_LENGTH_NS + FREF_START_NS + FREF_NS * fall
        park += [f"{start:.3f}n 0", f"{start + 0.1:.3f}n {{vdd}}", f"{end:.3f}n {{vdd}}", f"{end + 0.1:.3f}n 0"]
        stop, restart = start + DCO_STOP_NS, end + DCO_START_NS
        run += [f"{stop:.3f}n {{vdd}}", f"{stop + 0.1:.3f}n 0", f"{restart:.3f}n 0", f"{restart + 0.1:.3f}n {{vdd}}"]
    return " ".join(park), " ".join(run)


def deck(corner):
    park, run = park_sources()
    return f"""* retimer testbench
{corner.includes(kit_cells=True)}
.option bypass=1 method=trap

* supply through the package to on-chip decoupling
vsup supply 0 {{vdd}}
rsup supply pkg 1
lsup pkg vdd 1n
cdecouple vdd 0 200p

* ckv from a kit nand, which also stops it while the dco is parked
vbench bench 0 {{vdd}}
vclk clock 0 pulse(0 {{vdd}} 0.3n 70p 70p {CKV_NS / 2 - 0.07:.6f}n {CKV_NS:.6f}n)
rclk clock clock_in 50
vrun run_source 0 pwl({run})
rrun run_source run 50
xdco clock_in run 0 0 bench bench ckv sky130_fd_sc_hd__nand2_1

* reference and park
vfref fref_source 0 pulse(0 {{vdd}} {FREF_START_NS}n 70p 70p {FREF_NS / 2 - 0.07}n {FREF_NS}n)
rfref fref_source fref 50
vpark park_source 0 pwl({park})
rpark park_source park 50

xdut fref ckv park ckr vdd 0 retimer

* counter register and logic
cload ckr 0 30f
xlogic ckr 0 0 bench bench logic_in sky130_fd_sc_hd__buf_1

.tran 2p {STOP_NS}n 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata retimer.dat v(fref) v(ckv) v(ckr) v(park) i(vsup)
.endc
.end
"""


def edges(data, signal, level, falling=False):
    if not MEASURE.exists():
        raise BenchError(f"{MEASURE} is missing: run 'make' first")
    command = [str(MEASURE), "edges", str(data), signal, "--level", str(level)] + (["--falling"] if falling else [])
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"measure edges {signal} failed: {done.stderr.strip()}")
    times = [float(line.split()[2]) for line in done.stdout.splitlines() if line.startswith("edge ")]
    count = [line for line in done.stdout.splitlines() if line.startswith("count")]
    if not count or int(count[0].split("=")[1]) != len(times):
        raise BenchError(f"measure edges {signal} gave a garbled list")
    return times


def retime_check(fref_rising, ckv_falling, ckr_rising, ambiguous_s):
    errors, ambiguous, delays = 0, 0, []
    for time in fref_rising:
        if time > RETIME_END_NS * 1e-9:
            break
        after = bisect.bisect_right(ckv_falling, time)
        if after < 1 or after + 1 >= len(ckv_falling):
            raise BenchError("ckv falling edges do not bracket a reference edge")
        before, first, second = ckv_falling[after - 1], ckv_falling[after], ckv_falling[after + 1]
        made = [edge for edge in ckr_rising if time < edge < time + 2 * CKV_NS * 1e-9]
        near = min(time - before, first - time) < ambiguous_s
        ambiguous += near
        if len(made) == 1 and first < made[0] < second:
            delays.append(made[0] - first)
        elif not (near and len(made) == 1 and before < made[0] < second):
            errors += 1
            note(f"fref at {time * 1e9:.3f} ns: ckr rising edges {[round(edge * 1e9, 3) for edge in made]} ns, "
                 f"expected after the ckv fall at {first * 1e9:.3f} ns")
    if not delays:
        raise BenchError("no retimed cycle to take the delay from")
    return errors, ambiguous, delays


def changeover_check(fref_rising, ckr_rising, ckr_falling):
    start = (PARK_START_NS - FREF_NS) * 1e-9
    periods = [(begin, end) for begin, end in zip(fref_rising, fref_rising[1:]) if begin >= start]
    counts = [sum(begin <= edge < end for edge in ckr_rising) for begin, end in periods]
    transitions = sorted(edge for edge in ckr_rising + ckr_falling if edge >= start)
    if len(counts) < 4 * len(PARK_PHASES) or len(transitions) < 2:
        raise BenchError("too few ckr edges in the park and wake sequence")
    pulses = [later - earlier for earlier, later in zip(transitions, transitions[1:])]
    runts = sum(pulse < RUNT_NS * 1e-9 for pulse in pulses)
    return min(pulses), max(counts), min(counts), runts


def body(corner):
    ngspice(corner.folder, "retimer", deck(corner))
    data = corner.folder / "retimer.dat"
    level = corner.vdd / 2

    fref_rising = edges(data, "v(fref)", level)
    ckv_falling = edges(data, "v(ckv)", level, falling=True)
    ckr_rising = edges(data, "v(ckr)", level)
    ckr_falling = edges(data, "v(ckr)", level, falling=True)

    step_ps = tdc.measure_step(corner, corner.folder)
    note(f"tdc step {step_ps:.1f} ps at this corner, from the tdc chain")
    ambiguous_s = AMBIGUOUS_STEPS * step_ps * 1e-12
    errors, ambiguous, delays = retime_check(fref_rising, ckv_falling, ckr_rising, ambiguous_s)
    narrowest, most, fewest, runts = changeover_check(fref_rising, ckr_rising, ckr_falling)

    power = measure("power", data, "i(vsup)", "--vdd", corner.vdd,
                    "--from", f"{FREF_START_NS + FREF_NS}n", "--to", f"{RETIME_END_NS}n")
    if "power_mw" not in power:
        raise BenchError("measure gave no power_mw")

    note(f"schematic, corner {corner.name}, ckv period {CKV_NS * 1e3:.2f} ps, fref 100 MHz")
    figure("retime_errors", errors)
    figure("retime_cycles", len([time for time in fref_rising if time <= RETIME_END_NS * 1e-9]))
    figure("ambiguous_cycles", ambiguous)
    figure("delay_ps", sum(delays) / len(delays) * 1e12)
    figure("delay_max_ps", max(delays) * 1e12)
    figure("min_pulse_ns", narrowest * 1e9)
    figure("runt_pulses", runts)
    figure("edges_max", most)
    figure("edges_min", fewest)
    figure("power_mw", float(power["power_mw"]))


if __name__ == "__main__":
    main(body)
