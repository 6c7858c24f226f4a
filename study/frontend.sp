second bitline-bias proposal: levels, sensor input, mirror and bias line from operating points
.include $ROOT/study/bitline_bias.inc

vsupply vdd 0 {vdd}
vtm tm 0 {vdd}
vbiasblock vddb vdd 0
xbias tm sin sbus bias tmd vddb 0 study_bitline_bias

* sensor, diode current read by its own supply meter
vsensor vddi vdd 0
xsns sin sout tm vddi vdd 0 leak_sensor

* mirror on the bitline side of the cascode, as today
ipin 0 ical 0
xmir ical mirout 0 cal_mirror
vmirror sbus mirout 0

* the column stands as a current sink behind its selected switch; fifteen idle switches sit on the bias line
icolumn rbl 0 0
xsel0 vdd vdd tm rbl sbus bias vdd 0 study_column_switch
xsel1 0 vdd tm bias sbus bias vdd 0 study_column_switch
xsel2 0 vdd tm bias sbus bias vdd 0 study_column_switch
xsel3 0 vdd tm bias sbus bias vdd 0 study_column_switch
xsel4 0 vdd tm bias sbus bias vdd 0 study_column_switch
xsel5 0 vdd tm bias sbus bias vdd 0 study_column_switch
xsel6 0 vdd tm bias sbus bias vdd 0 study_column_switch
xsel7 0 vdd tm bias sbus bias vdd 0 study_column_switch
xsel8 0 vdd tm bias sbus bias vdd 0 study_column_switch
xsel9 0 vdd tm bias sbus bias vdd 0 study_column_switch
xsel10 0 vdd tm bias sbus bias vdd 0 study_column_switch
xsel11 0 vdd tm bias sbus bias vdd 0 study_column_switch
xsel12 0 vdd tm bias sbus bias vdd 0 study_column_switch
xsel13 0 vdd tm bias sbus bias vdd 0 study_column_switch
xsel14 0 vdd tm bias sbus bias vdd 0 study_column_switch
xsel15 0 vdd tm bias sbus bias vdd 0 study_column_switch

* resistive defect, open until the case below
rdefect rbl 0 1e15

* unselected columns' net current into the bias line
iload bias 0 0

* read sense of an idle column at the bias level, on its own supply
vsense vdds vdd 0
xrs bias rd vdds 0 read_sense

.control
set num_threads=1
option numdgt=7

* levels and sensor output against column current
foreach case 0 2 4 8 127 16 287 32 64
  let current = $case*1e-9
  if $case = 127
    let current = 12.7e-9
  end
  if $case = 287
    let current = 28.7e-9
  end
  alter icolumn dc = $&current
  op
  let sbus_mv = v(sbus)*1e3
  let sout_mv = v(sout)*1e3
  let diode_na = -i(vsensor)*1e9
  let drop_mv = (v(rbl) - v(sbus))*1e3
  echo "sbus_mv_$case = $&sbus_mv"
  echo "sout_mv_$case = $&sout_mv"
  echo "diode_na_$case = $&diode_na"
  echo "drop_mv_$case = $&drop_mv"
end

* bias generator at a mid column current
alter icolumn dc = 12.7e-9
op
let vcas_mv = v(xbias.vcas)*1e3
let vlev_mv = v(xbias.vlev)*1e3
let sin_mv = v(sin)*1e3
let bias_mv = v(bias)*1e3
let block_ua = -i(vbiasblock)*1e6
let sense_ua = -i(vsense)*1e6
echo "vcas_mv = $&vcas_mv"
echo "vlev_mv = $&vlev_mv"
echo "sin_mv = $&sin_mv"
echo "bias_mv_0 = $&bias_mv"
echo "bias_block_ua = $&block_ua"
echo "read_sense_ua = $&sense_ua"

* bias line against its load, sinking 6 nA to sourcing 205 nA
foreach case 6 205
  let load = $case*1e-9
  if $case = 6
    let load = -6e-9
  end
  alter iload dc = $&load
  op
  let bias_mv = v(bias)*1e3
  echo "bias_mv_$case = $&bias_mv"
end
alter iload dc = 0

* mirror ratio at the sbus level that the column and the mirror give, 80 nA into the pin
alter ipin dc = 80e-9
op
let ratio_pct = -i(vmirror)/80e-9*100
let sbus_cal_mv = v(sbus)*1e3
echo "mirror_pct = $&ratio_pct"
echo "sbus_cal_mv = $&sbus_cal_mv"
alter ipin dc = 0

* mirror output with nothing at its pin, and what the idle switches and pull-downs leave
alter icolumn dc = 12.7e-9
op
let mirror_off_na = i(vmirror)*1e9
let other_off_na = -i(vsensor)*1e9 - 12.7 - mirror_off_na
echo "mirror_off_na = $&mirror_off_na"
echo "other_off_na = $&other_off_na"

* resistive defect of 0.25 V / 16 nA beside a 12.7 nA column
alter rdefect = 15.625e6
op
let resistive_na = v(rbl)/15.625e6*1e9
let resistive_sbus_mv = v(sbus)*1e3
echo "resistive_na = $&resistive_na"
echo "resistive_sbus_mv = $&resistive_sbus_mv"
alter rdefect = 1e15

* power-down states with tm low
alter vtm dc = 0
alter icolumn dc = 0
op
let pd_vcas_mv = v(xbias.vcas)*1e3
let pd_sbus_mv = v(sbus)*1e3
let pd_bias_mv = v(bias)*1e3
let pd_sin_mv = v(sin)*1e3
let pd_tmd_mv = v(tmd)*1e3
echo "pd_vcas_mv = $&pd_vcas_mv"
echo "pd_sbus_mv = $&pd_sbus_mv"
echo "pd_bias_mv = $&pd_bias_mv"
echo "pd_sin_mv = $&pd_sin_mv"
echo "pd_tmd_mv = $&pd_tmd_mv"
.endc
.end
