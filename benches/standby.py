"""Supply power of every transistor block in its standby state, in one deck wired as in the loop."""

from common import BenchError, measure, ngspice

FREF_HZ = 100e6
# the receiver's standby run in the refrx bench uses the smallest reference it accepts
REF_VPP = 0.4
STOP_NS = 25.0
WINDOW_NS = (15.0, 25.0)
STEP_PS = 100
# band 16 and fine 128, as kept from lock near 1.0 GHz
BAND_BITS = (0, 0, 0, 0, 1)
FINE_BITS = (0, 0, 0, 0, 0, 0, 0, 1)
BLOCKS = ("refrx", "bias", "dco", "tdc", "retimer", "vcount", "outbuf")


def deck(corner, data):
    band = " ".join("hi" if bit else "lo" for bit in BAND_BITS)
    fine = " ".join("hi" if bit else "lo" for bit in FINE_BITS)
    q = " ".join(f"q{index}" for index in range(32))
    probes = "\n".join(f"vp_{block} vdd_{block} vdd 0" for block in BLOCKS)
    saved = " ".join(f"i(vp_{block})" for block in BLOCKS)
    return f"""* every block in standby
{corner.includes(kit_cells=True)}
.option method=trap

* supply through the package to on-chip decoupling, a probe for each block
vsup supply 0 {corner.vdd}
rsup supply pkg 1
lsup pkg vdd 1n
cdecouple vdd 0 200p
{probes}

* the logic's levels through kit buffers on a supply of their own
vlogic vlogic 0 {corner.vdd}
vhigh high_source 0 {corner.vdd}
rhigh high_source high_in 50
rlow low_in 0 50
xhigh high_in 0 0 vlogic vlogic hi sky130_fd_sc_hd__buf_2
xlow low_in 0 0 vlogic vlogic lo sky130_fd_sc_hd__buf_2

* sine reference from 50 ohm
vref source 0 sin(0 {REF_VPP / 2} {FREF_HZ})
rref source ref_in 50

* refrx low, bias in its low state, dco parked with the bypass closed, tdc with en low
xrefrx ref_in hi fref vdd_refrx 0 refrx
xbias lo ibias vdd_bias 0 bias
xdco {band} {fine} hi hi ibias ckv vdd_dco 0 dco
xtdc fref ckv tdc_open lo lsb {q} parity vdd_tdc 0 tdc
xretimer fref ckv hi ckr vdd_retimer 0 retimer
xvcount ckv ckr hi lo lo lo lo lo cnt0 cnt1 cnt2 cnt3 tdc_open lsb vdd_vcount 0 vcount
xoutbuf ckv clk_out vdd_outbuf 0 outbuf
cout clk_out 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved} v(fref) v(ckv)
tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p
wrdata {data} {saved} v(fref) v(ckv)
.endc
.end
"""


def total_mw(powers):
    """Sum of the block powers (mW); every block must have a finite, non-negative figure."""
    missing = [block for block in BLOCKS if block not in powers]
    if missing:
        raise BenchError("no standby power for " + ", ".join(missing))
    unknown = sorted(set(powers) - set(BLOCKS))
    if unknown:
        raise BenchError("standby power for unknown blocks " + ", ".join(unknown))
    for block, value in powers.items():
        if not isinstance(value, float) or value != value or value < 0 or value == float("inf"):
            raise BenchError(f"standby power of {block} reads {value}")
    return sum(powers.values())


def standby_powers(corner, folder):
    """Each block's supply power (mW) over the window, with fref running."""
    name = "standby"
    data = folder / f"{name}.dat"
    ngspice(folder, name, deck(corner, data))
    powers = {}
    for block in BLOCKS:
        found = measure("power", data, f"i(vp_{block})", "--vdd", corner.vdd, "--from", f"{WINDOW_NS[0]}n",
                        "--to", f"{WINDOW_NS[1]}n")
        if "power_mw" not in found:
            raise BenchError(f"measure gave no standby power for {block}")
        powers[block] = float(found["power_mw"])
    return powers
