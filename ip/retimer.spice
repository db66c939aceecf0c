.subckt retimer fref ckv park ckr vdd vss

* flop clock and data
xckp clk ckv vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 m=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ sharp flop clock, about 35 ps, for the flop offset
xckn clk ckv vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 m=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ sharp flop clock, about 35 ps, for the flop offset
xfbp frefb fref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 100 MHz data
xfbn frefb fref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 100 MHz data
xfdp frefd frefb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delays fref at the switch past the latch closing
xfdn frefd frefb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delays fref at the switch past the latch closing
xflop fref frefb clk q qb vdd vss saff

* flop output masked by park
xxp1 xm qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor pull-up, twice the nmos
xxp2 x park xm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor pull-up, twice the nmos
xxn1 x qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xxn2 x park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* latch enable, high while fref and the flop output are low
xep1 em fref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor pull-up, twice the nmos
xep2 en x em vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor pull-up, twice the nmos
xen1 en fref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xen2 en x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xebp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xebn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* park select latch
* the select changes only while both switch inputs are low, so no runt reaches ckr
xlp1 lpm park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, clocked inverter
xlp2 selb enb lpm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, clocked inverter
xln2 selb en lnm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked inverter
xln1 lnm park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked inverter
xsp sel selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xsn sel selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkp1 kpm sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper loses to the clocked inverter
xkp2 selb en kpm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper loses to the clocked inverter
xkn2 selb enb knm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper loses to the clocked inverter
xkn1 knm sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper loses to the clocked inverter

* flop output hold
* a parked dco can leave the flop holding a one, so park forces its output low once fref is low
xhp1 pf park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xhp2 pf frefb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xhn1 pf park hm vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
xhn2 hm frefb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack

* changeover switch
xgp1 qhb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, to keep the load on q small
xgp2 qhb selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static inputs
xgp3 qhb pf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static inputs
xgn1 qhb q gm1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack on the ckr path
xgn2 gm1 selb gm2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack on the ckr path
xgn3 gm2 pf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack on the ckr path
xfp1 fsb frefd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xfp2 fsb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xfn1 fsb frefd fm vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
xfn2 fm sel vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
xop1 ckr qhb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 30 fF and a kit input in under 100 ps
xop2 ckr fsb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 30 fF and a kit input in under 100 ps
xon1 ckr qhb om vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two-high stack
xon2 om fsb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two-high stack

* wire estimates
cwclk clk vss 2f $ estimated wire load, clock inverter to flop
cwfrefb frefb vss 1f $ estimated wire load, local
cwfrefd frefd vss 1f $ estimated wire load, local
cwqhb qhb vss 1f $ estimated wire load, local
cwfsb fsb vss 1f $ estimated wire load, local
cwckr ckr vss 3f $ estimated wire load, driver to the port

.ends retimer
