* strongarm input-referred noise, an estimate from .noise
vsupply vdd 0 {vdd}

* the sensor at 16 nA drives the latch input, vin only marks the input for the referral
vtm tm_tester 0 {vdd}
rtm tm_tester tm 100
iical 0 ical 160n
cical ical 0 100p
rical ical 0 10g
xmir ical sbus 0 cal_mirror
xsns sbus sout tm vdd vdd 0 leak_sensor
csbus sbus 0 10f
vin in sout dc 0 ac 1

* threshold from the tester through its 10k and 1p
vref ref_tester 0 dc 0.5
rref ref_tester ref 10k
cref ref 0 1p
vstb stb_tester 0 dc 0 pulse(0 {vdd} 1n 50p 50p 60n 120n)
rstb stb_tester stb 100
xsa in ref stb flag vdd 0 strongarm
cflag flag 0 20f
.ic v(flag)=0 v(xsa.flagb)={vdd}

.control
set num_threads=1
option reltol=1e-4 method=gear
let supply = @vsupply[dc]
let x_end = 0.6*supply
let x_bias = 0.7*supply
let stb_half = 0.5*supply
set supply = $&supply
set x_end = $&x_end
set x_bias = $&x_bias
set stb_half = $&stb_half

op
let level = v(sout)
alter vref dc = $&level

* integration time: strobe edge to the fall of x1 by 40 % of the supply
tran 1p 60n 0 5p
meas tran t_strobe when v(stb)=$stb_half rise=1
meas tran t_integrate when v(xsa.x1)=$x_end fall=1
let integration_ns = (t_integrate - t_strobe)*1e9
print integration_ns
let bandwidth = 1/(2*(t_integrate - t_strobe))
set bandwidth = $&bandwidth

* hold the strobe where the resets balance the pair, x1 at 70 % of the supply
dc vstb 0 $supply 1m
meas dc stb_bias when v(xsa.x1)=$x_bias fall=1
alter vstb dc = $&stb_bias

* input-referred density integrated to the bandwidth of the integration window
noise v(xsa.x1, xsa.x2) vin dec 20 1k $bandwidth
setplot noise2
let noise_mv = inoise_total*1e3
print noise_mv
.endc
.end
