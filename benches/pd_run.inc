* tt, 1.1 GHz: the settings of a run by hand; the bench writes its own in each run folder
* 1.1 GHz: band 5 fine 128
.param first_rate=99.172777 ref_amplitude=0.5
xdco code_high code_low code_high code_low code_low code_low code_low code_low code_low code_low code_low code_low code_high park ibias ckv vdd 0 dco
.control
set settle_stop = 1e-07
set measure_from = 6e-09
set measure_to = 1.48870752e-08
set correct_at = 1.08360307e-07
set sweep_stop = 2.01833539e-07
set half = 0.9
set periods = 6
set rises = 7
set long_periods = 93
set long_rises = 94
set fcw = 11
set samples = 16
.endc
