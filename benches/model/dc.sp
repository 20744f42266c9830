* Busro model, branch currents at every code

* Solve with KLU, because the default solver takes several times as long once the
* extracted blocks bring their coupling capacitors
.option klu

* The driver prepends the corner header, the cells and no parameters.

* Supply and enable
vsup VDD 0 {vdd}
ven en_h 0 {vdd}

* Code at the level-shifted switch gates, swept as one source
* Each gate is one bit of v(code) at the supply level. The 0.5 offset keeps floor()
* away from the integer points of the sweep.
vcode code 0 0
bt5 t5_h 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bt4 t4_h 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bt3 t3_h 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bt2 t2_h 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bt1 t1_h 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bt0 t0_h 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))

* Reference, bias and the dummy-node buffer
xlad VDD 0 en_h vh vmid vl ladder
xref VDD 0 en_h vmid pcas rtop pg reference
xres VDD 0 rtop t0_h t1_h t2_h t3_h t4_h t5_h trim_res
xbias VDD 0 en_h pg pcas ncas nbias pbias bias
xbuf VDD 0 en_h nbias vmid dummy buffer

* Hold tri at one tap
* Exactly one gain is 1, so tri sits at vl, vmid or vh.
etl trl 0 vl 0 1
etm trm trl vmid 0 0
eth trh trm vh 0 0
vmeas trh tri 0

* Steering phases, set per state
vphp php 0 0
vphpb phpb 0 {vdd}
vphn phn 0 0
vphnb phnb 0 {vdd}

xcore VDD 0 en_h pg pcas ncas php phpb phn phnb tri dummy core

* Start the operating point from the ladder's division and the running reference
* Without it the operating point can fail at ff_cold (timestep too small at vh), and
* with KLU it fails there at a singular noise node of the latch.
.nodeset v(vh)={0.75*vdd} v(vmid)={0.5*vdd} v(vl)={0.25*vdd}
+ v(pg)={vdd-0.78} v(rtop)={vdd/2} v(xref.nd)={vdd-0.28} v(xref.load)={vdd-0.77}
+ v(xref.ntb)=0.63 v(xref.tail)={vdd/2-0.75} v(xref.comp)={vdd/2} v(pcas)={vdd-1.12} v(ncas)=1.0
+ v(nbias)=0.67 v(pbias)={vdd-0.72}
.option itl1=1000

.csparam vsupply={vdd}

.control
* Abort instead of falling back to a transient operating point
optran 1 1 1 0 1n 0

let zero = 0
let tap = 0
let gl = 0
let gm = 0
let gh = 0

* Ladder taps
op
let tap_vl = v(vl)
let tap_vmid = v(vmid)
let tap_vh = v(vh)
echo "taps $&tap_vl $&tap_vmid $&tap_vh"

* Sweep the codes in both states at each tap
* Each sweep starts from the last point, so only its first operating point is cold.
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
  dc vcode 0 63 1
  wrdata charge_$&tap i(vmeas)

  alter vphp dc=$&vsupply
  alter vphpb dc=$&zero
  alter vphn dc=$&vsupply
  alter vphnb dc=$&zero
  dc vcode 0 63 1
  wrdata discharge_$&tap i(vmeas)
  let tap = tap + 1
end
.endc
.end
