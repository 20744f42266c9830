* Core branch currents and duty cycle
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

* Reference and bias
xlad VDD 0 en_h vh vmid vl ladder
xref VDD 0 en_h vmid pcas rtop pg reference
xres VDD 0 rtop t0_h t1_h t2_h t3_h t4_h t5_h trim_res
xbias VDD 0 en_h pg pcas ncas nbias pbias bias

* Start the operating point near the running reference
* The loop's zero-current state is also a solution, and from a start at 0 V the solver
* needs gmin stepping that fails in about one mismatch sample in seven.
.nodeset v(pg)={vdd-0.78} v(rtop)={vdd/2} v(vmid)={vdd/2} v(xref.nd)={vdd-0.28} v(xref.load)={vdd-0.77}
+ v(xref.ntb)=0.63 v(xref.tail)={vdd/2-0.75} v(xref.comp)={vdd/2} v(pcas)={vdd-1.12} v(ncas)=1.0 v(nbias)=0.67
+ v(pbias)={vdd-0.72}
.option itl1=1000

* Dummy node on vmid, as the buffer holds it
edum dummy 0 vmid 0 1

* Hold tri at a sum of the taps
* Exactly one gain is 1, so tri sits at vl, vmid or vh.
etl trl 0 vl 0 1
etm trm trl vmid 0 0
eth trh trm vh 0 0
vmeas trh tri 0

* Steering phases, charge state
vphp php 0 0
vphpb phpb 0 {vdd}
vphn phn 0 0
vphnb phnb 0 {vdd}

xcore VDD 0 en_h pg pcas ncas php phpb phn phnb tri dummy core

.csparam vsupply={vdd}

.control
* Abort instead of falling back to a transient operating point
optran 1 1 1 0 1n 0

* Keep every result in the constants plot, because each analysis opens a new plot
let ich = vector(3)
let idis = vector(3)
let duty = vector(3)
let cas_p = vector(3)
let cas_n = vector(3)
let mir_p = vector(3)
let mir_n = vector(3)
let tap = 0
let zero = 0

* Run both states at each tap
while tap < 3
  let gl = tap eq 0
  let gm = tap eq 1
  let gh = tap eq 2
  alter etl gain=$&gl
  alter etm gain=$&gm
  alter eth gain=$&gh

  alter vphp dc=$&zero
  alter vphpb dc=$&vsupply
  alter vphn dc=$&zero
  alter vphnb dc=$&vsupply
  op
  let ich[tap] = -i(vmeas)
  let cas_p[tap] = v(xcore.pst) - v(tri)
  let mir_p[tap] = vsupply - v(xcore.pcm)

  alter vphp dc=$&vsupply
  alter vphpb dc=$&zero
  alter vphn dc=$&vsupply
  alter vphnb dc=$&zero
  op
  let idis[tap] = i(vmeas)
  let cas_n[tap] = v(tri) - v(xcore.nst)
  let mir_n[tap] = v(xcore.ncm)

  * clk is high while tri falls, so its high share is Ich/(Ich + Idis)
  let duty[tap] = 100*ich[tap]/(ich[tap] + idis[tap])
  let tap = tap + 1
end

* Report each tap and the worst
let ich_ua = ich*1e6
let idis_ua = idis*1e6
print ich_ua idis_ua duty
let spread = abs(duty - 50)
let worst = 0
if spread[1] > spread[worst]
  let worst = 1
end
if spread[2] > spread[worst]
  let worst = 2
end
let duty_pct = duty[worst]
echo "duty_pct = $&duty_pct"

* Headroom of the charge path at vh and the discharge path at vl
let cas_p_mv = cas_p[2]*1e3
let mir_p_mv = mir_p[2]*1e3
let cas_n_mv = cas_n[0]*1e3
let mir_n_mv = mir_n[0]*1e3
echo "cas_p_mv = $&cas_p_mv"
echo "mir_p_mv = $&mir_p_mv"
echo "cas_n_mv = $&cas_n_mv"
echo "mir_n_mv = $&mir_n_mv"
.endc
.end
