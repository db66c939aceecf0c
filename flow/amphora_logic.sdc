# ckr is the retimed reference: each fref edge is taken by the next ckv fall, so a cycle
# can lose up to one ckv period of the slowest band in use (3.02 ns, band 31 at ss_hot,
# dco bench, schematic) from the 10 ns reference period
set reference_period 10.0
set ckv_slowest 3.02
set period [expr {$reference_period - $ckv_slowest}]

# fref's high and low times lose at most 2.3% of the period to duty error (refrx bench,
# ff_cold, schematic), and ckr can lose one more ckv period from either
set fref_half_min [expr {$reference_period * (0.5 - 0.023)}]
set ckr_half_min [expr {$fref_half_min - $ckv_slowest}]

# six sigma of period jitter, with ckv's integrated jitter (8.20 ps at ss_hot, loop bench,
# model) on each of its two edges
set jitter 0.07

create_clock -name ckr -period $period [get_ports ckr]
set_clock_uncertainty -setup $jitter [get_clocks ckr]

# The TDC code, parity and count are taken on the falling edge and the codes on the next
# rising edge, so both half-cycle transfers are cut from half the period to the shortest
# high or low time.
set half_cut [expr {$period / 2.0 - $ckr_half_min + $jitter}]
set_clock_uncertainty -setup -rise_from [get_clocks ckr] -fall_to [get_clocks ckr] $half_cut
set_clock_uncertainty -setup -fall_from [get_clocks ckr] -rise_to [get_clocks ckr] $half_cut

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# transistor registers
# cnt comes from the count register on ckr, tdc_q and parity from the TDC's sense-amp flops
# on fref, which rises before ckr. Their clock-to-output delay is taken as the retimer's,
# the same kind of register (486 ps at ss_hot, retimer bench, schematic), and the TDC adds
# the fref tree's 320 ps.
set register_delay 0.49
set fref_tree 0.32
set_input_delay -max $register_delay -clock ckr [get_ports {cnt[*]}]
set_input_delay -max [expr {$register_delay + $fref_tree}] -clock ckr [get_ports {tdc_q[*] parity}]

# The hold check of a rise-to-fall transfer falls on the ckr fall before, which every new
# count or code follows by at least the shortest low time, so no earlier change is modelled.
set_input_delay -min 0 -clock ckr [get_ports {cnt[*] tdc_q[*] parity}]

# asynchronous inputs
# The host port passes two flops inside the logic, and the reset is asserted asynchronously.
# Each keeps a bound of one period, so that every bit of a write lands within a cycle.
set asynchronous_inputs [get_ports {host_address[*] host_data[*] host_write rstb}]
set_input_delay 0 -clock ckr $asynchronous_inputs
set_max_delay -ignore_clock_latency $period -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# outputs
# Every output settles within a period. The DCO codes must reach the DCO's kit buffers no
# later than from the dfxtp_1 that the dco bench launches them with (0.58 ns at the slow
# corner) plus 0.1 ns of clock insertion, to keep their margin to the next retiming pulse.
set code_budget 0.68
set_output_delay -max 0 -clock ckr [all_outputs]
set_output_delay -min 0 -clock ckr [all_outputs]
set_output_delay -max [expr {$period - $code_budget}] -clock ckr [get_ports {band[*] fine[*] park bypass}]
