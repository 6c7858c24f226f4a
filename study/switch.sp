selected pmos t-switch passing a column current with sbus held low
vsupply vdd 0 {vdd}
vsbus sbus 0 1.08
icolumn rbl 0 2n
xsw vdd rbl sbus vdd 0 column_switch

.control
set num_threads=1
option numdgt=7
foreach case 108 75 50 35 25
  let level = $case/100
  alter vsbus dc = $&level
  alter icolumn dc = 2n
  op
  let dropsmall = (v(sbus) - v(rbl))*1e3
  echo "drop_mv_2na_$case = $&dropsmall"
  alter icolumn dc = 24n
  op
  let dropmid = (v(sbus) - v(rbl))*1e3
  echo "drop_mv_24na_$case = $&dropmid"
  alter icolumn dc = 64n
  op
  let dropbig = (v(sbus) - v(rbl))*1e3
  echo "drop_mv_64na_$case = $&dropbig"
end
.endc
.end
