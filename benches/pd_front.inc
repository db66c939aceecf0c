* static codes, one kit buffer for each level
vcode_high code_high_src 0 {vdd}
rcode_high code_high_src code_high_in 50
xcode_high_buf code_high_in 0 0 vdd_logic vdd_logic code_high sky130_fd_sc_hd__buf_2
vcode_low code_low_src 0 0
rcode_low code_low_src code_low_in 50
xcode_low_buf code_low_in 0 0 vdd_logic vdd_logic code_low sky130_fd_sc_hd__buf_2

* reference
* the sine's phase is the voltage of an integrator in cycles, so that the rate (MHz) can be altered at a stop
* without a phase step, and so that a sweep can carry on the settling run's phase
vrate rate 0 {first_rate}
bphase 0 phase i = v(rate)*1e-3
cphase phase 0 1e-9
rphase phase 0 1e12
bref ref_src 0 v = {ref_amplitude}*sin(2*pi*v(phase))
rref ref_src ref_in 50

* bias, dco and receiver
xbias code_high ibias vdd 0 bias
xrefrx ref_in code_low fref vdd 0 refrx

* the output buffer is not in this netlist, so a kit inverter of about its input stands in on ckv
xoutbuf_in ckv 0 0 vdd vdd outbuf_y sky130_fd_sc_hd__inv_2
cw_ckv ckv 0 20f
cw_fref fref 0 20f
