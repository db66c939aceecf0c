.subckt outbuf ckv clk_out vdd vss

xp1 s1 ckv vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input under 10 fF on ckv
xn1 s1 ckv vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ input under 10 fF on ckv
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 m=3 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ fan-out 4
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 m=3 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ fan-out 4
xp3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 m=7 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ fan-out 4
xn3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 m=7 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ fan-out 4
xp4 clk_out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=19 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ edges under 100 ps into 0.5 pF at ss_hot
xn4 clk_out s3 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 m=19 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ edges under 100 ps into 0.5 pF at ss_hot
cws1 s1 vss 2f $ estimated wire load, between stages
cws2 s2 vss 4f $ estimated wire load, between stages
cws3 s3 vss 8f $ estimated wire load, across the wide last stage

.ends outbuf
