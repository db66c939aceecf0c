.subckt dco park ibias ckv vdd vss
xmh vr ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=8
xr1n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 $ stage one
xr1p n2 n1 vr vr sky130_fd_pr__pfet_01v8 w=32 l=0.3
+ nf=8
xr2n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4
xr2p n3 n2 vr vr sky130_fd_pr__pfet_01v8 w=32 l=0.3 nf=8
xr3n n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4
xr3p n1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.3 nf=8
* xr4p n1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.3 nf=8
xb1n ckv n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends dco
