.subckt refrx ref_in low fref vdd vss

* coupling and bias
xcin ref_in a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1 $ 1.8 pF, ten times the receiver input
xrfb a y vss sky130_fd_pr__res_xhigh_po_0p35 l=20 m=1 $ about 110 kohm, keeps the input high-pass well below 100 MHz
cwire ref_in vss 20f $ estimated wire load, pad to receiver

* main receiver
xmp y a mph vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 0.7 mA at the trip point
xmn y a mnf vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.7 mA at the trip point
xmh mph low vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ header, off in standby
xmf mnf lowb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ footer, off in standby

* standby receiver
xsp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum length for speed, about 12 uA at the trip point
xsn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum length for speed, about 12 uA at the trip point

* squaring
xqp z y qph vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one main unit, so its trip point tracks the bias
xqn z y qnf vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one main unit, so its trip point tracks the bias
xqh qph vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always on, copies the main header
xqf qnf vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always on, copies the main footer
xop fref z vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ edges near 150 ps into the tdc tree and retimer
xon fref z vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ edges near 150 ps into the tdc tree and retimer

* standby select
xlp lowb low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static select
xln lowb low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select

.ends refrx
