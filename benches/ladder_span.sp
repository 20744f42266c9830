* Ladder tap span
.include $ROOT/circuits/ladder.sp

* Supply and enable
vsup VDD 0 {vdd}
ven en_h 0 {vdd}

xlad VDD 0 en_h vh vmid vl ladder

.control
* Abort instead of falling back to a transient operating point
optran 1 1 1 0 1n 0

op
let span_pct = 100*(v(vh) - v(vl))/v(VDD)
let mid_pct = 100*v(vmid)/v(VDD)
echo "span_pct = $&span_pct"
echo "mid_pct = $&mid_pct"
.endc
.end
