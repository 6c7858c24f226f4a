second bitline-bias proposal: bias line and sbus against load steps, with the idle bitlines' capacitance
.include $ROOT/study/bitline_bias.inc

vsupply vdd 0 {vdd}
vtm tm 0 {vdd}
xbias tm sin sbus bias tmd vdd 0 study_bitline_bias
xsns sin sout tm vdd vdd 0 leak_sensor
ipin 0 ical 0
xmir ical sbus 0 cal_mirror

* fifteen idle bitlines on the bias line, a selected one on sbus
cbias bias 0 450f
csbus sbus 0 85f
iload bias 0 pwl(0 -6n 20u -6n 20.01u 205n 60u 205n 60.01u -6n)
icolumn sbus 0 pwl(0 2n 100u 2n 100.01u 64n 140u 64n 140.01u 2n)

.control
set num_threads=1
option numdgt=7
option reltol=1e-4 method=gear
save v(bias) v(sbus)
tran 0.05u 180u 0 0.2u
foreach edge 20 60 100 140
  let start = $edge*1e-6
  let stop = start + 39.9e-6
  meas tran final find v(bias) at=$&stop
  meas tran low min v(bias) from=$&start to=$&stop
  meas tran high max v(bias) from=$&start to=$&stop
  meas tran sfinal find v(sbus) at=$&stop
  meas tran slow min v(sbus) from=$&start to=$&stop
  meas tran shigh max v(sbus) from=$&start to=$&stop
  let bias_mv = final*1e3
  let sbus_mv = sfinal*1e3
  let bias_beyond_mv = (final - low)*1e3
  let sbus_beyond_mv = (sfinal - slow)*1e3
  if $edge = 60
    let bias_beyond_mv = (high - final)*1e3
  end
  if $edge = 140
    let sbus_beyond_mv = (shigh - sfinal)*1e3
  end
  echo "bias_mv_$edge = $&bias_mv"
  echo "bias_beyond_mv_$edge = $&bias_beyond_mv"
  echo "sbus_mv_$edge = $&sbus_mv"
  echo "sbus_beyond_mv_$edge = $&sbus_beyond_mv"
end
let bias = v(bias)
let sbus = v(sbus)
set wr_singlescale
set wr_vecnames
wrdata biasstep.txt bias sbus
.endc
.end
