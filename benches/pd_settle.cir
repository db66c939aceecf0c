* pd settling run: bias, dco and receiver alone, whose end state starts a sweep
.include pd_corner.inc
.include pd_run.inc
.include pd_front.inc
* the sweeps' trtol, so that steps cut here are the failed Newton solves of the dco and not truncation
.option method=trap klu trtol=25

* supplies through their bond wires
vip vip_src 0 {vdd}
rip vip_src vip_r 1
lip vip_r vdd 1n
cip vdd 0 200p
vlogic vlogic_src 0 {vdd}
rlogic vlogic_src vlogic_r 1
llogic vlogic_r vdd_logic 1n
clogic vdd_logic 0 200p

* park through the operating point, released at 1 ns
vpark park_src 0 pwl(0 {vdd} 1n {vdd} 1.06n 0)
rpark park_src park_in 50
xpark_buf park_in 0 0 vdd_logic vdd_logic park sky130_fd_sc_hd__buf_2

* kit inverters and 60 fF stand in for the front end's load on ckv and fref
xckv_load ckv 0 0 vdd vdd ckv_load_y sky130_fd_sc_hd__inv_2
cckv_load ckv 0 60f
xfref_load fref 0 0 vdd vdd fref_load_y sky130_fd_sc_hd__inv_2
.ic v(phase)=0

.control
set num_threads=1
set filetype=ascii
* only the last count_window is kept. The solver's counts at its start and at the end give the steps cut by the
* running ring, without park's release; a stop is checked only at kept points
let keep_from = $settle_stop - $count_window
stop when time > $&keep_from
tran 1p $settle_stop $&keep_from 30p
rusage tranpoints traniter rejected
delete all
resume
rusage tranpoints traniter rejected
write pd_settled.raw
quit
.endc
.end
