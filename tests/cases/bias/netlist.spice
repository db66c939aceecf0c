.subckt other a b
xm9 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other

.subckt bias en ibias vdd vss
* core
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=2 $ reference diode
xra vs vm vss sky130_fd_pr__res_high_po_0p35 l=4.3
XM3 va vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8
cwvn vn vss 5f
.ends bias
