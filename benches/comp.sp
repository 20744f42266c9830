* comparator delay testbench

* one slope setting: reference current, ramps, ladder, bias and both comparators
.subckt slope sup suph supl supoff en enoff rlen=180u

* reference current vdd/(2R) in rhigh, as in the bias block
vref ref 0 {vdd/2}
XRREF ref am 0 rhigh w=1u l={rlen}
vam am 0 0

* threshold ladder with filters
XRD1 sup vh 0 rhigh w=1u l=20u
XRD2 vh vm 0 rhigh w=1u l=20u
XRD3 vm vl 0 rhigh w=1u l=20u
XRD4 vl 0 0 rhigh w=1u l=20u
XCVH vh 0 cap_cmim w=20u l=20u
XCVL vl 0 cap_cmim w=20u l=20u

* nbias and pbias diodes fed with I/4
FNB sup nb vam 0.25
XMNB nb nb 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
FPB pb 0 vam 0.25
XMPB pb pb sup sup sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* integrator nodes held at vdd/2, then charged and discharged by I from 50 ns
* The current fades out near 0.85 vdd and 0.15 vdd so the ramps stop inside the rails.
vdir dir 0 pwl(0 0 50n 0 51n 1)
vhold hold 0 pwl(0 1 45n 1 46n 0)
vstart start 0 {vdd/2}
BUP 0 tu i=i(vam)*v(dir)*0.5*(1-tanh((v(tu)-{0.85*vdd})/0.02))
XCUP tu 0 cap_cmim w=36.4u l=36.4u
SUP tu start hold 0 shold
BDN td 0 i=i(vam)*v(dir)*0.5*(1+tanh((v(td)-{0.15*vdd})/0.02))
XCDN td 0 cap_cmim w=36.4u l=36.4u
SDN td start hold 0 shold
.model shold sw vt=0.5 vh=0.1 ron=1k roff=1e15

* comparators under test
XH suph 0 en nb tu vh seth comp_h
XL supl 0 en pb td vl rsth comp_l

* disabled copies
XHOFF supoff 0 enoff nb tu vh sethoff comp_h
XLOFF supoff 0 enoff pb td vl rsthoff comp_l

* latch input stand-ins, about 10 fF each
XLHN seth_b seth 0 0 sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLHP seth_b seth sup sup sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLLN rsth_b rsth 0 0 sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLLP rsth_b rsth sup sup sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends

* supplies, the code-24 comparators on their own sources
vsup vdd 0 {vdd}
vsh vdd_h 0 {vdd}
vsl vdd_l 0 {vdd}
vsoff vdd_off 0 {vdd}
ven en 0 {vdd}
venoff enoff 0 0

* codes 0, 24 and 63
X0 vdd vdd vdd vdd en enoff slope rlen=135.4u
X24 vdd vdd_h vdd_l vdd_off en enoff slope rlen=180u
X63 vdd vdd vdd vdd en enoff slope rlen=253.2u


* static trip points, with tri stepped from each threshold by dv
vref2 ref2 0 {vdd/2}
XRREF2 ref2 am2 0 rhigh w=1u l=180u
vam2 am2 0 0
FNB2 vdd nb2 vam2 0.25
XMNB2 nb2 nb2 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
FPB2 pb2 0 vam2 0.25
XMPB2 pb2 pb2 vdd vdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vthh thh 0 {0.75*vdd}
vthl thl 0 {0.25*vdd}
vdv dv 0 0
edh trih thh dv 0 1
edl tril thl dv 0 1
XHS vdd 0 en nb2 trih thh seths comp_h
XLS vdd 0 en pb2 tril thl rsths comp_l

.control
set noaskquit
tran 0.05n 700n 0 0.2n

* quiescent and disabled currents before the ramps start
let vhalf = v(vdd)[0]/2
set vhalfs = "$&vhalf"
meas tran ih avg i(vsh) from=30n to=48n
meas tran il avg i(vsl) from=30n to=48n
meas tran ioff avg i(vsoff) from=30n to=48n
let iq_h = -ih*1e6
let iq_l = -il*1e6
let iq_off = -ioff*1e9
echo "iq_h_ua = $&iq_h"
echo "iq_l_ua = $&iq_l"
echo "iq_off_na = $&iq_off"

* delay from threshold crossing to output mid-rail for each code
* A chattering output (more than one edge over the run) reports 999.
foreach code 24 0 63
  let tin = -1
  let tout = -1
  meas tran tin when v(x{$code}.tu)=v(x{$code}.vh) rise=1
  meas tran tout when v(x{$code}.seth)=$&vhalf rise=1
  let high = v(x{$code}.seth) gt vhalf
  let last = length(high) - 1
  let edges = mean(abs(high[1,$&last] - high[0,$&last - 1]))*last
  let td = (tout - tin)*1e9
  if tin < 0 or tout < 0 or edges > 1
    let td = 999
  end
  echo "comp_h code $code: $&edges output edges"
  set tdh{$code} = $&td
  let tin = -1
  let tout = -1
  meas tran tin when v(x{$code}.td)=v(x{$code}.vl) fall=1
  meas tran tout when v(x{$code}.rsth)=$&vhalf rise=1
  let high = v(x{$code}.rsth) gt vhalf
  let edges = mean(abs(high[1,$&last] - high[0,$&last - 1]))*last
  let td = (tout - tin)*1e9
  if tin < 0 or tout < 0 or edges > 1
    let td = 999
  end
  echo "comp_l code $code: $&edges output edges"
  set tdl{$code} = $&td
end
echo "td_h_ns = $tdh24"
echo "td_l_ns = $tdl24"
echo "td_h0_ns = $tdh0"
echo "td_h63_ns = $tdh63"
echo "td_l0_ns = $tdl0"
echo "td_l63_ns = $tdl63"
let td_sum = $tdh24 + $tdl24
echo "td_sum_ns = $&td_sum"

* input offset of each trip, positive when tri is above its threshold
dc vdv -0.03 0.03 0.0001
meas dc vth_h when v(seths)=$vhalfs rise=1
meas dc vth_l when v(rsths)=$vhalfs fall=1
let os_h_mv = vth_h*1e3
let os_l_mv = vth_l*1e3
echo "os_h_mv = $&os_h_mv"
echo "os_l_mv = $&os_l_mv"
.endc
.end
