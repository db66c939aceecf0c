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

Every figure below names the bench that made it. The drawn DCO's rows come from the extraction of its GDS in the DCO's configuration (`signoff run signoff/dco.toml`, in the clean-clone CI run of commit c9e8fa5, the same figures as a run outside CI on commit ce5d6eb). The others come from the schematic, with junction areas and estimated wire loads, because the layout is not yet in the loop, and are from the clean-clone CI run of commit cf63ec8, whose benches run the same decks as `signoff sim` of each bench. Loop figures come from the model, with its parameters measured by the block benches at the same corner. The DCO is the reworked one of the round before: a filtered header gate with a bypass, a source-switched binary DAC whose bits pass on a pulse held back from each ckv fall, and a minimum-length ring. A further rework for the crossings and the drawn wires was tried and taken back (`signoff/pending`, dco_rework).

| figure | tt | ss_hot | ff_cold | bench and source |
|---|---|---|---|---|
| DCO lowest frequency (slowest band, fine 0) | 0.409 GHz | 0.332 GHz | 0.519 GHz | dco, schematic |
| DCO highest frequency (fastest band, fine 255) | 1.492 GHz | 1.277 GHz | 1.761 GHz | dco, schematic |
| worst band overlap, share of the fine range | 68.4% | 62.0% | 76.1% | dco, schematic |
| drawn DCO lowest and highest frequency | 0.343 and 1.047 GHz | 0.284 and 0.916 GHz | 0.423 and 1.208 GHz | dco `--range`, extracted |
| drawn DCO worst band overlap | 74.4% | 71.1% | 77.6% | dco `--range`, extracted |
| fine range, share of the band's frequency | 18.4% | 16.9% | 19.5% | dco, schematic |
| K_DCO near 1.0 GHz | 0.690 MHz/LSB | 0.618 MHz/LSB | 0.750 MHz/LSB | dco, schematic |
| DCO temperature coefficient near 1.0 GHz | 390 ppm/C | 172 ppm/C | 722 ppm/C | dco, schematic |
| DCO and bias power at 1.0 GHz | 2.44 mW | 2.21 mW | 2.72 mW | dco, schematic |
| DCO pushing at mid code, supply +-5%, read 2.5 closed-bypass gate time constants after the ring starts, before the header gate has settled | 1.97%/V | 7.03%/V | 0.56%/V | dco, schematic |
| the same with the bypass open and the supply stepped | 10.97%/V | 16.48%/V | 9.22%/V | dco, schematic |
| worst DAC carry kick, 31/32 to 223/224 both ways | 1.86 ps | 1.77 ps | 2.24 ps | dco, schematic |
| code arrival after the ckv fall that made ckr, and its margin to the retiming pulses at 0.7 and 1.1 GHz | 794 and 186 ps | 1070 and 148 ps | 611 and 130 ps | dco, schematic |
| header gate's closed-bypass time constant, and settling within 0.5 mV after park's release | 49.4 ns, 0.226 us | 63.8 ns, 0.299 us | 40.2 ns, 0.180 us | dco, schematic |
| TDC step | 42.48 to 42.87 ps | | | tdc, schematic, 16 mismatch samples |
| TDC DNL, untrimmed | 0.183 LSB worst of 16 samples | | | tdc, schematic |
| bias current | 50.5 uA | 48.7 uA | 53.3 uA | bias, schematic |
| bias supply sensitivity | 0.48%/V | 0.49%/V | 0.54%/V | bias, schematic |
| bias temperature spread, -40 to 125 C | 234 ppm/C | 448 ppm/C | 375 ppm/C | bias, schematic |
| smallest Vds - Vdsat of the bias, -40 to 125 C | 93.8 mV | 50.5 mV | 63.8 mV | bias, schematic |
| count register setup and hold, fastest band | 489 and 153 ps | 639 and 102 ps | 382 and 181 ps | vcount, schematic |
| retimer delay, ckv fall to ckr | 368 ps | 486 ps | 283 ps | retimer, schematic |
| fref duty error | 1.1% | 0.7% | 2.3% | refrx, schematic |
| clk_out slower edge into 0.5 pF | 70.5 ps | 85.9 ps | 57.7 ps | outbuf, schematic |
| closed-loop bandwidth, FCW 7 and 11 | 7.57 and 7.33 MHz | 7.34 and 8.23 MHz | 7.24 and 7.85 MHz | loop, model |
| jitter peaking, FCW 7 and 11 | 1.17 and 1.21 dB | 1.38 and 0.53 dB | 0.99 and 1.37 dB | loop, model |
| cold start, reset to lock | 13.99 us | 13.69 us | 14.14 us | loop, model |
| relock after a 20 C drift in standby, worst of FCW 7 and 11 | 1.28 us | 3.0 us (FCW 11) | 1.37 us | loop, model |
| peak PHE of a band change in lock | 0.054 UI | 0.232 UI | 0.137 UI | loop, model |
| PHE 2 us after the bypass opens with the gate 5 mV off | 0.072 UI | 0.058 UI | 0.100 UI | loop, model |
| calibrated K_DCO over the static gain | 1.000 | 1.023 | 1.001 | loop, model and schematic |
| standby power of the blocks, logic excluded | 0.133 mW | 0.137 mW | 0.353 mW | loop, schematic |
| integrated jitter, 10 kHz to 50 MHz, estimate | 6.86 ps | 8.13 ps | 6.12 ps | loop, model |
| phase detector misreads over a swept ckv period, 0.7 to 1.1 GHz | 0 | 0 | 0 | pd, schematic |
| lock, reference spur, power | locked, -42.96 dBc, 8.62 mW | locked, -45.08 dBc, 8.05 mW | locked, -42.74 dBc, 9.51 mW | lock, schematic |
| model against the transistors on a 0.2 UI step | 6.6% | 33.5% | 16.2% | lock, model and schematic |

The pushing row with the bypass closed is read before the header gate has settled. At tt its figure does not hold once the gate has settled, where the pushing is larger, and the dco bench does not read it there yet (`signoff/pending`, pushing_gate_settled).

The jitter estimate at tt splits into 5.40 ps from the TDC floor, 3.73 ps from the fine-code quantization, 1.80 ps from the header and bias mirror behind the filter, 0.84 ps from the ring's own devices and 0.27 ps from the receiver (loop bench). The header mirror gave 13.27 ps with the first loop's unfiltered DCO. The loop bench reads the header gate's time constant from its first band deck, opens the bypass of its code-step deck after three of them, and gives the model the band in use from that deck's fine points. The MSB fault (the fine DAC's MSB at half weight, on a copy) leaves the model unlocked at all 32 operating points at FCW 7, and the loop bench prints a bandwidth of 0 MHz at FCW 7 and 11 (CI's fault run at tt). The logic's self-checking bench around the model passes its checks and the Icarus reset test finds no unknown output (logic bench).

The pd bench starts each frequency from a bias, DCO and receiver settled in a pilot deck of their own until the fitted period is within 1e-4 of its final value (the fit gives the gate's closed-bypass time constant), with no operating point of the whole bench. With the reworked DCO it read one misread at ss_hot and 1.1 GHz (a run outside CI), where the retimer took a ckv fall that tap 0 had seen 3.5 steps of code earlier. The logic now takes the count from parity over the first three quarters of the low half, and the bench reads no misread at any corner.

The dco, vcount, retimer, refrx and outbuf benches ran once, outside CI, at two crossings of the ranges with the first loop's DCO (ss at -40 C and 1.71 V with low resistors and capacitors, and ff at 125 C and 1.71 V with high ones), every row met. The reworked DCO has not been run at the crossings (see `signoff/pending`).

### Lock

The lock bench runs two runs side by side at each corner, one ngspice each, after a start that both share (`benches/lock_start.py`). No operating point of the whole loop is solved. The DCO, bias and output buffer settle alone for 600 ns (six of the slowest closed-bypass time constants) with their codes held by kit buffers and the header filter bypassed, and the front end (receiver, retimer, converter and counter) takes its own operating point with ckv held low. Their node voltages, joined at a moment when ckv is low, start every closed-loop run with uic. A short rehearsal of the DCO side, driven by the co-simulated logic, places the reference on ckv's edges, and a reading run of the whole loop (1.6 reference cycles) reads one converter code against fref's phase in the waveform, which gives the reading's offset and the ring's frequency once the front end works. The transistor cycles then start in lock through the logic's override, whose chain window stays wide until alignment, align on the third fref edge, take the 0.2 UI step before their fifth sample and run the ten judged samples, the spur read over the last six and the power over all ten. The whole-transistor runs take 14.75 to 14.83 reference cycles a corner. The settling run (behavioural DCO and counter, every other block on transistors) starts 0.3 UI from lock with its integrator at the stand-in's code for 1.0 GHz and runs 36 cycles, because the PI loop's overshoot leaves a tail that decays over about 28 cycles.

In the clean-clone CI run of commit cf63ec8 the settling run and the transistor cycles locked at every corner (locked 1), the transistor cycles showing the step as +0.186, +0.222 and +0.167 UI at tt, ss_hot and ff_cold and correcting it with the fine code and the ckv period moving the right way. The spur, read over the last six samples inside the step's correction, was -42.96, -45.08 and -42.74 dBc, and the ip supply drew 8.62, 8.05 and 9.51 mW. The lock bench took 20.9, 19.8 and 23.7 CPU minutes, of which 9.0 to 9.5 for the settling run.

The model is compared with the transistors on ckv's excess phase at each fref edge, from the same start and on the same step, with the band in use carrying every fine code the bench measured and the DAC's delay read where ckv's phase lines before and after the code change meet. The model's DCO is moved off its bench's curve by the ring's frequency in the reading run with the preset code held, rather than by the drift before the step, which carried whatever the code did there (review F1). The lock bench's model runs with no header-gate state. It read 6.6%, 33.5% and 16.2% at tt, ss_hot and ff_cold (21.5%, 99.4% and 8.4% with the drift-matched shift). At ss_hot the transistors' excess phase rises faster than the model's after the step with the codes alike, which fits a first response larger than the settled one, and the lock bench's model has no header-gate state. The model_agreement row stays open.

`make lock-full` (50 reference cycles with every block on transistors, from the same start 0.3 UI from lock) ran at tt on the DCO and logic of commit e487dfb (`signoff sim signoff/amphora_tick.toml lock_full --corner tt -j 1`, schematic): it locked (locked_full = 1), from +0.332 UI, with the last ten samples within 0.028 UI, in 29.5 CPU minutes (20.7 for the 50-cycle run), with other benches sharing the machine.

### CI

In the clean-clone `.ci/run` of commit c9e8fa5 (empty HOME, 8 cores) the loop's configuration took 31.7 minutes for its rows, with every miss on the pending list, and its three faults were each caught by their row in 10.6 minutes. The DCO's configuration then passed DRC and LVS on the GDS and read its extracted band table in 1.5 minutes, and caught its layout fault by LVS. The whole run took 45.7 minutes against the plan's 40, and the benches' own CPU minutes add up to about 263 against 240 (ci_budget in `signoff/pending`): lock 22.7, 21.2 and 25.6 at tt, ss_hot and ff_cold, pd 10.7, 9.8 and 24.8, loop 16.7, 17.8 and 18.7, dco 7.3, 6.5 and 8.6, tdc 13.8 over its 16 samples, the other block benches about 6 together and the logic 0.9, about 49 for the faults, and 3.4 for the extracted DCO's band tables (1.1, 0.9 and 1.4). The flow bench is not in CI (flow_bench_cpu).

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
| 1 | mode | read/write | 0x0001 | 3:0 | bit 0 run, bit 1 override, bit 2 standby (parks the loop from acquisition or lock and keeps band, fine code, integrator and calibration), bit 3 wake (a write with it set leaves standby, clears bits 2 and 3 and reads back 0) |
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
| 12 | bypass_hold | read/write | 48 | 7:0 | reference cycles the header filter's bypass stays closed after band search's last band switch and after park's release at wake |
| 13 | wake_settle | read/write | 24 | 7:0 | reference cycles park stays high at wake while the bias and receiver settle |
| 16 | status | read | | 8:0 | bit 0 locked, 1 failed, 2 tracking, 3 saturated, 4 no edge in the last code, 5 calibrated, 6 override gains written, 7 standby, 8 waking (park or the closed bypass of a wake) |
| 17 | state | read | 0 | 3:0 | sequencer state: 0 idle, 1 bias settle, 2 band search, 3 bypass release, 4 calibration, 5 acquisition, 6 lock, 7 failed, 8 restart, 9 standby, 10 wake settle, 11 wake release |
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

`build/bin/amphora_model` runs the Verilated logic against event-driven blocks: reference edges with an optional phase step, ckv edges from the band table and the fine code with quantization and phase noise by source, the counter and its register, the retimer's delay, the TDC as a quantizer of its measured step that sees both ckv edges, the DAC's settling delay, and the header gate as a first-order state driven by park and the bypass (its closed and open time constants, park's kick, its gain and the share of each fine step that couples in). The parity flop reads the count at fref with no delay, so the model does not show the lsb's late arrival or the retimer's lead over tap 0; the RTL benches' front end carries both. It reads one parameter file, which the loop bench writes from the block benches at its corner, and stops on a missing, unknown or garbled line. `figures` gives the bandwidth and peaking at FCW 7 and 11 from the averaged response to small reference phase steps, the cold start, and the jitter by source, each source's phase noise shaped by the measured closed-loop response and integrated from 10 kHz to 50 MHz. `lock` runs from a given start and phase step for the lock bench's comparison, optionally holding the phase at the start until the logic aligns and then moving the DCO's frequency by a given share, `events` runs a band change in lock, a ramp from -40 to 125 C and back in lock, relock after a 20 C drift in standby from at least 16 wake phases each way, a relock with the gate left 5 mV off, and the calibrated gain, and `bench` is the logic's self-checking bench.

## Benches

| bench | runs | figures |
|---|---|---|
| dco | band table, fine-code gain, temperature coefficient, supply pushing, carry kicks and the header gate's settling, with codes launched as the loop launches them (ckr from the retimer, a kit flop and buffer for each bit), its gain run and static runs side by side; with `--range` (the DCO's own configuration) the band table alone | fmin_ghz, fmax_ghz, overlap_pct, kdco_mhz, tc_ppm_per_c, power_mw, carry_kick_ps, pushing_pct_per_v, pushing_open_pct_per_v, retime_margin_ps, code_arrival_ps, wake_settle_us, gate_tau_closed_ns |
| tdc | tap crossing times of one ckv edge shifted by each flop's aperture offset, 16 mismatch samples, the chain run started with every flop's latch in one state | dnl_lsb, step_ps |
| bias | operating points over temperature and supply, a 1 us supply ramp, `.noise` of ibias | bias_ua, bias_pct_per_v, bias_ppm_per_c, headroom_mv, startup_us, wake_us, standby_ua, ibias_noise_pa_1mhz, op_stepped |
| vcount, retimer, refrx, outbuf | each block with its real neighbours | count_errors, setup_margin_ps, hold_margin_ps, retime_errors, runt_pulses, duty_error_pct, edge_ps |
| pd | `benches/pd.cir` with its pilot `benches/pd_pilot.cir`: receiver, retimer, TDC and counter on transistors, started from a bias, DCO and receiver settled until the fitted period is within 1e-4 of its final value, with fref swept over a ckv period at 0.7, 1.0 and 1.1 GHz, one run each, on a 20 ps longest step where the settling run had to cut its steps (ff_cold) and 60 ps elsewhere, codes decoded by the logic (`benches/pd_replay.sv`), parity judged at the ckr fall that reads it | misreads, worst_step_lsb, parity_gap_taps, parity_decision_ps, parity_settle_margin_ps |
| noise | ring impulse sensitivity from small charge kicks, device noise from `.noise` at frozen bias points, header current noise, receiver edge jitter | ring_pn_dbc_1mhz, mirror_pn_dbc_1mhz, refrx_jitter_fs and their corners |
| loop | the dco, tdc, retimer and noise measurements at the corner, the header gate's decks (park's release, static gains with the bypass closed, the filter's small-signal response) and the blocks' standby power, up to three decks side by side, then the model | bw_fcw7_mhz, bw_fcw11_mhz, peaking_fcw7_db, peaking_fcw11_db, coldstart_us, jitter_ps and jitter by source, relock_us, standby_mw, band_step_phe_ui, temperature_ramp_losses, kdco_calibrated_mhz and its ratios, gate figures |
| flow | `flow/run.sh`: the stock OpenROAD flow for sky130hd on the logic, slow and fast corners with a 5% derate; `make flow`, not in CI (see `signoff/pending`) | violations, slack_slow_ns, slack_fast_ns, logic_power_mw, code_clock_insertion_ps |
| lock | a start from node voltages of the DCO side and the front end settled apart, a rehearsal and a 1.6-cycle reading run that place the reference, then a settling run (behavioural DCO and counter fitted to the corner, every other block on transistors, 36 cycles from 0.3 UI) beside 10 samples with every block on transistors started in lock with a 0.2 UI reference step, and the model from the same start, compared on ckv's excess phase | locked, ref_spur_dbc, power_mw, model_error_pct, transistor_cycles |
| logic | the model's self-checking bench of the logic and the Icarus reset test | failures, unknown_outputs |

Block benches that no specification row names are judged by rows of the project's own configuration (`signoff/amphora_tick.toml`), because a `[[goal]]` in the installed sign-off sees only row figures and does not make a bench run.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys with read_slang, the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`), g++ and make, and the sign-off command `signoff`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`.

`make layout` draws the DCO with Magic from the kit's device generators (`layout/dco.tcl`), checks Magic's full-rule DRC and writes the GDS and `build/layout/dco.png`, from which `doc/plots/dco_layout.png` is copied (`layout/render.py`, KLayout through `$PYTHON_EXE`). `make drawn`, which `.ci/run` runs, writes the GDS, its extraction in a newly started Magic (`layout/extract.tcl`) and the schematic less its wire estimates, which the DCO's configuration (`signoff/dco.toml`) checks in DRC and LVS and simulates (`layout/README.md`). `make flow` runs the logic through the kit's stock OpenROAD flow (`flow/run.sh`, `$FLOW_HOME`) and reads its reports with the flow bench. It is not run by `.ci/run` yet. These need Magic, Netgen, KLayout and OpenROAD.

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
