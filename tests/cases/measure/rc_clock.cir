rc-filtered 1 GHz clock with a resistive supply load
vdd vdd 0 dc 1.8
vin in 0 pulse(0 1.8 0.2n 50p 50p 0.45n 1n)
r1 in out 1k
c1 out 0 100f
rload vdd out 20k

.control
set wr_singlescale
set wr_vecnames
tran 20p 5n
wrdata rc_clock.txt v(in) v(out) i(vdd)
meas tran delay trig v(in) val=0.9 rise=2 targ v(out) val=0.9 rise=2
meas tran iavg avg i(vdd) from=1n to=4n
meas tran outfall when v(out)=0.9 fall=3
.endc
.end
