* write margin of one bitcell: the write bitline voltage at which a stored 1 flips

vsupply vdd 0 {vdd}
vwwl wwl_drive 0 {vdd}
rwwl wwl_drive wwl 1k
rrwl rwl 0 1k
vwbl wbl_drive 0 {vdd}
rwbl wbl_drive wbl 100
rwblb wblb vdd 1k
rrbl rbl vdd 1k

xcell wwl rwl wbl wblb rbl vdd 0 bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
let supply = @vsupply[dc]

* sweep the write bitline down from the supply, the cell starting at 1
dc vwbl $&supply 0 -1m
let flipped = v(xcell.q) lt v(xcell.qb)
let points = length(flipped)
if mean(flipped) = 0
  echo "the cell never flipped"
  quit 1
end

* first point of the sweep where q has fallen below qb
let at = floor(points - mean(flipped)*points + 0.5)
let trip = v(wbl)[at]
let write_margin_mv = trip*1e3
print write_margin_mv
.endc
.end
