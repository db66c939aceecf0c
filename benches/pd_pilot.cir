* dco pilot: the ring's period and high time at a list of settings, loaded as in the loop
.include pd_corner.inc
.include pd_pilot.inc
.option method=trap klu

* supplies through their bond wires
vip vip_src 0 {vdd}
rip vip_src vip_r 1
lip vip_r vdd 1n
cip vdd 0 200p
vlogic vlogic_src 0 {vdd}
rlogic vlogic_src vlogic_r 1
llogic vlogic_r vdd_logic 1n
clogic vdd_logic 0 200p

* static levels, one kit buffer each
vcode_high code_high_src 0 {vdd}
rcode_high code_high_src code_high_in 50
xcode_high_buf code_high_in 0 0 vdd_logic vdd_logic code_high sky130_fd_sc_hd__buf_2
vpark park_src 0 pwl(0 {vdd} 1n {vdd} 1.06n 0)
rpark park_src park_in 50
xpark_buf park_in 0 0 vdd_logic vdd_logic park sky130_fd_sc_hd__buf_2

* code bits, each through 50 ohm and a kit buffer; the control block sets their levels
vband0 band0_src 0 0
rband0 band0_src band0_in 50
xband0_buf band0_in 0 0 vdd_logic vdd_logic band0 sky130_fd_sc_hd__buf_2
vband1 band1_src 0 0
rband1 band1_src band1_in 50
xband1_buf band1_in 0 0 vdd_logic vdd_logic band1 sky130_fd_sc_hd__buf_2
vband2 band2_src 0 0
rband2 band2_src band2_in 50
xband2_buf band2_in 0 0 vdd_logic vdd_logic band2 sky130_fd_sc_hd__buf_2
vband3 band3_src 0 0
rband3 band3_src band3_in 50
xband3_buf band3_in 0 0 vdd_logic vdd_logic band3 sky130_fd_sc_hd__buf_2
vband4 band4_src 0 0
rband4 band4_src band4_in 50
xband4_buf band4_in 0 0 vdd_logic vdd_logic band4 sky130_fd_sc_hd__buf_2
vfine0 fine0_src 0 0
rfine0 fine0_src fine0_in 50
xfine0_buf fine0_in 0 0 vdd_logic vdd_logic fine0 sky130_fd_sc_hd__buf_2
vfine1 fine1_src 0 0
rfine1 fine1_src fine1_in 50
xfine1_buf fine1_in 0 0 vdd_logic vdd_logic fine1 sky130_fd_sc_hd__buf_2
vfine2 fine2_src 0 0
rfine2 fine2_src fine2_in 50
xfine2_buf fine2_in 0 0 vdd_logic vdd_logic fine2 sky130_fd_sc_hd__buf_2
vfine3 fine3_src 0 0
rfine3 fine3_src fine3_in 50
xfine3_buf fine3_in 0 0 vdd_logic vdd_logic fine3 sky130_fd_sc_hd__buf_2
vfine4 fine4_src 0 0
rfine4 fine4_src fine4_in 50
xfine4_buf fine4_in 0 0 vdd_logic vdd_logic fine4 sky130_fd_sc_hd__buf_2
vfine5 fine5_src 0 0
rfine5 fine5_src fine5_in 50
xfine5_buf fine5_in 0 0 vdd_logic vdd_logic fine5 sky130_fd_sc_hd__buf_2
vfine6 fine6_src 0 0
rfine6 fine6_src fine6_in 50
xfine6_buf fine6_in 0 0 vdd_logic vdd_logic fine6 sky130_fd_sc_hd__buf_2
vfine7 fine7_src 0 0
rfine7 fine7_src fine7_in 50
xfine7_buf fine7_in 0 0 vdd_logic vdd_logic fine7 sky130_fd_sc_hd__buf_2

* bias and dco (the dco's instance is in pd_pilot.inc); the output buffer's input and the front end's
* wire load stand in on ckv
xbias code_high ibias vdd 0 bias
xoutbuf_in ckv 0 0 vdd vdd outbuf_y sky130_fd_sc_hd__inv_2
cload ckv 0 60f

.control
set num_threads=1
save v(ckv)

* first setting through the operating point
let k = 0
let lv = $vdd * (floor(bands[k]) - 2 * floor(bands[k] / 2))
alter vband0 dc = $&lv
let lv = $vdd * (floor(bands[k] / 2) - 2 * floor(bands[k] / 4))
alter vband1 dc = $&lv
let lv = $vdd * (floor(bands[k] / 4) - 2 * floor(bands[k] / 8))
alter vband2 dc = $&lv
let lv = $vdd * (floor(bands[k] / 8) - 2 * floor(bands[k] / 16))
alter vband3 dc = $&lv
let lv = $vdd * (floor(bands[k] / 16) - 2 * floor(bands[k] / 32))
alter vband4 dc = $&lv
let lv = $vdd * (floor(fines[k]) - 2 * floor(fines[k] / 2))
alter vfine0 dc = $&lv
let lv = $vdd * (floor(fines[k] / 2) - 2 * floor(fines[k] / 4))
alter vfine1 dc = $&lv
let lv = $vdd * (floor(fines[k] / 4) - 2 * floor(fines[k] / 8))
alter vfine2 dc = $&lv
let lv = $vdd * (floor(fines[k] / 8) - 2 * floor(fines[k] / 16))
alter vfine3 dc = $&lv
let lv = $vdd * (floor(fines[k] / 16) - 2 * floor(fines[k] / 32))
alter vfine4 dc = $&lv
let lv = $vdd * (floor(fines[k] / 32) - 2 * floor(fines[k] / 64))
alter vfine5 dc = $&lv
let lv = $vdd * (floor(fines[k] / 64) - 2 * floor(fines[k] / 128))
alter vfine6 dc = $&lv
let lv = $vdd * (floor(fines[k] / 128) - 2 * floor(fines[k] / 256))
alter vfine7 dc = $&lv

stop when time > $settle_time
tran 1p $pilot_limit 0 $max_step
delete all

* the first block counts its rises; every later window ends by time, at the rises it needs plus one at
* 1.25 or 1.5 times a measured period, and is measured by counting rises, so windows hold a number of periods
* whatever the band. pilot_limit only ends a ring that has stopped
let start = time[length(time) - 1]

* the first setting runs in blocks of block_rises rises until two blocks agree within settled_share, at
* least min_blocks and at most max_blocks. a high time is the mean over the window's whole periods
let block = 0
let change = 1
let last = 0
let count = $block_rises
while block < $max_blocks and (block < $min_blocks or change > $settled_share)
  let t0 = start
  if block > 0
    let t0 = time[length(time) - 1]
    let until = t0 + (count + 1) * 1.25 * estimate
    stop when time > $&until
    resume
    delete all
  else
    repeat $block_rises
      stop when v(ckv) < $low
      resume
      delete all
      stop when v(ckv) > $half
      resume
      delete all
    end
  end
  meas tran span trig v(ckv) val=$half td=$&t0 rise=1 targ v(ckv) val=$half td=$&t0 rise=$&count
  let period = span / (count - 1)
  let i = 1
  let highs = 0
  while i < count
    meas tran rise_at when v(ckv)=$half td=$&t0 rise=$&i
    meas tran fall_at when v(ckv)=$half td=$&rise_at fall=1
    let highs = highs + fall_at - rise_at
    let i = i + 1
  end
  let high = highs / (count - 1)
  if block > 0
    let change = abs(period / last - 1)
  end
  echo block $&block time $&t0 period $&period high $&high
  let last = period
  let estimate = period
  let block = block + 1
end
let b = bands[0]
let f = fines[0]
echo setting 0 band $&b fine $&f period $&period high $&high

* every further setting estimates its period from its third rise, skips skip_rises and measures over window_rises
let count = $window_rises
let k = 1
while k < $settings
  let lv = $vdd * (floor(bands[k]) - 2 * floor(bands[k] / 2))
  alter vband0 dc = $&lv
  let lv = $vdd * (floor(bands[k] / 2) - 2 * floor(bands[k] / 4))
  alter vband1 dc = $&lv
  let lv = $vdd * (floor(bands[k] / 4) - 2 * floor(bands[k] / 8))
  alter vband2 dc = $&lv
  let lv = $vdd * (floor(bands[k] / 8) - 2 * floor(bands[k] / 16))
  alter vband3 dc = $&lv
  let lv = $vdd * (floor(bands[k] / 16) - 2 * floor(bands[k] / 32))
  alter vband4 dc = $&lv
  let lv = $vdd * (floor(fines[k]) - 2 * floor(fines[k] / 2))
  alter vfine0 dc = $&lv
  let lv = $vdd * (floor(fines[k] / 2) - 2 * floor(fines[k] / 4))
  alter vfine1 dc = $&lv
  let lv = $vdd * (floor(fines[k] / 4) - 2 * floor(fines[k] / 8))
  alter vfine2 dc = $&lv
  let lv = $vdd * (floor(fines[k] / 8) - 2 * floor(fines[k] / 16))
  alter vfine3 dc = $&lv
  let lv = $vdd * (floor(fines[k] / 16) - 2 * floor(fines[k] / 32))
  alter vfine4 dc = $&lv
  let lv = $vdd * (floor(fines[k] / 32) - 2 * floor(fines[k] / 64))
  alter vfine5 dc = $&lv
  let lv = $vdd * (floor(fines[k] / 64) - 2 * floor(fines[k] / 128))
  alter vfine6 dc = $&lv
  let lv = $vdd * (floor(fines[k] / 128) - 2 * floor(fines[k] / 256))
  alter vfine7 dc = $&lv
  let t0 = time[length(time) - 1]
  repeat 3
    stop when v(ckv) < $low
    resume
    delete all
    stop when v(ckv) > $half
    resume
    delete all
  end
  meas tran estimate trig v(ckv) val=$half td=$&t0 rise=2 targ v(ckv) val=$half td=$&t0 rise=3
  let until = time[length(time) - 1] + $skip_rises * estimate
  stop when time > $&until
  resume
  delete all
  let t0 = time[length(time) - 1]
  let until = t0 + (count + 1) * 1.5 * estimate
  stop when time > $&until
  resume
  delete all
  meas tran span trig v(ckv) val=$half td=$&t0 rise=1 targ v(ckv) val=$half td=$&t0 rise=$&count
  let period = span / (count - 1)
  let i = 1
  let highs = 0
  while i < count
    meas tran rise_at when v(ckv)=$half td=$&t0 rise=$&i
    meas tran fall_at when v(ckv)=$half td=$&rise_at fall=1
    let highs = highs + fall_at - rise_at
    let i = i + 1
  end
  let high = highs / (count - 1)
  let b = bands[k]
  let f = fines[k]
  echo setting $&k band $&b fine $&f period $&period high $&high
  let k = k + 1
end
quit
.endc
.end
