* tt: the vcount bench's pilot for a run by hand; the benches write their own in each run folder
* pilot settings (band/fine): 0/255
xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 park code_high ibias ckv vdd 0 dco
.control
set vdd = 1.8
set half = 0.9
set low = 0.54
set settle_time = 5e-08
set pilot_limit = 6e-06
set max_step = 1.5e-11
set block_rises = 14
set min_blocks = 1
set max_blocks = 1
set settled_share = 0.002
set skip_rises = 24
set window_rises = 9
set settings = 1
compose bands values 0 0
compose fines values 255 0
.endc
