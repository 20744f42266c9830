* Reference offset
.include $ROOT/circuits/ladder.sp
.include $ROOT/circuits/reference.sp
.include $ROOT/circuits/trim_res.sp
.include $ROOT/circuits/bias.sp

* Supply and enable
vsup VDD 0 {vdd}
ven en_h 0 {vdd}

* Reset code 24 (011000b) at the level-shifted switch gates
vt5 t5_h 0 0
vt4 t4_h 0 {vdd}
vt3 t3_h 0 {vdd}
vt2 t2_h 0 0
vt1 t1_h 0 0
vt0 t0_h 0 0

* Reference with its resistor and the bias block on pg
xlad VDD 0 en_h vh vmid vl ladder
xref VDD 0 en_h vmid pcas rtop pg reference
xres VDD 0 rtop t0_h t1_h t2_h t3_h t4_h t5_h trim_res
xbias VDD 0 en_h pg pcas ncas nbias pbias bias

* Start the operating point near the running reference
* The loop's zero-current state is also a solution, and from a start at 0 V the
* solver can fall back to a transient operating point under mismatch.
.nodeset v(pg)={vdd-0.78} v(rtop)={vdd/2} v(vmid)={vdd/2} v(xref.nd)={vdd-0.28} v(xref.load)={vdd-0.77}
+ v(xref.ntb)=0.63 v(xref.tail)={vdd/2-0.75} v(xref.comp)={vdd/2} v(pcas)={vdd-1.12} v(ncas)=1.0 v(nbias)=0.67
+ v(pbias)={vdd-0.72}

.control
* Abort instead of falling back to a transient operating point
optran 1 1 1 0 1n 0

op
let offset_mv = (v(rtop) - v(vmid))*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
