#!/usr/bin/env python3

from common import BenchError, Corner, main, meas_values, measure, figure, ngspice, note

PERIOD_NS = 1.0
STOP_NS = 14.0
START_NS = 4.0
EDGES = range(5, 11)


def deck(corner):
    half = PERIOD_NS / 2 - 0.07
    rise = "\n".join(f"meas tran rise{k} trig v(clk_out) val={0.1 * corner.vdd} rise={k} "
                     f"targ v(clk_out) val={0.9 * corner.vdd} rise={k}" for k in EDGES)
    fall = "\n".join(f"meas tran fall{k} trig v(clk_out) val={0.9 * corner.vdd} fall={k} "
                     f"targ v(clk_out) val={0.1 * corner.vdd} fall={k}" for k in EDGES)
    return f"""* outbuf testbench
{corner.includes(kit_cells=True)}
.option bypass=1 method=trap

* supply through the package to on-chip decoupling
vsup supply 0 {{vdd}}
rsup supply pkg 1
lsup pkg vdd 1n
cdecouple vdd 0 200p

* ckv from a kit inverter with its own supply
vbench bench 0 {{vdd}}
vclk clock 0 pulse(0 {{vdd}} 0.2n 70p 70p {half}n {PERIOD_NS}n)
rclk clock clock_in 50
xdriver clock_in 0 0 bench bench ckv sky130_fd_sc_hd__inv_2

* input charge sensed through a zero source
vsense ckv ckv_pin 0
xdut ckv_pin clk_out vdd 0 outbuf
cload clk_out 0 0.5p

.tran 2p {STOP_NS}n 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
{rise}
{fall}
meas tran charge integ i(vsense) from={START_NS + 0.1}n to={START_NS + 0.6}n
wrdata outbuf.dat v(ckv) v(clk_out) i(vsup)
.endc
.end
"""


def body(corner):
    log = ngspice(corner.folder, "outbuf", deck(corner))
    names = [f"rise{k}" for k in EDGES] + [f"fall{k}" for k in EDGES] + ["charge"]
    values = meas_values(log, names)

    data = corner.folder / "outbuf.dat"
    window = ("--from", f"{START_NS}n", "--to", f"{START_NS + 8 * PERIOD_NS}n")
    duty = measure("duty", data, "v(clk_out)", "--level", corner.vdd / 2, *window)
    power = measure("power", data, "i(vsup)", "--vdd", corner.vdd, *window)
    for key, result in (("duty_pct", duty), ("power_mw", power)):
        if key not in result:
            raise BenchError(f"measure gave no {key}")

    note(f"schematic, corner {corner.name}, 0.5 pF load, 1.0 GHz")
    figure("rise_ps", max(values[f"rise{k}"] for k in EDGES) * 1e12)
    figure("fall_ps", max(values[f"fall{k}"] for k in EDGES) * 1e12)
    figure("edge_ps", max(values[f"{edge}{k}"] for k in EDGES for edge in ("rise", "fall")) * 1e12)
    figure("duty_pct", float(duty["duty_pct"]))
    figure("power_mw", float(power["power_mw"]))
    figure("input_ff", abs(values["charge"]) / corner.vdd * 1e15)


if __name__ == "__main__":
    main(body)
