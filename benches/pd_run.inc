* tt, 1.1 GHz: the settings of a run by hand; the bench writes its own in each run folder
* 1.1 GHz: band 4 fine 126
.param first_rate=99.902766 ref_amplitude=0.5
xdco code_low code_low code_high code_low code_low code_low code_high code_high code_high code_high code_high code_high code_low park code_high ibias ckv vdd 0 dco
.control
set settle_stop = 5.17418321e-07
set measure_from = 6e-09
set measure_to = 1.48221374e-08
set correct_at = 1.07612361e-07
set sweep_stop = 2.00402585e-07
set half = 0.9
set periods = 6
set rises = 7
set long_periods = 93
set long_rises = 94
set fcw = 11
set samples = 16
.endc
