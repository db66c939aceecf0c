Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who read only the requirement and the plan. Each finding below names its failing case, its severity, the fix taken into the design, and the test or run that covers it. A finding whose part is not built yet names that part, and its row stands in ``signoff/pending`` until the part exists.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The loop gains set the crossover, not the closed-loop -3 dB bandwidth.
     - alpha 0.44 and rho 0.03 cross over at 7.4 MHz but give 11.2 MHz closed-loop, and 18.2 MHz with 3.1 dB of peaking once the register cycle is counted.
     - serious
     - alpha = 15/64 and rho = 1/128 with the register cycle counted (7.3 MHz, 1.0 dB, 62 degrees). Calibration must hold the loop gain within 10%.
     - ``rtl/loop_filter.sv`` holds the gains. The bandwidth and peaking rows at every corner and FCW 7 and 11, and a logic-bench case with K_DCO misread by 10%, wait for the model and the logic bench (pending).
   * - 2
     - The count is captured through the logic's clock tree.
     - At ss_hot and FCW 11 the count changes 959 to 1,273 ps after a ckv rise, inside the 0.4 to 0.7 ns insertion delay of the synthesised tree, so PHV can be off by up to 8 UI.
     - serious
     - The counter block takes its count into a 4-bit register on ckr, beside the retimer. The logic reads that register on the falling edge of ckr (second review, case 1).
     - vcount bench at every corner in the fastest band, printing the register's setup and hold margins. The flow's timing of cnt waits for the flow (pending).
   * - 3
     - Wake re-aligns PHR to wherever the ring restarted.
     - The ring restarts 1.5 ns after fref, the first sample gives epsilon = 0.5, and the loop locks with fref on the ckv falling edge, where retimer and tap 0 disagree.
     - serious
     - Alignment sets only the integer part of PHR and keeps the quarter-period offset. Where a falling edge is within two taps of tap 0, the count is the one of N and N+1 that keeps PHE continuous.
     - RTL unit benches (``make rtl-test``): integer-only alignment and the continuity choice. Model relock from 16 wake phases waits for the model (pending).
   * - 4
     - A runt ckr can appear at wake.
     - The retimer flop holds 1 through standby, and the switch returning to it while fref is low makes a 0 to 1.4 ns pulse that clocks the kept registers.
     - serious
     - While parked the flop's output is held low, and the switch changes over only while both of its inputs are low. Wake takes its first sample no earlier than the second ckr.
     - retimer bench at every corner, printing the narrowest ckr pulse and the ckr edges a reference period during park and wake. The whole-transistor wake at tt waits for the standby sequence (pending).
   * - 5
     - Loss of lock is declared on every wake after a drift.
     - A 2% drift at FCW 11 holds PHE above 0.25 UI for up to 40 cycles, so band search restarts and relock takes 2.7 us.
     - serious
     - The phase rule of loss of lock is held off for 1 us after wake or acquisition. A saturated integrator still counts at once.
     - Lock detection, the relock row and the logic-bench drift cases wait for the sequencer and the model (pending).
   * - 6
     - The whole-transistor lock run does not fit the CPU budget.
     - 1,000 devices at 19.6 ms a timepoint take 48 to 82 minutes for 50 cycles a corner.
     - serious
     - Two runs at every corner: a settling run with behavioural DCO and counter, and ten whole-transistor cycles with a 0.2 UI phase step. The TDC window is driven by the count.
     - lock bench, which prints the CPU minutes of each run. The whole-transistor settle at tt is ``make lock-full``, recorded in the README.
   * - 7
     - The TDC mismatch bench needs about 7 CPU hours.
     - 256 sub-step conversions of 26 minutes a sample for 16 samples.
     - serious
     - Each sample takes the tap crossing times of one ckv edge, shifted by each flop's aperture offset, with all 32 flops bisected together.
     - tdc bench, 16 samples at tt.
   * - 8
     - The lock window is narrower than a TDC step at ss_hot.
     - 55 ps is 0.0605 UI at FCW 11, wider than 0.05 UI, so lock is never declared.
     - serious
     - The lock window is the larger of 0.05 UI and two TDC steps.
     - The lock bench judges settling with this window. Lock detection and the model's cold start at ss_hot wait for the sequencer and the model (pending).
   * - 9
     - Half periods cannot be measured at ff_cold, FCW 7.
     - The chain spans 832 ps against a 714 ps half period and the phase slips 0.003 UI a cycle open loop, so 64 cycles may see no whole half period.
     - minor
     - Half periods are measured during the K_DCO steps, with at least four samples of each.
     - Calibration and the model's cold start over 16 phases at ff_cold wait for the sequencer and the model (pending).
   * - 10
     - Standby power is about ten times the stretch row.
     - The receiver, the 32 clocked flops and the bias draw 2.3 mW against 0.2 mW.
     - minor
     - A 30 uA standby receiver, fref gated off the TDC flop tree, and a low-current bias state.
     - The blocks carry these states (refrx ``low``, tdc ``en``, bias ``en``). The standby power stretch row waits for the model (pending).
   * - 11
     - The jitter terms are under-counted.
     - The loop's noise bandwidth is 10 to 17 MHz, and an 8-bit DAC over 25% gives 1 MHz steps and about 5 ps of quantization jitter.
     - minor
     - Fine range 15 to 20% of the band frequency and an LSB under 0.8 MHz.
     - dco bench (``kdco_mhz``). The jitter row by source waits for the model (pending).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The logic paired each TDC code with the count of the previous reference edge.
     - fref k sets the TDC flops before ckr k, but the count register takes count k only on ckr k, so logic clocked by ckr k reads code k with count k-1 (100.9 then 108.1 UI read as 100.1), and a routed clock tree would catch a mix of old and new count bits.
     - serious
     - The logic captures the TDC code and the count together on the falling edge of ckr, when both are settled and belong to the same fref. The codes are still registered on the next rising edge, so the loop delay and the gains are unchanged.
     - Lock bench transistor cycles, which check that every count increment equals FCW. vcount bench margins.
   * - 2
     - The coarse band is fixed after start-up, so warming drives the loop out of lock.
     - A drift of about 2% per 20 C is about 16% from -40 to 125 C, against a fine range of 15 to 20%, so the integrator saturates after 38 to 50 C of warming.
     - serious
     - In lock, when the fine code nears an end, the logic steps one band and shifts the integrator by the measured band step on the same ckr. This belongs to the sequencer, which is not built yet.
     - A model case ramping from -40 to 125 C waits for the sequencer and the model (pending). The dco bench (schematic) gives 143 ppm/C at tt and 406 ppm/C at ss_hot near 1.0 GHz, so the compensated bias cuts the drift to 2.4 to 6.7% over the range, but a code left a quarter of the range off centre still saturates.
   * - 3
     - Retimed clock periods fall to 7.5 ns, but the logic's timing has no such constraint.
     - ckr rises only on ckv falling edges, so at ss_hot below 0.4 GHz some ckr periods are three ckv cycles, 7.5 ns.
     - serious
     - The flow constrains ckr to the shortest retimed period over all bands and corners, stated beside the slack figures. With this DCO the slowest band at ss_hot has a 3.02 ns period (dco bench, schematic), so the shortest ckr period is 6.98 ns less jitter.
     - The flow is not built yet (pending).
   * - 4
     - The relock figure leaves out the wake-up time of the bias and the reference receiver.
     - If ibias leaves the DCO 10% slow for 0.5 us, the phase slips 1 UI a cycle and the integrator saturates, which is loss of lock at once.
     - serious
     - Bias and receiver settling from standby are measured at every corner, park is held until both have settled, and that time is counted in relock_us.
     - Standby and relock are not built yet (pending).

Findings made while building
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The plan's TDC decoding added the low half period to a falling edge to find the last rising edge.
     - With only a falling edge in the chain, ckv was high before it, so the rising edge lies one high half period earlier. Adding the low half period misplaces it by the duty error, which is nonzero at every corner.
     - serious
     - ``tdc_decode`` adds the high half period in TDC steps, a register set by calibration.
     - ``make rtl-test``: the swapped-edge case of ``tb_tdc_decode`` and ``tb_loop``.
   * - 2
     - The continuity rule for a falling edge near tap 0 covers two taps, but the retimer and TDC tap 0 disagree over a wider span.
     - At tt, with fref 0.4 to 0.5 of a period after a ckv rise, just past the fall at 39% duty, the sample reads PHE + 1 UI while the counts are right, so the fine code jumps by about 35 codes. In the 50-cycle whole-transistor run the misread repeats every 7 to 8 cycles and the loop never locks.
     - serious
     - Not mended yet. The window of the rule must cover the measured disagreement at every corner, or the retimer's decision point must move to tap 0's.
     - ``make lock-full`` at tt (recorded in the README). The lock bench reaches lock from the quarter-period side and does not cross the falling edge.

Review of the first loop
------------------------

The first transistor loop was reviewed after it landed, from its netlists, logic, benches and results, with a fixture of the retimer and TDC across a ckv fall and simulations of the DCO and bias for pushing, carry steps and header noise. Corner figures that were scaled rather than simulated are marked so in the failing case.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The retimer and TDC tap 0 judge a ckv fall at different times.
     - At tt they disagree over 90 to 152 ps (2.1 to 3.6 taps) against the two taps of the continuity rule. PHE reads +1 UI, the fine code jumps about 36 codes, and the 50-cycle whole-transistor lock at tt never locks.
     - serious
     - A 33rd sense-amplifier flop on the TDC's fref tree samples the counter's running LSB (parity). The count at fref is whichever of N and N - 1 has that LSB, and near a ckv rise tap 0 decides.
     - The parity flop and the parity rule are built (``ip/tdc.spice``, ``rtl/phase_detector.sv``). RTL bench ``tb_override`` misreads by 1 to 2 UI with the parity rule or the tap-0 rule removed, and not with both. The pd bench reads no misread at any corner and frequency (row phase_detector_misreads, CI), the lock bench locks at every corner (row lock_every_corner, CI), and ``make lock-full`` locked at tt in this round (locked_full = 1, 50 whole-transistor cycles from 0.289 UI, no misread).
   * - R2
     - The continuity rule and the alignment can lock a misread in.
     - A start or wake with epsilon near 0.45 (9 to 15% of start phases at tt) is read +1 UI, alignment puts that UI into PHR, and the loop slips once epsilon falls below the fall.
     - serious
     - Parity decides without history. Alignment waits for two count increments equal to FCW and a code with an edge inside the chain.
     - RTL bench ``tb_override``: 36 random start phases with no PHE step of 0.5 UI or more after alignment. ``tests/cases/pd`` keeps the pd bench's codes for replay.
   * - R3
     - The lock bench's start-up was tuned at tt.
     - At ss_hot the logic aligned 0.90 of a period after a rise (start PHE +0.222 UI). At ff_cold it did not align inside the 67.8 ns prefix.
     - serious
     - The prefix runs to a cap of reference cycles and the first aligned sample is taken from the trace. The reference is placed by the epsilon that the TDC read at alignment, not by the node phase.
     - The lock bench at every corner (rows lock_typical and lock_every_corner). Its pilots and loop prefix run at every corner; with the count rule of B7 the settling and transistor runs lock at tt and ss_hot (this round's CI run, judged by PHE continuity) and at ff_cold (a run outside CI).
   * - R4
     - The lock verdict can read 1 without lock.
     - The recorded misread sequence (-0.028, +0.172, 0.05, -0.25, +0.75, -0.80 UI with counts +10) passed both transistor checks. Ten samples with no edge passed the settling window. Spur and power were printed where locked was 0, and a flat phase read -200 dBc and passed.
     - serious
     - The verdict needs a start inside the window, no sample-to-sample jump over 0.5 UI, a code with an edge in every sample, PHE back inside the window after the step, a fine code and a ckv period that both move the way that cuts the error, and a converged pilot. Spur and power are read only from a locked run. The spur measurement refuses a flat phase.
     - ``tests/bench/test_lock.py`` feeds the recorded sequences and must give a fault. ``measure_test`` checks that a flat phase fails.
   * - R5
     - The fine DAC kicks the phase on a falling carry.
     - 128 to 127 through kit buffers gave one period 65 ps short, -78 ps net at tt and -108 ps at ss_hot. Off units' drains floated to 1.79 V.
     - serious
     - No floating drain, the fine bits retimed on a local ckv edge, and a driver for each bit.
     - Not mended in the landed DCO: the loop bench reads -76 ps at 128 to 127 at tt. The reworked DCO, kept in the history and listed in ``signoff/pending`` (dco_rework), gave about 11 ps. The model's logic bench checks that a -5 ps kick at code 128 makes no limit cycle.
   * - R6
     - The DCO follows the supply.
     - The bias gave 43.1, 50.7 and 58.2 uA at 1.71, 1.80 and 1.89 V (166%/V), and the DCO moved 137%/V.
     - serious
     - The triode element's gate is on an internal node that does not follow the supply, with cascoded mirror and sink.
     - Bias mended: bias bench 0.48 to 0.65%/V at every corner and both crossings (row bias_supply). The DCO's own pushing is printed by the loop bench and stays pending with the DCO rework.
   * - R7
     - The bias and header mirror set the jitter.
     - .noise of the header current gave -78.4 dBc/Hz at 1 MHz and 16.9 ps of an 18.2 ps rss against 12 ps.
     - serious
     - An RC low-pass on the header gate at 100 kHz or below, bypassed during wake and band search.
     - Not mended in the landed DCO, which has no header filter, so the mirror's share is 12.7 ps of the 14.3 ps jitter estimate at tt (loop bench). The filter is in the reworked DCO (pending, dco_rework).
   * - R8
     - The loop delay and stale gains move the bandwidth out.
     - ckr 0.5 ns after fref and 1.5 ckv periods of DAC settling give 7.77 MHz, and 8.96 MHz at +10% gain. Reset gains give about 4 MHz at ss_hot.
     - serious
     - alpha is set from the measured loop delay (7/32 first), and K_DCO and the TDC normalisation are calibrated at the band and FCW in use.
     - alpha = 7/32 and calibration at the band and FCW in use (``rtl/loop_filter.sv``, ``rtl/calibration.sv``). Bandwidth and peaking rows at every corner and FCW 7 and 11 (loop bench), and the logic bench's case with K_DCO misread by 10% (5.93 to 8.40 MHz).
   * - R9
     - Relock at ss_hot crosses the misread window.
     - 406 ppm/C over 20 C is 0.081 UI a cycle at FCW 10, and PHE spends 19 cycles between -0.2 and -0.33 UI.
     - serious
     - The parity detector of R1.
     - The parity detector of R1. Model relock waits for standby (pending).
   * - R10
     - Block benches that no row uses never run in CI.
     - vcount, refrx, retimer and outbuf gated nothing. vcount tested ss_hot at 1.25 GHz, below its 1.261 GHz band.
     - serious
     - Each block bench's error counts and margins are rows of the project's own configuration, and frequencies and steps are simulated at run time.
     - Rows of the project's own configuration on the vcount, retimer, refrx, outbuf, bias and pd benches, at every corner. The installed sign-off's goals see only row figures, so rows are used.
   * - R11
     - The counter's hold margin was optimistic.
     - The vcount bench placed ckr 80 to 150 ps after the fall at 50% duty. The retimer makes it 310 to 345 ps, which leaves about 51 ps of hold at 1.75 GHz.
     - serious
     - ckr comes from the retimer netlist, with the DCO's duty.
     - vcount bench with ckr from the retimer netlist, in the fastest band at every corner (rows counter_setup and counter_hold).
   * - R12
     - Wire and next-stage loads were missing.
     - The retimer, flop, output buffer and bias had no wire capacitance, and ckv was a lumped 40 fF, so the DCO ran 3.5 to 4 MHz faster in the loop than on its bench.
     - serious
     - Wire estimates in every block, and the real next stages on ckv and fref in the dco and refrx benches.
     - Wire loads added to the retimer, flop, output buffer, TDC and counter. The dco bench still loads ckv with a lumped capacitor, since its next stages were added only in the reworked DCO's bench (pending, dco_rework).
   * - R13
     - The behavioural counter was not fitted at the corner.
     - Its delays were 80, 90 and 60 ps at every corner.
     - minor
     - Fit them from the vcount bench at the corner.
     - Not done: the stand-in keeps fixed delays (pending, behavioural_counter_fit).
   * - R14
     - The TDC decode had gaps.
     - No bubble suppression near tap 0, a high half period reset to 50% duty against 37 to 39%, and no edge in band search at ss_hot's slowest band.
     - minor
     - Bubble suppression, the duty calibrated before use, and band search that handles a code with no edge.
     - RTL benches ``tb_tdc_decode``, ``tb_band_search`` and ``tb_cold_start``: bubble suppression, half periods from calibration, a code with no edge in band search.
   * - R15
     - Measurement code in the bench scripts was untested.
     - Writing max for min in the overlap measurement changed a binding row and nothing failed. rtl-test passed a bench that printed "0 passed, 0 failed".
     - minor
     - Tests with unequal values in both orders. rtl-test needs passed checks and has a cycle limit.
     - ``tests/bench`` (Python unittest, run by ``make test``) tests the benches' measurements with unequal values in both orders and with missing or garbled inputs. ``rtl-test`` fails a bench with no passed check, and its benches stop at a cycle count.
   * - R16
     - One crossing was never run.
     - Passives against transistors: a poly resistor sets the bias current and MIM capacitors set the bands.
     - minor
     - Run the dco, bias and tdc benches at it.
     - The bias bench ran at both crossings (bias_ua 45.2 and 50.5 uA, headroom 50.5 and 63.8 mV). The dco and tdc benches ran at the crossings in the first loop only, and not again on this round's blocks (pending, crossings).

Review of the changed plan
--------------------------

The fixes above were reviewed by hand calculation before design work (the z-domain loop and its difference equation, square-law bias points).

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - Moving the triode gate to vn or vp loses the temperature compensation or keeps the supply dependence.
     - On vn the element copies m1 (no operating point, or +3,800 ppm/C, so relock at ff_cold and FCW 11 takes about 2.7 us). On vp it follows vdd and is off at ss, -40 C and 1.71 V.
     - serious
     - A dedicated gate node that does not follow the supply, and a separate standby switch.
     - Bias bench at every corner and both crossings: 234 to 483 ppm/C over -40 to 125 C, 0.48 to 0.65%/V, start from a 1 us ramp in 1.007 to 1.019 us (rows bias_supply and bias_start).
   * - C2
     - The cascodes did not fit at 1.71 V.
     - The output sink's Vdsat was 0.53 to 0.70 V against 0.71 to 0.75 V at ibias, and the PMOS mirror's branch was 0.16 V short at ss and -40 C.
     - serious
     - A four times wider mirror, and a sink from a low-overdrive diode with a wide-swing cascode.
     - Bias bench: the smallest Vds - Vdsat is 50.5 mV (ss_hot and the ss crossing), 63.8 mV (ff_cold) and 93.8 mV (tt) (row bias_headroom).
   * - C3
     - A passive dump node cannot follow vr.
     - vr rises about 0.15 V over the fine range while a passive sink falls, so the offset spans at least 0.22 V, about 13 ps of kick at a 127 to 128 carry.
     - serious
     - The switch at the unit's source, or an active follower within 30 mV, and the fine bits retimed on a local ckv edge.
     - Not in the landed DCO (pending, dco_rework).
   * - C4
     - An RC filter sized on the gate alone adds noise, kicks at the bypass and couples vr.
     - 612 kohm with 2.6 pF gives 4.6 ps of its own noise, the bypass's 1 fC is a 150 ps peak at FCW 7, and calibration reads K_DCO 5.5% low.
     - serious
     - At least 14 pF of PMOS from the gate to vdd, a half-size dummy on the bypass, and the bypass opened 0.5 us before the relock deadline.
     - Not in the landed DCO (pending, dco_rework).
   * - C5
     - The parity flop stalls on a skewed pair, and the LSB is slower than planned.
     - At ss_hot the LSB lands 318 to 343 ps after a ckv rise and q0 and qb0 are 125 to 165 ps apart, so with both low the flop made no decision within 818 ps.
     - serious
     - The LSB reaches the parity flop as a pair that crosses at mid-rail, on a leaf timed like tap 0's.
     - The pair is built inside the TDC and the parity leaf is timed like tap 0's (tdc bench: within 0.26 ps). The pd bench reads a gap of 2.35 taps at tt and 0.87 taps at ss_hot near 1 GHz, and a slowest parity decision of 1.2 to 1.7 ns, which stay open with the pd row.

Findings made while building the repairs
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - The plan's gate stack for the triode element does not fit with a standard PMOS diode.
     - A standard PMOS diode's gate sits 1.1 to 1.3 V below vdd, which leaves the NMOS diode under it no headroom at ss, -40 C and 1.71 V.
     - minor
     - A low-threshold PMOS diode in its own well.
     - Bias bench headroom at every corner and both crossings (row bias_headroom).
   * - B2
     - The bias's output noise rose with its supply independence.
     - The 50 uA output is a 5:1 copy of a 10 uA core, so ibias carries 28.8 pA/rtHz at 1 MHz, 2.2 times the first bias's, and the unfiltered first-loop header passes it to the ring (12.7 ps of jitter at tt).
     - serious
     - The header filter of the reworked DCO. A lower mirror ratio was not taken, because the bias would then exceed its 0.2 mW budget.
     - Loop bench jitter by source at tt (row jitter, pending with dco_rework).
   * - B3
     - The count register's margins at ss_hot are thin once ckr comes from the retimer.
     - In the fastest band at ss_hot the vcount bench gave 7.6 ps of setup and 16.6 ps of hold.
     - serious
     - None yet. The margins are positive, and the register's clocking must be reworked before the band range grows.
     - Rows counter_setup and counter_hold at every corner.
   * - B4
     - Codes from the logic can reach the DCO's local retiming edge.
     - With the fine bits retimed on a ckv rise inside the reworked DCO, codes arrive about 750 ps after a ckv fall at tt, which at 0.7 GHz is within about 40 ps of the retiming edge, and a carry split across two edges gave one period at code 255.
     - serious
     - The fine bits are retimed on a pulse held back from each ckv fall by three minimum inverters and a driver, so its delay follows the same gate delays as the retimer and the logic's flop over the corners. The dco bench launches its codes as the loop does: ckr from the retimer netlist on the ring's own ckv, a kit flop on ckr's rise and a kit buffer for each bit. A fref rise in the last few ps of the retimer's aperture at ss_hot can still make ckr late enough to reach the next pulse at 1.1 GHz.
     - retime_margin row on the dco bench at every corner, at 0.7 and 1.1 GHz with fref stepped over four phases of ckv. The late-ckr tail is listed as late_ckr_near_fall in ``signoff/pending``.
   * - B5
     - The reworked DCO's fine steps settle slowly through the header gate.
     - vr couples into the filtered gate through the header's gate-drain capacitance, leaving about 5% of each fine step as a tail of 50 ns with the bypass closed and 2.4 us with it open, so K_DCO read soon after a step is low.
     - serious
     - None yet. Calibration must read K_DCO after the tail, or the header's Cgd must be shielded.
     - Listed with the DCO rework in ``signoff/pending``.
   * - B6
     - A current-starved ring upconverts its flicker strongly.
     - The ring's impulse sensitivity has a dc part of about 0.65 of its rms (noise bench at tt), because kicked charge returns to vr, and a minimum-length ring raised the flicker corner from 0.6 to 2.4 MHz.
     - minor
     - The landed ring keeps twice the minimum length.
     - Noise bench at tt (ring_flicker_corner_hz), inside the loop bench's jitter by source.
   * - B7
     - The parity rule took parity in the later high half, where the lsb has not yet reached the parity flop.
     - The lock point is 0.25 of a ckv period after a rise, and the lsb reaches the parity flop 210 to 360 ps after it (pd bench), so every settling run misread by +1 UI as it reached lock.
     - serious
     - Tap 0 decides through the high half and the last quarter of the low half, parity in the first three quarters of the low half (the boundary was half the low half until the pd bench misread at ss_hot and 1.1 GHz, see B8).
     - RTL benches with the measured parity and retimer timing (tb_override, tb_cold_start, tb_phase_detector, tb_tdc_decode; the previous rule fails 89 checks), the pd bench's replay of its sweeps through the logic, and the lock bench's settling runs at every corner.
   * - B8
     - The retimer takes a ckv fall later than tap 0 sees it, by 30 to 35 ps in the pd bench but by up to three TDC steps in the transistor loop at tt.
     - Replaying the transistor cycles against the waveforms, tap 0 low with the fall 1.5 to 3.5 steps old still went with a count register that held the fall's own cycle.
     - minor
     - None in the circuit. The logic takes parity for the first three quarters of the low half. With half, the pd bench at ss_hot and 1.1 GHz misread once with the reworked DCO, where the retimer took a fall that tap 0 had seen 3.5 steps of code earlier.
     - RTL benches (retimer window centred 130 ps after tap 0's fall, 150 and 250 ps wide), tb_tdc_decode at the new boundary, and the pd bench at every corner.
   * - B9
     - The parity rule needs the lsb at the parity flop before the ckv fall.
     - At ss_hot and 1.1 GHz the lsb arrives 359 ps after a rise and the fall 322 ps after it (pd bench), so parity is stale just after the fall and one sample of the pd sweep misreads.
     - serious
     - The parity flop is clocked through four inverters behind its leaf (about 135 ps at tt), so the new count reaches it for fref 105 to 190 ps after a rise, before every fall.
     - pd bench at every corner (row phase_detector_misreads: 0 misreads at tt, ss_hot and ff_cold, 0.7 to 1.1 GHz).
   * - B10
     - The whole loop's operating point fails when every dco and bias node is held at a snapshot.
     - At ss_hot and ff_cold gmin and source stepping failed and the transient operating point ran for over 40 CPU minutes, so the lock bench timed out in CI.
     - serious
     - No node is held. The transistor runs start from the whole loop's own operating point, and the logic aligns about 150 ns later, once the DCO has settled.
     - Lock bench at every corner (transistor cycles).
   * - B11
     - The sense-amp flop stalls when its input pair flips 50 to 200 ps after the clock edge.
     - The side that was discharging loses its input device and the latch waits for the next flip of the lsb: parity decisions of 1.2 to 1.6 ns in the pd bench, and one of over two ckv periods at tt once the parity flop's clock was delayed.
     - minor
     - None in the flop. The stall only happens near the lsb's crossing, where tap 0 decides the count, and parity settles at least 4.4 ns before the ckr fall that takes it at every corner. The pd bench judges parity at that fall and counts an undecided one as a misread.
     - pd bench (parity_decision_ps, parity_settle_margin_ps).
   * - B12
     - The model comparison on PHE measured where the start sat inside a converter step.
     - PHE is read in TDC steps of 0.033 to 0.056 UI, a sixth to a quarter of the 0.2 UI step. Replaying the ff_cold lock traces, moving the model's start within one step changed the PHE error between 16.7 and 33.4%. The model's dco also kept its bench frequency while the transistor dco ran 1 to 3.3 MHz below it in the loop before the step.
     - serious
     - The lock bench compares ckv's excess phase at each fref edge, starts the model at the phase that the first tap reads (its clock and chain delays measured in the same run), holds the model's phase there until the logic aligns, and moves the model's dco by the in-loop drift measured before the step. The PHE error is still printed beside it.
     - Lock bench at every corner (model_error_pct, model_phe_error_pct).
   * - B13
     - The reworked DCO needs its filter bypassed after every start.
     - With park and bypass low from the operating point, as the sequencer's override mode leaves them and as the lock bench starts, the reworked DCO at tt ran 944 to 947 ps against 1004 ps settled, because the ring's start moves the filtered header gate by 8 to 11 mV and the gate settles in 2.4 us with the bypass open.
     - serious
     - Tried on the branch ``dco-land``: an override start keeps the bypass closed for its first 12 reference cycles and the lock bench aligns after 15. The gate then freezes a few millivolts off the bias's node, which is still settling after park's release, and the ring ran 36 MHz slow at tt and 25 MHz slow at ff_cold in the loop, and at ss_hot the loop prefix never aligned (CI's run of commit e0c5836). The bypass must stay closed until the gate has settled at every corner, wake included, or the header must be cascoded so that vr no longer reaches its gate.
     - Listed with the DCO rework in ``signoff/pending``.
   * - B14
     - The whole loop's operating point fails with the reworked DCO.
     - With the ring free at the operating point, its metastable level sits at the trip point of the output buffers and the five-stage pulse generator behind them. Gmin and source stepping failed at tt even with every code held by a source, the transient operating point had not finished after 18 minutes, and a 1 Tohm shunt on every node helped only with fixed codes. A start from zero with the supplies ramped left the ring dead for over 170 ns, because the filter capacitor carries the gate up with vdd and the bias then has to pull 17 pF down by about 0.8 V.
     - serious
     - On ``dco-land`` the co-simulation wrapper sends park and bias_en out inverted, and kit inverters restore them, so at the operating point, where every output of the wrapper is low, the bias is on and the ring is parked, as at reset. The operating point then converges through true gmin stepping.
     - On ``dco-land``: the co-simulation smoke deck checks park and bias_en high at 0.1 ns and park low in acquisition, and the lock bench's loop prefix aligned at tt and ff_cold. Listed with the DCO rework in ``signoff/pending``.
   * - B15
     - Park's release kicks the reworked DCO's header gate.
     - The gate moves about 33 mV when park releases and settles with a time constant of about 40 ns through the closed bypass (pd bench at ff_cold: the period was still 4% long 80 ns after the release). Band search starts as park releases, so its first counts see a slow ring.
     - minor
     - None in the sequencer yet. On ``dco-land`` the pd bench settles the DCO for 400 ns in a run of its own before its sweep, and the loop bench's code steps run 120 ns with the bypass closed before they measure.
     - Listed with the DCO rework in ``signoff/pending``.

Review of the calibrated loop
-----------------------------

The landed loop and the reworked DCO of findings B4, B5 and B13 to B15 were read against the specification and the plan by one reviewer who had no part in them, and checked by hand and by short difference equations of the loop.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The model has no header-gate state, so the relock row cannot fail.
     - A wake that leaves 5.6 mV on the filtered gate when the bypass opens gives a 3% frequency error that relaxes with a time constant of 2.4 us, longer than the 2 us window, and PHE is still -0.096 UI 1.5 us after the opening. The model's DCO restarts at the right frequency whatever the gate does.
     - serious
     - The model carries the header gate as a first-order state driven by the logic's park and bypass (``HeaderGate``): the closed and open time constants, park's kick, the gate's gain and the share of a fine step that couples in, all measured by the loop bench at its corner (a park-release deck, a small-signal deck of the filter, and static runs with the bypass closed).
     - Model tests of the gate block and of missing or garbled gate lines (``make test``); the loop bench's gate_late_phe_ui, 0.0784 UI two microseconds after an opening with the gate 5 mV off against 0.0038 UI on time at tt, and relock_us with the gate state at every corner (loop bench).
   * - D2
     - Wake settling is measured into the wrong load.
     - The bias bench's wake_us (0.08 to 0.13 us) is taken into a small diode, while the reworked DCO hangs 15.7 pF on its gate, so the gate needs about 0.25 to 0.3 us after a long standby.
     - serious
     - The dco bench measures the time from park's release until the gate is within 0.5 mV of its settled value, with the filter in place (wake_settle_us, 0.18 to 0.29 us). The sequencer keeps the bypass closed for bypass_hold (48 cycles) after band search's last band switch and after park's release at wake.
     - Logic-bench case that fails an 8-cycle hold, and the bypass closed for 0.500 us from the last code change at every case corner (logic bench); tb_standby. The receiver's settling is listed as wake_settling in ``signoff/pending``.
   * - D3
     - CI does not fit its budget.
     - CI took 82.6 minutes and 461.6 CPU minutes on 8 cores, and its lock bench ran an 18-cycle loop prefix, pilots and a rerun, about 48 whole-transistor cycles and 55 to 76 CPU minutes a corner.
     - serious
     - The transistor cycles start in lock from node voltages restored with uic: the DCO and bias settle alone for 600 ns with the filter bypassed, the front end takes its own operating point with ckv held low, a rehearsal of the DCO side and a 1.6-cycle reading run of the whole loop place the reference, and the ten judged samples follow, about 14.8 reference cycles in all (``benches/lock_start.py``). With the reworked DCO the spur read inside the step's correction meets its row, so it is read over the last six of the ten. No pilot, no loop prefix and no operating point of the whole loop is run.
     - Every bench prints its CPU minutes, and the lock bench also prints transistor_cycles. CI's wall time and CPU minutes by bench are recorded in the README; the benches over their budgets are listed as pd_bench_cpu and loop_bench_cpu in ``signoff/pending``.
   * - D4
     - The band step in lock is measured too coarsely.
     - Two 16-cycle counts leave the step to the neighbouring band off by up to 12.5 MHz, so a band change in lock throws PHE to about 0.5 UI for 65 cycles.
     - serious
     - Band search counts the chosen band and both neighbours over 256 reference cycles each, the steps up and down are kept apart, the band moves on the edge at which the filter takes the shift, and a band step no longer restarts the loss hold-off.
     - Logic-bench band steps in lock under 0.1 UI at every case corner and FCW 7 and 11 (0.026 to 0.095 UI); loop bench band_step_phe_ui (0.0635 UI at tt) and the -40 to 125 C ramp in lock at every corner (temperature_tracking in ``signoff/pending`` until rows hold them).
   * - D5
     - The reworked DCO is not in the project.
     - The DCO that met the carry-kick, pushing and jitter budgets existed only on a branch, which did not survive, so its figures cannot be rerun from the repository.
     - serious
     - The rework was rebuilt from its recorded design, every attempt recorded by a commit on main, and it is ip/dco.spice on main, with its pass gates driven at full swing, a wider bypass switch and the pulse held back for the loop's launch.
     - CI on main with the reworked DCO; carry_kick, supply_pushing and retime_margin rows on the dco bench at every corner.
   * - D6
     - Calibration reads the slow part of K_DCO.
     - The header's gate-drain coupling relaxes each fine step with the filter's time constant, so the landed calibration timing reads K_DCO at about 0.95 of its static value, and the 10% budget of R8 is assumed, not shown.
     - minor
     - The loop bench prints the calibrated K_DCO beside its own static and fast gains. At tt they read 0.7064, 0.704 and 0.7053 MHz a code, so the 0.95 of the review does not hold for the reworked DCO. Calibration runs with the bypass open, so that it reads the gain the loop sees.
     - Loop bench (kdco_calibrated_mhz and its ratios) at every corner.
   * - D7
     - The release after band search is timed for a closed bypass.
     - The release state's 16 cycles are 0.07 of the gate's time constant with the bypass open, and the last band switch lands one ckr before the bypass opens.
     - minor
     - The release state holds the bypass closed for bypass_hold cycles from the last band switch (see D2).
     - Logic bench, bypass-hold cases.
   * - D8
     - The lock and pd benches cannot be opened as decks.
     - The benches write every deck as Python strings, with an import circle between pd, tdc and vcount.
     - minor
     - The pd bench and its pilot are plain ngspice decks (``benches/pd.cir``, ``benches/pd_pilot.cir`` with their includes) with a thin driver, and the vcount bench takes its ckv from the same pilot deck. The lock bench's decks are still written by its script, and shared deck pieces are in ``benches/loop_deck.py`` and ``benches/lock_start.py``.
     - ``ngspice benches/pd.cir`` runs after ``make`` with its committed tt include. The rest is listed as bench_decks in ``signoff/pending``.
   * - D9
     - The model takes the DAC's delay in whole ckv periods.
     - The lock bench reads the DAC's settling as the first ckv period that moved half way, 226 ps at tt and 1302 ps at ff_cold, and the loop sits at fine codes away from where K_DCO was measured, so the model overshoots the step at ff_cold (23.2% against 20).
     - serious
     - The DAC's delay is where straight lines through ckv's rises before the code change and after the ring has settled meet, read at the sample whose code the step moved most, and the model's band in use carries every fine code the bench measured, so its gain is the one at the loop's code. The model's slaved start now holds the start phase where the pin crosses a ckv edge, which had undone it (460% at ff_cold).
     - model_agreement at every corner, still pending with its attempts (test_lock, SlavedStart; test_loop for the phase-line delay).

Findings made while bringing CI to its budget
---------------------------------------------

These came from crossing runs of the reworked DCO's bench outside CI and from reading the benches' decks and waveforms while cutting their CPU time.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - The reworked DCO's header leaves saturation at the cold, slow, low-supply crossing.
     - At ss, -40 C and 1.71 V the dco bench read a supply pushing of 60.9%/V (72.4%/V with the bypass open) against the project's 10, with band 10 at mid code at 0.935, 1.005 and 1.037 GHz for 1.62, 1.71 and 1.80 V.
     - serious
     - Not mended on the landed DCO. A rework with a wider ring met it (see F3) but was not kept (see G6).
     - dco bench at the crossing, outside CI (crossings in ``signoff/pending``).
   * - E2
     - The dco bench's gain run skips its first code at the hot, fast, low-supply crossing.
     - At ff, 125 C and 1.71 V the codes at the DCO went 255, 160, 128, 31 where the plan had 96, 160, 128, so K_DCO read -1.14 MHz a code and the carry kick 5.60 ps on that launch, while a run with the codes held for 40 ns rose steadily over band 1.
     - moderate
     - A race in the bench, traced on the waveform (see F5). The fix went with the DCO rework that was not kept (G6).
     - dco bench at the crossing, outside CI (crossings in ``signoff/pending``).
   * - E3
     - The model's carry kick comes from a different launch than the dco bench's.
     - The loop bench's code-step deck, whose fine bits come through kit buffers not timed to ckv, reads the 128 to 127 kick as -52.4 ps at tt and gives it to the model as carry_kick_ps, where the dco bench, launching the codes as the loop does, reads 1.86 ps.
     - serious
     - Not mended yet. The model should take the kick from codes launched as in the loop.
     - Listed as model_carry_kick in ``signoff/pending``.
   * - E4
     - The band run's time step rested on a per-process constant.
     - At ss, -40 C and 1.71 V band 0 ran at 1.649 GHz, past the bound that the constant gives for ss, and the dco bench stopped.
     - moderate
     - The band run repeats once on a step set from the fastest frequency that it read.
     - dco bench at the crossing, outside CI.
   * - E5
     - The retimed code nodes are pushed past the rails by charge injection.
     - At ff_cold the pass gates' charge leaves ``x7`` at -0.17 V and ``x0`` at 1.92 V after a pulse, and the 1.1 Mohm bleed holds them there for about 30 ns (pd bench's settling run, traced by hand).
     - minor
     - Not mended. Half-size dummy devices on the pass gates, as on the filter's bypass switch, would cancel it.
     - Listed as retimed_node_injection in ``signoff/pending``.
   * - E6
     - The kit's charge model fails Newton on the DCO's fast edges at ff_cold.
     - The pd sweep took 16.7 Newton iterations a timepoint at ff_cold against 6.7 at tt; the pulse generator and pass gates fail to converge on 30 to 60 ps steps, and one inverter into 2 fF from an 80 ps ramp shows it alone.
     - moderate
     - The pd bench's settling run counts the steps that it cut and its sweeps then take a 20 ps longest step (5.6 iterations a timepoint). The other benches that run the DCO at ff_cold with longer steps were not checked.
     - pd bench at ff_cold in CI, its CPU minutes listed as pd_bench_cpu.

Review of the reworked DCO
--------------------------

The reworked DCO, the lock bench started in lock and the model comparison were read as netlists and traces against a clean-clone CI run and the project's crossing runs (E1 to E6).

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - The model comparison turns one interval of drift into a permanent frequency shift.
     - At ss_hot the step landed on sample 2, the fine code moved from 150 to 157 in the one interval before it, and the model's DCO was shifted by -7.05 MHz for the whole run (99.35%).
     - serious
     - The step comes before sample 4 of the ten, and the model's DCO is moved off its bench's curve by the ring's frequency in the lock deck's reading run with the preset code held. The model starts from the same presets and integrator as the transistor cycles. The lock bench's model still runs with no header-gate state.
     - model_agreement at every corner: 33.45% at ss_hot and 16.17% at ff_cold on the previous round's DCO (signoff sim lock), still pending.
   * - F2
     - The fastest band has too little room for the drawn wires.
     - fmax at ss_hot was 1.277 GHz on the schematic with 5 fF of wire a ring node.
     - serious
     - Not mended on the landed DCO. The rework of G6 put 11 fF of wire on each ring node from the first floorplan, cut the fixed MIM to 3 by 3 um and widened the ring (fmax at ss_hot 1.353 GHz on the schematic), but the drawn cell extracts 43 to 47 fF of wire a node (G2), so that estimate was short as well.
     - The extracted dco bench once the range is re-centred (dco_layout in ``signoff/pending``).
   * - F3
     - The header runs out of room at the slow, cold, low-supply crossing.
     - At ss, -40 C, 1.71 V band 10 moved 38%/V on the in-range side.
     - serious
     - Not mended on the landed DCO. In the rework of G6 a ring of pmos 32 um and nmos 12 um lowered vr by about 0.14 V at 1.0 GHz: header Vds - Vdsat at 1.71 V and fine 255 read 331, 320 and 345 mV at tt, ss_hot and ff_cold and 154 and 536 mV at the two crossings, pushing -0.52, 1.16, -0.66, 2.83 and 2.34%/V, but the carry kick at the cold crossing rose to 5.54 ps.
     - dco bench at the crossings, outside CI (crossings in ``signoff/pending``).
   * - F4
     - Pushing was measured partly outside the supply range.
     - Steps of 5% around 1.71 V read at 1.62 V.
     - minor
     - A slope from 2.5% steps, clipped to 1.71 to 1.89 V, was built into the dco bench with the rework of G6 and went back with it.
     - dco bench (crossings in ``signoff/pending``).
   * - F5
     - The DCO's launch chain at the fast, hot, low-supply crossing was untraced.
     - At ff, 125 C, 1.71 V the gain run's first code never reached the DCO.
     - serious
     - Traced on the waveform: ckr was already high at the operating point and the ring started about 4.7 ns in, after the first reference rise at 4.19 ns, so ckr never rose and the first code never loaded, a race in the bench. Starting the reference at 20 ns and checking each window's code at the DCO mended it, and the kick then read 6.1 ps from the arm switches' charge through the DAC's park switch (2.54 ps with it doubled to 480 um). Both went back with the rework of G6.
     - dco bench at the crossing, outside CI (crossings in ``signoff/pending``).

Findings made while finishing the DCO and starting its drawing and the logic's flow
----------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - The logic's datapath does not fit one register cycle.
     - The falling-edge sample of the converter code reaches the fine code through the decode, phase detector, loop filter multiply and integrator, about 100 cells: 51.3 ns against 6.96 ns at the slow corner and 18.9 ns against 5.90 ns at the fast one (flow bench, routed layout, -44.30 and -12.98 ns of slack).
     - serious
     - Not mended. The datapath must be pipelined over several ckr cycles, with alpha set for the added loop delay and the model and loop analysis counting it.
     - flow_slack_slow and flow_slack_fast, pending.
   * - G2
     - The drawn ring nodes carry four times the estimated wire.
     - Each ring node extracts 75 to 79 fF, of which 43 to 47 fF is wire and shields beyond the banks, against 5 fF (then 11 fF) on the schematic. The drawn ring's fastest band read 1.030 GHz against 1.512 GHz at tt.
     - serious
     - Not mended. Smaller fixed MIMs, bank bottom plates kept from under the top-plate straps and shorter node tracks give some of it back. The schematic's estimate must follow the extraction.
     - The DCO's configuration on the GDS's extraction, dco_highest_frequency pending.
   * - G3
     - The code registers' clock insertion is far above what the DCO's retiming allows.
     - 1626 ps from the ckr pin at the slow corner against about 100 ps (flow bench), and band, park and bypass are decoded after their registers.
     - serious
     - Not mended. The code registers need their own ckr net ahead of the tree and one output register a bit.
     - code_clock_insertion, pending.
   * - G4
     - The wider ring of the rework raises the carry kick at the slow, cold, low-supply crossing.
     - 5.54 ps at 63 to 64 against the project's 5, from 1.89 ps with the narrower ring.
     - moderate
     - Not mended. A wider DAC switch, the previous fine units and more vr decoupling did not help in the bench.
     - dco_rework, pending.
   * - G5
     - A fine step's first response is larger than its settled one.
     - The rework's dco bench read the slow tail at -6 to -10% of the step at the three corners and -30 to -35% at the slow, cold crossing, against the +5% assumed in B5.
     - moderate
     - Not resolved. Calibration runs with the bypass open so that it reads the gain the loop sees. The loop bench's own measurement of the coupling, from static runs at codes 96 and 160, read -0.0018 at tt and the model holds it at zero, so the two benches disagree.
     - loop bench gate_coupling and kdco ratios at every corner; the model and the loop bench now accept a negative share.
   * - G6
     - The DCO rework for F2 to F5 breaks the model's loop at FCW 11 at ss_hot.
     - With the rework's parameters at ss_hot (ckv duty 0.466, retimer delay 486 ps) the model's cold start at FCW 11 did not lock at two of three start phases with the logic of this round or of the round before, the loop bench read 4.51 MHz and 24.1 dB at FCW 11 and relock 3.06 us, and at tt the impulse sensitivity's doubled kicks shifted 2.23 times the single kick against 1.8 to 2.2. With the previous duty (0.38) or retimer delay (450 ps) in the same file the model locked at every phase, while the pd bench read no misread at ss_hot and 1.1 GHz on the rework's transistors.
     - serious
     - The rework was not kept; the DCO stays the one of the previous round until the model's front end at that duty is traced.
     - dco_rework, pending; loop bench at ss_hot.
   * - G7
     - The DCO's GDS lacks the xhigh_po implant.
     - Nine xhigh_po resistors extract from the GDS as plain poly.
     - serious
     - GDS written in the gdsii style before the DRC style change.
     - LVS of the GDS's own extraction in the DCO's configuration.
