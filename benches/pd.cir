* pd sweep: receiver, retimer, tdc and counter on the dco, fref slid across one ckv period
.include pd_corner.inc
.include pd_run.inc
.include pd_front.inc
.include pd_state.inc
* trtol 25 and a 60 ps longest step halve the time of the default tolerance at tt, where they move the parity
* flop's point at 1.1 GHz by 42 ps against a 45 ps tdc step. Where the settling run shows the dco's retiming pulse
* failing Newton at such steps (ff_cold), the bench sets a 20 ps longest step instead
.option method=trap klu trtol=25

* supplies through their bond wires, carrying the settled currents
vip vip_src 0 {vdd}
rip vip_src vip_r 1
lip vip_r vdd 1n ic={ip_current}
cip vdd 0 200p
vlogic vlogic_src 0 {vdd}
rlogic vlogic_src vlogic_r 1
llogic vlogic_r vdd_logic 1n ic={logic_current}
clogic vdd_logic 0 200p

* park low, reset released at 4 ns
vpark park_src 0 0
rpark park_src park_in 50
xpark_buf park_in 0 0 vdd_logic vdd_logic park sky130_fd_sc_hd__buf_2
vrstb rstb_src 0 pwl(0 0 4n 0 4.06n {vdd})
rrstb rstb_src rstb_in 50
xrstb_buf rstb_in 0 0 vdd_logic vdd_logic rstb sky130_fd_sc_hd__buf_2

* front end, with the chain's window held open
xretimer fref ckv park ckr vdd 0 retimer
xtdc fref ckv tdc_open code_high lsb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20
+ q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 parity vdd 0 tdc
xvcount ckv ckr rstb code_low code_low code_low code_low code_high cnt0 cnt1 cnt2 cnt3 tdc_open lsb vdd 0 vcount
cw_ckr ckr 0 20f

* each output into one kit input, as into the logic's register
xq0_load q0 0 0 vdd_logic vdd_logic q0_y sky130_fd_sc_hd__inv_1
xq1_load q1 0 0 vdd_logic vdd_logic q1_y sky130_fd_sc_hd__inv_1
xq2_load q2 0 0 vdd_logic vdd_logic q2_y sky130_fd_sc_hd__inv_1
xq3_load q3 0 0 vdd_logic vdd_logic q3_y sky130_fd_sc_hd__inv_1
xq4_load q4 0 0 vdd_logic vdd_logic q4_y sky130_fd_sc_hd__inv_1
xq5_load q5 0 0 vdd_logic vdd_logic q5_y sky130_fd_sc_hd__inv_1
xq6_load q6 0 0 vdd_logic vdd_logic q6_y sky130_fd_sc_hd__inv_1
xq7_load q7 0 0 vdd_logic vdd_logic q7_y sky130_fd_sc_hd__inv_1
xq8_load q8 0 0 vdd_logic vdd_logic q8_y sky130_fd_sc_hd__inv_1
xq9_load q9 0 0 vdd_logic vdd_logic q9_y sky130_fd_sc_hd__inv_1
xq10_load q10 0 0 vdd_logic vdd_logic q10_y sky130_fd_sc_hd__inv_1
xq11_load q11 0 0 vdd_logic vdd_logic q11_y sky130_fd_sc_hd__inv_1
xq12_load q12 0 0 vdd_logic vdd_logic q12_y sky130_fd_sc_hd__inv_1
xq13_load q13 0 0 vdd_logic vdd_logic q13_y sky130_fd_sc_hd__inv_1
xq14_load q14 0 0 vdd_logic vdd_logic q14_y sky130_fd_sc_hd__inv_1
xq15_load q15 0 0 vdd_logic vdd_logic q15_y sky130_fd_sc_hd__inv_1
xq16_load q16 0 0 vdd_logic vdd_logic q16_y sky130_fd_sc_hd__inv_1
xq17_load q17 0 0 vdd_logic vdd_logic q17_y sky130_fd_sc_hd__inv_1
xq18_load q18 0 0 vdd_logic vdd_logic q18_y sky130_fd_sc_hd__inv_1
xq19_load q19 0 0 vdd_logic vdd_logic q19_y sky130_fd_sc_hd__inv_1
xq20_load q20 0 0 vdd_logic vdd_logic q20_y sky130_fd_sc_hd__inv_1
xq21_load q21 0 0 vdd_logic vdd_logic q21_y sky130_fd_sc_hd__inv_1
xq22_load q22 0 0 vdd_logic vdd_logic q22_y sky130_fd_sc_hd__inv_1
xq23_load q23 0 0 vdd_logic vdd_logic q23_y sky130_fd_sc_hd__inv_1
xq24_load q24 0 0 vdd_logic vdd_logic q24_y sky130_fd_sc_hd__inv_1
xq25_load q25 0 0 vdd_logic vdd_logic q25_y sky130_fd_sc_hd__inv_1
xq26_load q26 0 0 vdd_logic vdd_logic q26_y sky130_fd_sc_hd__inv_1
xq27_load q27 0 0 vdd_logic vdd_logic q27_y sky130_fd_sc_hd__inv_1
xq28_load q28 0 0 vdd_logic vdd_logic q28_y sky130_fd_sc_hd__inv_1
xq29_load q29 0 0 vdd_logic vdd_logic q29_y sky130_fd_sc_hd__inv_1
xq30_load q30 0 0 vdd_logic vdd_logic q30_y sky130_fd_sc_hd__inv_1
xq31_load q31 0 0 vdd_logic vdd_logic q31_y sky130_fd_sc_hd__inv_1
xparity_load parity 0 0 vdd_logic vdd_logic parity_y sky130_fd_sc_hd__inv_1
xckr_load ckr 0 0 vdd_logic vdd_logic ckr_y sky130_fd_sc_hd__inv_1
xcnt0_load cnt0 0 0 vdd_logic vdd_logic cnt0_y sky130_fd_sc_hd__inv_1
xcnt1_load cnt1 0 0 vdd_logic vdd_logic cnt1_y sky130_fd_sc_hd__inv_1
xcnt2_load cnt2 0 0 vdd_logic vdd_logic cnt2_y sky130_fd_sc_hd__inv_1
xcnt3_load cnt3 0 0 vdd_logic vdd_logic cnt3_y sky130_fd_sc_hd__inv_1

* the chain starts at its logic levels, so that no keeper pair starts balanced
.ic v(xtdc.g)={vdd} v(xtdc.fb)={vdd} v(xtdc.fr)=0 v(xtdc.fbr0)={vdd} v(xtdc.fbr1)={vdd} v(xtdc.ap2)=0 v(xtdc.bp2)={vdd} v(xtdc.ap1)={vdd}
.ic v(xtdc.bp1)=0 v(xtdc.a0)=0 v(xtdc.b0)={vdd} v(xtdc.a1)={vdd} v(xtdc.b1)=0 v(xtdc.a2)=0 v(xtdc.b2)={vdd} v(xtdc.a3)={vdd}
.ic v(xtdc.b3)=0 v(xtdc.a4)=0 v(xtdc.b4)={vdd} v(xtdc.a5)={vdd} v(xtdc.b5)=0 v(xtdc.a6)=0 v(xtdc.b6)={vdd} v(xtdc.a7)={vdd}
.ic v(xtdc.b7)=0 v(xtdc.a8)=0 v(xtdc.b8)={vdd} v(xtdc.a9)={vdd} v(xtdc.b9)=0 v(xtdc.a10)=0 v(xtdc.b10)={vdd} v(xtdc.a11)={vdd}
.ic v(xtdc.b11)=0 v(xtdc.a12)=0 v(xtdc.b12)={vdd} v(xtdc.a13)={vdd} v(xtdc.b13)=0 v(xtdc.a14)=0 v(xtdc.b14)={vdd} v(xtdc.a15)={vdd}
.ic v(xtdc.b15)=0 v(xtdc.a16)=0 v(xtdc.b16)={vdd} v(xtdc.a17)={vdd} v(xtdc.b17)=0 v(xtdc.a18)=0 v(xtdc.b18)={vdd} v(xtdc.a19)={vdd}
.ic v(xtdc.b19)=0 v(xtdc.a20)=0 v(xtdc.b20)={vdd} v(xtdc.a21)={vdd} v(xtdc.b21)=0 v(xtdc.a22)=0 v(xtdc.b22)={vdd} v(xtdc.a23)={vdd}
.ic v(xtdc.b23)=0 v(xtdc.a24)=0 v(xtdc.b24)={vdd} v(xtdc.a25)={vdd} v(xtdc.b25)=0 v(xtdc.a26)=0 v(xtdc.b26)={vdd} v(xtdc.a27)={vdd}
.ic v(xtdc.b27)=0 v(xtdc.a28)=0 v(xtdc.b28)={vdd} v(xtdc.a29)={vdd} v(xtdc.b29)=0 v(xtdc.a30)=0 v(xtdc.b30)={vdd} v(xtdc.a31)={vdd}
.ic v(xtdc.b31)=0 v(xtdc.a32)=0 v(xtdc.b32)={vdd} v(xtdc.a33)={vdd} v(xtdc.b33)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ckv) v(fref) v(ckr) v(parity) v(cnt0) v(cnt1) v(cnt2) v(cnt3)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
+ v(xtdc.ck0) v(xtdc.ckpar) v(xtdc.a0) v(xtdc.b0) v(xtdc.pa1) v(xtdc.pb1) v(xtdc.xfpar.outp) v(xtdc.xfpar.outn)
+ v(xretimer.clk) v(xretimer.frefb)

* the ckv period is measured once the front end has settled, and the reference period is then set to FCW
* plus 1/samples of a ckv period, so that fref slides across one whole period
stop when time > $measure_to
tran 1p $sweep_stop 0 $max_step uic
meas tran per0 trig v(ckv) val=$half td=$measure_from rise=1 targ v(ckv) val=$half td=$measure_from rise=$rises
let rate = 1e-6 / (per0 / $periods * ($fcw + 1 / $samples))
echo segment 0 period $&per0 rate $&rate
alter vrate = $&rate
delete all
stop when time > $correct_at
resume

* the period over the first half of the sweep sets the rate of the second, so that the whole sweep slips by
* its planned share although a few periods' mean is off by up to 0.1% at this step
meas tran per1 trig v(ckv) val=$half td=$measure_to rise=1 targ v(ckv) val=$half td=$measure_to rise=$long_rises
let period = per1 / $long_periods
let slipped = (1e-6 / rate - $fcw * period) / period
let second = 1e-6 / (period * ($fcw + 2 / $samples - slipped))
echo correction period $&per1 rate $&second
alter vrate = $&second
delete all
resume
rusage tranpoints traniter rejected
wrdata pd_sweep.txt v(ckv) v(fref) v(ckr) v(parity) v(cnt0) v(cnt1) v(cnt2) v(cnt3)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
+ v(xtdc.ck0) v(xtdc.ckpar) v(xtdc.a0) v(xtdc.b0) v(xtdc.pa1) v(xtdc.pb1) v(xtdc.xfpar.outp) v(xtdc.xfpar.outn)
+ v(xretimer.clk) v(xretimer.frefb)
quit
.endc
.end
