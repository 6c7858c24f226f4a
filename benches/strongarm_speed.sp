* strongarm decision time with 1 mV at its input, either way, the sensor at 8 nA driving sout
vsupply vdd 0 {vdd}
vtm tm_tester 0 {vdd}
rtm tm_tester tm 100

* sensor without the column, so sout sits lower than with one (0.29 V at ff, 125 C)
iical 0 ical 80n
cical ical 0 100p
rical ical 0 10g
xmir ical sbus 0 cal_mirror
xsns sbus sout tm vdd vdd 0 leak_sensor
csbus sbus 0 10f

* threshold from the tester through its 10k and 1p
vref ref_tester 0 dc 0.5
rref ref_tester ref 10k
cref ref 0 1p
vstb stb_tester 0 dc 0 pulse(0 {vdd} 10n 100p 100p 30n 1u)
rstb stb_tester stb 100
* the latch on a supply of its own, to read its current while STB is low
vlatch vdd_latch 0 {vdd}
xsa sout ref stb flag vdd_latch 0 strongarm
cflag flag 0 20f
.ic v(flag)=0 v(xsa.flagb)={vdd}

.control
set num_threads=1
option reltol=1e-4 method=gear
let supply = @vsupply[dc]
let half = supply/2
set half = $&half
op
let level = v(sout)
let below = level - 1m
let above = level + 1m
set below = $&below
set above = $&above
let sout_v = level
set sout_v = $&sout_v

* sout 1 mV above vth, FLAG must rise
alter vref dc = $below
save v(stb) v(flag) v(xsa.op) v(xsa.on) v(xsa.opb) i(vlatch)
tran 5p 45n 0 20p
meas tran t_strobe when v(stb)=$half rise=1
meas tran t_one when v(flag)=$half rise=1
meas tran loser_one min v(xsa.op) from=10n to=40n
meas tran idle avg i(vlatch) from=5n to=9.9n
let idle_na = -idle*1e9
set idle_na = $&idle_na
let one_ns = (t_one - t_strobe)*1e9
let one_ns_keep = one_ns
let loser_one_keep = loser_one/supply
set one_ns = $&one_ns_keep
set loser_one = $&loser_one_keep

* sout 1 mV below vth, OPB must rise and FLAG stay low
alter vref dc = $above
tran 5p 45n 0 20p
meas tran t_strobe when v(stb)=$half rise=1
meas tran t_zero when v(xsa.opb)=$half rise=1
meas tran loser_zero min v(xsa.on) from=10n to=40n
meas tran flag_zero max v(flag) from=10n to=40n
let zero_ns = (t_zero - t_strobe)*1e9
let loser_zero_of_supply = loser_zero/supply
let loser_one_of_supply = $loser_one
let sout_v = $sout_v
let one_ns = $one_ns
let idle_na = $idle_na
print sout_v idle_na one_ns zero_ns loser_one_of_supply loser_zero_of_supply flag_zero
.endc
.end
