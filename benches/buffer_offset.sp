* Buffer offset under DC load
.include $ROOT/circuits/ladder.sp
.include $ROOT/circuits/reference.sp
.include $ROOT/circuits/trim_res.sp
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/buffer.sp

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

* Buffer with a load current on dummy, positive into the node
xbuf VDD 0 en_h nbias vmid dummy buffer
iload 0 dummy 0

* Start the operating point near the running reference and buffer
* The reference's zero-current state is also a solution, and from a start at 0 V the
* solver can fall back to a transient operating point under mismatch.
.nodeset v(pg)={vdd-0.78} v(rtop)={vdd/2} v(vmid)={vdd/2} v(xref.nd)={vdd-0.28} v(xref.load)={vdd-0.77}
+ v(xref.ntb)=0.63 v(xref.tail)={vdd/2-0.75} v(xref.comp)={vdd/2} v(pcas)={vdd-1.12} v(ncas)=1.0 v(nbias)=0.67
+ v(pbias)={vdd-0.72} v(dummy)={vdd/2} v(xbuf.vctrl)={vdd/2+0.23} v(xbuf.gn)={vdd-0.76}
+ v(xbuf.gp)={vdd/2-0.62} v(xbuf.o1)={vdd-0.81} v(xbuf.pbl)={vdd-0.92} v(xbuf.tail)={vdd/2-0.81}

.csparam vsupply={vdd}

.control
* Abort instead of falling back to a transient operating point
optran 1 1 1 0 1n 0

* Keep every result in the constants plot, because each analysis opens a new plot
let offset = vector(3)
let load = vector(3)
let unit = vsupply/(2*255e3)
let load[1] = -unit
let load[2] = unit
let step = 0

* Run no load, sunk and sourced
while step < 3
  let value = load[step]
  alter iload dc=$&value
  op
  let offset[step] = (v(dummy) - v(vmid))*1e3
  let step = step + 1
end

* Report each load and the worst
let load_ua = load*1e6
print load_ua offset
let worst = 0
if abs(offset[1]) > abs(offset[worst])
  let worst = 1
end
if abs(offset[2]) > abs(offset[worst])
  let worst = 2
end
let offset_mv = offset[worst]
echo "offset_mv = $&offset_mv"
.endc
.end
