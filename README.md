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

Every figure below comes from the schematic (no block is drawn yet), with junction areas and estimated wire loads, and names the bench that made it. The dco figures, the tdc figures at tt and the lock figures come from one whole CI run (`.ci/run` on a clean clone), and the tdc figures at ss_hot and ff_cold from the nominal tdc bench run by hand. `signoff sim signoff/amphora_tick.toml BENCH --corner CORNER` reruns one.

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| DCO lowest frequency (slowest band, fine 0) | 0.446 GHz | 0.331 GHz | 0.628 GHz | dco |
| DCO highest frequency (fastest band, fine 255) | 1.537 GHz | 1.261 GHz | 1.927 GHz | dco |
| worst band overlap, share of the fine range | 70.5% | 60.1% | 79.2% | dco |
| K_DCO near 1.0 GHz | 0.646 MHz/LSB | 0.628 MHz/LSB | 0.651 MHz/LSB | dco |
| DCO temperature coefficient near 1.0 GHz | 143 ppm/C | 406 ppm/C | -3 ppm/C | dco |
| DCO and bias power at 1.0 GHz | 2.16 mW | 1.69 mW | 2.86 mW | dco |
| TDC step | 42.5 to 42.9 ps | 55.7 ps | 33.4 ps | tdc |
| TDC DNL, untrimmed | 0.137 LSB worst of 16 mismatch samples | 0.017 LSB nominal | 0.036 LSB nominal | tdc |
| lock reached and held (settling run, then transistor cycles) | 1 | 0 | no value (bench stops) | lock |
| settling run: PHE from a 0.3 UI error into the lock window | 0.332 to -0.028 UI in 7 cycles | 0.332 to -0.000 UI in 6 cycles | 0.332 to -0.000 UI in 6 cycles | lock (behavioural DCO and counter) |
| transistor cycles: start PHE, count increments, correction after the 0.2 UI step | -0.028 UI, all 10, right sign | +0.222 UI, all 10, no sample after the step found | not run: the logic did not align within the 67.8 ns loop prefix | lock (every block on transistors) |
| reference spur on clk_out, cycles 11 to 16 | -48.9 dBc | -51.4 dBc | no value | lock (every block on transistors) |
| power of the IP blocks at 1.0 GHz, output buffer included | 7.39 mW | 6.47 mW | no value | lock (every block on transistors) |
| lock bench CPU (settling, transistor cycles, all) | 20.4, 12.5, 37.6 min | 19.3, 12.1, 36.2 min | no value | lock |

The whole-transistor lock (`make lock-full`: 50 reference cycles, every block on transistors, from a 0.3 UI error at tt) was run twice. With the lock bench's earlier start-up and an earlier DCO netlist it locked (worst PHE in the last cycles 0.070 UI, 25.7 CPU minutes). With the committed start-up it does not lock (locked_full = 0, worst final PHE 0.844 UI, 32.4 CPU minutes): PHE is misread by 1 UI whenever fref falls just past a ckv falling edge, which `doc/failures.rst` and `signoff/pending` describe.

The two crossings of the supply and temperature ranges (ss at -40 C and 1.71 V, ff at 125 C and 1.71 V) were run once outside CI with the dco, tdc, counter and front-end benches. The DCO covers 0.7 to 1.1 GHz at both (fastest band 1.209 GHz at the ss crossing), the TDC step is 52.3 and 42.1 ps with DNL of 0.018 and 0.025 LSB, and the counter counts to 1.7 GHz at the ss crossing. Those runs are not part of CI.

The other block benches, at tt (schematic): the counter's count register has 192 ps of setup and 246 ps of hold margin in the fastest band and the counter draws 0.42 mW at 1.0 GHz (vcount); the retimer's ckr follows the ckv falling edge by 345 ps with no retiming error over 26 cycles, and its narrowest ckr pulse during park and wake is 4.05 ns (retimer); the receiver's duty is 48.9% at 0.4 Vpp and 49.7% at 1.8 Vpp, at 0.33 mW and 0.060 mW in standby (refrx); the output buffer's edges are 69 and 59 ps into 0.5 pF at 3.1 mW (outbuf). The counter and retimer benches pass at ss_hot and ff_cold too.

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

`make lock-full` runs the 50-cycle whole-transistor lock at tt, which is too long for CI. `make signoff` runs the whole sign-off, and `make plots` then redraws `doc/plots/dco_bands.png` (band ranges at the three corners) and `doc/plots/lock_tt.png` (PHE and fine code of the lock bench at tt) from its run folders. The committed plots were drawn this way from the CI run whose figures are in the table above. `.ci/run` does all of the set-up, the tests and the sign-off of every configuration in `signoff/`.

## Open items

Every specification row that is not met, and every part not built yet, is listed in `signoff/pending`, which CI prints. The design review and its coverage are in `doc/design_review.rst`, and the design failures met so far in `doc/failures.rst`.
