* latch toggle point on one current, searched after a decision of 1 and after a decision of 0
.include $ROOT/spice/read_column.spice

vsupply vdd 0 {vdd}
vtm tm_tester 0 {vdd}
rtm tm_tester tm 100

* column and sensor
vical ical_set 0 80n
bical 0 ical i = v(ical_set)
cical ical 0 100p
rical ical 0 10g
xmir ical sbus 0 cal_mirror
xsns sbus sout tm vdd vdd 0 leak_sensor
csbus sbus 0 10f
vpch pch 0 0
vsel sel_tester 0 {vdd}
rsel sel_tester sel 100
rwl wl_off 0 100
xcol wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wbl wblb pch sel rd sbus vdd 0 read_column
crd rd 0 5f
xsw1 0 0 sbus vdd 0 column_switch
xsw2 0 0 sbus vdd 0 column_switch
xsw3 0 0 sbus vdd 0 column_switch
xsw4 0 0 sbus vdd 0 column_switch
xsw5 0 0 sbus vdd 0 column_switch
xsw6 0 0 sbus vdd 0 column_switch
xsw7 0 0 sbus vdd 0 column_switch
xsw8 0 0 sbus vdd 0 column_switch
xsw9 0 0 sbus vdd 0 column_switch
xsw10 0 0 sbus vdd 0 column_switch
xsw11 0 0 sbus vdd 0 column_switch
xsw12 0 0 sbus vdd 0 column_switch
xsw13 0 0 sbus vdd 0 column_switch
xsw14 0 0 sbus vdd 0 column_switch
xsw15 0 0 sbus vdd 0 column_switch

* the tester holds vth at the first level through the first strobe and moves it to the probe at 45 ns
vfirst first 0 0
vprobe probe 0 0
bvth vth_tester 0 v = v(probe) + (v(first) - v(probe))*max(0, min(1, (46n - time)/1n))
rvth vth_tester vth 10k
cvth vth 0 1p

* strobes at 10 and 100 ns, 30 ns wide
xsa sout vth stb flag vdd 0 strongarm
cflag flag 0 20f
vstb stb_tester 0 pulse(0 {vdd} 10n 100p 100p 30n 90n)
rstb stb_tester stb 100

.nodeset v(xcol.xb0.q)={vdd} v(xcol.xb0.qb)=0 v(xcol.xb1.q)={vdd} v(xcol.xb1.qb)=0
.nodeset v(xcol.xb2.q)={vdd} v(xcol.xb2.qb)=0 v(xcol.xb3.q)={vdd} v(xcol.xb3.qb)=0
.nodeset v(xcol.xb4.q)={vdd} v(xcol.xb4.qb)=0 v(xcol.xb5.q)={vdd} v(xcol.xb5.qb)=0
.nodeset v(xcol.xb6.q)={vdd} v(xcol.xb6.qb)=0 v(xcol.xb7.q)={vdd} v(xcol.xb7.qb)=0
.nodeset v(xcol.xb8.q)={vdd} v(xcol.xb8.qb)=0 v(xcol.xb9.q)={vdd} v(xcol.xb9.qb)=0
.nodeset v(xcol.xb10.q)={vdd} v(xcol.xb10.qb)=0 v(xcol.xb11.q)={vdd} v(xcol.xb11.qb)=0
.nodeset v(xcol.xb12.q)={vdd} v(xcol.xb12.qb)=0 v(xcol.xb13.q)={vdd} v(xcol.xb13.qb)=0
.nodeset v(xcol.xb14.q)={vdd} v(xcol.xb14.qb)=0 v(xcol.xb15.q)={vdd} v(xcol.xb15.qb)=0
.nodeset v(flag)=0 v(xsa.flagb)={vdd}

.control
set num_threads=1
option reltol=1e-4 method=gear
let supply = @vsupply[dc]
let half = supply/2
set half = $&half

* transimpedance from 1 nA more on sbus
alter vical dc = 90n
op
let upper = v(sout)
set upper = $&upper
alter vical dc = 80n
op
let level = v(sout)
let mv_per_na = ($upper - level)*1e3
let sout_v = level
set level = $&level
set mv_per_na = $&mv_per_na
set sout_v = $&sout_v

* every search vector lives in the const plot, since each strobe pair is its own transient
setplot const

* binary search of the probe over 64 mV around sout, 11 strobes each
let thresholds = vector(2)
let outside = 0
let previous = 0
while previous < 2
  let low = $level - 32m
  let high = $level + 32m
  let first_level = $level - 30m + previous*60m
  alter vfirst dc = $&first_level
  let step = 0
  while step < 11
    let middle = (low + high)/2
    alter vprobe dc = $&middle
    tran 5p 135n 0 20p
    let decision = v(flag)[length(v(flag)) - 1]
    set decision = $&decision
    destroy
    setplot const
    if $decision > $half
      let low = middle
    else
      let high = middle
    end
    let step = step + 1
  end
  let thresholds[previous] = ((low + high)/2 - $level)*1e3

  * the first strobe sits 30 mV from sout, so a toggle point beyond 28 mV is not bracketed
  if abs(thresholds[previous]) > 28
    let outside = outside + 1
  end
  let previous = previous + 1
end

let after_one_mv = thresholds[0]
let after_zero_mv = thresholds[1]
let difference_mv = after_one_mv - after_zero_mv
let difference_na = difference_mv/$mv_per_na
let sout_v = $sout_v
let mv_per_na = $mv_per_na
if outside > 0
  echo "toggle point outside the search window: $&after_one_mv and $&after_zero_mv mV from sout"
else
  print sout_v mv_per_na after_one_mv after_zero_mv difference_mv difference_na
end
.endc
.end
