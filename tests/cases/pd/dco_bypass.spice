* dco with a filter bypass
.subckt dco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 park bypass ibias ckv vdd vss
.ends dco
