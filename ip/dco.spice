.subckt dco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 park ibias ckv vdd vss

* junctions follow the drawn fingers, with drains on the inner strips of an nf device and both strips of an m unit shared with its neighbours

* header mirror
xmd ibias ibias vsd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=47 $ diode on ibias, 1.1 ua a unit at 50 ua, m units because the kit shifts vth with the total width of an nf device
xmsd vsd vss vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ always on, copies the park switch drop at the same current density
xmh vr ibias vsh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=850 $ main ring current, 0.9 ma, leaves the header saturated at ss_hot
xmcr vss vr vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ virtual supply decoupling, about 1.7 pf

* fine dac, bit k is 2^k units
xmf0 vf0 ibias vsh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one mirror unit
xmf1 vf1 ibias vsh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=2 $ binary weight
xmf2 vf2 ibias vsh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=4 $ binary weight
xmf3 vf3 ibias vsh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=8 $ binary weight
xmf4 vf4 ibias vsh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=16 $ binary weight
xmf5 vf5 ibias vsh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=32 $ binary weight
xmf6 vf6 ibias vsh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=64 $ binary weight
xmf7 vf7 ibias vsh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=128 $ binary weight, full scale 30 % of the main current for a 15 to 20 % fine range
xms0 vr fb0 vf0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch scaled with its source, one 1 um finger a unit
xms1 vr fb1 vf1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ switch scaled with its source, one 1 um finger a unit
xms2 vr fb2 vf2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ switch scaled with its source, one 1 um finger a unit
xms3 vr fb3 vf3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ switch scaled with its source, one 1 um finger a unit
xms4 vr fb4 vf4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ switch scaled with its source, one 1 um finger a unit
xms5 vr fb5 vf5 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 $ switch scaled with its source, one 1 um finger a unit
xms6 vr fb6 vf6 vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.14 $ switch scaled with its source, one 1 um finger a unit
xms7 vr fb7 vf7 vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=128 ad=18.56 as=18.85 pd=165.12 ps=167.7 $ switch scaled with its source, one 1 um finger a unit

* fine code inverters
xmi0n fb0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xmi0p fb0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static load
xmi1n fb1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xmi1p fb1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static load
xmi2n fb2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xmi2p fb2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static load
xmi3n fb3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xmi3p fb3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static load
xmi4n fb4 fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xmi4p fb4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static load
xmi5n fb5 fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
xmi5p fb5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static load
xmi6n fb6 fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives 64 switch fingers
xmi6p fb6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives 64 switch fingers
xmi7n fb7 fine7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives 128 switch fingers
xmi7p fb7 fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives 128 switch fingers

* park
xmps vsh park vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.15 nf=108 ad=78.3 as=79.75 pd=571.32 ps=581.9 $ cuts header and dac at their sources, wide because its drop degenerates the dac steps
xmk n1 park vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds n1 low once vr has drained

* ring
xr1n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice minimum length for flicker, sets c0 against the bank, 4 um fingers keep the drain junction small
xr1p n2 n1 vr vr sky130_fd_pr__pfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ twice minimum length for flicker, balanced edges, 4 um fingers keep the drain junction small
xr2n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice minimum length for flicker, sets c0 against the bank, 4 um fingers keep the drain junction small
xr2p n3 n2 vr vr sky130_fd_pr__pfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ twice minimum length for flicker, balanced edges, 4 um fingers keep the drain junction small
xr3n n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice minimum length for flicker, sets c0 against the bank, 4 um fingers keep the drain junction small
xr3p n1 n3 vr vr sky130_fd_pr__pfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ twice minimum length for flicker, balanced edges, 4 um fingers keep the drain junction small
cw1 n1 vss 5f $ wire estimate, ring node to its bank
cw2 n2 vss 5f $ wire estimate, ring node to its bank
cw3 n3 vss 5f $ wire estimate, ring node to its bank and the buffer

* band banks, bit k is 2^k units of about 10 ff
xc1_0 n1 b1_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2 m=1 $ unit, 31 units span the band range
xc1_1 n1 b1_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2 m=2 $ binary weight
xc1_2 n1 b1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2 m=4 $ binary weight
xc1_3 n1 b1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2 m=8 $ binary weight
xc1_4 n1 b1_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2 m=16 $ binary weight
xc2_0 n2 b2_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2 m=1 $ unit, 31 units span the band range
xc2_1 n2 b2_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2 m=2 $ binary weight
xc2_2 n2 b2_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2 m=4 $ binary weight
xc2_3 n2 b2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2 m=8 $ binary weight
xc2_4 n2 b2_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2 m=16 $ binary weight
xc3_0 n3 b3_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2 m=1 $ unit, 31 units span the band range
xc3_1 n3 b3_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2 m=2 $ binary weight
xc3_2 n3 b3_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2 m=4 $ binary weight
xc3_3 n3 b3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2 m=8 $ binary weight
xc3_4 n3 b3_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2 m=16 $ binary weight
xs1_0 b1_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron well under a stage delay, scaled with its capacitor
xs1_1 b1_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ scaled with its capacitor
xs1_2 b1_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ scaled with its capacitor
xs1_3 b1_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ scaled with its capacitor
xs1_4 b1_4 band4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ scaled with its capacitor
xs2_0 b2_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron well under a stage delay, scaled with its capacitor
xs2_1 b2_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ scaled with its capacitor
xs2_2 b2_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ scaled with its capacitor
xs2_3 b2_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ scaled with its capacitor
xs2_4 b2_4 band4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ scaled with its capacitor
xs3_0 b3_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron well under a stage delay, scaled with its capacitor
xs3_1 b3_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ scaled with its capacitor
xs3_2 b3_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ scaled with its capacitor
xs3_3 b3_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ scaled with its capacitor
xs3_4 b3_4 band4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ scaled with its capacitor

* output buffer
xb1n ckvb n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the ring node
xb1p ckvb n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the ring node, off at the vr high level
xb2n ckv ckvb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 40 ff of load in 30 ps
xb2p ckv ckvb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ about 40 ff of load in 30 ps
.ends dco
