#!/usr/bin/env python3

from common import BenchError, main, meas_values, measure, figure, ngspice, note

FREF_HZ = 100e6
STOP_NS = 600.0
NORMAL_NS = (100.0, 300.0)
STANDBY_NS = (400.0, 600.0)
LOW_AT_NS = 300.0
SMALL_VPP = 0.4
LARGE_VPP = 1.8


def deck(corner, name, vpp, standby):
    low = (f"pwl(0 0 {LOW_AT_NS}n 0 {LOW_AT_NS + 0.1}n {{vdd}})" if standby else "dc 0")
    return f"""* refrx testbench, {vpp} Vpp
{corner.includes()}
.option bypass=1 method=trap

* supply through the package to on-chip decoupling
vsup supply 0 {{vdd}}
rsup supply pkg 1
lsup pkg vdd 1n
cdecouple vdd 0 200p

* sine reference from 50 ohm
vref source 0 sin(0 {vpp / 2} {FREF_HZ})
rref source ref_in 50
vlow low_source 0 {low}
rlow low_source low 50

xdut ref_in low fref vdd 0 refrx

* clock tree of the tdc and the retimer input
cload fref 0 80f

.tran 5p {STOP_NS}n 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
meas tran rise trig v(fref) val={0.1 * corner.vdd} rise=1 td={NORMAL_NS[0]}n targ v(fref) val={0.9 * corner.vdd} rise=1 td={NORMAL_NS[0]}n
meas tran fall trig v(fref) val={0.9 * corner.vdd} fall=1 td={NORMAL_NS[0]}n targ v(fref) val={0.1 * corner.vdd} fall=1 td={NORMAL_NS[0]}n
wrdata {name}.dat v(ref_in) v(fref) i(vsup)
.endc
.end
"""


def window(span):
    return ("--from", f"{span[0]}n", "--to", f"{span[1]}n")


def result(figures, key):
    if key not in figures:
        raise BenchError(f"measure gave no {key}")
    return float(figures[key])


def body(corner):
    level = corner.vdd / 2
    runs = {}
    for name, vpp, standby in (("small", SMALL_VPP, True), ("large", LARGE_VPP, False)):
        log = ngspice(corner.folder, name, deck(corner, name, vpp, standby))
        runs[name] = (corner.folder / f"{name}.dat", meas_values(log, ["rise", "fall"]))

    duty_low = result(measure("duty", runs["small"][0], "v(fref)", "--level", level, *window(NORMAL_NS)), "duty_pct")
    duty_high = result(measure("duty", runs["large"][0], "v(fref)", "--level", level, *window(NORMAL_NS)), "duty_pct")
    power = max(result(measure("power", data, "i(vsup)", "--vdd", corner.vdd, *window(NORMAL_NS)), "power_mw")
                for data, _ in runs.values())
    standby = result(measure("power", runs["small"][0], "i(vsup)", "--vdd", corner.vdd, *window(STANDBY_NS)),
                     "power_mw")
    standby_duty = result(measure("duty", runs["small"][0], "v(fref)", "--level", level, *window(STANDBY_NS)),
                          "duty_pct")

    note(f"schematic, corner {corner.name}, 100 MHz sine from 50 ohm, 80 fF on fref")
    figure("duty_low_pct", duty_low)
    figure("duty_high_pct", duty_high)
    figure("duty_pct", max(duty_low, duty_high, key=lambda duty: abs(duty - 50.0)))
    figure("duty_error_pct", max(abs(duty_low - 50.0), abs(duty_high - 50.0)))
    figure("power_mw", power)
    figure("standby_mw", standby)
    figure("standby_duty_pct", standby_duty)
    figure("rise_ps", max(measured["rise"] for _, measured in runs.values()) * 1e12)
    figure("fall_ps", max(measured["fall"] for _, measured in runs.values()) * 1e12)


if __name__ == "__main__":
    main(body)
