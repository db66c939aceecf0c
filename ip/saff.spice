* sense-amplifier flop: strongarm latch and nand sr latch
.subckt saff d db clk q qb vdd vss

* strongarm latch
* drive clk with a sharp local edge (about 30 ps). While clk rises the precharge devices fight the tail,
* and their mismatch doubles the offset with a 70 ps edge.
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail, decision within 100 ps
xinp sp d tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ input pair area for under 20 mV sigma offset
xinn sn db tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ input pair area for under 20 mV sigma offset
xlnp outn outp sp vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ latch nmos, long for low mismatch
xlnn outp outn sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ latch nmos, long for low mismatch
xlpp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ latch pmos, long for low mismatch
xlpn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ latch pmos, long for low mismatch
xpon outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ precharge, minimum to limit contention with the tail
xpop outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ precharge, minimum to limit contention with the tail
xpsp sp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ precharge of the pair drains to clear memory
xpsn sn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ precharge of the pair drains to clear memory

* sr latch, set by outn low
* outn and outp drive the bottom of each nand stack, whose gate load does not depend on the held state.
xq1p q outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ nand pull-up, drives one kit input
xq2p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ nand pull-up, drives one kit input
xq1n q qb qm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ nand series stack
xq2n qm outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ nand series stack
xb1p qb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ nand pull-up, drives one kit input
xb2p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ nand pull-up, drives one kit input
xb1n qb q bm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ nand series stack
xb2n bm outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ nand series stack
cwoutp outp vss 0.3f $ estimated wire load, latch node
cwoutn outn vss 0.3f $ estimated wire load, latch node
cwq q vss 0.5f $ estimated wire load, output to the cell edge
cwqb qb vss 0.5f $ estimated wire load, output to the cell edge
.ends saff
