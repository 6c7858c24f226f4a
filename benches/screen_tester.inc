* tester side of the leakage screen: threshold pin, defect leak, strobe loop

VVTH vth_tester 0 dc 0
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
save v(flag) v(vth)
save @bdef0[i] @bdef1[i] @bdef2[i] @bdef3[i] @bdef4[i] @bdef5[i] @bdef6[i] @bdef7[i]
save @bdef8[i] @bdef9[i] @bdef10[i] @bdef11[i] @bdef12[i] @bdef13[i] @bdef14[i] @bdef15[i]

* the latch sets FLAG on the side of more column current; sensor_sign is +1 where
* sout rises with current
let sensor_sign = 1
let half = supply/2
let step = supply/4096
let flags = vector(16)*0
let unresolved = 0
let failed = 0
let defect_amps = 0

* search on column 1 first, then column 0, both with ICAL applied
let low = 0
let high = supply
let vstart = (low+high)/2
alter vvth dc = $&vstart
let k = 0
* FLAG is read at the strobe's corner 40 ns before it falls, and VTH moves at once while the
* latch holds its decision; reading after the fall caught the SR latch in numerical glitches
let next = strobe_0 + read_delay - 1n
stop when time > $&next
tran 0.5u $&screen_end 0 20u
while k < strobe_count
  let level = v(flag)[length(v(flag))-1]
  let now = time[length(time)-1]
  let applied = v(vth)[length(v(vth))-1]
  echo "strobe $&k at $&now s: vth $&applied V, flag $&level V"
  let mid = (low+high)/2
  let over = level gt half

  if k < 2*search_strobes
    let up = (sensor_sign gt 0)*over + (sensor_sign lt 0)*(1-over)
    if up > 0.5
      let low = mid
    else
      let high = mid
    end
    let vnext = (low+high)/2
    if k = search_strobes-1
      let threshold_b = vnext
      if vnext < 2*step or vnext > supply-2*step
        let failed = failed + 1
      end
      let low = 0
      let high = supply
      let vnext = supply/2
    end
    if k = 2*search_strobes-1
      let threshold_a = vnext
      if vnext < 2*step or vnext > supply-2*step
        let failed = failed + 1
      end
      let vnext = threshold_b
    end
  else
    let column = k - 2*search_strobes
    let flags[column] = over
    if abs(column-defect) < 0.5
      let last = length(time)-1
      let defect_amps = @bdef0[i][last]+@bdef1[i][last]+@bdef2[i][last]+@bdef3[i][last]+@bdef4[i][last]+@bdef5[i][last]+@bdef6[i][last]+@bdef7[i][last]
      let defect_amps = defect_amps+@bdef8[i][last]+@bdef9[i][last]+@bdef10[i][last]+@bdef11[i][last]+@bdef12[i][last]+@bdef13[i][last]+@bdef14[i][last]+@bdef15[i][last]
    end
    if abs(level-half) < supply/4
      let unresolved = unresolved + 1
    end
    let vnext = threshold_a
  end

  let k = k + 1
  if k < strobe_count
    alter vvth dc = $&vnext
    let next = strobe_$&k + read_delay - 1n
    delete all
    stop when time > $&next
    resume
  end
end
delete all
resume

let expected = vector(16)*0
let expected[defect] = 1
let wrong = mean(abs(flags-expected))*length(flags)
let flag_errors = wrong + unresolved
if failed > 0
  let flag_errors = 16
end

* a defect source that does not flow at its column voids the screen
if defect_amps < 0.9*defect_set
  echo "defect current at column $&defect is $&defect_amps A, not the set one"
  let flag_errors = 16
end
let flags_read = 16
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
