* comp_l input offset on a falling sweep of tri
.include $ROOT/circuits/ladder.sp
.include $ROOT/circuits/reference.sp
.include $ROOT/circuits/trim_res.sp
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/comp_l.sp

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

* Reference and bias
xlad VDD 0 en_h vh vmid vl ladder
xref VDD 0 en_h vmid pcas rtop pg reference
xres VDD 0 rtop t0_h t1_h t2_h t3_h t4_h t5_h trim_res
xbias VDD 0 en_h pg pcas ncas nbias pbias bias

* Start the reference loop near its operating point
* Without it, gmin and source stepping can fail in the trim network at ff_cold.
.nodeset v(pg)={vdd-0.8} v(rtop)={vdd/2} v(pcas)={vdd-1.2} v(ncas)=1.0 v(nbias)=0.7 v(pbias)={vdd-0.75}

* Hold tri a step away from vl
vstep tri vl 0

xcl VDD 0 en_h pbias tri vl rst_h comp_l

.csparam vsupply={vdd}

.control
* Abort instead of falling back to a transient operating point
optran 1 1 1 0 1n 0

* Sweep down through the trip and interpolate the mid-rail crossing
let half = vsupply/2
dc vstep 0.04 -0.04 -0.0002
meas dc trip when v(rst_h)=$&half rise=1
let offset_mv = trip*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
