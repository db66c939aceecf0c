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

Every figure below comes from the schematic (no block is drawn yet), with junction areas and estimated wire loads, and names the bench that made it. Loop figures come from the model, with its parameters measured by the block benches at the same corner. The block figures come from `signoff sim` runs of each bench on the committed netlists, the same decks that CI runs. The loop rows are from this round's CI run. The lock figures and CI's wall time are recorded in the section below.

| figure | tt | ss_hot | ff_cold | bench and source |
|---|---|---|---|---|
| DCO lowest frequency (slowest band, fine 0) | 0.445 GHz | 0.375 GHz | 0.538 GHz | dco, schematic |
| DCO highest frequency (fastest band, fine 255) | 1.533 GHz | 1.380 GHz | 1.681 GHz | dco, schematic |
| worst band overlap, share of the fine range | 70.2% | 51.8% | 77.7% | dco, schematic |
| K_DCO near 1.0 GHz | 0.641 MHz/LSB | 0.524 MHz/LSB | 0.679 MHz/LSB | dco, schematic |
| DCO temperature coefficient near 1.0 GHz | 279 ppm/C | 112 ppm/C | 626 ppm/C | dco, schematic |
| DCO and bias power at 1.0 GHz | 2.09 mW | 1.89 mW | 2.31 mW | dco, schematic |
| DCO pushing at mid code, supply +-5% | 18.8%/V | 39.2%/V | 12.9%/V | loop, schematic |
| DAC carry kick, 128 to 127 | -77.1 ps | -76.4 ps | -66.0 ps | loop, schematic |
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
| closed-loop bandwidth, FCW 7 and 11 | 7.76 and 8.40 MHz | 7.77 and 7.11 MHz | 7.67 and 7.69 MHz | loop, model |
| jitter peaking, FCW 7 and 11 | 0.90 and 0.82 dB | 1.13 and 0.79 dB | 0.92 and 0.88 dB | loop, model |
| cold start, reset to lock | 7.33 us | 5.82 us | 5.99 us | loop, model |
| integrated jitter, 10 kHz to 50 MHz, estimate | 14.53 ps | 13.67 ps | 15.60 ps | loop, model |
| phase detector misreads over a swept ckv period, 0.7 to 1.1 GHz | 0 | 0 | 0 | pd, schematic |
| fref phase after a ckv rise from which parity holds the new count, at 1.1 GHz, and the fall | 137 and 355 ps | 188 and 366 ps | 138 and 349 ps | pd, schematic |

The jitter estimate at tt splits into 13.0 ps from the header and bias mirror, 5.63 ps from the TDC floor, 3.20 ps from the fine-code quantization, 0.57 ps from the ring's own devices and 0.28 ps from the receiver (loop bench at tt in this round's CI run). The landed DCO is the first loop's, which has no header filter, so the new bias's noise (28.8 pA/rtHz at 1 MHz) reaches the ring. The noise bench's impulse sensitivity was reworked in this round (see the failure log), which let the loop bench run at ff_cold. `doc/plots/phase_noise_tt.png` shows the closed-loop phase noise by source from the previous round's tt run and has not been redrawn. `doc/plots/dco_bands.png` and `doc/plots/lock_tt.png` were drawn from the first loop's CI run, with the first loop's bias, and have not been redrawn either. The logic's self-checking bench around the model passes 33 of 33 checks and the Icarus reset test finds no unknown output (logic bench).

The pd rows' figures are from pd bench runs outside CI on the committed netlists (`signoff sim signoff/amphora_tick.toml pd` at each corner, 17 or 18 fref samples over one ckv period at each of 0.7, 1.0 and 1.1 GHz, decoded by the logic), and CI's run printed the same 0 misreads at every corner. The parity flop is now clocked about 135 ps behind its leaf at tt (171 ps at ss_hot, 107 ps at ff_cold), so the new count reaches it well before the ckv fall, after which the logic takes parity. Parity is settled at least 4.4 ns before the ckr fall that reads it. The previous round's CI run had one misread at ss_hot and 1.1 GHz, where the lsb reached the parity flop 359 ps after a rise, after the fall at 322 ps. The pd bench took 32.8, 27.8 and 46.9 CPU minutes at tt, ss_hot and ff_cold in the CI run.

The dco, vcount, retimer, refrx and outbuf benches ran once, outside CI, at two crossings of the ranges: ss at -40 C and 1.71 V with low resistors and capacitors, and ff at 125 C and 1.71 V with high ones (`signoff sim` of a scratch configuration that adds the two corners). Every row was met. The DCO spans 0.526 to 1.467 GHz and 0.323 to 1.275 GHz with a worst band overlap of 48.8% and 59.9%, K_DCO is 0.302 and 0.666 MHz/LSB and the temperature coefficient 677 and -641 ppm/C. The counter's hold margin is 140.9 and 276.2 ps, the retimer's delay 473 and 356 ps, the fref duty error 2.2% and 0.8%, and the slower clk_out edge 85.3 and 72.2 ps. At the first crossing the dco bench first stopped because the slowest band started 57 ns after the supply, and the counter bench because its run ended before the last ckr (see the failure log). The bias bench ran at both crossings earlier (45.2 and 50.5 uA, 0.65 and 0.61%/V, 50.5 and 63.8 mV of headroom). The tdc bench's mismatch samples and the pd bench were not run at the crossings.

### Lock

The lock bench of this round's code ran at each corner in this round's CI run, and once before it outside CI (`signoff sim signoff/amphora_tick.toml lock --corner C`, schematic), with the same figures. The settling run (behavioural DCO and counter, every other block on transistors, the logic co-simulated) went from +0.289, +0.276 and +0.298 UI into the lock window (±0.085, ±0.111 and ±0.067 UI) in 7, 6 and 6 samples at tt, ss_hot and ff_cold, and stayed there to the end of its 26 cycles. The transistor cycles (every block on transistors) started at -0.028, -0.056 and -0.000 UI, showed the 0.2 UI step as +0.186, +0.167 and +0.200 UI, corrected it with the fine code and the ckv period moving the right way, and were back at +0.015, -0.000 and -0.000 UI by the tenth sample, with no misread: locked 1 at every corner. The reference spur was -46.45, -45.66 and -43.98 dBc, and the ip supply drew 7.64, 6.98 and 8.99 mW.

The model, run from the same start on the same step, is compared with the transistors on ckv's excess phase at each fref edge. It starts where the transistor converter's first tap reads the phase (its clock 48 to 51 ps behind fref, from the same run) and its DCO runs at the frequency that the transistor DCO had in the loop before the step (2.4, 3.3 and 1.1 MHz below its bench). The largest difference was 5.3% of the step at tt, 7.9% at ss_hot and 23.2% at ff_cold, where the model corrects the step faster than the transistors (+0.227 against +0.181 UI at the ninth sample), so the model_agreement row stays open at ff_cold. On PHE, which moves in converter steps of a sixth to a quarter of the step, the same runs differ by 33.9, 28.7 and 16.7%.

The lock bench took 59.7, 56.8 and 75.6 CPU minutes at tt, ss_hot and ff_cold in the CI run, with every other bench running beside it (ff_cold needed four pilots): about 8 for the block measurements, about 4 for each of two pilots, about 15 for the settling run and 25 to 30 for the transistor runs (the settling and transistor runs go side by side, one ngspice each).

This round's `.ci/run` on a clean clone took 82.6 minutes of wall time and 461.6 CPU minutes on this machine's 8 cores. Both configurations ended SIGNOFF OPEN, every open row being one listed in `signoff/pending`.

`make lock-full` (50 reference cycles with every block on transistors, from a 0.3 UI error) was last run at tt on the previous round's logic: PHE went from +0.332 UI into the window in 9 samples and held within -0.113 to +0.015 UI, with no misread, but twice left the ±0.085 UI window by one TDC step, at samples 19 to 21 and 45, each time as the fine code crossed 128 to 127 and the first-loop DAC's carry moved the phase by about -0.08 UI. It printed locked_full = 0, with 53.1 CPU minutes (signoff sim, lock_full bench at tt). It was not rerun in this round, since the DCO is unchanged.

A second rework of the DCO is kept on the branch `dco-rework`, and its integration with the loop on the branch `dco-land` (commit e0c5836); neither is landed. In CI's run of that commit (schematic) its dco bench met the range rows at every corner, with a worst carry kick of 3.42, 2.52 and 2.95 ps at tt, ss_hot and ff_cold against -76 ps for the landed DCO and pushing of -4.3, +4.0 and -6.3%/V. The loop bench, with runs merged to fit its limit and the DAC's bit weights taken from the measured bit currents, gave a jitter estimate (model, with the block benches' schematic parameters) of 6.82, 7.93 and 6.10 ps (at tt 5.37 ps from the TDC floor, 3.63 ps from quantization and 1.90 ps from the header mirror, which gives 13.0 ps with the landed DCO) and met its bandwidth and peaking rows in 19.5, 18.3 and 25.0 CPU minutes, and the pd bench, with its frequencies side by side, read no misread at any corner. The lock bench failed at tt, where the transistor cycles aligned three samples late, at ss_hot, where the loop prefix never aligned, and at ff_cold, where the transistor cycles aligned one edge early and started outside the window: the logic's override start opens the filter's bypass before the header gate has settled after park's release, and the ring then runs 25 to 36 MHz or more below its bench frequency in the loop (review B13 to B15). `make lock-full` at tt on that branch started 36 MHz slow without an integrator preset, ran out to +1.42 UI and was back to +0.19 UI at the 48th sample (locked_full = 0, 45.3 CPU minutes).

The first loop's figures, from the last landing's CI run on its own blocks and logic, were: locked 1 at tt, a reference spur of -48.9 dBc and 7.39 mW at tt, with 37.6 CPU minutes for the lock bench.

## Blocks

| block | file | function |
|---|---|---|
| reference receiver | `ip/refrx.spice` | MIM-coupled self-biased inverter and squaring inverters, with a small standby receiver selected by `low` |
| sense-amplifier flop | `ip/saff.spice` | StrongARM latch and NAND SR latch, shared by the TDC and the retimer |
| retimer | `ip/retimer.spice` | samples fref on the ckv falling edge to make ckr; while parked, ckr follows fref and the changeover happens only while both inputs are low |
| TDC | `ip/tdc.spice` | 32-stage pseudo-differential inverter chain, opened by `tdc_open`, sampled by 32 sense-amplifier flops on fref; a 33rd flop, clocked through four inverters behind a leaf timed like tap 0's, samples the counter's running LSB, brought as a pair that crosses at mid-rail, and gives `parity` |
| variable-phase counter | `ip/vcount.spice` | 4-bit synchronous TSPC counter on ckv, count register on ckr, `tdc_open` window from `open_at` or `wide`, running LSB `lsb` |
| DCO | `ip/dco.spice` | three-stage inverter ring with a PMOS header mirroring ibias, 8-bit binary PMOS current DAC, 5-bit binary MIM bank on each node, `park` (the first loop's netlist, see Open items) |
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
| dco | band table, fine-code gain and temperature coefficient | fmin_ghz, fmax_ghz, overlap_pct, kdco_mhz, tc_ppm_per_c, power_mw |
| tdc | tap crossing times of one ckv edge shifted by each flop's aperture offset, 16 mismatch samples | dnl_lsb, step_ps |
| bias | operating points over temperature and supply, a 1 us supply ramp, `.noise` of ibias | bias_ua, bias_pct_per_v, bias_ppm_per_c, headroom_mv, startup_us, wake_us, standby_ua, ibias_noise_pa_1mhz |
| vcount, retimer, refrx, outbuf | each block with its real neighbours | count_errors, setup_margin_ps, hold_margin_ps, retime_errors, runt_pulses, duty_error_pct, edge_ps |
| pd | receiver, retimer, TDC and counter on transistors with fref swept over a ckv period at 0.7, 1.0 and 1.1 GHz, codes decoded by the logic (`benches/pd_replay.sv`), parity judged at the ckr fall that reads it | misreads, worst_step_lsb, parity_gap_taps, parity_decision_ps, parity_settle_margin_ps |
| noise | ring impulse sensitivity from small charge kicks, device noise from `.noise` at frozen bias points, header current noise, receiver edge jitter | ring_pn_dbc_1mhz, mirror_pn_dbc_1mhz, refrx_jitter_fs and their corners |
| loop | the dco, tdc, retimer and noise measurements at the corner, then the model | bw_fcw7_mhz, bw_fcw11_mhz, peaking_fcw7_db, peaking_fcw11_db, coldstart_us, jitter_ps and jitter by source |
| lock | a settling run (behavioural DCO and counter fitted to the corner, every other block on transistors, 26 cycles from 0.3 UI), then every block on transistors started in lock with a 0.2 UI reference step, and the model from the same start, compared on ckv's excess phase | locked, ref_spur_dbc, power_mw, model_error_pct |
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
