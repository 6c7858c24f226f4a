calibration mirror output current against the voltage on its output
vsupply vdd 0 {vdd}
vout out 0 1.08
ipin 0 ical 80n
xmir ical out 0 cal_mirror

.control
set num_threads=1
option numdgt=7
foreach case 108 75 50 35 25 15
  let level = $case/100
  alter vout dc = $&level
  alter ipin dc = 80n
  op
  let outcal = -i(vout)*1e9
  echo "out_na_8na_$case = $&outcal"
  alter ipin dc = 20n
  op
  let outsettle = -i(vout)*1e9
  echo "out_na_2na_$case = $&outsettle"
end
.endc
.end
