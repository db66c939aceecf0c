.subckt dco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 park bypass ibias ckv vdd vss

* junction areas follow the drawn strips: drains on the inner strips of an nf device, and m units share
* both strips with their neighbours

* header mirror
xmd ibias ibias vsd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=47 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ diode, about 1.06 ua a unit at 50 ua, long units for matching and output resistance
xmsd vsd vss vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ always on, copies the park switch drop at the header's current density
xmh vr vg vsh vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=580 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ about 0.62 ma for the ring, saturated with vr at 1.4 v in the fastest band
xmcr vss vr vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ virtual supply decoupling, about 1.7 pf
cw_vr vr vss 15f $ wire estimate, virtual supply across the ring and the dac

* header gate filter
xrf ibias vg vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ about 150 kohm, corner 51 to 84 khz with xcf
xcf vdd vg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 m=15 ad=2.9 as=2.9 pd=20.29 ps=20.29 $ 15 to 19 pf from vg to vdd, above the 14 pf that the resistor's noise needs, so vg follows vdd above the corner
cw_vg vg vss 20f $ wire estimate, gate line along the header and the dac

* filter bypass
* the dummies are half size on the vg side and switch in antiphase, so the channel charge of the
* switch lands on them instead of vg when bypass falls
xbn ibias bypass vg vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide, so the bias diode's own 1/gm sets most of the closed time constant
xbp ibias bypassb vg vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ vg sits about 1.1 v below vdd, so the pmos half keeps the switch on at ss
xbnd vg bypassb vg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy of xbn
xbpd vg bypass vg vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy of xbp
xbip bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbin bypassb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* park
xmps vsh park vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.15 nf=108 ad=78.3 as=79.75 pd=571.32 ps=581.9 $ cuts the header at its source, wide because its drop degenerates the mirror
xmk n1 park vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds n1 low once vr has drained
xmpf vsf park vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5 $ the dac's own switch, so the arms' switching charge stays off the header's source
xmkh vsh park vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the cut header source, so nothing floats while parked
xmkr vr park vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds vr while parked
xmk2 n2 park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with vr grounded the ring's pmos are off too, so n2, n3 and the output stage behind them would float while parked
xmk3 n3 park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_vsh vsh vss 5f $ wire estimate
cw_vsf vsf vss 15f $ wire estimate, switched supply across the dac

* fine dac units
* each unit is switched at its source, so no drain floats. arm a feeds vr and arm b vss, one on while
* the other is off, which keeps the units' charge on vg alike at every code
xua0 vr vg sa0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 0.5 ua, so 255 units give a fine range of 17 to 19.5% of the band
xua1 vr vg sa1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 m=2 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xua2 vr vg sa2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 m=4 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xua3 vr vg sa3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 m=8 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xua4 vr vg sa4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 m=16 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xua5 vr vg sa5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 m=32 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xua6 vr vg sa6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 m=64 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xua7 vr vg sa7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 m=128 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xub0 vss vg sb0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 ad=0.145 as=0.145 pd=1.58 ps=1.58
xub1 vss vg sb1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 m=2 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xub2 vss vg sb2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 m=4 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xub3 vss vg sb3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 m=8 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xub4 vss vg sb4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 m=16 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xub5 vss vg sb5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 m=32 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xub6 vss vg sb6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 m=64 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xub7 vss vg sb7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.05 m=128 ad=0.0725 as=0.0725 pd=0.79 ps=0.79

* arm switches
* inverters on vsf whose outputs are the units' sources. a unit conducts only with its source within
* about 0.15 v of the top, so it turns on late and off early: the pull-up is 0.6 um a unit and the
* pull-down 0.05 um a unit, which brings the turn-on forward and holds the turn-off back
xsa0p sa0 x0 vsf vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xsa0n sa0 x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa1p sa1 x1 vsf vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsa1n sa1 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa2p sa2 x2 vsf vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsa2n sa2 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa3p sa3 x3 vsf vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xsa3n sa3 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa4p sa4 x4 vsf vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96
xsa4n sa4 x4 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsa5p sa5 x5 vsf vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 nf=5 ad=3.3408 as=3.3408 pd=24.78 ps=24.78
xsa5n sa5 x5 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsa6p sa6 x6 vsf vdd sky130_fd_pr__pfet_01v8 w=38.4 l=0.15 nf=10 ad=5.568 as=6.6816 pd=41.3 ps=49.56
xsa6n sa6 x6 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xsa7p sa7 x7 vsf vdd sky130_fd_pr__pfet_01v8 w=76.8 l=0.15 nf=20 ad=11.136 as=12.2496 pd=82.6 ps=90.86
xsa7n sa7 x7 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
xsb0p sb0 y0 vsf vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xsb0n sb0 y0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb1p sb1 y1 vsf vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsb1n sb1 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb2p sb2 y2 vsf vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb2n sb2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb3p sb3 y3 vsf vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xsb3n sb3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb4p sb4 y4 vsf vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=3 ad=1.856 as=1.856 pd=13.96 ps=13.96
xsb4n sb4 y4 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsb5p sb5 y5 vsf vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 nf=5 ad=3.3408 as=3.3408 pd=24.78 ps=24.78
xsb5n sb5 y5 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsb6p sb6 y6 vsf vdd sky130_fd_pr__pfet_01v8 w=38.4 l=0.15 nf=10 ad=5.568 as=6.6816 pd=41.3 ps=49.56
xsb6n sb6 y6 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xsb7p sb7 y7 vsf vdd sky130_fd_pr__pfet_01v8 w=76.8 l=0.15 nf=20 ad=11.136 as=12.2496 pd=82.6 ps=90.86
xsb7n sb7 y7 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96

* retiming
* each inverted bit is passed on a short pulse after a ckv fall onto x, which holds it for a period and
* drives arm a. turn-on is a falling x, carried by the pass gate's wide nmos. y drives arm b
xi0p i0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0n i0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt0n i0 pulse x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt0p i0 pulseb x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr0 i0 x0 vss sky130_fd_pr__res_xhigh_po_0p35 l=200 $ about 1.1 mohm bleed that sets x at the operating point, where the pulse is undefined, and moves it by about 0.1 v before the pulse that takes a new code (ss_hot, 1.0 ghz)
xy0p y0 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xy0n y0 x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p i1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n i1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1n i1 pulse x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1p i1 pulseb x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1 i1 x1 vss sky130_fd_pr__res_xhigh_po_0p35 l=200 $ about 1.1 mohm bleed
xy1p y1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xy1n y1 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p i2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n i2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2n i2 pulse x2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2p i2 pulseb x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2 i2 x2 vss sky130_fd_pr__res_xhigh_po_0p35 l=200 $ about 1.1 mohm bleed
xy2p y2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xy2n y2 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p i3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n i3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt3n i3 pulse x3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3p i3 pulseb x3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr3 i3 x3 vss sky130_fd_pr__res_xhigh_po_0p35 l=200 $ about 1.1 mohm bleed
xy3p y3 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xy3n y3 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4p i4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4n i4 fine4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4n i4 pulse x4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4p i4 pulseb x4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 i4 x4 vss sky130_fd_pr__res_xhigh_po_0p35 l=200 $ about 1.1 mohm bleed
xy4p y4 x4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xy4n y4 x4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi5p i5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi5n i5 fine5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5n i5 pulse x5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt5p i5 pulseb x5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr5 i5 x5 vss sky130_fd_pr__res_xhigh_po_0p35 l=200 $ about 1.1 mohm bleed
xy5p y5 x5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xy5n y5 x5 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xi6p i6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xi6n i6 fine6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt6n i6 pulse x6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt6p i6 pulseb x6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr6 i6 x6 vss sky130_fd_pr__res_xhigh_po_0p35 l=200 $ about 1.1 mohm bleed
xy6p y6 x6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xy6n y6 x6 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xh7ap h7a fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ taper to the input inverter, so the logic's kit buffer drives 3.75 um instead of 24 um and bit 7's slower edge reaches i7 about 40 ps sooner at ss_hot
xh7an h7a fine7 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xh7bp h7b h7a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xh7bn h7b h7a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi7p i7 h7b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ driven hard enough to move x fully within one pulse
xi7n i7 h7b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt7n i7 pulse x7 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xt7p i7 pulseb x7 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xr7 i7 x7 vss sky130_fd_pr__res_xhigh_po_0p35 l=200 $ about 1.1 mohm bleed
xy7p y7 x7 vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
xy7n y7 x7 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98

* pulse delay after the ckv fall
* the logic registers a code on the ckr that a ckv fall makes, and the code reaches i 0.5 to 1.1 ns after
* that fall over the corners. The pulse is held back so that it has closed before the code arrives and the
* next fall's pulse opens only after it, even at 1.1 ghz. The delay follows the corners as the retimer, the
* kit flop and the kit buffer do, which keeps both sides clear at every corner
xe1p e1 ckvb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ with the driver, holds the pulse back by about 0.2 ns at tt and 0.16 to 0.28 ns over the corners, so the pass gates conduct from 0.25 to 0.5 ns after a ckv fall at tt
xe1n e1 ckvb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2p e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe2n e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3p e3 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe3n e3 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe4p ckd e3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the nand and the width stages, about 12 ff
xe4n ckd e3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pulse generator on the delayed fall
* the nand's own low is too short and shallow to open the pmos pass gates, which left a rising x at about
* 1.0 v after the pulse and needing two or three more pulses, so both pass-gate lines are full-swing
* inverters behind it
xd1p d1 ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three minimum stages set the pulse width, about 215 ps at tt and 160 to 310 ps over the corners
xd1n d1 ckd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgp1 pulsen ckd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nand of ckd and its delayed inverse
xpgp2 pulsen d3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgn1 pulsen ckd pm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgn2 pm d3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpip pulse pulsen vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ drives the nmos pass gates and the pmos line's inverter, about 60 ff with their wire
xpin pulse pulsen vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpbp pulseb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives the pmos pass gates, about 35 ff with their wire
xpbn pulseb pulse vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cw_pulse pulse vss 10f $ wire estimate, pulse line along the eight bits
cw_pulseb pulseb vss 10f $ wire estimate, pulse line along the eight bits

* ring
xr1n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ minimum length keeps vr and the header's headroom low at 1.75 ghz
xr1p n2 n1 vr vr sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xr2n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xr2p n3 n2 vr vr sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xr3n n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xr3p n1 n3 vr vr sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
cw1 n1 vss 5f $ wire estimate, ring node to its bank
cw2 n2 vss 5f $ wire estimate, ring node to its bank
cw3 n3 vss 5f $ wire estimate, ring node to its bank and the output stage
xc0_1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ fixed load, sets the fastest band to about 1.6 ghz at tt
xc0_2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc0_3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* band banks, the same on every node
xc1_0 n1 b1_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05 m=1 $ unit, about 9 ff
xc1_1 n1 b1_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05 m=2
xc1_2 n1 b1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05 m=4
xc1_3 n1 b1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05 m=8
xc1_4 n1 b1_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05 m=16
xc2_0 n2 b2_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05 m=1
xc2_1 n2 b2_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05 m=2
xc2_2 n2 b2_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05 m=4
xc2_3 n2 b2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05 m=8
xc2_4 n2 b2_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05 m=16
xc3_0 n3 b3_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05 m=1
xc3_1 n3 b3_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05 m=2
xc3_2 n3 b3_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05 m=4
xc3_3 n3 b3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05 m=8
xc3_4 n3 b3_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05 m=16
xs1_0 b1_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron well under a stage delay, scaled with its capacitor
xs1_1 b1_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xs1_2 b1_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xs1_3 b1_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xs1_4 b1_4 band4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xs2_0 b2_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_1 b2_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xs2_2 b2_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xs2_3 b2_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xs2_4 b2_4 band4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xs3_0 b3_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_1 b3_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xs3_2 b3_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xs3_3 b3_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xs3_4 b3_4 band4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22

* output and local clock
xb1n ckvb n3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong pull-down puts the threshold inside the 1.3 v ring swing
xb1p ckvb n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n ckv ckvb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2p ckv ckvb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ outbuf, tdc, retimer and vcount inputs with their wire
cw_ckvb ckvb vss 4f $ wire estimate, to the output stage and the pulse delay

* wire estimates of the dac, retiming and bank nets, which grow with the bit's span
cw_sa0 sa0 vss 1.15f
cw_sb0 sb0 vss 1.15f
cw_i0 i0 vss 1.05f
cw_x0 x0 vss 1.05f
cw_y0 y0 vss 1.05f
cw_sa1 sa1 vss 1.3f
cw_sb1 sb1 vss 1.3f
cw_i1 i1 vss 1.1f
cw_x1 x1 vss 1.1f
cw_y1 y1 vss 1.1f
cw_sa2 sa2 vss 1.6f
cw_sb2 sb2 vss 1.6f
cw_i2 i2 vss 1.2f
cw_x2 x2 vss 1.2f
cw_y2 y2 vss 1.2f
cw_sa3 sa3 vss 2.2f
cw_sb3 sb3 vss 2.2f
cw_i3 i3 vss 1.4f
cw_x3 x3 vss 1.4f
cw_y3 y3 vss 1.4f
cw_sa4 sa4 vss 3.4f
cw_sb4 sb4 vss 3.4f
cw_i4 i4 vss 1.8f
cw_x4 x4 vss 1.8f
cw_y4 y4 vss 1.8f
cw_sa5 sa5 vss 5.8f
cw_sb5 sb5 vss 5.8f
cw_i5 i5 vss 2.6f
cw_x5 x5 vss 2.6f
cw_y5 y5 vss 2.6f
cw_sa6 sa6 vss 10.6f
cw_sb6 sb6 vss 10.6f
cw_i6 i6 vss 4.2f
cw_x6 x6 vss 4.2f
cw_y6 y6 vss 4.2f
cw_sa7 sa7 vss 20.2f
cw_sb7 sb7 vss 20.2f
cw_i7 i7 vss 7.4f
cw_x7 x7 vss 7.4f
cw_y7 y7 vss 7.4f
cw_e1 e1 vss 1f
cw_e2 e2 vss 1f
cw_e3 e3 vss 1f
cw_ckd ckd vss 2f
cw_h7a h7a vss 1.4f
cw_h7b h7b vss 2f
cw_d1 d1 vss 1f
cw_d2 d2 vss 1f
cw_d3 d3 vss 1f
cw_pm pm vss 1f
cw_pulsen pulsen vss 2f
cw_vsd vsd vss 1f
cw_bypassb bypassb vss 1f
cw_ibias ibias vss 5f $ from the bias block's edge to the diode and the filter
cw_b1_0 b1_0 vss 0.7f
cw_b1_1 b1_1 vss 0.9f
cw_b1_2 b1_2 vss 1.3f
cw_b1_3 b1_3 vss 2.1f
cw_b1_4 b1_4 vss 3.7f
cw_b2_0 b2_0 vss 0.7f
cw_b2_1 b2_1 vss 0.9f
cw_b2_2 b2_2 vss 1.3f
cw_b2_3 b2_3 vss 2.1f
cw_b2_4 b2_4 vss 3.7f
cw_b3_0 b3_0 vss 0.7f
cw_b3_1 b3_1 vss 0.9f
cw_b3_2 b3_2 vss 1.3f
cw_b3_3 b3_3 vss 2.1f
cw_b3_4 b3_4 vss 3.7f
.ends dco
