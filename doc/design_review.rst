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
