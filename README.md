# amphora-tick

amphora-tick is a counter-based phase-domain all-digital PLL on SKY130 (sky130A, 1.8 V devices) that clocks a network-on-chip fabric at 0.7 to 1.1 GHz from a 100 MHz reference. The frequency command word (FCW) is an integer from 7 to 11 and there is no feedback divider. Every analog block is hand-written transistor-level SPICE on the PDK's devices, and the loop logic is synthesisable SystemVerilog, co-simulated in ngspice through d_cosim and Verilator.

Once per retimed reference cycle (ckr) the logic forms the phase error PHE[k] = PHR[k] - PHV[k] + epsilon, where PHR accumulates FCW, PHV is the DCO's rising-edge count from a 4-bit counter and epsilon is the fraction from a 32-tap TDC (T. Siriburanon and R. B. Staszewski, "Beyond ADPLLs for RF and mm-Wave Frequency Synthesis", IEEE Solid-State Circuits Magazine, 2025, section "ADPLL"). A PI filter whose output is scaled by the measured DCO gain drives a three-stage ring DCO through a 5-bit capacitor bank and an 8-bit current DAC.

```
 ref_in ──► refrx ──► fref ──┬──────────────────► tdc (32 sense-amp flops) ──► q[31:0] ──────┐
 (100 MHz sine, 50 Ω)        └──► retimer ◄── ckv (falling edge)                              │
                                   └──► ckr ──┬──► vcount (count register) ──► cnt[3:0] ──► logic
 bias ──► ibias ──► dco ──► ckv ──┬──► vcount ─┴──► tdc_open ──► tdc (chain window)    (SystemVerilog,
             ▲         ▲          ├──► tdc (chain input)                                 d_cosim)
             │         │          └──► outbuf ──► clk_out (0.5 pF)                          │
             │         └── band[4:0], fine[7:0], park ◄── kit buffers (sky130_fd_sc_hd__buf_2) ◄──┘
             └── bias_en, open_at[3:0], wide, refrx_low, tdc_en
```

## Results

RESULTS_TABLE

## Blocks

| block | file | function |
|---|---|---|
| reference receiver | `ip/refrx.spice` | MIM-coupled self-biased inverter and squaring inverters, with a small standby receiver selected by `low` |
| sense-amplifier flop | `ip/saff.spice` | StrongARM latch and NAND SR latch, shared by the TDC and the retimer |
| retimer | `ip/retimer.spice` | samples fref on the ckv falling edge to make ckr; while parked, ckr follows fref and the changeover happens only while both inputs are low |
| TDC | `ip/tdc.spice` | 32-stage pseudo-differential inverter chain, opened by `tdc_open`, sampled by 32 sense-amplifier flops on fref |
| variable-phase counter | `ip/vcount.spice` | 4-bit synchronous TSPC counter on ckv, count register on ckr, `tdc_open` window from `open_at` or `wide` |
| DCO | `ip/dco.spice` | three-stage inverter ring with a PMOS header mirroring ibias, 8-bit binary PMOS current DAC, 5-bit binary MIM bank on each node, `park` |
| bias | `ip/bias.spice` | beta multiplier with a poly resistor and a triode element for temperature compensation, start-up branch, low-current state |
| output buffer | `ip/outbuf.spice` | tapered inverter chain into 0.5 pF |
| logic | `rtl/*.sv` | TDC decoding, phase detector, PI loop filter, register block; `rtl/cosim_top.sv` wraps it for d_cosim |
| measurements | `src/measure/` | frequency, edges, phase, reference spur, DNL, power and duty from ngspice `wrdata` files |

The logic captures the TDC code and the count together on the falling edge of ckr, and registers the DCO codes on the next rising edge. The register map is in `rtl/regs.sv`.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys with read_slang, the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`), g++ and make, and the sign-off command `signoff`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`.

`make cosim` builds the co-simulation library with a corrected copy of ngspice's installed Verilator shim, placed in the build folder. The installed shim frees its Verilator context when set-up returns, which crashes on the first `$fopen`, and it shifts a 32-bit integer, which misroutes input bits above 31. Nothing installed is modified.

## Use

Run the tests (measurement tool, RTL lint and unit benches, co-simulation check):

```
make test
```

Run the lock bench at the typical corner:

```
make lock
```

`make lock-full` runs the 50-cycle whole-transistor lock at tt, which is too long for CI. `make signoff` runs the whole sign-off. `.ci/run` does all of the set-up, the tests and the sign-off of every configuration in `signoff/`.

## Open items

Every specification row that is not met, and every part not built yet, is listed in `signoff/pending`, which CI prints. The design review and its coverage are in `doc/design_review.rst`, and the design failures met so far in `doc/failures.rst`.
