.subckt bias en ibias vdd vss

* beta multiplier
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode, strong inversion so the resistor sets the current
xm2 vp vn vs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=4 $ four times m1, units in one row share their strips
xm3 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=2 $ mirror diode, low overdrive keeps m4 saturated, units share strips with m4
xm4 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=2 $ mirror, equal to m3
xra vs vm vss sky130_fd_pr__res_high_po_0p35 l=1 $ poly part of the source resistance, about 2.3 kohm
xrb vm vss vss sky130_fd_pr__res_high_po_0p35 l=20 $ added in standby for about a tenth of the current
xme vm en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode part of the source resistance, sized so its rising resistance cancels the mobility term of the current

* output sink
xmo ibias vn vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 1.3 times m1 for 50 ua, long for output resistance

* start-up
xmu st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 ua
xmt st vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls st low once vn rises, holds it in standby
xms vp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls vp down until the loop runs
.ends bias
