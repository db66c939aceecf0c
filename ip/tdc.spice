* time-to-digital converter: pseudo-differential inverter chain sampled by sense-amplifier flops
.subckt tdc fref ckv tdc_open en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss

* chain gate, a0 is ckv while tdc_open is high
xgp1 g ckv vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ nand pull-up, drive of a chain stage
xgp2 g tdc_open vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ nand pull-up, drive of a chain stage
xgn1 g ckv gm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ nand stack, twice a chain nmos
xgn2 gm tdc_open vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ nand stack, twice a chain nmos

* split into true and complement, the pass gate matching the inverter's delay
xsp ap2 g vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos
xsn ap2 g vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos
xtp bp2 vss g vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ pass gate, on
xtn bp2 vdd g vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ pass gate, on

* two chains, ap1 and bp1 align them before tap 0, a32 and a33 load the last taps
xcapp1 ap1 ap2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcanp1 ap1 ap2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbpp1 bp1 bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbnp1 bp1 bp2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap0 a0 ap1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan0 a0 ap1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp0 b0 bp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn0 b0 bp1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap1 a1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan1 a1 a0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp1 b1 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn1 b1 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp3 b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn3 b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap4 a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan4 a4 a3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp4 b4 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn4 b4 b3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap5 a5 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan5 a5 a4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp5 b5 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn5 b5 b4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap6 a6 a5 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan6 a6 a5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp6 b6 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn6 b6 b5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap7 a7 a6 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan7 a7 a6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp7 b7 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn7 b7 b6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap8 a8 a7 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan8 a8 a7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp8 b8 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn8 b8 b7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap9 a9 a8 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan9 a9 a8 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp9 b9 b8 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn9 b9 b8 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap10 a10 a9 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan10 a10 a9 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp10 b10 b9 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn10 b10 b9 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap11 a11 a10 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan11 a11 a10 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp11 b11 b10 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn11 b11 b10 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap12 a12 a11 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan12 a12 a11 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp12 b12 b11 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn12 b12 b11 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap13 a13 a12 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan13 a13 a12 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp13 b13 b12 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn13 b13 b12 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap14 a14 a13 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan14 a14 a13 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp14 b14 b13 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn14 b14 b13 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap15 a15 a14 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan15 a15 a14 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp15 b15 b14 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn15 b15 b14 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap16 a16 a15 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan16 a16 a15 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp16 b16 b15 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn16 b16 b15 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap17 a17 a16 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan17 a17 a16 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp17 b17 b16 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn17 b17 b16 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap18 a18 a17 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan18 a18 a17 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp18 b18 b17 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn18 b18 b17 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap19 a19 a18 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan19 a19 a18 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp19 b19 b18 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn19 b19 b18 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap20 a20 a19 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan20 a20 a19 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp20 b20 b19 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn20 b20 b19 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap21 a21 a20 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan21 a21 a20 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp21 b21 b20 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn21 b21 b20 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap22 a22 a21 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan22 a22 a21 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp22 b22 b21 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn22 b22 b21 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap23 a23 a22 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan23 a23 a22 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp23 b23 b22 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn23 b23 b22 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap24 a24 a23 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan24 a24 a23 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp24 b24 b23 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn24 b24 b23 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap25 a25 a24 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan25 a25 a24 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp25 b25 b24 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn25 b25 b24 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap26 a26 a25 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan26 a26 a25 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp26 b26 b25 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn26 b26 b25 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap27 a27 a26 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan27 a27 a26 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp27 b27 b26 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn27 b27 b26 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap28 a28 a27 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan28 a28 a27 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp28 b28 b27 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn28 b28 b27 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap29 a29 a28 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan29 a29 a28 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp29 b29 b28 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn29 b29 b28 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap30 a30 a29 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan30 a30 a29 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp30 b30 b29 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn30 b30 b29 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap31 a31 a30 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan31 a31 a30 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp31 b31 b30 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn31 b31 b30 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap32 a32 a31 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan32 a32 a31 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp32 b32 b31 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn32 b32 b31 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcap33 a33 a32 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcan33 a33 a32 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load
xcbp33 b33 b32 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1 $ chain pmos, sets the step with the flop load
xcbn33 b33 b32 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ chain nmos, sets the step with the flop load

* cross-coupled keepers hold a and b complementary and cross at mid-rail
xkapp2 bp2 ap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkanp2 bp2 ap2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbpp2 ap2 bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbnp2 ap2 bp2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkapp1 bp1 ap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkanp1 bp1 ap1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbpp1 ap1 bp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbnp1 ap1 bp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap0 b0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan0 b0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp0 a0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn0 a0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap1 b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan1 b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp1 a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn1 a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap2 b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan2 b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp2 a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn2 a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap3 b3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan3 b3 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp3 a3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn3 a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap4 b4 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan4 b4 a4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp4 a4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn4 a4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap5 b5 a5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan5 b5 a5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp5 a5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn5 a5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap6 b6 a6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan6 b6 a6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp6 a6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn6 a6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap7 b7 a7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan7 b7 a7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp7 a7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn7 a7 b7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap8 b8 a8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan8 b8 a8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp8 a8 b8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn8 a8 b8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap9 b9 a9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan9 b9 a9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp9 a9 b9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn9 a9 b9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap10 b10 a10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan10 b10 a10 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp10 a10 b10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn10 a10 b10 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap11 b11 a11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan11 b11 a11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp11 a11 b11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn11 a11 b11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap12 b12 a12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan12 b12 a12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp12 a12 b12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn12 a12 b12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap13 b13 a13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan13 b13 a13 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp13 a13 b13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn13 a13 b13 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap14 b14 a14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan14 b14 a14 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp14 a14 b14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn14 a14 b14 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap15 b15 a15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan15 b15 a15 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp15 a15 b15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn15 a15 b15 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap16 b16 a16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan16 b16 a16 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp16 a16 b16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn16 a16 b16 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap17 b17 a17 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan17 b17 a17 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp17 a17 b17 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn17 a17 b17 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap18 b18 a18 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan18 b18 a18 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp18 a18 b18 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn18 a18 b18 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap19 b19 a19 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan19 b19 a19 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp19 a19 b19 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn19 a19 b19 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap20 b20 a20 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan20 b20 a20 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp20 a20 b20 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn20 a20 b20 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap21 b21 a21 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan21 b21 a21 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp21 a21 b21 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn21 a21 b21 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap22 b22 a22 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan22 b22 a22 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp22 a22 b22 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn22 a22 b22 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap23 b23 a23 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan23 b23 a23 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp23 a23 b23 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn23 a23 b23 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap24 b24 a24 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan24 b24 a24 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp24 a24 b24 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn24 a24 b24 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap25 b25 a25 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan25 b25 a25 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp25 a25 b25 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn25 a25 b25 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap26 b26 a26 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan26 b26 a26 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp26 a26 b26 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn26 a26 b26 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap27 b27 a27 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan27 b27 a27 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp27 a27 b27 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn27 a27 b27 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap28 b28 a28 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan28 b28 a28 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp28 a28 b28 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn28 a28 b28 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap29 b29 a29 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan29 b29 a29 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp29 a29 b29 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn29 a29 b29 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap30 b30 a30 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan30 b30 a30 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp30 a30 b30 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn30 a30 b30 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap31 b31 a31 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan31 b31 a31 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp31 a31 b31 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn31 a31 b31 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap32 b32 a32 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan32 b32 a32 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp32 a32 b32 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn32 a32 b32 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkap33 b33 a33 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkan33 b33 a33 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
xkbp33 a33 b33 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ keeper, a third of a stage
xkbn33 a33 b33 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeper, a third of a stage
cwap2 ap2 vss 1f $ estimated wire load, tap to flop
cwbp2 bp2 vss 1f $ estimated wire load, tap to flop
cwap1 ap1 vss 1f $ estimated wire load, tap to flop
cwbp1 bp1 vss 1f $ estimated wire load, tap to flop
cwa0 a0 vss 1f $ estimated wire load, tap to flop
cwb0 b0 vss 1f $ estimated wire load, tap to flop
cwa1 a1 vss 1f $ estimated wire load, tap to flop
cwb1 b1 vss 1f $ estimated wire load, tap to flop
cwa2 a2 vss 1f $ estimated wire load, tap to flop
cwb2 b2 vss 1f $ estimated wire load, tap to flop
cwa3 a3 vss 1f $ estimated wire load, tap to flop
cwb3 b3 vss 1f $ estimated wire load, tap to flop
cwa4 a4 vss 1f $ estimated wire load, tap to flop
cwb4 b4 vss 1f $ estimated wire load, tap to flop
cwa5 a5 vss 1f $ estimated wire load, tap to flop
cwb5 b5 vss 1f $ estimated wire load, tap to flop
cwa6 a6 vss 1f $ estimated wire load, tap to flop
cwb6 b6 vss 1f $ estimated wire load, tap to flop
cwa7 a7 vss 1f $ estimated wire load, tap to flop
cwb7 b7 vss 1f $ estimated wire load, tap to flop
cwa8 a8 vss 1f $ estimated wire load, tap to flop
cwb8 b8 vss 1f $ estimated wire load, tap to flop
cwa9 a9 vss 1f $ estimated wire load, tap to flop
cwb9 b9 vss 1f $ estimated wire load, tap to flop
cwa10 a10 vss 1f $ estimated wire load, tap to flop
cwb10 b10 vss 1f $ estimated wire load, tap to flop
cwa11 a11 vss 1f $ estimated wire load, tap to flop
cwb11 b11 vss 1f $ estimated wire load, tap to flop
cwa12 a12 vss 1f $ estimated wire load, tap to flop
cwb12 b12 vss 1f $ estimated wire load, tap to flop
cwa13 a13 vss 1f $ estimated wire load, tap to flop
cwb13 b13 vss 1f $ estimated wire load, tap to flop
cwa14 a14 vss 1f $ estimated wire load, tap to flop
cwb14 b14 vss 1f $ estimated wire load, tap to flop
cwa15 a15 vss 1f $ estimated wire load, tap to flop
cwb15 b15 vss 1f $ estimated wire load, tap to flop
cwa16 a16 vss 1f $ estimated wire load, tap to flop
cwb16 b16 vss 1f $ estimated wire load, tap to flop
cwa17 a17 vss 1f $ estimated wire load, tap to flop
cwb17 b17 vss 1f $ estimated wire load, tap to flop
cwa18 a18 vss 1f $ estimated wire load, tap to flop
cwb18 b18 vss 1f $ estimated wire load, tap to flop
cwa19 a19 vss 1f $ estimated wire load, tap to flop
cwb19 b19 vss 1f $ estimated wire load, tap to flop
cwa20 a20 vss 1f $ estimated wire load, tap to flop
cwb20 b20 vss 1f $ estimated wire load, tap to flop
cwa21 a21 vss 1f $ estimated wire load, tap to flop
cwb21 b21 vss 1f $ estimated wire load, tap to flop
cwa22 a22 vss 1f $ estimated wire load, tap to flop
cwb22 b22 vss 1f $ estimated wire load, tap to flop
cwa23 a23 vss 1f $ estimated wire load, tap to flop
cwb23 b23 vss 1f $ estimated wire load, tap to flop
cwa24 a24 vss 1f $ estimated wire load, tap to flop
cwb24 b24 vss 1f $ estimated wire load, tap to flop
cwa25 a25 vss 1f $ estimated wire load, tap to flop
cwb25 b25 vss 1f $ estimated wire load, tap to flop
cwa26 a26 vss 1f $ estimated wire load, tap to flop
cwb26 b26 vss 1f $ estimated wire load, tap to flop
cwa27 a27 vss 1f $ estimated wire load, tap to flop
cwb27 b27 vss 1f $ estimated wire load, tap to flop
cwa28 a28 vss 1f $ estimated wire load, tap to flop
cwb28 b28 vss 1f $ estimated wire load, tap to flop
cwa29 a29 vss 1f $ estimated wire load, tap to flop
cwb29 b29 vss 1f $ estimated wire load, tap to flop
cwa30 a30 vss 1f $ estimated wire load, tap to flop
cwb30 b30 vss 1f $ estimated wire load, tap to flop
cwa31 a31 vss 1f $ estimated wire load, tap to flop
cwb31 b31 vss 1f $ estimated wire load, tap to flop
cwa32 a32 vss 1f $ estimated wire load, tap to flop
cwb32 b32 vss 1f $ estimated wire load, tap to flop
cwa33 a33 vss 1f $ estimated wire load, tap to flop
cwb33 b33 vss 1f $ estimated wire load, tap to flop

* sampling flops, odd taps read from qb so every q is true ckv
xf0 a0 b0 ck0 q0 nq0 vdd vss saff
xf1 a1 b1 ck0 nq1 q1 vdd vss saff
xf2 a2 b2 ck0 q2 nq2 vdd vss saff
xf3 a3 b3 ck0 nq3 q3 vdd vss saff
xf4 a4 b4 ck1 q4 nq4 vdd vss saff
xf5 a5 b5 ck1 nq5 q5 vdd vss saff
xf6 a6 b6 ck1 q6 nq6 vdd vss saff
xf7 a7 b7 ck1 nq7 q7 vdd vss saff
xf8 a8 b8 ck2 q8 nq8 vdd vss saff
xf9 a9 b9 ck2 nq9 q9 vdd vss saff
xf10 a10 b10 ck2 q10 nq10 vdd vss saff
xf11 a11 b11 ck2 nq11 q11 vdd vss saff
xf12 a12 b12 ck3 q12 nq12 vdd vss saff
xf13 a13 b13 ck3 nq13 q13 vdd vss saff
xf14 a14 b14 ck3 q14 nq14 vdd vss saff
xf15 a15 b15 ck3 nq15 q15 vdd vss saff
xf16 a16 b16 ck4 q16 nq16 vdd vss saff
xf17 a17 b17 ck4 nq17 q17 vdd vss saff
xf18 a18 b18 ck4 q18 nq18 vdd vss saff
xf19 a19 b19 ck4 nq19 q19 vdd vss saff
xf20 a20 b20 ck5 q20 nq20 vdd vss saff
xf21 a21 b21 ck5 nq21 q21 vdd vss saff
xf22 a22 b22 ck5 q22 nq22 vdd vss saff
xf23 a23 b23 ck5 nq23 q23 vdd vss saff
xf24 a24 b24 ck6 q24 nq24 vdd vss saff
xf25 a25 b25 ck6 nq25 q25 vdd vss saff
xf26 a26 b26 ck6 q26 nq26 vdd vss saff
xf27 a27 b27 ck6 nq27 q27 vdd vss saff
xf28 a28 b28 ck7 q28 nq28 vdd vss saff
xf29 a29 b29 ck7 nq29 q29 vdd vss saff
xf30 a30 b30 ck7 q30 nq30 vdd vss saff
xf31 a31 b31 ck7 nq31 q31 vdd vss saff
xfd0 ap1 bp1 vss qd0 nqd0 vdd vss saff
xfd1 a32 b32 vss qd1 nqd1 vdd vss saff

* flop clock tree, gated by en
xfp1 fb fref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ nand pull-up, drives the root
xfp2 fb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ nand pull-up, drives the root
xfn1 fb fref fm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ nand stack
xfn2 fm en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ nand stack
xrp fr fb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ root, drives two branches
xrn fr fb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ root, drives two branches
cfr fr vss 10f $ estimated wire load, root to branches
xbp0 fbr0 fr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ branch, drives four leaves
xbn0 fbr0 fr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ branch, drives four leaves
cbr0 fbr0 vss 10f $ estimated wire load, branch to leaves
xbp1 fbr1 fr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ branch, drives four leaves
xbn1 fbr1 fr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ branch, drives four leaves
cbr1 fbr1 vss 10f $ estimated wire load, branch to leaves
xlp0 ck0 fbr0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ leaf, 30 ps edge into four flops
xln0 ck0 fbr0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ leaf, 30 ps edge into four flops
cck0 ck0 vss 5f $ estimated wire load, leaf to four flops
xlp1 ck1 fbr0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ leaf, 30 ps edge into four flops
xln1 ck1 fbr0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ leaf, 30 ps edge into four flops
cck1 ck1 vss 5f $ estimated wire load, leaf to four flops
xlp2 ck2 fbr0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ leaf, 30 ps edge into four flops
xln2 ck2 fbr0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ leaf, 30 ps edge into four flops
cck2 ck2 vss 5f $ estimated wire load, leaf to four flops
xlp3 ck3 fbr0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ leaf, 30 ps edge into four flops
xln3 ck3 fbr0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ leaf, 30 ps edge into four flops
cck3 ck3 vss 5f $ estimated wire load, leaf to four flops
xlp4 ck4 fbr1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ leaf, 30 ps edge into four flops
xln4 ck4 fbr1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ leaf, 30 ps edge into four flops
cck4 ck4 vss 5f $ estimated wire load, leaf to four flops
xlp5 ck5 fbr1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ leaf, 30 ps edge into four flops
xln5 ck5 fbr1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ leaf, 30 ps edge into four flops
cck5 ck5 vss 5f $ estimated wire load, leaf to four flops
xlp6 ck6 fbr1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ leaf, 30 ps edge into four flops
xln6 ck6 fbr1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ leaf, 30 ps edge into four flops
cck6 ck6 vss 5f $ estimated wire load, leaf to four flops
xlp7 ck7 fbr1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ leaf, 30 ps edge into four flops
xln7 ck7 fbr1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ leaf, 30 ps edge into four flops
cck7 ck7 vss 5f $ estimated wire load, leaf to four flops
.ends tdc
