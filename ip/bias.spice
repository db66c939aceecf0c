.subckt bias en ibias vdd vss

* beta multiplier
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ reference diode at about 10 ua, long for matching with m2
xm2 vx vn vs vss sky130_fd_pr__nfet_01v8 w=5.2 l=2 ad=1.508 as=1.508 pd=10.98 ps=10.98 m=16 $ sixteen times m1, which doubles the drop across the source resistance and lowers the output noise by about a third
xm2c vp vnc vx vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ holds the drain of m2 while vp follows vdd
xm3 va vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ wide for a low overdrive, so that the cascode fits at 1.71 v
xm3c vp vpc va vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ low threshold like xpb, so that m3 keeps 0.32 to 0.5 v over the corners
xm4 vb vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ equal to m3
xm4c vn vpc vb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ equal to m3c
xra vs vm vss sky130_fd_pr__res_high_po_0p35 l=7.8 $ poly share of the source resistance, about 8.3 kohm
xme vm vg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ triode share on its own gate node, its rise with temperature cancels the mobility term
xrp vm vss vss sky130_fd_pr__res_high_po_0p35 l=18 $ carries the current alone in standby, about 19 kohm for about a third of the current

* triode gate
xm5 vd vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 $ long instead of cascoded, because the stack leaves only 0.37 v at ss, -40 c and 1.71 v
xsw vg enb vd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standby switch, outside the current path of the core
xgp vh vh vg vg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own well, weak inversion keeps vg under 1.35 v
xgn vh vh vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, with xgp sets how fast vg falls with temperature
xgd vg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the triode element off in standby

* cascode gates
xpb vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, keeps m3 and m4 at 0.3 v or more for a small supply term
xnb vpc vn vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ half of m1
xm6 ve vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ a quarter of m3
xm6c vnc vpc ve vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xnc vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ strong inversion, sets vnc for the wide-swing cascodes

* output sink
xm7 vf vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 $ 1.25 times m3, 12.5 ua into the sink diode
xm7c vk vpc vf vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
xmdc vk vnc vj vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 $ wide-swing cascode of the sink diode
xmd vj vk vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 $ low overdrive, about 0.1 v, so that the output cascode fits
xmoc ibias vnc vo vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 $ four times xmdc
xmo vo vk vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 $ four times xmd for 50 ua, within 0.1 % from 0.5 v at ibias

* enable
xip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
xmu st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 1.4 ua
xmt st vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ wide, holds st low at the standby current and -40 c
xms vp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the mirror on until the loop runs
xms2 vpc st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the cascodes together with the mirror

* wire estimates
cwvn vn vss 5f
cwvp vp vss 8f
cwvpc vpc vss 6f
cwvnc vnc vss 6f
cwvg vg vss 2f
cwvk vk vss 3f
cwvs vs vss 2f
.ends bias
