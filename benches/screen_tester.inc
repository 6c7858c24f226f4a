* tester side of the leakage screen: threshold pin, defect leak, strobe loop

* the tester's two search registers. Each starts at VDD/2 and integrates its step pulses,
* upward while FLAG is high and downward while it is low, so a register holds the
* binary search of the VTH at which FLAG toggles. A tester that reads FLAG and sets VTH
* from the control language would stop and resume the transient at every strobe, and a
* resumed transient in ngspice 45 drops every breakpoint within 5e-5 of its maximum step
* (1 ns here) and then steps across the strobe's edges
VHALF tester_half 0 {vdd/2}
RREGB tester_b tester_half 1e15
CREGB tester_b 0 100p
BREGB 0 tester_b I=100p*{vdd}*v(tester_step_b)*tanh((v(flag)-{vdd/2})/0.01)/{step_time}
RREGA tester_a tester_half 1e15
CREGA tester_a 0 100p
BREGA 0 tester_a I=100p*{vdd}*v(tester_step_a)*tanh((v(flag)-{vdd/2})/0.01)/{step_time}

BVTH vth_tester 0 V=v(tester_select)*v(tester_b)+(1-v(tester_select))*v(tester_a)
RVTH vth_tester vth 10k
CVTH vth 0 1p

* the defect: idef out of one read bitline while that bitline stands above 0.1 V. a tolerance
* selects the column, because == between a substituted parameter and a typed number fails
* for some columns in ngspice 45
.param defect_column=9 idef=16n
.csparam defect=defect_column
.csparam defect_set={idef}
.csparam supply={vdd}
BDEF0 xdut.xcol0.rbl 0 I={idef}*tanh(max(v(xdut.xcol0.rbl),0)/0.05)*(abs({defect_column}-0)<0.5)
BDEF1 xdut.xcol1.rbl 0 I={idef}*tanh(max(v(xdut.xcol1.rbl),0)/0.05)*(abs({defect_column}-1)<0.5)
BDEF2 xdut.xcol2.rbl 0 I={idef}*tanh(max(v(xdut.xcol2.rbl),0)/0.05)*(abs({defect_column}-2)<0.5)
BDEF3 xdut.xcol3.rbl 0 I={idef}*tanh(max(v(xdut.xcol3.rbl),0)/0.05)*(abs({defect_column}-3)<0.5)
BDEF4 xdut.xcol4.rbl 0 I={idef}*tanh(max(v(xdut.xcol4.rbl),0)/0.05)*(abs({defect_column}-4)<0.5)
BDEF5 xdut.xcol5.rbl 0 I={idef}*tanh(max(v(xdut.xcol5.rbl),0)/0.05)*(abs({defect_column}-5)<0.5)
BDEF6 xdut.xcol6.rbl 0 I={idef}*tanh(max(v(xdut.xcol6.rbl),0)/0.05)*(abs({defect_column}-6)<0.5)
BDEF7 xdut.xcol7.rbl 0 I={idef}*tanh(max(v(xdut.xcol7.rbl),0)/0.05)*(abs({defect_column}-7)<0.5)
BDEF8 xdut.xcol8.rbl 0 I={idef}*tanh(max(v(xdut.xcol8.rbl),0)/0.05)*(abs({defect_column}-8)<0.5)
BDEF9 xdut.xcol9.rbl 0 I={idef}*tanh(max(v(xdut.xcol9.rbl),0)/0.05)*(abs({defect_column}-9)<0.5)
BDEF10 xdut.xcol10.rbl 0 I={idef}*tanh(max(v(xdut.xcol10.rbl),0)/0.05)*(abs({defect_column}-10)<0.5)
BDEF11 xdut.xcol11.rbl 0 I={idef}*tanh(max(v(xdut.xcol11.rbl),0)/0.05)*(abs({defect_column}-11)<0.5)
BDEF12 xdut.xcol12.rbl 0 I={idef}*tanh(max(v(xdut.xcol12.rbl),0)/0.05)*(abs({defect_column}-12)<0.5)
BDEF13 xdut.xcol13.rbl 0 I={idef}*tanh(max(v(xdut.xcol13.rbl),0)/0.05)*(abs({defect_column}-13)<0.5)
BDEF14 xdut.xcol14.rbl 0 I={idef}*tanh(max(v(xdut.xcol14.rbl),0)/0.05)*(abs({defect_column}-14)<0.5)
BDEF15 xdut.xcol15.rbl 0 I={idef}*tanh(max(v(xdut.xcol15.rbl),0)/0.05)*(abs({defect_column}-15)<0.5)

* gear integration: the trapezoidal rule stopped on 'timestep too small' at strobe edges
.option method=gear

* KLU gives the same thresholds and bits as the default solver to the last digit, with 3 to
* 22 % less CPU on the screen and typical benches
.option klu

.control
set num_threads=1
save v(flag) v(vth) v(tester_a) v(tester_b)
save @bdef0[i] @bdef1[i] @bdef2[i] @bdef3[i] @bdef4[i] @bdef5[i] @bdef6[i] @bdef7[i]
save @bdef8[i] @bdef9[i] @bdef10[i] @bdef11[i] @bdef12[i] @bdef13[i] @bdef14[i] @bdef15[i]
tran 0.5u $&screen_end 0 20u

let half = supply/2
let step = supply/(2^(search_strobes+1))
let flags = vector(16)*0
let unresolved = 0
let decided = 0
let search_unresolved = 0
let failed = 0
let defect_amps = 0
let points = length(time)

* FLAG at each strobe's read corner, 40 ns before the strobe falls, while the latch holds.
* a strobe counts only where its latch resolved and the timepoint read is its read corner or lies within 25 ns before it
let k = 0
while k < strobe_count
  let read = strobe_$&k + read_delay
  let at = floor(mean(time lt (read - 1e-12))*points + 0.5)
  if at > points - 1
    let at = points - 1
  end
  let level = v(flag)[at]
  let now = time[at]
  let applied = v(vth)[at]
  echo "strobe $&k at $&now s: vth $&applied V, flag $&level V"
  let settled = (abs(level-half) ge (supply/4))*(now ge (read - 25e-9))*(now le (read + 0.5e-9))

  if k < 2*search_strobes
    if settled < 0.5
      let search_unresolved = search_unresolved + 1
    end
  else
    let column = k - 2*search_strobes
    let flags[column] = level gt half
    if settled > 0.5
      let decided = decided + 1
    else
      let unresolved = unresolved + 1
    end
    if abs(column-defect) < 0.5
      let defect_amps = @bdef0[i][at]+@bdef1[i][at]+@bdef2[i][at]+@bdef3[i][at]+@bdef4[i][at]+@bdef5[i][at]+@bdef6[i][at]+@bdef7[i][at]
      let defect_amps = defect_amps+@bdef8[i][at]+@bdef9[i][at]+@bdef10[i][at]+@bdef11[i][at]+@bdef12[i][at]+@bdef13[i][at]+@bdef14[i][at]+@bdef15[i][at]
    end
  end
  let k = k + 1
end

* a search that ends within two steps of either limit is a failed calibration
let threshold_a = v(tester_a)[points-1]
let threshold_b = v(tester_b)[points-1]
if threshold_a < 2*step or threshold_a > supply-2*step
  let failed = failed + 1
end
if threshold_b < 2*step or threshold_b > supply-2*step
  let failed = failed + 1
end

let expected = vector(16)*0
let expected[defect] = 1
let wrong = mean(abs(flags-expected))*length(flags)
let flag_errors = wrong + unresolved
let flags_read = decided

* a search strobe that did not resolve leaves both thresholds undecided
if search_unresolved > 0
  echo "$&search_unresolved search strobes did not resolve"
  let failed = failed + 1
end
if failed > 0
  let flag_errors = 16
  let flags_read = 0
end

* a defect source that does not flow at its column voids the screen
if defect_amps < 0.9*defect_set
  echo "defect current at column $&defect is $&defect_amps A, not the set one"
  let flag_errors = 16
end
let defect_na = defect_amps*1e9
print threshold_a threshold_b defect_na
let column = 0
while column < 16
  let value = flags[column]
  echo "flag_$&column = $&value"
  let column = column + 1
end
print flag_errors flags_read
rusage time accept rejected
.endc
