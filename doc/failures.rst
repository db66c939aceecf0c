Design failures
===============

Each entry gives the symptom, its cause and the fix. Figures are from the schematic, at the corner named.

DCO and bias
------------

Header gate switch stayed off
   The header gave 40% more current than its mirror ratio. A PMOS pass at 0.8 V with its bulk at vdd was off through body effect, so the header gate floated. The park switch was moved to the header's sources.

Slow frequency settling
   The frequency took 25 to 50 ns to settle after start or a code step. A narrow pass device (tens of kilohms) drove 1.6 pF of gate, and the diode had little gm at 25 uA. The pass was removed and ibias raised to 50 uA.

Slow wake
   Wake took about 50 ns because parking pulled the 2.6 pF header gate to vdd and the 50 uA sink had to pull it back. Park now cuts the sources and the gate stays biased. The first edge comes about 5 ns after release at tt.

Narrow fine range
   The fine range was only 3 to 10% because the header ran in triode with the virtual supply near vdd at tt and ss_hot. The ring was made larger and the header current lower.

Fine range lost to the park switch
   Moving the park switch into the header's sources degenerated the DAC and the fine range fell to 13.5%. The switch was widened, with a matching always-on copy in the diode's source so the mirror ratio holds.

Bias mirror in triode
   The bias current was not set by the resistor because the PMOS mirror was too small and sat in triode. The mirror devices were lengthened and widened.

Bias temperature coefficient
   A plain beta multiplier has a current temperature coefficient of about +3,800 ppm/C, which gave the DCO 2,870 ppm/C at tt and 4,400 ppm/C at ff_cold, against about 1,000 ppm/C assumed for relock. A triode NMOS in series with the poly resistor rises in resistance with temperature and cancels the mobility term. The bias current now depends on the supply, which is not yet simulated.

Range lost to junction capacitance
   The DCO was first sized with the PDK's default of no drain and source junctions. With junction areas on every device, fmax at ss_hot fell from 1.278 to 1.06 GHz, below the 1.1 GHz row (dco bench, ss_hot). The junction estimates now follow the intended fingers, with shared inner drains (ring devices in 4 um fingers, switches in 1 um fingers), and the header current, DAC share and bank unit were raised (1.261 GHz at ss_hot).

Top frequency limited at ss and -40 C
   At ss, -40 C and 1.71 V (a crossing run outside CI) fmax was 1.165 GHz, lower than at ss_hot, because of the ring PMOS threshold when cold. The bank unit went to 2 x 2.2 um and the current up 6%, giving 1.209 GHz there while ff_cold still reaches down to 0.628 GHz. The header stays saturated at that crossing with 33 mV to spare at full code.

Bias followed the supply
   The first bias gave 43.1, 50.7 and 58.2 uA at 1.71, 1.80 and 1.89 V (166%/V) because the triode element's gate sat on en. The element now has its own gate node, a low-threshold PMOS diode over an NMOS diode fed by a copy of the core current, with a series switch for standby (bias bench, 0.48%/V at tt).

Low-threshold mirror out of saturation when hot
   With low-threshold mirror devices the wide-swing cascode lost saturation at 125 C (-0.25 V), as the mirror's gate voltage fell to about 0.45 V. The mirror is standard-threshold and the cascodes low-threshold.

Supply term left with cascodes in place
   The mirror pair sat at 0.18 V across it, at the edge of saturation, and the cascode's drain-induced barrier lowering gave 9 to 11%/V. A narrower cascode-bias diode and 1 um cascodes brought it to 0.5%/V.

Standby current rose with the supply at -40 C
   At the standby current vn could not hold the start-up node low, so the start-up pull-down partly turned on and the current rose 44% from 1.71 to 1.89 V. The start-up pull-down was widened.

Cascoded triode-gate copy out of saturation
   At ss, -40 C and 1.71 V the cascoded copy that feeds the triode gate lost saturation (the gate reached 1.52 V). It was replaced by one long uncascoded device, whose supply term is inside the 0.48 to 0.65%/V measured.

Start-up pull-up too long for the model
   A pull-up with l = 20 um failed the kit model's parameter check at ss ("Pclm is not positive"). It stays at 8 um.

Bias noise with a small core ratio
   With m2 four times m1 the output noise was 42 pA/rtHz at 1 MHz. Sixteen times doubled the voltage across the source resistance and gave 29 pA/rtHz, which is still 2.2 times the first bias's, because the 50 uA output is a 5:1 copy of a 10 uA core. The header filter of the reworked DCO is meant to remove it.

Device bypass with the new bias
   With ngspice's device bypass on, the first-loop DCO under the new bias drifted for tens of nanoseconds and settled about 30% slow, so the lock bench read K_DCO as -1.68 MHz a code. Device bypass is off in every deck that simulates the bias.

Slowest band late to start at a crossing
   At ss, -40 C and 1.71 V with low resistors and capacitors, the dco bench found no edge in its first window, because the slowest band group started 57 ns after the supply and the bench waited 40 ns. It now waits 80 ns. The counter bench there stopped for the same kind of reason: its last ckr fell after the run's end, as the retimer took 473 ps against the planned 350, so the run goes on 2 ns past the planned last ckr.

Bias operating point needs gmin stepping
   Plain Newton iteration fails at 11 to 13 of the bias bench's 14 operating points at tt, ss_hot and ff_cold, and at every point with the DCO on ibias (the bench prints op_stepped). With the cascodes removed and their gates held by sources it converges at every point of a 27-point grid of corners, temperatures and supplies, so the cause is the cascode network with its self-derived gate biases, with no single bad device. Newton's convergence region around the working point is under 150 mV on most nodes, and a partial state above about 100 nS of shunt conductance stalls ngspice's dynamic gmin stepping. Not mended: without cascodes the supply term rises to about 19.5%/V. The closed-loop runs start from restored node voltages with uic and need no operating point.

TDC and sense-amplifier flop
----------------------------

Odd and even code edges alternated
   The first TDC compared tap i with tap i+1 and gave a DNL of 0.755 LSB at tt, with steps alternating between 11 and 64 ps. Even flops saw a rising lead and odd flops a falling lead, so their inputs crossed at a high common mode on one parity and a low one on the other, and the NMOS-input latch's aperture differed by about 25 ps between them. A larger tail, low-threshold inputs and a mid-rail reference did not remove it. The chain is now pseudo-differential, two chains with cross-coupled keepers, and flop i compares a_i with b_i, which cross together at mid-rail. Even and odd apertures agree within about 0.8 ps (tdc bench, 0.023 LSB at tt before junction areas were added).

Flop offset depended on the held state
   With no mismatch the flop showed -43 or +9 mV of offset, because the latch outputs drove the top of the NAND stacks, whose gate load depends on q. They now drive the bottom device of each stack (about 1 mV).

Flop offset with a slow clock
   With a 70 ps clock edge the offset was 22 to 47 mV sigma, because the precharge devices fight the tail while the clock rises. The precharge devices are minimum and the flop wants a local clock edge of about 30 ps (11.5 mV sigma).

TDC operating point
   Every chain node settled at mid-rail and gmin stepping pulled vdd to 1.56 V. The bench sets ``.nodeset`` on the chain and the clock tree.

TDC dummy flops metastable at the operating point
   The TDC's end dummies xfd0 and xfd1 have their clocks tied to vss, so their output latches hold with no input and settle at the metastable point (0.85 V on both outputs), and the front end's operating point needs true gmin stepping (a deck of each front-end block alone, outside CI). Clocking them from vdd lets the TDC alone converge at its first dynamic gmin attempt, and the whole front end still needs true gmin stepping. Not mended.

Aperture bracketing
   At ss_hot and in one mismatch sample some flops did not flip inside their bisection bracket, because the aperture moves with the corner and the latch had not decided by the stop time. Each parity is centred from a staggered run, the bracket is 16 ps each side, and the decision is read from the latch's own outputs.

Bisection state in the control language
   Vectors assigned with ``let`` across analysis plots kept no updates. The bisection state is kept in ``set`` variables.

Step grown by junction capacitance
   With junction areas added to the flop and the chain, the TDC step at tt grew from 38.0 to 42.7 ps and the worst DNL of 16 mismatch samples moved from 0.132 to 0.133 LSB (tdc bench, tt). At ss_hot the step grew from 48.8 to 55.7 ps.

Aperture fixture lost at ss_hot
   After the junction areas were added, the tdc bench failed at ss_hot with a measure out of interval. The first staggered run placed the data edges at a fixed time, and with the slower flop clock every flop took the new value, so no aperture was bracketed and a placeholder pushed the bisection out of the simulated window. The fixture's timing now follows the clock delay and the chain step measured in the same bench at that corner, a run with no bracketed aperture is repeated with shifted edges up to four times, and a fixture that still finds none fails the bench with its own message.

Reworked DCO
------------

These failures were met while reworking the DCO. The first rework is in the project's history at commit 0d41684. The second was kept on the branches ``dco-rework`` and ``dco-land`` (commit e0c5836), which did not survive, so its netlist and the fixes named below from "Bypass opened while the bias settled" on are known only from these entries and the figures recorded with them (see ``signoff/pending``).

Header in triode with a long ring
   With the 0.3 um ring, vr reached 1.5 to 1.6 V at 1.76 GHz and the header went into triode. The ring went to minimum length with a fixed MIM load per node, which puts vr at 1.28 to 1.39 V.

Output stage could not follow the ring
   The first ckv inverter could not level-shift the 1.1 V ring swing and stuck at 1.5 GHz. It was skewed (n 3 um, p 2 um) and vr raised.

Floating source fed vr
   A source-switched DAC unit left floating kept feeding vr for tens of nanoseconds. Each arm's source now has an NMOS pull-down.

Dummy gates on the header's source
   Dummy switch gates tied to the header's source gave a 30 ps kick. They were moved to NMOS pads on vss.

Shared park switch
   The DAC switches drew their charge through the header's park switch and kicked the phase by 26 ps. The DAC has its own park switch.

Carry split across two retiming edges
   A code arriving at the local retiming edge split the 127 to 128 carry across two edges and gave one period at code 255. The logic must keep its code changes clear of that edge (see "Codes from ckr inside the next pulse").

Operating point with the flops mid-rail
   The ring's balance point left the retiming flops' outputs mid-rail, the DAC drivers drew about 0.3 A and gmin stepping ended with vdd at 1.47 V. The bench sets .ic on the ring and the flop outputs.

Carry kick still 11 ps
   The 127 to 128 carry kicked about 11 ps against 5 ps (a scratch run with ideal code sources), because arm b switches about 200 ps before arm a and the units' source charge reaches vr. Not mended yet.

Bench too slow
   The reworked DCO's bench took about 50 CPU minutes a corner under the sign-off's settings, against 15 planned, because the DCO has 200 MOSFETs with eight flops at the ckv rate and its band decks ran about six times slower there than in plain ngspice. The second rework has 135 MOSFETs and retimes each bit with a pass gate on a short pulse after a ckv rise, and its bench shares one kit buffer among inputs that step alike: 11.2 to 14.4 CPU minutes a corner.

Weak sampling pulse
   A minimum-size pulse driver and a 6 um pass gate left the MSB's node needing four pulses, for +158 ps at 127 to 128 (plain-ngspice harness, tt). The pulse driver and pass gates are sized to their loads.

Late turn-on of a source-switched unit
   A source-switched unit conducts only with its source within about 0.15 V of the top, so it turns on late and off early. With an extra inverter stage the gaps were 60 to 180 ps and the kicks about +20 ps. The inverted bit is retimed, so the fast NMOS pass carries the turn-on, and the arm inverters are skewed (0.6 um PMOS against 0.05 um NMOS a unit). The worst carry kick is now 3.4 ps at tt, 3.5 ps at ss_hot and 3.0 ps at ff_cold (dco bench).

Code change inside the pulse
   With free-running code sources one 128 to 127 step split across two pulses and kicked -49 ps. The bench took its codes through flops on the ckv fall from then on, and now launches them as the loop does (see "Codes from ckr inside the next pulse").

Filter capacitor short of 14 pF
   m=10 of 20 by 10 um gave 11.4 pF, not 16. It is m=15: 15.1 to 18.6 pF over the corners (.ac), with the resistor's 125 to 169 kOhm a corner of 51 to 84 kHz.

Header gate moved by the ring's start
   When the ring starts, vr falls from 1.70 V to about 1.35 V at tt, and through the header's gate-drain capacitance and the bias output the filtered gate moves 8 to 11 mV. It settles in about 40 ns through the closed bypass and about 2.4 us with it open, so a start from the operating point with the bypass open runs 6% fast (944 against 1004 ps at tt), the noise bench placed its kicks wrongly at 60 ns, and runs of the same bench disagree by 1 to 2%. On ``dco-land`` every bench starts the ring with the bypass closed and opens it once the gate has settled, and an override start of the logic keeps it closed for 12 reference cycles.

Bypass opened while the bias settled
   In a loop prefix at tt with the bypass opened after 10 reference cycles, the bias's node was still falling, and the gate kept a level 5.6 mV above it, so the ring ran 3% slow and drifted back over microseconds. The override start keeps the bypass closed for 12 cycles and the lock bench aligns after 15.

Whole loop without an operating point
   With the reworked DCO, gmin and source stepping failed for the whole loop, and the transient operating point had not finished after 18 minutes, because the free ring's metastable level sits at the trip point of the output buffers and of the five-stage pulse generator behind them. A 1 Tohm shunt on every node helped only with the codes held by sources. A start from zero with ramped supplies left the ring dead for over 170 ns, because the filter capacitor carries the gate up with vdd and the bias must then pull 17 pF down by about 0.8 V. The co-simulation wrapper now sends park and bias_en out inverted through kit inverters, so the operating point is the reset state, bias on and ring parked, and it converges through true gmin stepping.

Kick at park's release
   Park's release moves the header gate by about 33 mV, which settles with a time constant of about 40 ns through the closed bypass. At ff_cold the pd bench's sweep started 4% slow 80 ns after the release and drifted through the sweep. The pd bench now settles the DCO and bias for 400 ns in a run of their own and starts each sweep from their node voltages with park low.

Snapshot without the supply
   The pd bench's first snapshot left out vdd. The header gate sits on a capacitor to vdd, so its absolute level was restored while the front end pulled vdd a few mV lower, and the ring started 1.2% slow at ff_cold. The snapshot now includes vdd.

Pilot window too short in the slowest band
   At ss_hot the pd bench's pilot reported that ckv did not run in band 31 at fine 0: at a 3.04 ns period only two rises fitted its 8 ns window. The pilot holds each setting 20 ns and measures over 12 ns.

Kicks planned on a drifting ring
   With the bypass opened at 100 ns, the noise bench's ring still drifted 0.07% (0.16% at ss_hot), and doubled kicks landed up to 0.01 cycle from their single, on the steep side of the sensitivity, reading 2.24 to 2.25 times the single against 1.8 to 2.2. The bypass opens at 150 ns and the kicks follow the drift measured in the free-running run; doubled kicks then read 2.00 to 2.07 at every corner.

Free-running run stopped at its end
   The noise bench's free-running run stopped with "timestep too small" exactly at its end time after the bypass waveform changed. It runs 0.5 ns past its last point.

Code steps before the gate settled
   The loop bench's code steps opened the bypass 30 ns after the ring started, while the gate was still settling, and at ss_hot the DCO ran 1.7% fast and the 127 to 128 kick read +5.2 ps. The ring now runs 120 ns with the bypass closed first, and the kick reads +2.4 ps.

Lower bits stepped in the fastest band
   At ss_hot the band table's step of the seven lower bits (128 to 255) in band 0 left the frequency unchanged for 6 ns, so band 0 read lower at 255 than at 128 and the model refused its table. Codes now change only in each band group's slowest band.

Stand-in's start phase lost at park
   Once park was high at the operating point, the settling run's behavioural DCO restarted at phase zero when park fell, so the pilots' start phase had no effect and the pilots stopped after four attempts at every corner (first PHE -0.497, +0.443 and -0.435 UI whatever the start). The stand-in now leaves park at its start phase.

Loop prefix at ss_hot without alignment
   In CI's run of the branch, the lock bench's loop prefix at ss_hot never aligned in 19 reference cycles. Opening the bypass after 12 cycles freezes the header gate a few millivolts off the bias's node, which is still settling after park's release, so the ring ran 36 MHz slow at tt and 25 MHz slow at ff_cold against its bench, and more at ss_hot, where the count increments alternated between 9 and 10 at FCW 10 and the converter's window held an edge only every other cycle. Not mended: the bypass must stay closed until the gate has settled at every corner (about 250 to 400 ns), or the dco bench must measure the ring as the loop starts it.

Fault caught only by a stop
   With the DAC's bit weights taken from the measured bit currents, the planted MSB fault made the model's cold start fail, and the loop bench stopped. The sign-off counts a fault as caught only when a row goes from pass to fail, and a row left with no value does not count, so CI's run of the branch failed its fault check. Not mended: the loop bench must print a figure that fails, such as the cold start, when the model does not lock.

Reworked DCO through the loop's benches
   A trial of the rebuilt DCO on main (commit aae93ff, taken back in a5d30aa) ran the lock, loop, pd and vcount benches at tt, ss_hot and ff_cold outside CI. The vcount bench passed, and the loop bench gave 7.03 ps of jitter at tt and 6.18 ps at ff_cold (model). Three benches stopped or failed. The pd bench's pilot holds a setting 14 ns and measures over 8 ns, which fits two rises of band 31 at ss_hot, and its 100 ns settling run leaves the filtered gate off by several millivolts (the closed-bypass time constant is 50 to 102 ns), so the ring moved from 892 to 839 ps during the tt sweep. The noise part starts its kicks 150 ns in, 1.5 time constants at ss_hot, and its doubled kicks failed there. The lock bench's settling run at ff_cold ended with five samples at -0.067 UI against a 0.0668 UI window, and its model comparison read 460% there, with the model's DCO moved by 20.8 MHz. Each is mended in the entries below and in "Settling run's tail at ff_cold" and "Model's slaved start undone by a crossed edge".

Pass gates opened by half a pulse
   The PMOS of each retiming pass gate took its gate straight from the pulse NAND, whose low lasts about three inverter delays and dips fully only briefly (back above 0.4 V 170 ps in at ss_hot). A rising bit then passed through the NMOS alone, stopped at about 1 V and needed two or three more pulses, so at ss_hot the 63 to 64 carry kicked 5.35 ps. Two full-swing inverters now drive the two pass-gate lines, and the worst kicks are 1.86, 1.77 and 2.24 ps at tt, ss_hot and ff_cold (dco bench).

Bypass switch in the closed time constant
   The 2 um bypass switch made about 40% of the closed-bypass time constant (67, 102 and 50 ns at tt, ss_hot and ff_cold). It is 8 um with 4 um half-size dummies, so the bias diode's own 1/gm sets most of it: 49, 64 and 40 ns.

Ring floating while parked
   With park high, two ring nodes, ckvb and the pulse generator were held by leakage alone, and the operating point converged at few settings. Two minimum NMOS hold them low while parked.

Codes from ckr inside the next pulse
   With the codes launched as the loop launches them (ckr from the retimer netlist on a ckv fall, a kit flop on ckr's rise and a kit buffer for each bit), they reached the pass gates 0.93 to 1.10 ns after the fall at ss_hot, inside the next fall's pulse at 1.12 GHz (margin -352 ps, the DAC run alone). The pulse is held back by three minimum inverters and a driver, so that its delay follows the same gate delays as the retimer and the flop over the corners, and bit 7's input is tapered. The dco bench launches every code step this way and reads margins of 186, 148 and 130 ps at tt, ss_hot and ff_cold at 0.7 and 1.1 GHz.

Late ckr near a ckv fall
   At ss_hot a fref rise up to about 75 ps after a ckv fall is still taken by that fall, and ckr's delay grows from 500 to 655 ps over the last 15 ps of that range (805 ps seen once, retimer sweep outside CI). At 1.1 GHz a code launched from such a ckr can reach the next pulse. Not mended. In lock fref sits far from the fall, and the flow must keep the code register's clock insertion under about 100 ps.

Noise part on a settling gate
   The noise part started its kicks 150 ns in with the bypass closed, on a gate still settling (time constant 106 ns at ss_hot with the DCO of that trial), and the kicks pulled the gate. The DCO now settles for three measured time constants with the bypass closed, the bypass opens as in lock, and both kicked copies start from that state (worst residual 11.3 fs of 5136 fs).

MSB fault missed by the jitter row
   In this round's first clean-clone CI run the MSB fault was planted against the jitter row, which it had failed at 14.51 ps with the DCO before its pulse was held back. With the final DCO the patched loop read 9.49 ps at tt, under the 12 ps limit, although the model locked at none of its 32 operating points at FCW 7 and the loop bench printed a bandwidth of 0 MHz at FCW 7 and 11. The fault is now planted against bandwidth_fcw7. Its check reruns the loop bench at three corners instead of one.

Repeated kick run at ff_cold
   At ff_cold one doubled kick reads 2.255 times its single against 2.2, on a steep flank of the sensitivity, so the noise part repeats its kick run every time and the loop bench took 15.0 CPU minutes against 10 (noise part 8.79 against 6). Not mended.

Gain run with a skipped code at a hot crossing
   At ff, 125 C and 1.71 V (a crossing run outside CI) the dco bench read K_DCO as -1.14 MHz a code and a carry kick of 5.60 ps. The gain run's waveform shows the codes at the DCO's inputs going 255, 160, 128 and 31 where the plan had 96, 160 and 128, so each gain window read a neighbouring setting. A run of band 1 with the codes held for 40 ns each rose steadily from 0.853 to 1.135 GHz, so the DCO itself is monotonic there. The launch is not mended yet and stays in the pending list.

Band run outran its step at a cold crossing
   At ss, -40 C and 1.71 V the dco bench stopped because band 0 ran at 1.649 GHz, past the step bound that a per-process constant gives (0.8 of the ff bound for ss). The band run now repeats once on a step set from the fastest frequency it read.

Supply pushing at a cold crossing
   At ss, -40 C and 1.71 V the reworked DCO's pushing read 60.9%/V (72.4%/V with the bypass open) against the project's 10, with band 10 at mid code at 0.935, 1.005 and 1.037 GHz for 1.62, 1.71 and 1.80 V. The header leaves saturation there. It is listed, and the header must be given room before the DCO is drawn.

Pushing row claimed a settled gate
   The README gave the closed-bypass pushing as read with the header gate settled. The dco bench reads its two supply runs 2.5 closed-bypass time constants after a start from the operating point, while the gate is still recovering from the ring's start. At tt, band 6 and 7 at fine 128, the pushing read 2.04 to 2.09%/V there, 3.07%/V at 3.7 time constants and 3.52 to 3.57%/V 0.57 to 0.6 us after the start or after park's release (scratch runs of the bench's deck outside CI, schematic). The row now says when it is read, and the settled figure is listed as pending.

Device bypass in the dco bench
   Device bypass saved about 22% of the dac run at ff_cold but moved band frequencies by up to 0.7% and left the header gate 4.59 mV from its settled value when the bypass opened, which the run's own check caught. Bypass skips devices whose terminals move slowly, which is exactly the gate's settling. It stays off in the dco bench.

TDC flops mid-rail in the sampled chain run
   The tdc bench's chain run with fref solved its operating point by gmin stepping, which left some sense-amplifier flops' output latches at mid-rail (3 in sample 1, most of them in samples 2, 3 and 7). Their fall during the ckv edge moved tap crossings by up to 0.7 ps. Nodesets now put every latch in one state and the run is reset before its transient; the operating point converges in 33 iterations without gmin stepping. The chain timing that the lock, loop and retimer benches take (tdc.chain_timing) still starts without them.

Gain run's first code lost at the hot, fast, low-supply crossing
   At ff, 125 C and 1.71 V the dco bench's first gain code never reached the DCO. On the waveform ckr was already high at the operating point and every kit flop held 1, while the ring only started about 4.7 ns in, after the first reference rise at 4.19 ns, so ckr never rose. A rework of the bench started the reference at 20 ns and checked each window's code at the DCO's inputs. It went back with the DCO rework below.

Carry kick through the DAC's park switch
   With the launch mended, the kick at ff, 125 C and 1.71 V read 6.1 ps with both carry directions late, from the arm switches' charging current across the 240 um DAC switch. A 3.4 pF decoupling capacitor on its node did not help and a 480 um switch did (2.54 ps), in the rework below.

Wider ring raised the kick at the cold crossing
   A ring of pmos 32 um and nmos 12 um, which gave the header 154 mV of room at ss, -40 C and 1.71 V, raised the carry kick there from 1.89 to 5.54 ps. A 240 um DAC switch (5.45 ps), the previous fine units (5.48 ps) and doubled vr decoupling (3.66 ps in a scratch deck, 6.32 ps in the bench) did not mend it.

Fine range at the hot crossing
   With the wider ring the fine range at ff, 125 C and 1.71 V was 23.4% of the band. Fine units of 0.42 by 1.1 um brought it to 20.5%.

Step tail fitted free
   A free exponential fit of a fine step's tail failed at ff, 125 C, where the tail is small beside a slow bias drift. The rework's bench fitted it with the gate's time constant fixed and a linear drift term.

DCO rework taken back
   With the rework's parameters at ss_hot (ckv duty 0.466, retimer delay 486 ps) the model did not lock at FCW 11 at two of three start phases, with this round's logic and the previous round's alike, and the loop bench read 4.51 MHz and 24.1 dB at FCW 11. At tt the impulse sensitivity's doubled kicks shifted 2.23 times the single kick, outside 1.8 to 2.2. Either the previous duty or the previous retimer delay in the same parameter file let the model lock. The rework was taken back until the model's front end at that duty is traced.


Counter
-------

Miscount at tt in the fastest band
   The first counter miscounted four times at 1.75 GHz. Clock-to-output was about 190 ps, from a clear transistor in series with a heavily loaded pull-up, followed by four gates of carry logic, so the next state arrived inside the setup window. The clear was moved into the flop's first stage, the bit 2 and bit 3 carries are registered one cycle early, and the XOR drives the flop input directly.

Miscount at ss, 1.71 V, -40 C
   At 1.7 GHz the counter miscounted three times (a run at this crossing, outside CI). Two-high PMOS pull-ups in the flop's first half and in the carry NOR were too weak when cold, so an internal node reached only about 1 V. Those pull-ups were widened. It now counts at 1.7 GHz at this crossing and fails at 1.9 GHz.

Parity flop and phase-detector bench
------------------------------------

First pd sweep over its time
   831 ns at a 22 ps step was stopped at 30 minutes. The sweep was cut to 16 samples at a 30 ps step.

Ring started from initial conditions in a slow mode
   Starting the pd bench's ring from .ic gave periods growing from 0.7 to 4.4 ns. The ring is now parked through the operating point and released at 1 ns.

Operating point of the whole front end
   With ckv and the chain at mid-rail the full pd deck draws about 0.38 A at its operating point, vdd reads 1.42 V and ngspice falls back to gmin stepping. Nodesets did not cure it. Still open.

Counter bench counted to the wrong edge
   At ss_hot the retimer's delay exceeds ckv's low half period, and counting rises before ckr itself gave 5 false errors. The expected count is the rises before the ckv fall that made ckr.

Parity stale after the fall at ss_hot
   With the parity flop on ck8, the counter's lsb reached it 359 ps after a ckv rise at ss_hot and 1.1 GHz, after the fall at 322 ps, where the logic reads parity, so one sample of the pd sweep misread. The parity flop is now clocked through four inverters behind its leaf, about 135 ps at tt, 171 ps at ss_hot and 107 ps at ff_cold, and the new count reaches it for fref 105 to 190 ps after a rise, well before the fall (pd bench at every corner).

pd bench stopped on a stalled parity decision
   With the delayed clock the pd bench stopped at tt, because the sense-amp latch stalls for up to 1.2 ns when its pair flips 50 to 200 ps after the clock and the bench required a decision within two ckv periods. What the logic needs is a settled parity at the ckr fall that reads it. The bench now checks that, and counts a parity still undecided there as a misread. Parity settles at least 4.4 ns before that fall at every corner.

Reference rate kept from the previous segment
   A failed period measurement in the pd sweep would have left the previous segment's reference rate in place with no error. The sweep's echo line now carries the measured period, and the bench checks it against the plan.

Count register margins at ss_hot
   With ckr from the retimer netlist the count register had 7.6 ps of setup and 16.6 ps of hold in the fastest band at ss_hot (vcount bench), so its clock lands among the counter's output transitions. Not mended yet.

Newton failures at ff_cold
   The pd bench took about three times as long at ff_cold as at tt, at 16.7 Newton iterations a timepoint against 6.7. The DCO's retiming pulse generator and pass gates fail Newton on 30 to 60 ps steps under the kit's charge model at ff and -40 C, and each failed solve costs at least 100 iterations before the step is cut by 8. The smallest case is one inverter (PMOS 2 um, NMOS 1 um) into 2 fF from an 80 ps ramp. Nothing in the netlist was found unphysical, so the bench adapts: its settling run counts the steps it cut over its last 40 ns, and above 0.2 a ckv period the sweeps take a 20 ps longest step (5.6 iterations a timepoint at ff_cold, 60 ps kept at tt).

Last ckr fall past the sweep's end
   With the 20 ps step the 0.7 GHz sweep at ff_cold stopped, because the retimer can delay the last ckr fall by up to a ckv period. The sweep now runs two ckv periods past the last sample it reads.

Device bypass in the pd sweep
   Device bypass saved 24 to 29% on 20 ns pieces of the sweep but made the ckv period drift from 910.4 to 904.6 ps over 100 ns at tt, because it skips the header gate's slow settling, and the sweep covered 1.19 periods. It stays off.

Reference receiver, retimer and output buffer
---------------------------------------------

Slow output buffer edges
   Early decks showed 106 ps edges at ss_hot. They measured at fixed 0.18 and 1.62 V levels, which are wrong at 1.71 V, with the default maximum step. Edges are now taken at 10 and 90% of the corner's supply with a 10 ps maximum step, and the last stage was sized to 45.6/114 um (85 ps at ss_hot).

Slow fref edge
   The receiver's first output stage gave a 260 ps rise into 80 fF. It was upsized to 9/4.5 um (152 ps at tt).

Negative fall time from the receiver bench
   A measure counted the 20th crossing from time zero while the circuit starts biased at mid-rail, so the crossing counts of the two levels differed. It now measures the first edge after 100 ns.

Slow retimer output
   Clock to ckr was 402 ps at tt because the output NAND2 took 160 ps into 30 fF and a kit-cell input. The NAND2 and the NAND3 pull-down were widened (321 ps).

Standby receiver with longer channels
   Longer channels on the standby inverter gave a standby duty of 26 to 41% and more power, from crowbar current in the squaring stage. They were reverted, and the first squaring stage was cut to one unit (0.060 mW standby at tt).

Logic and co-simulation
-----------------------

Double free in d_cosim
   ngspice's installed Verilator shim frees its context when set-up returns, so the first ``$fopen`` crashed ngspice. The build uses a corrected copy of the shim.

Input bits above 31 lost
   The shim shifts a 32-bit integer, so bits 32 to 36 of the single input vector landed on low bits. The corrected copy shifts a 64-bit value.

Link failure with ``--timing``
   ``verilated_timing.o`` was missing because the design had no timing constructs. ``cosim_top`` writes its trace from an initial block with event controls.

vlnggen reports success on failure
   vlnggen exits 0 even when Verilator fails. The build checks that the library exists and that it has exactly one input and one output vector.

Timestep too small in the smoke deck
   With the default maximum step of 1.2 ns, longer than the 300 ps logic delay, d_cosim cut steps short. Decks with the logic use a maximum step of 20 ps.

Plan's falling-edge decoding
   The plan added the low half period to a lone falling edge. The rising edge lies one high half period before it, and the decoder uses that (``doc/design_review.rst``, findings made while building).

Parked loop never left park
   The logic is clocked by ckr alone, and a behavioural retimer that made no ckr while the DCO was parked left the sequencer stuck in park. ckr follows fref while parked, as the retimer does.

TDC normalisation read 2 to 3% high
   Eight half-period samples were too few when the phase slips a near-whole number of taps a cycle. Calibration now averages every sample of both windows through the divider (0.8% or better in the RTL benches).

Band search kept the farther band
   The comparison used the slower band's count from the previous search, because the register was written in the same cycle. It now compares the count just measured.

Icarus quirks
   In Icarus 13, $isunknown on a concatenation returned 1 for known values, so the reset test uses a reduction XOR, and declarations with initialisers inside loops of automatic functions crashed vvp.

Host writes lost during reset
   In the model, FCW writes during reset were dropped and the loop ran at the reset FCW. The model's host port waits for reset release.

One small phase step could not give the bandwidth
   A single small step was dominated by TDC and DAC quantization. The model averages 4096 steps of 0.15 UI over 32 operating points, with its noise as dither.

Floor in the measured high-pass
   A residual of about 1% in the measured 1 - H left a -38 dB floor, which inflated the mirror's jitter. Below 0.5 MHz the high-pass is continued at 40 dB a decade.

Band changed a cycle before the code
   A band step in lock moved the band one ckr edge before the loop filter moved the code, a whole band step of frequency error for one cycle, and PHE reached -0.86 UI in the drift case once the hold-off no longer hid it. The band now moves on the edge at which the filter takes the shift.

Steps up and down differ
   The steps to the faster and the slower band differ by about 11%, so a faster change taken with the slower step left -0.2 UI. Band search counts both neighbours.

Band counts too short
   Counts over 128 cycles left band steps of up to 0.142 UI (ss_hot case, FCW 11). They now run over 256 cycles, which costs about 8 us of cold start.

Calibration with the bypass closed
   Calibration with the bypass closed read the static gain, and with a 5% share the band steps left 0.10 to 0.15 UI. Calibration runs with the bypass open, which the loop sees.

Wake read as a loss of lock
   The model's first relock count read each wake as a loss of lock, because during the host's write the read-back shows the mode register, whose bit 2 looked like the tracking bit. Only records after the write has left the host port are judged.

Wake counted settled while still off
   A wake still off at the end of its run was counted as settled. Settling now needs the last 50 samples within 100 ps.

Relock on a first-loop parameter file
   The relock case on the first loop's tt parameters (a -78 ps carry kick and 137%/V of pushing) never stayed under 100 ps (3.05 us). The case uses the reworked DCO's tt parameters.

Standby deck too long
   The standby-power deck first took 188 s. It now runs one 10 ns reference window in 55 s, and its figure moved from 0.1331 to 0.1333 mW.

Half-cycle datapath
   The falling-edge sample of the converter code reaches the fine code through about 100 cells, 51.3 ns against 6.96 ns at the flow's slow corner. Not mended: the datapath must be pipelined over several ckr cycles.

Flow's repair ran on
   The flow's first run did not finish its floorplan repair of every violating endpoint. TNS_END_PERCENT of 5 and no last gasp bound it. Detailed routing still takes about 32 CPU minutes with about 4,000 violations after its first pass.


Closed loop
-----------

Two co-simulated libraries
   With a second d_cosim instance for the behavioural blocks, ngspice crashed when both used the default ``irreversible`` value, and aborted when the two Verilated libraries resolved each other's symbols. Each instance has its own value, and the behavioural libraries export only ``Cosim_setup`` and link with ``-Bsymbolic``.

XSPICE time behind
   A 5 ps d_cosim delay stopped the run with "XSPICE time is behind vtime", because d_cosim cuts back steps it has already passed. The delay is at least the largest step (25 ps against 20 ps).

Slow timepoints
   A timepoint cost 98 ms because XSPICE forces trtol to 1 and the sparse solver was in use. ``.option klu`` and ``xtrtol=7`` cut a 15 ns profile from 117 s to 37 s, with edges moved by under 3 ps.

Drifting reference period
   The received fref period drifted from 9.69 to 9.89 ns because the sine source sat at -0.5 V at the operating point and the receiver's input bias settled over 0.2 us. The sine starts at its mean at time zero.

Ring at half speed at start
   The logic's outputs are low at the operating point, so the DCO started in the slowest state. The lock decks set the DCO and bias nodes by ``.ic`` and run a short start of the DCO and the logic to find the snapshot time.

Chain closed at fref
   In the first all-transistor attempt the counts went from 5 to 10 and PHE ran away, because the behavioural counter opened the TDC window one cycle early compared with the transistor counter, which registers the match on the next ckv rise. The stand-in was changed to match.

Transistor cycles not started in lock
   At tt the transistor cycles began 0.11 UI off the lock point, because the DCO and bias kept settling in the loop for about 20 ns, longer than the 8 ns start check, and the 0.2 UI step then carried fref across the ckv rising edge. The bench now takes the DCO and bias voltages from a 60 ns run of those blocks alone, settled to under 0.1% a cycle, lets the logic skip five more samples than the settling run, and runs the transistor loop up to its alignment (the loop prefix) to read the aligned fref edge, the receiver delay and the loop's own ckv period. The reference sine is then delayed by under one ckv period so that fref lands at the settled point, and the integrator is preset from the loop's own period. At tt the transistor cycles now start at -0.028 UI (lock bench).

Start check at fine code 0
   An earlier start check ran the DCO at fine code 0 (1,104 ps), because with the logic's inputs tied low ckr never rose and the fine register kept its initial value. In the loop, the retimer holds ckr high at the operating point, so the presets load at time zero. The loop prefix replaced this check.

DCO faster in the loop than on its bench
   At the preset code the DCO ran 3.5 to 4.0 MHz faster in the loop than on its own bench (996.5 against 1,000.2 ps), so the integrator had to walk 5 to 10 codes and PHE drifted to -0.24 UI, where it was misread by 1 UI. The integrator preset comes from the loop's own period.

Alignment on an earlier fref edge
   A run aligned one reference cycle early (start PHE +0.289 UI), because the receiver delay in the transistor loop (5.06 ns) differs from the settling run's (5.29 ns), and because before alignment the count-driven window misses some fref edges, so the logic does not always align at the sample that the skip count predicts. The aligned edge and the receiver delay are read from the loop prefix.

Reference spur from the correction transient
   A first spur figure of -33.4 dBc at tt came from a window inside the correction of the 0.2 UI step. The transistor run now continues to 16 reference cycles and the spur is taken over cycles 11 to 16 (-48.9 dBc at tt). In that window the fine code is steady, ckv alone reads -54.0 dBc, and most of the reference-rate component on clk_out comes from the output buffer.

Parity misread at the lock point
   In the first CI run with the parity detector, the settling run misread PHE by +1 UI as it reached the lock point at every corner (tt: +0.289, +0.229, +0.186, +0.143, +0.058, then +1.015 UI), and the transistor cycles at tt did the same. The lock point puts fref 0.25 of a ckv period after a rise, in the high half. The logic took the count from parity beyond half the high half, but the counter's lsb reaches the parity flop 210 to 360 ps after a rise (pd bench at 1.1 GHz: 271 ps at tt, 359 ps at ss_hot, 212 ps at ff_cold), so parity still held the count before the latest rise. Replaying the CI run's traces against the waveforms showed the other half of the cause: the retimer still takes a ckv fall that tap 0 saw up to three TDC steps earlier in the transistor loop at tt (30 to 35 ps in the pd bench), so tap 0 alone misjudges the count just after a fall. Tap 0 now decides through the whole high half and the later half of the low half, and parity only in the earlier half of the low half, where the lsb has long settled. The RTL benches' front end now carries the measured parity and retimer timing, and the previous rule fails 89 of their checks. Replaying the CI run's pd sweeps through the new logic gives 0 misreads at tt and ff_cold (4 and 3 before) and 1 at ss_hot (6 before), and the settling runs now lock at all three corners.

PHE misread by 1 UI near the ckv falling edge
   When PHE reached about -0.2 to -0.33 UI, fref fell just past the ckv fall at 39% duty and the sample read PHE + 1 UI while the count increments stayed right, seen in the first transistor cycles at tt and in both whole-transistor runs. The retimer and tap 0 disagree about the fall over a few taps. Parity now decides just after a fall (see above). At ss_hot and 1.1 GHz the lsb still reaches the parity flop after the fall (359 against 322 ps in the pd bench), so one misread is left in the pd replay there; that case needs the parity flop to sample later or the lsb to arrive sooner, and stays open with the pd row.

Loop prefix without an operating point at ss_hot and ff_cold
   The transistor runs start the dco from a snapshot of a free-running dco and bias. With every dco and bias node held by .ic, the whole loop's operating point failed at ss_hot and ff_cold (gmin and source stepping), and ngspice's transient operating point ran for over 40 CPU minutes without an answer, so the lock bench timed out at both corners in CI. With the three ring nodes alone held it still failed at ss_hot and ff_cold. The transistor runs now start from the whole loop's own operating point with no node held, and the logic aligns about 150 ns later, once the DCO has settled.

Count check in the lock verdict
   The verdict took a registered count that did not step by FCW as a fault. The registered count steps by FCW - 1 or FCW + 1 when fref crosses a ckv fall, because the retimer then changes the fall that makes ckr, so a transistor run at tt that read its phase right was failed. Checking the count at fref instead failed the settling runs at tt and ss_hot in CI, because that count steps by FCW + 1 when fref crosses a rise on its way into lock. A count that misses a rise or takes one too many shows as a PHE jump of about one UI, which the verdict already rejects, so the counts are no longer compared with FCW.

Alignment on an earlier edge in the transistor cycles
   At tt the transistor cycles aligned two reference edges earlier than the loop prefix (65.7 against 85.7 ns), so they started at -0.156 UI instead of 0. Over the first 80 ns the fref phase moved by 0.16 to 0.3 UI a reference cycle against the waveforms (receiver and dco settling), which made a count increment of 9 in the prefix and held its alignment back, but not in the cycles. The transistor runs now skip nine samples beyond the settling run's two, to about 110 ns.

Short periods on a large code change
   On a fine-code change from 171 to 126 two ckv periods came out short (956 and 932 ps) before the period settled near 1,010 ps. This is recorded as evidence only.

Received reference period drift
   The received fref period moved from 10.0097 to 10.006 ns over cycles 9 to 16 of a transistor run because the receiver's bias is still settling, and the loop follows it.

Transistor cycles at ss_hot and ff_cold
   In the CI run the settling runs locked at all three corners, but the transistor cycles did not. At ss_hot the logic aligned on an fref edge 0.90 of a ckv period after a rise (start PHE +0.222 UI), so the bench found no sample after the step and printed locked = 0. At ff_cold the logic did not align within the 67.8 ns loop prefix and the bench stopped. The start-up constants (the extra skip of five samples and the prefix length) were set from tt runs only. They are not mended yet, and both rows stay pending.

Model error set by a converter step
   The lock bench compared the model's PHE with the transistors' from the transistor run's first reading, and printed 55.7% at ss_hot and 16.7% at ff_cold. PHE moves in converter steps of a sixth to a quarter of the 0.2 UI step, so where the start sat inside a step decided the figure: replaying the ff_cold traces with the model's start moved within one step gave 16.7 to 33.4%. The model's dco also ran at its bench frequency while the transistor dco ran 1 to 3.3 MHz below it in the loop before the step. The bench now compares ckv's excess phase at each fref edge, starts the model where the first tap reads the phase, and moves the model's dco by the drift measured before the step. At tt this gave 5.3%, with 33.9% on PHE for the same runs (lock bench run outside CI).

Model start moved to the first reading
   The model's first PHE read one converter step above the transistors' at all three corners in the last CI run. Moving the model's start by that step brought the ff_cold error from 23.2 to 3.9%, but raised tt's from 5.3 to 22.7% and ss_hot's from 7.9 to 31.9% (replays of that run's traces), so the start stays where the first tap reads the phase.

Operating point of the front end with park left open
   The front end's own operating point (receiver, retimer, converter and counter with ckv held low) failed with a singular matrix, because park reaches the retimer as well as the DCO and had no driver in that deck. The front-end run holds park through its kit buffer, like the logic's other outputs.

Fine code at zero until the first ckr
   Started from the DCO's settled node voltages, the loop ran 83 MHz slow (tt), because the filter's fine register is loaded only on a ckr and held 0 until the first one. The co-simulation wrapper sets that register to the preset at time zero, as after the first ckr of an override start.

Bias switched off by the bridges' first event
   Every co-simulated output sits low for about 0.4 ns, until the logic's first output event, so bias_en fell and the ring drifted by 2% over the following 60 ns (tt). bias_en now leaves the wrapper inverted, and a kit inverter restores it, so the low state keeps the bias on.

Start in lock read 0.11 UI off
   With the reference placed on the rehearsal's ckv edges (the DCO side alone, driven by the logic), the first aligned PHE was -0.113 UI at tt against a window of 0.085 UI. The front end's activity from the first fref edge on made the ring run about 0.3% faster than in the rehearsal (62 ps by the aligning edge), and the converter read the phase about 0.05 UI later than its clock tree less its chain predicts. A reading run of the whole loop now reads one code, and the reference is moved by the offset and the frequency that it shows. A falling start of the sine, which would make the first fref edge half a reference period sooner, left fref rising from mid-rail with no clean first edge, so the sine still starts rising.

Spur read inside the step's correction again
   With the transistor cycles cut to the ten samples that the verdict reads, the spur window fell inside the 0.2 UI step's correction and read -33.4 dBc at tt. The cycles run on to 16 samples from alignment and the spur is read over the last 6, as before, so the whole-transistor runs take 20.8 reference cycles against the plan's 15.

Settling run's tail at ff_cold
   With the integrator preset at the fractional code that holds 1.0 GHz, the settling run at ff_cold ended with two samples at -0.0674 UI against a window of 0.0668 UI (two TDC steps), because the 0.3 UI start winds the integrator up by about 1.2 codes and ρ unwinds it by 0.04 codes a cycle. The preset was made the whole code again, which stayed inside with the first-loop DCO. With the reworked DCO the whole-code preset left six samples at -0.067 UI (samples 9 to 14 and 18 to 19), and the fractional preset one (sample 14), in runs of 26 cycles at ff_cold (lock bench outside CI). The tail is the PI loop's own: its zero sits at ρ/α of the reference rate, so the overshoot decays over about 28 cycles, and 26 cycles cannot show it settled where two TDC steps are 0.067 UI. The settling run now takes 36 cycles with the fractional preset, which starts it with the phase error alone, and the last ten of them are judged. At ff_cold they read -0.034 to -0.000 UI (locked 1, 7.2 CPU minutes for the settling run).

Alignment two samples late at tt
   With the reworked DCO the transistor cycles at tt aligned on the fifth fref edge instead of the third, so the 0.2 UI step came before alignment and the run had 14 aligned samples against 16. An override start went straight to the narrow chain window, whose first placements come from the counter's reset value, so the fourth sample had no code. Its parity was stale and its count was read one low, and both increments around it failed the ready condition. At ff_cold the same sample's count happened to be even and read right. The chain now stays wide from an override start until alignment, as it is during calibration ahead of a cold start's acquisition, so every sample before alignment has a code and a parity (tb_override checks the window at 44 start phases).

Model's slaved start undone by a crossed edge
   At ff_cold with the reworked DCO the model comparison read 460%. The model's lock run pins the DCO's phase to the start at each fref by moving its anchor, and there the move crossed the next ckv rise, which then fired at once and put the anchor back on the rise. The pin never held, the logic aligned on a stale converter code, and the model started 0.25 UI from the transistors' phase. The pin now moves the converter's chain with the phase and lets a crossed edge take place in the moved past, counting it, and a move back never crosses an edge (test_lock, SlavedStart, on the parameters of that run). The same run then read 46.8%.

Stand-in's start phase
   Placed from its table alone, the behavioural DCO started the settling run at -0.497 UI instead of +0.3 UI at tt, because its ckv comes about 0.18 of a period late (the co-simulation's delay, the bridge's edge, the kit inverter, and fine code 0 before the logic's first output). The settling deck now runs its first 2 ns once, with the stand-in half a period from a rise, to measure that lag.

Model comparison shifted by one interval of drift
   The lock bench moved the model's DCO by the drift of the one interval before the step, during which the fine code moved, and read 99.4% at ss_hot. The step now comes before sample 4 and the offset is the ring's frequency in the reading run with the preset code held (33.45% at ss_hot and 16.17% at ff_cold).

Park's release outlasted the kick run
   At ss_hot the loop bench's park-release run of 70 ns left the gate 16 mV off its settled value, so no period fell within the 15 mV fit window and the bench stopped. The run now lasts at least three closed time constants.

Negative share rejected
   The loop bench rejected a fast gain above the static one as swapped gains and the model took only a positive share, while the DCO rework's first response was larger than its settled one at every corner. Both now take a share between -0.5 and 0.5.


Noise estimates
---------------

Loop bench over its CPU budget
   The loop bench took 18.9 to 20.9 CPU minutes a corner in CI. Every DCO deck ran at its maximum step through an 80 ns start-up, each code input had a kit buffer of its own, the retimer deck ran its whole park sequence, and the noise part repeated the band and fine search. The band table now runs fine 0, 128 and 255 of a band group in one deck at 25 steps a cycle of the DCO's frequency bound, one code-step deck carries the carry kicks, the settling steps, the weighing codes and the noise part's operating point, and the retimer deck is cut after its sliding part: 5.1 to 6.6 CPU minutes a corner outside CI.

Impulse sensitivity not settled at ss_hot
   In one kick plan at ss_hot a ring-node kick left the kicked ring 40 ppm off until the next kick (350 fs against 4.3 ps), and the noise part stopped. A failed kick run is repeated once with every kick half a slot later (4.55 fs left).

Receiver trip sweep at ff_cold
   Every point of the receiver's trip-level sweep needed gmin stepping at ff_cold, 91 to 122 s in all. The sweep covers 0.2 to 0.8 of the supply in 2 mV steps.

Drift of one ring over a long run
   The bottom plates of off bank bits float, so one ring drifts by about 0.2% over 1 us. The noise bench runs a kicked copy and an unkicked reference copy in one transient, and pairs their edges by index.

Charge swing missed partial steps
   Integrating a node's charge swing from one mid-edge crossing to the next skipped partial time steps (7% on the first-loop DCO). Partial steps now count.

Kick windows chosen on the reference copy
   At ff_cold the noise bench stopped because a kick's shift had not settled before the next (703 fs left of 3.2 ps), also with the kick spacing doubled. The edge windows around each kick were chosen by the unkicked copy's edges, which run about 0.45 of a cycle ahead of the kicked copy at ff_cold (behind at tt and ss_hot), so the next kick's shift entered the fit. The windows now follow the kicked copy's edges (worst residual 1.8 fs of 4.5 ps at ff_cold). The kicks were also planned on a period 0.3% off, which bunched each node's seven kicks into a quarter of the cycle; the bench now measures the free-running period first and kicks one node at a time.

Plot numbering after op runs
   A .noise plot's number follows the earlier op plots, so the bench read the wrong plot. It uses setplot previous.

Three kicked copies in one deck
   The impulse sensitivity with three kicked ring copies beside one reference took 419 s against 291 s at tt: the iteration count stayed the same, but the matrix load time grew from 14.2 to 73.7 s with 4,819 equations against 2,411. Each of the three decks (by node) keeps one kicked copy and its reference.

Band decks sized from a pilot
   Sizing the loop bench's band decks from a short pilot saved about 40 s at tt but moved band rows by up to 0.21%, and the model's peaking at FCW 11 went from 1.156 to 1.29 dB. The band decks keep their bound.

Receiver trip sweep still stepping gmin
   itl2 = 400 and KLU did not stop gmin stepping at each of the 1,136 points of the trip sweep. The sweep now finds the crossing on a 10 mV grid and takes the 2 mV grid only within 16 mV of it, with the same trip levels (0.8641 and 0.8637 V at ff_cold) in 7.8 s against 22 to 28 s.

Noise tests lost in a rework
   A rework of the noise part dropped ten unrelated tests (linearity, window period, nearest band, target code, rms and dc, interpolation and charge swing). They were restored.

Layout
------

Generator cells merged
   The generator's parameter hash gave an nfet of 4 by 4 um fingers the same cell name as one of 16 by 1 um, so two devices were drawn as one cell (690 DRC errors). The script names its cells itself.

Resistors lost from the extraction
   After a GDS write or a full-rule DRC check, Magic 8.3.629 no longer extracted the xhigh_po resistors, so the script extracted its cell first. That cell's netlist passed LVS, but the GDS was never extracted.

GDS without the xhigh_po implant
   The script wrote the GDS after selecting the full-rule DRC style, which loads a CIF output style of its own without URPM (79/20). The GDS held no URPM shape, and read back in a newly started Magic its nine xhigh_po resistors (xrf and the bleeds xr0 to xr7) extracted as res_generic_po, about 2.7 kohm for the 150 kohm filter and 28 kohm for each 1.1 Mohm bleed from the sheet resistances. The DCO's configuration caught it once it compared the GDS's own extraction (signoff run signoff/dco.toml, commit 5da7336). The GDS is now written in the gdsii style before the DRC style change (27 URPM shapes, LVS match), and the GDS's extraction replaces the cell's.

Junction areas multiplied by merging
   The GDS's flat extraction (1762 devices) ran the band table at about 47 ns of 612 in 12 minutes at tt, so its fingers are merged into m. Magic puts a node's whole diffusion on one device, and merging multiplied it by m (vr 7470 um2 against 124 um2, ring nodes up to 27 against 4 um2), which read band 0 at 0.823 GHz at tt. Junction areas are now shared by width (ext2spice -d): 1.047 GHz, 1.25 CPU minutes (signoff run signoff/dco.toml, extracted).

Half-grid rounding opened vias
   Centres on the half grid rounded both ways and opened the output stage's stacked vias, which LVS caught. Rounding is done one way.

One shield drawn
   The track-index lookup returned the first shield's position for every shield. Fixed.

Single-finger drain on the source
   On a one-finger device the drain strap crossed the source. One-finger devices take their drain on the left strip.

Rail short
   The pulse row's vss rail ran over the output stage's vdd rail. The rail was shortened.

Bank bits reversed
   The bank's bit order was reversed, so switches overlapped. Fixed.

Filter resistor intruded
   The filter resistor reached into the next row's devices. It was moved into the header's first row.

Snaked resistors read long
   The extracted length of a snaked resistor counts its bends (202.37 um for 200). The segment lengths are set so that they extract at 200.9 and 19.9 um.

Drawn ring slow
   The ring nodes extract at 75 to 79 fF, with 43 to 47 fF of wire and shields beyond the banks, and the drawn ring's fastest band read 1.030 GHz against 1.512 GHz on the schematic at tt. On the GDS's extraction the band table reads 1.047, 0.916 and 1.208 GHz at tt, ss_hot and ff_cold (signoff run signoff/dco.toml, commit ce5d6eb). Not mended.
