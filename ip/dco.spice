.subckt dco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 park bypass ibias ckv vdd vss

* junction areas follow the drawn strips: drains on the inner strips of an nf device, and m units share
* both strips with their neighbours

* header mirror
xmd ibias ibias vsd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=47 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ diode, 1.06 ua a unit at 50 ua; long units for matching and output resistance
xmsd vsd vss vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ always on, copies the park switch drop at the header's current density
xmh vr vg vsh vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=580 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ 0.62 ma for the ring; stays saturated with vr at 1.4 v in the fastest band
xmcr vss vr vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ virtual supply decoupling, about 1.7 pf
cw_vr vr vss 15f $ wire estimate, virtual supply across the ring and the dac

* header gate filter
xrf ibias vg vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ about 150 kohm, corner about 70 khz at tt with xcf
xcf vdd vg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 m=10 ad=2.9 as=2.9 pd=20.29 ps=20.29 $ 15.7 pf from vg to vdd, above the 14 pf that the resistor noise needs; vg follows vdd above the corner
cw_vg vg vss 20f $ wire estimate, gate line along the header and the dac

* filter bypass
* the dummies are half size on the vg side and driven in antiphase, so the switch's channel charge
* lands on them instead of vg when bypass falls
xbn ibias bypass vg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass on, vg settles with a time constant of about 50 ns
xbp ibias bypassb vg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vg sits about 1.1 v below vdd, so the pmos half keeps the switch on at ss
xbnd vg bypassb vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy of xbn
xbpd vg bypass vg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy of xbp
xbip bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xbin bypassb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* park
xmps vsh park vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.15 nf=108 ad=78.3 as=79.75 pd=571.3 ps=581.9 $ cuts the header at its source, wide because its drop degenerates the mirror
xmk n1 park vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds n1 low once vr has drained
xmpf vsf park vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.15 nf=108 ad=78.3 as=79.75 pd=571.3 ps=581.9 $ cuts the dac; a separate supply keeps the dac switches' charge off the header's source
cw_vsh vsh vss 5f $ wire estimate
cw_vsf vsf vss 15f $ wire estimate, switched supply across the dac

* fine dac
* each bit switches its units at their sources, so no drain floats. arm a feeds vr, arm b feeds vss and
* is on while arm a is off, which keeps the gate charge on vg the same at every code. a source that is
* left floating at turn-off keeps feeding vr for tens of ns, so the n-device pulls it to vss.
xua0 vr vg sa0 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.64 ua; 255 units give a fine range of about 18% of the band
xua1 vr vg sa1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 m=2 ad=0.087 as=0.087 pd=0.89 ps=0.89
xua2 vr vg sa2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 m=4 ad=0.087 as=0.087 pd=0.89 ps=0.89
xua3 vr vg sa3 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 m=8 ad=0.087 as=0.087 pd=0.89 ps=0.89
xua4 vr vg sa4 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 m=16 ad=0.087 as=0.087 pd=0.89 ps=0.89
xua5 vr vg sa5 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 m=32 ad=0.087 as=0.087 pd=0.89 ps=0.89
xua6 vr vg sa6 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 m=64 ad=0.087 as=0.087 pd=0.89 ps=0.89
xua7 vr vg sa7 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 m=128 ad=0.087 as=0.087 pd=0.89 ps=0.89
xub0 vss vg sb0 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xub1 vss vg sb1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 m=2 ad=0.087 as=0.087 pd=0.89 ps=0.89
xub2 vss vg sb2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 m=4 ad=0.087 as=0.087 pd=0.89 ps=0.89
xub3 vss vg sb3 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 m=8 ad=0.087 as=0.087 pd=0.89 ps=0.89
xub4 vss vg sb4 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 m=16 ad=0.087 as=0.087 pd=0.89 ps=0.89
xub5 vss vg sb5 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 m=32 ad=0.087 as=0.087 pd=0.89 ps=0.89
xub6 vss vg sb6 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 m=64 ad=0.087 as=0.087 pd=0.89 ps=0.89
xub7 vss vg sb7 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 m=128 ad=0.087 as=0.087 pd=0.89 ps=0.89
xsa0 sa0 ga0 vsf vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um a unit, so every bit drops the same few mv
xsa1 sa1 ga1 vsf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa2 sa2 ga2 vsf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa3 sa3 ga3 vsf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsa4 sa4 ga4 vsf vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsa5 sa5 ga5 vsf vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsa6 sa6 ga6 vsf vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xsa7 sa7 ga7 vsf vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xka0 sa0 ga0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.25 um a unit
xka1 sa1 ga1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xka2 sa2 ga2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xka3 sa3 ga3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xka4 sa4 ga4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xka5 sa5 ga5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xka6 sa6 ga6 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xka7 sa7 ga7 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xsb0 sb0 gb0 vsf vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsb1 sb1 gb1 vsf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2 sb2 gb2 vsf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb3 sb3 gb3 vsf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsb4 sb4 gb4 vsf vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsb5 sb5 gb5 vsf vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsb6 sb6 gb6 vsf vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xsb7 sb7 gb7 vsf vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xkb0 sb0 gb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkb1 sb1 gb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkb2 sb2 gb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb3 sb3 gb3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkb4 sb4 gb4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xkb5 sb5 gb5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xkb6 sb6 gb6 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xkb7 sb7 gb7 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* fine code retiming
* tspc flops on the rising edge of ckl; qb is the inverted bit. a code that changes within about 50 ps of
* a ckl rise can be taken partly on one edge and partly on the next.
xf0a f0a fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf0b f0x ckl f0a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf0c f0x fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xf0d f0y ckl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf0e f0y f0x f0m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0f f0m ckl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf0g qb0 f0y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives about 10 ff
xf0h qb0 ckl f0n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf0i f0n f0y vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf1a f1a fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf1b f1x ckl f1a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf1c f1x fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xf1d f1y ckl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf1e f1y f1x f1m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1f f1m ckl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1g qb1 f1y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xf1h qb1 ckl f1n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf1i f1n f1y vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf2a f2a fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf2b f2x ckl f2a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf2c f2x fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xf2d f2y ckl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf2e f2y f2x f2m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2f f2m ckl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2g qb2 f2y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xf2h qb2 ckl f2n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf2i f2n f2y vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf3a f3a fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf3b f3x ckl f3a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf3c f3x fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xf3d f3y ckl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf3e f3y f3x f3m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf3f f3m ckl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf3g qb3 f3y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xf3h qb3 ckl f3n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf3i f3n f3y vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf4a f4a fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf4b f4x ckl f4a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf4c f4x fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xf4d f4y ckl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf4e f4y f4x f4m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf4f f4m ckl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf4g qb4 f4y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xf4h qb4 ckl f4n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf4i f4n f4y vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf5a f5a fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf5b f5x ckl f5a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf5c f5x fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xf5d f5y ckl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf5e f5y f5x f5m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf5f f5m ckl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf5g qb5 f5y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xf5h qb5 ckl f5n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf5i f5n f5y vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf6a f6a fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf6b f6x ckl f6a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf6c f6x fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xf6d f6y ckl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf6e f6y f6x f6m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf6f f6m ckl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf6g qb6 f6y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xf6h qb6 ckl f6n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf6i f6n f6y vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf7a f7a fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf7b f7x ckl f7a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf7c f7x fine7 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xf7d f7y ckl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf7e f7y f7x f7m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf7f f7m ckl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf7g qb7 f7y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xf7h qb7 ckl f7n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xf7i f7n f7y vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* switch drivers
* every bit has the same drivers and the same load on ga, so the a arms switch within a few ps of each other
xd0bp gb0 qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sized for bit 7's arm b switch and pull-down, about 100 ff
xd0bn gb0 qb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd0ap ga0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd0an ga0 gb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1bp gb1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1bn gb1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1ap ga1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1an ga1 gb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bp gb2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2bn gb2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2ap ga2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2an ga2 gb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3bp gb3 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3bn gb3 qb3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3ap ga3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3an ga3 gb3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4bp gb4 qb4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4bn gb4 qb4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4ap ga4 gb4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4an ga4 gb4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5bp gb5 qb5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5bn gb5 qb5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5ap ga5 gb5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5an ga5 gb5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6bp gb6 qb6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd6bn gb6 qb6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6ap ga6 gb6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd6an ga6 gb6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7bp gb7 qb7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd7bn gb7 qb7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7ap ga7 gb7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd7an ga7 gb7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa0 vss ga0 vss vss sky130_fd_pr__nfet_01v8 w=234.95 l=0.15 nf=118 ad=34.07 as=34.65 pd=269.2 ps=273.7 $ pads ga to bit 7's load; width set by simulation, since the switch drains add miller charge
xpa1 vss ga1 vss vss sky130_fd_pr__nfet_01v8 w=233.1 l=0.15 nf=118 ad=33.8 as=34.37 pd=267.3 ps=271.9
xpa2 vss ga2 vss vss sky130_fd_pr__nfet_01v8 w=229.4 l=0.15 nf=116 ad=33.26 as=33.84 pd=263 ps=267.6
xpa3 vss ga3 vss vss sky130_fd_pr__nfet_01v8 w=222 l=0.15 nf=112 ad=32.19 as=32.76 pd=254.5 ps=259
xpa4 vss ga4 vss vss sky130_fd_pr__nfet_01v8 w=207.2 l=0.15 nf=104 ad=30.04 as=30.62 pd=237.4 ps=241.9
xpa5 vss ga5 vss vss sky130_fd_pr__nfet_01v8 w=177.6 l=0.15 nf=90 ad=25.75 as=26.32 pd=203.7 ps=208.2
xpa6 vss ga6 vss vss sky130_fd_pr__nfet_01v8 w=118.4 l=0.15 nf=60 ad=17.17 as=17.74 pd=135.8 ps=140.3

* ring
xr1n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ minimum length, which keeps vr and the header's headroom low at 1.75 ghz
xr1p n2 n1 vr vr sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xr2n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ minimum length, which keeps vr and the header's headroom low at 1.75 ghz
xr2p n3 n2 vr vr sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xr3n n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ minimum length, which keeps vr and the header's headroom low at 1.75 ghz
xr3p n1 n3 vr vr sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
cw1 n1 vss 5f $ wire estimate, ring node to its bank
cw2 n2 vss 5f $ wire estimate, ring node to its bank
cw3 n3 vss 5f $ wire estimate, ring node to its bank
xc0_1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ fixed load, sets the fastest band to about 1.75 ghz at tt
xc0_2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc0_3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* band banks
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
xb3n ckl ckvb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3p ckl ckvb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ eight flops and their spine, about 40 ff
cw_ckl ckl vss 10f $ wire estimate, clock spine over the flops
cw_ckvb ckvb vss 2f $ wire estimate
.ends dco
