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

Aperture bracketing
   At ss_hot and in one mismatch sample some flops did not flip inside their bisection bracket, because the aperture moves with the corner and the latch had not decided by the stop time. Each parity is centred from a staggered run, the bracket is 16 ps each side, and the decision is read from the latch's own outputs.

Bisection state in the control language
   Vectors assigned with ``let`` across analysis plots kept no updates. The bisection state is kept in ``set`` variables.

Step grown by junction capacitance
   With junction areas added to the flop and the chain, the TDC step at tt grew from 38.0 to 42.7 ps and the worst DNL of 16 mismatch samples moved from 0.132 to 0.133 LSB (tdc bench, tt). At ss_hot the step grew from 48.8 to 55.7 ps.

Aperture fixture lost at ss_hot
   After the junction areas were added, the tdc bench failed at ss_hot with a measure out of interval. The first staggered run placed the data edges at a fixed time, and with the slower flop clock every flop took the new value, so no aperture was bracketed and a placeholder pushed the bisection out of the simulated window. The fixture's timing now follows the clock delay and the chain step measured in the same bench at that corner, a run with no bracketed aperture is repeated with shifted edges up to four times, and a fixture that still finds none fails the bench with its own message.

Counter
-------

Miscount at tt in the fastest band
   The first counter miscounted four times at 1.75 GHz. Clock-to-output was about 190 ps, from a clear transistor in series with a heavily loaded pull-up, followed by four gates of carry logic, so the next state arrived inside the setup window. The clear was moved into the flop's first stage, the bit 2 and bit 3 carries are registered one cycle early, and the XOR drives the flop input directly.

Miscount at ss, 1.71 V, -40 C
   At 1.7 GHz the counter miscounted three times (a run at this crossing, outside CI). Two-high PMOS pull-ups in the flop's first half and in the carry NOR were too weak when cold, so an internal node reached only about 1 V. Those pull-ups were widened. It now counts at 1.7 GHz at this crossing and fails at 1.9 GHz.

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

PHE misread by 1 UI near the ckv falling edge (open)
   When PHE reaches about -0.2 to -0.33 UI, fref falls about 0.4 to 0.5 of a period after a ckv rise, just past the fall at 39% duty, and the sample reads PHE + 1 UI while the count increments stay right. The fine code then jumps by about 35 codes and PHE swings to -0.8 UI. It was seen in the first transistor cycles at tt and in both whole-transistor runs (make lock-full). In the second of those the misread repeats every 7 to 8 cycles and the loop never locks. The retimer and TDC tap 0 disagree about ckv's level near the fall over more than the two taps that the continuity rule covers. The fix belongs to the phase detector's window, or to the retimer's decision point, and is not made yet.

Short periods on a large code change
   On a fine-code change from 171 to 126 two ckv periods came out short (956 and 932 ps) before the period settled near 1,010 ps. This is recorded as evidence only.

Received reference period drift
   The received fref period moved from 10.0097 to 10.006 ns over cycles 9 to 16 of a transistor run because the receiver's bias is still settling, and the loop follows it.

Transistor cycles at ss_hot and ff_cold
   In the CI run the settling runs locked at all three corners, but the transistor cycles did not. At ss_hot the logic aligned on an fref edge 0.90 of a ckv period after a rise (start PHE +0.222 UI), so the bench found no sample after the step and printed locked = 0. At ff_cold the logic did not align within the 67.8 ns loop prefix and the bench stopped. The start-up constants (the extra skip of five samples and the prefix length) were set from tt runs only. They are not mended yet, and both rows stay pending.
