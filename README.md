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

Every figure below comes from the schematic (no block is drawn yet), with junction areas and estimated wire loads, and names the bench that made it. Loop figures come from the model, with its parameters measured by the block benches at the same corner. The block figures come from `signoff sim` runs of each bench on the committed netlists, the same decks that CI runs. The loop, pd and lock rows are from this round's CI run, which printed the same figures as the runs of the same code outside it. The lock figures and CI's time are recorded in the sections below.

| figure | tt | ss_hot | ff_cold | bench and source |
|---|---|---|---|---|
| DCO lowest frequency (slowest band, fine 0) | 0.445 GHz | 0.375 GHz | 0.538 GHz | dco, schematic |
| DCO highest frequency (fastest band, fine 255) | 1.533 GHz | 1.380 GHz | 1.681 GHz | dco, schematic |
| worst band overlap, share of the fine range | 70.2% | 51.8% | 77.7% | dco, schematic |
| K_DCO near 1.0 GHz | 0.641 MHz/LSB | 0.524 MHz/LSB | 0.679 MHz/LSB | dco, schematic |
| DCO temperature coefficient near 1.0 GHz | 279 ppm/C | 112 ppm/C | 626 ppm/C | dco, schematic |
| DCO and bias power at 1.0 GHz | 2.09 mW | 1.89 mW | 2.31 mW | dco, schematic |
| DCO pushing at mid code, supply +-5% | 18.4%/V | 39.1%/V | 13.0%/V | loop, schematic |
| DAC carry kick, 128 to 127 | -76.3 ps | -78.3 ps | -64.4 ps | loop, schematic |
| TDC step | 42.5 to 42.8 ps | | | tdc, schematic, 16 mismatch samples |
| TDC DNL, untrimmed | 0.158 LSB worst of 16 samples | | | tdc, schematic |
| bias current | 50.5 uA | 48.7 uA | 53.3 uA | bias, schematic |
| bias supply sensitivity | 0.48%/V | 0.49%/V | 0.54%/V | bias, schematic |
| bias temperature spread, -40 to 125 C | 234 ppm/C | 448 ppm/C | 375 ppm/C | bias, schematic |
| smallest Vds - Vdsat of the bias, -40 to 125 C | 93.8 mV | 50.5 mV | 63.8 mV | bias, schematic |
| count register setup and hold, fastest band | 412 and 155 ps | 512 and 13 ps | 324 and 213 ps | vcount, schematic |
| retimer delay, ckv fall to ckr | 368 ps | 486 ps | 283 ps | retimer, schematic |
| fref duty error | 1.1% | 0.7% | 2.3% | refrx, schematic |
| clk_out slower edge into 0.5 pF | 70.5 ps | 85.9 ps | 57.7 ps | outbuf, schematic |
| closed-loop bandwidth, FCW 7 and 11 | 8.15 and 8.54 MHz | 7.62 and 6.72 MHz | 7.60 and 7.75 MHz | loop, model |
| jitter peaking, FCW 7 and 11 | 0.91 and 0.81 dB | 1.13 and 0.70 dB | 0.95 and 0.93 dB | loop, model |
| cold start, reset to lock | 6.40 us | 5.81 us | 5.96 us | loop, model |
| integrated jitter, 10 kHz to 50 MHz, estimate | 14.76 ps | 14.97 ps | 15.29 ps | loop, model |
| phase detector misreads over a swept ckv period, 0.7 to 1.1 GHz | 0 | 0 | 0 | pd, schematic |
| fref phase after a ckv rise from which parity holds the new count, at 1.1 GHz, and the fall | 95 and 354 ps | 139 and 369 ps | 75 and 347 ps | pd, schematic |

The jitter estimate at tt splits into 13.27 ps from the header and bias mirror, 5.57 ps from the TDC floor, 3.25 ps from the fine-code quantization, 0.59 ps from the ring's own devices and 0.28 ps from the receiver (loop bench at tt in this round's CI run). The loop bench now weighs the DAC's bits (the MSB reads 1.0069, 1.0098 and 1.0088 times the rest at tt, ss_hot and ff_cold, against 1.0079 for an exact binary DAC) and gives them to the model. With binary weights the same parameters gave 8.55 MHz at FCW 11 and tt, and a 0.1% change of one weight moves the model's bandwidth at FCW 7 by about 2%, so bandwidth_fcw11 at tt (8.54 MHz against 8.75) has little margin. The landed DCO is the first loop's, which has no header filter, so the new bias's noise (28.8 pA/rtHz at 1 MHz) reaches the ring. `doc/plots/phase_noise_tt.png` shows the closed-loop phase noise by source from the previous round's tt run and has not been redrawn. `doc/plots/dco_bands.png` and `doc/plots/lock_tt.png` were redrawn by `scripts/plots.py` from this round's CI run folders. The logic's self-checking bench around the model passes 33 of 33 checks and the Icarus reset test finds no unknown output (logic bench).

The pd rows come from this round's CI run (17 or 18 fref samples over one ckv period at each of 0.7, 1.0 and 1.1 GHz, decoded by the logic). The bench now starts each frequency from a bias, DCO and receiver settled in a run of their own, with no operating point of the whole bench, and runs at ngspice's trtol of 25 with a 60 ps longest step. That setting moves its own figures: at tt the TDC step reads 48 to 50 ps against 45.5 and the parity flop's point at 1.1 GHz 95 ps against 138 ps at the default setting (a check run of the 1.1 GHz sweep by hand), just under one TDC step. At ff_cold the 75 ps is what the bench reads at either setting. Parity is settled at least 4.4 ns before the ckr fall that reads it at every corner.

The dco, vcount, retimer, refrx and outbuf benches ran once, outside CI, at two crossings of the ranges: ss at -40 C and 1.71 V with low resistors and capacitors, and ff at 125 C and 1.71 V with high ones (`signoff sim` of a scratch configuration that adds the two corners). Every row was met. The DCO spans 0.526 to 1.467 GHz and 0.323 to 1.275 GHz with a worst band overlap of 48.8% and 59.9%, K_DCO is 0.302 and 0.666 MHz/LSB and the temperature coefficient 677 and -641 ppm/C. The counter's hold margin is 140.9 and 276.2 ps, the retimer's delay 473 and 356 ps, the fref duty error 2.2% and 0.8%, and the slower clk_out edge 85.3 and 72.2 ps. At the first crossing the dco bench first stopped because the slowest band started 57 ns after the supply, and the counter bench because its run ended before the last ckr (see the failure log). The bias bench ran at both crossings earlier (45.2 and 50.5 uA, 0.65 and 0.61%/V, 50.5 and 63.8 mV of headroom). The tdc bench's mismatch samples and the pd bench were not run at the crossings.

### Lock

The lock bench runs two runs side by side at each corner, one ngspice each, after a start that both share (`benches/lock_start.py`). No operating point of the whole loop is solved. The DCO, bias and output buffer settle alone for 400 ns with their codes held by kit buffers and the header filter bypassed, and the front end (receiver, retimer, converter and counter) takes its own operating point with ckv held low. Their node voltages, joined at a moment when ckv is low, start every closed-loop run with uic. A short rehearsal of the DCO side, driven by the co-simulated logic, places the reference on ckv's edges, and a reading run of the whole loop (1.6 reference cycles) reads one converter code against fref's phase in the waveform, which gives the reading's offset (its flops' apertures) and the ring's frequency once the front end works. The transistor cycles then start in lock through the logic's override, align on the third fref edge, take the 0.2 UI step before their third sample and run 16 samples, the verdict reading the first ten and the spur and power the last six and all sixteen. The settling run (behavioural DCO and counter, every other block on transistors) starts 0.3 UI from lock, with the stand-in's output lag measured in the first 2 ns of its own deck.

In this round's CI run, and in runs of the same code outside it with the same figures (`signoff sim signoff/amphora_tick.toml lock --corner tt,ss_hot,ff_cold`, schematic), the settling run went from +0.332 UI into the lock window (±0.085, ±0.111 and ±0.067 UI) in 5, 4 and 4 samples at tt, ss_hot and ff_cold and stayed there to the end of its 26 cycles. The transistor cycles started at +0.015, -0.000 and -0.000 UI, showed the step as +0.186, +0.222 and +0.167 UI, corrected it with the fine code and the ckv period moving the right way, and were back at +0.058, +0.055 and -0.000 UI by the tenth sample, with no misread: locked 1 at every corner. After the ten judged samples PHE wandered to +0.101 UI at tt (samples 12 to 15, outside the window and not judged), +0.055 at ss_hot and -0.034 at ff_cold. The reference spur over the last six samples was -45.89, -43.96 and -43.38 dBc and the ip supply drew 7.65, 6.98 and 8.98 mW. The whole-transistor runs took 20.84, 20.85 and 20.74 reference cycles against the plan's 15, because the spur must be read after the step's correction (inside it, -33.4 dBc at tt). The lock bench took 12.7, 11.9 and 13.7 CPU minutes in CI, and 21.6, 20.5 and 23.0 in the runs outside it, which shared the machine with three other benches: there about 3.5 went to the block measurements, 2.2 to 2.6 to the start, 0.6 to 0.7 to the reading run, 7.8 to 8.9 to the settling run and 6.5 to 7.4 to the transistor cycles.

The model is compared with the transistors on ckv's excess phase at each fref edge, from the same start and on the same step. With the first-loop DCO the ring runs about 0.3% faster once the front end works (3.4 MHz at tt in the reading run), a drift that is still going on when the step comes, so the largest difference was 48.1%, 20.6% and 21.9% of the step at tt, ss_hot and ff_cold, against 5.3%, 7.9% and 23.2% with the earlier start, which ran an 18-cycle loop prefix first. The model_agreement row stays open.

`make lock-full` (50 reference cycles with every block on transistors, from the same start 0.3 UI from lock) ran at tt in this round (`signoff sim signoff/amphora_tick.toml lock_full --corner tt`, schematic): PHE went from +0.289 UI into the window in 6 samples, spent samples 12 to 17 and 28 to 29 at +0.101 UI outside it as the fine code crossed 127 and 128, and held within +0.015 to +0.058 UI over the last ten samples, with no misread: locked_full = 1, in 22.2 CPU minutes (17.0 for the 50-cycle run).

A third rework of the DCO, rebuilt from the recorded design of the second (whose branches did not survive), is in the history at merge 30b8bac and was taken back in a8ba4dc, before it had been through the loop's benches. Its trial on main (commit aae93ff, taken back in a5d30aa, runs outside CI) gave 7.03 ps of jitter at tt and 6.18 ps at ff_cold (loop bench, model) and locked at ss_hot, but the settling run at ff_cold, the pd bench at tt and ss_hot and the noise part at ss_hot did not pass (see the failure log). On its own dco bench (schematic) it meets the range rows at tt, ss_hot and ff_cold, with pushing of 2.2, 7.5 and 0.8%/V settled, a worst carry kick of 4.06, 5.35 and 4.37 ps against 5 ps, and 6.8 to 7.7 CPU minutes a corner (see `signoff/pending`).

### CI

This round's `.ci/run` on a clean clone (commit f3e273f, with an empty HOME) took 17.9 minutes of wall time on this machine's 8 cores and exited 0, with both configurations ending SIGNOFF OPEN and every open row listed in `signoff/pending`. The sign-off of the loop's configuration took 13.1 minutes for its rows, 2.2 for its two faults and the DCO's configuration 2.1. The benches printed these CPU minutes (tt, ss_hot, ff_cold): lock 12.7, 11.9 and 13.7, pd 5.42, 4.97 and 12.1, loop 3.68, 4.69 and 4.06 (its noise part 1.66, 2.77 and 1.94), dco 2.24, 2.18 and 2.16, vcount 0.82, 0.57 and 0.71, retimer 0.52, 0.51 and 0.58, refrx and bias about 0.1 each, and tdc 10.6 over its 16 samples at tt, logic 0.63. They add up to about 95 CPU minutes for the rows; with the faults, which rerun the tdc and logic benches (about 11), the DCO's configuration (about 6.6) and the build and tests (under 2), the run took about 115 CPU minutes, a sum of the benches' own figures rather than a measurement of the whole run. The last recorded run before this round took 82.6 minutes and 461.6 CPU minutes.

## Blocks

| block | file | function |
|---|---|---|
| reference receiver | `ip/refrx.spice` | MIM-coupled self-biased inverter and squaring inverters, with a small standby receiver selected by `low` |
| sense-amplifier flop | `ip/saff.spice` | StrongARM latch and NAND SR latch, shared by the TDC and the retimer |
| retimer | `ip/retimer.spice` | samples fref on the ckv falling edge to make ckr; while parked, ckr follows fref and the changeover happens only while both inputs are low |
| TDC | `ip/tdc.spice` | 32-stage pseudo-differential inverter chain, opened by `tdc_open`, sampled by 32 sense-amplifier flops on fref; a 33rd flop, clocked through four inverters behind a leaf timed like tap 0's, samples the counter's running LSB, brought as a pair that crosses at mid-rail, and gives `parity` |
| variable-phase counter | `ip/vcount.spice` | 4-bit synchronous TSPC counter on ckv, count register on ckr, `tdc_open` window from `open_at` or `wide`, running LSB `lsb` |
| DCO | `ip/dco.spice` | three-stage minimum-length inverter ring with a PMOS header mirroring ibias through an RC low-pass on its gate (15.7 pF of PMOS to vdd) with a bypass switch and half-size dummies, 8-bit binary source-switched PMOS current DAC whose bits pass on a pulse held back from each ckv fall, 5-bit binary MIM bank on each node, `park` |
| bias | `ip/bias.spice` | beta multiplier with a poly resistor, a triode element on its own gate node for temperature compensation, cascoded mirror, wide-swing output sink, start-up branch and a switched low-current state |
| output buffer | `ip/outbuf.spice` | tapered inverter chain into 0.5 pF |
| logic | `rtl/*.sv` | TDC decoding, parity phase detector, PI loop filter, sequencer, band search, calibration, lock detection, register block; `rtl/cosim_top.sv` wraps it for d_cosim |
| model | `model/` | event-driven C++17 simulator around the Verilated logic |
| measurements | `src/measure/` | frequency, edges, phase, reference spur, DNL, power and duty from ngspice `wrdata` files |

## Logic

The logic is clocked by ckr alone. It captures the TDC code, the parity bit and the count together on the falling edge of ckr, and registers the DCO codes on the next rising edge. The count at fref is whichever of the registered count N and N - 1 has the LSB that the parity flop read, and near a ckv rise tap 0's level decides. Alignment waits for two count increments equal to FCW and a code with an edge inside the chain, and sets only the integer part of PHR.

After reset the sequencer settles the bias, searches the 32 bands in binary order with the TDC window held wide, releases the header bypass, calibrates K_DCO from a step of 32 codes each way and the two ckv half periods in TDC steps at the band and FCW in use, and then acquires. The PI filter has alpha = 7/32 and rho = 1/128, both scaled by the calibrated f_R / K_DCO. Lock is declared after 32 cycles inside the larger of 0.05 UI and two TDC steps. Loss of lock needs four cycles outside 0.25 UI, a rule held off for 1 us after acquisition, or a saturated integrator at once. In lock the band steps by one when the fine code nears an end. Override mode skips band search and calibration and starts acquisition from preset codes and gains, which the transistor lock bench uses. A register map follows (address in the host port's 5 bits).

| address | name | access | reset | bits | meaning |
|---|---|---|---|---|---|
| 0 | fcw | read/write | 10 | 3:0 | frequency command word, 7 to 11 |
| 1 | mode | read/write | 0x0001 | 3:0 | bit 0 run, bit 1 override, bit 2 standby and bit 3 wake (reserved, no effect yet) |
| 2 | override_band | read/write | 16 | 4:0 | band used in override mode |
| 3 | preset_fine | read/write | 128 | 7:0 | fine code held until alignment in override mode |
| 4 | preset_integral | read/write | 0 | 15:0 | integrator start in override mode, fine LSBs, signed Q8.8 |
| 5 | override_dco_gain | read/write | 0 | 15:0 | f_R / K_DCO in fine LSBs per UI a reference cycle, Q9.7 |
| 6 | override_tdc_norm | read/write | 0 | 15:0 | TDC step over the ckv period, Q0.16 |
| 7 | override_high_half | read/write | 0 | 9:0 | ckv high half period in TDC steps, Q6.4 |
| 8 | override_low_half | read/write | 0 | 9:0 | ckv low half period in TDC steps, Q6.4 |
| 9 | phase_offset | read/write | 1024 | 11:0 | fractional part of PHR, UI in Q0.12 |
| 10 | open_lead | read/write | 3 | 3:0 | ckv cycles between the window opening and the count the logic expects at fref |
| 11 | start_skip | read/write | 0 | 3:0 | reference cycles after acquisition starts before alignment may happen |
| 16 | status | read | | 6:0 | bit 0 locked, 1 failed, 2 tracking, 3 saturated, 4 no edge in the last code, 5 calibrated, 6 override gains written |
| 17 | state | read | 0 | 3:0 | sequencer state: 0 idle, 1 bias settle, 2 band search, 3 bypass release, 4 calibration, 5 acquisition, 6 lock, 7 failed, 8 restart |
| 18 | phe | read | 0 | 15:0 | last valid PHE, UI in signed Q4.12 |
| 19 | fine | read | 128 | 7:0 | fine code |
| 20 | integral | read | 0 | 15:0 | integrator, fine LSBs in signed Q8.8 |
| 21 | band | read | 16 | 4:0 | band in use |
| 22 | measured_dco_gain | read | 0 | 15:0 | f_R / K_DCO from calibration, Q9.7 |
| 23 | measured_tdc_norm | read | 0 | 15:0 | TDC step over the ckv period from calibration, Q0.16 |
| 24 | measured_high_half | read | 0 | 9:0 | ckv high half period from calibration, TDC steps in Q6.4 |
| 25 | measured_low_half | read | 0 | 9:0 | ckv low half period from calibration, TDC steps in Q6.4 |
| 26 | measured_period | read | 0 | 10:0 | ckv period from calibration, TDC steps in Q7.4 |

## Model

`build/bin/amphora_model` runs the Verilated logic against event-driven blocks: reference edges with an optional phase step, ckv edges from the band table and the fine code with quantization and phase noise by source, the counter and its register, the retimer's delay, the TDC as a quantizer of its measured step that sees both ckv edges, and the DAC's settling delay. The parity flop reads the count at fref with no delay, so the model does not show the lsb's late arrival or the retimer's lead over tap 0; the RTL benches' front end carries both. It reads one parameter file, which the loop bench writes from the block benches at its corner, and stops on a missing, unknown or garbled line. `figures` gives the bandwidth and peaking at FCW 7 and 11 from the averaged response to small reference phase steps, the cold start, and the jitter by source, each source's phase noise shaped by the measured closed-loop response and integrated from 10 kHz to 50 MHz. `lock` runs from a given start and phase step for the lock bench's comparison, optionally holding the phase at the start until the logic aligns and then moving the DCO's frequency by a given share, and `bench` is the logic's self-checking bench.

## Benches

| bench | runs | figures |
|---|---|---|
| dco | band table, fine-code gain, temperature coefficient, supply pushing, carry kicks and the header gate's settling, with codes launched as the loop launches them (ckr from the retimer, a kit flop and buffer for each bit) | fmin_ghz, fmax_ghz, overlap_pct, kdco_mhz, tc_ppm_per_c, power_mw, carry_kick_ps, pushing_pct_per_v, pushing_open_pct_per_v, retime_margin_ps, code_arrival_ps, wake_settle_us, gate_tau_closed_ns |
| tdc | tap crossing times of one ckv edge shifted by each flop's aperture offset, 16 mismatch samples | dnl_lsb, step_ps |
| bias | operating points over temperature and supply, a 1 us supply ramp, `.noise` of ibias | bias_ua, bias_pct_per_v, bias_ppm_per_c, headroom_mv, startup_us, wake_us, standby_ua, ibias_noise_pa_1mhz, op_stepped |
| vcount, retimer, refrx, outbuf | each block with its real neighbours | count_errors, setup_margin_ps, hold_margin_ps, retime_errors, runt_pulses, duty_error_pct, edge_ps |
| pd | `benches/pd.cir` with its pilot `benches/pd_pilot.cir`: receiver, retimer, TDC and counter on transistors, started from a bias, DCO and receiver settled until the fitted period is within 1e-4 of its final value, with fref swept over a ckv period at 0.7, 1.0 and 1.1 GHz, one run each, codes decoded by the logic (`benches/pd_replay.sv`), parity judged at the ckr fall that reads it | misreads, worst_step_lsb, parity_gap_taps, parity_decision_ps, parity_settle_margin_ps |
| noise | ring impulse sensitivity from small charge kicks, device noise from `.noise` at frozen bias points, header current noise, receiver edge jitter | ring_pn_dbc_1mhz, mirror_pn_dbc_1mhz, refrx_jitter_fs and their corners |
| loop | the dco, tdc, retimer and noise measurements at the corner, then the model | bw_fcw7_mhz, bw_fcw11_mhz, peaking_fcw7_db, peaking_fcw11_db, coldstart_us, jitter_ps and jitter by source |
| lock | a start from node voltages of the DCO side and the front end settled apart, a rehearsal and a 1.6-cycle reading run that place the reference, then a settling run (behavioural DCO and counter fitted to the corner, every other block on transistors, 36 cycles from 0.3 UI) beside 10 samples with every block on transistors started in lock with a 0.2 UI reference step, and the model from the same start, compared on ckv's excess phase | locked, ref_spur_dbc, power_mw, model_error_pct, transistor_cycles |
| logic | the model's self-checking bench of the logic and the Icarus reset test | failures, unknown_outputs |

Block benches that no specification row names are judged by rows of the project's own configuration (`signoff/amphora_tick.toml`), because a `[[goal]]` in the installed sign-off sees only row figures and does not make a bench run.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys with read_slang, the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`), g++ and make, and the sign-off command `signoff`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`.

`make cosim` builds the co-simulation library with a corrected copy of ngspice's installed Verilator shim, placed in the build folder. The installed shim frees its Verilator context when set-up returns, which crashes on the first `$fopen`, and it shifts a 32-bit integer, which misroutes input bits above 31. Nothing installed is modified.

## Use

Run the tests (measurement tool, the benches' measurement code, RTL lint and unit benches, co-simulation check, model tests):

```
make test
```

Run the lock bench at the typical corner:

```
make lock
```

`make lock-full` runs the 50-cycle whole-transistor lock at tt, which is too long for CI. `make signoff` runs the whole sign-off, and `make plots` then redraws `doc/plots/dco_bands.png` (band ranges at the three corners) and `doc/plots/lock_tt.png` (PHE and fine code of the lock bench at tt) from its run folders. `scripts/plot_noise.py` draws `doc/plots/phase_noise_tt.png` from the phase-noise table that the loop bench writes at tt (`phase_noise_tt.csv` in its run folder). The plots use matplotlib, which `.ci/run` does not need. `.ci/run` does all of the set-up, the tests and the sign-off of every configuration in `signoff/`.

## Open items

Every specification row that is not met, and every part not built yet, is listed in `signoff/pending`, which CI prints. The design review and its coverage are in `doc/design_review.rst`, and the design failures met so far in `doc/failures.rst`.
