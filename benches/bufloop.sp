* Dummy node buffer loop gain and edge excursion

* Solve with KLU, because the default solver takes several times as long once the
* extracted blocks bring their coupling capacitors
.option klu

* supplies, the buffer on its own ammeter
vdd VDD 0 {vdd}
vddb VDD vddb 0
ven en0 0 dc {vdd}
ren en0 en_h 1k

* trim code through 1 kOhm, starts at the reset code 24
vt5 c5 0 0
vt4 c4 0 {vdd}
vt3 c3 0 {vdd}
vt2 c2 0 0
vt1 c1 0 0
vt0 c0 0 0
rt5 c5 t5_h 1k
rt4 c4 t4_h 1k
rt3 c3 t3_h 1k
rt2 c2 t2_h 1k
rt1 c1 t1_h 1k
rt0 c0 t0_h 1k

* reference, bias and core
xlad VDD 0 en_h vh vmid vl ladder
xref VDD 0 en_h vmid pcas rtop pg reference
xtrim VDD 0 rtop t0_h t1_h t2_h t3_h t4_h t5_h trim_res
xbias VDD 0 en_h pg pcas ncas nbias pbias bias
xcore VDD 0 en_h pg pcas ncas php phpb phn phnb tri dummy core

* buffer input through the measurement source from the real vmid tap
vinj vbin vmid dc 0 ac 1
xbuf vddb 0 en_h nbias vbin dummy buffer

* tri held at mid-rail, the integrator stand-in
vtri tri 0 {vdd/2}

* phases, discharge state while ph is high, 1 ns edges through 200 Ohm
vph ph0 0 dc 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
vphb phb0 0 dc {vdd} pulse({vdd} 0 1u 1n 1n 499n 1u)
rph1 ph0 php 200
rph2 phb0 phpb 200
rph3 ph0 phn 200
rph4 phb0 phnb 200

* wiring estimates
cwpg pg 0 50f
cwrt rtop 0 50f
cwvm vmid 0 50f

* Start the operating point near the running reference
.nodeset v(pg)={vdd-0.78} v(rtop)={vdd/2} v(vmid)={vdd/2} v(xref.nd)={vdd-0.28} v(xref.load)={vdd-0.77}
+ v(xref.ntb)=0.63 v(xref.tail)={vdd/2-0.75} v(xref.comp)={vdd/2} v(pcas)={vdd-1.12} v(ncas)=1.0 v(nbias)=0.67
+ v(pbias)={vdd-0.72}
.option itl1=1000

.control
* Abort instead of falling back to a transient operating point
optran 1 1 1 0 1n 0

* Keep the results in the constants plot, because each analysis opens a new plot
let pm = vector(4)
let ugf = vector(4)
let idx = 0

* Read the corner supply
op
let vddv = v(vdd)
set vdds = "$&vddv"

* Loop gain in both states at the reset code and at code 0, the largest current
foreach code 24 0
  if $code = 0
    alter vt4 dc = 0
    alter vt3 dc = 0
  end
  foreach st 0 $vdds
    alter vph dc = $st
    alter vphb dc = $vdds
    if $st > 0
      alter vphb dc = 0
    end
    ac dec 40 1k 1g
    let h = v(dummy)/v(vbin)
    let tl = h/(1-h)
    let mag = db(tl)
    let phs = 180 + cph(tl)*180/pi
    meas ac ugv when mag=0
    meas ac pmv find phs when mag=0
    meas ac a0 find mag at=1k
    echo "case code $code ph = $st: ugf = $&ugv pm = $&pmv a0_db = $&a0"
    let pm[idx] = pmv
    let ugf[idx] = ugv
    let idx = idx + 1
  end
end

* Collect the worst case
let pm_deg = vecmin(pm)
let ugf_mhz = 1e-6*vecmin(ugf)
let ugf_max_mhz = 1e-6*vecmax(ugf)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_max_mhz = $&ugf_max_mhz"

* Edge excursion at code 0, the phases toggling every 0.5 us
* The step limit of 1 ns is set, because the default follows the 0.2 ns print step and
* made this run most of the bench's time. One phase period after 2 us holds both edges.
alter vph dc = 0
alter vphb dc = $vdds
tran 0.2n 3u 0 1n
let dv = v(dummy) - v(vmid)
meas tran dvmax max dv from=2u to=3u
meas tran dvmin min dv from=2u to=3u
meas tran dvavg avg dv from=2u to=3u
meas tran ibuf avg i(vddb) from=2u to=3u
let dev_mv = 1000*max(abs(dvmax), abs(dvmin))
let offset_mv = 1000*dvavg
let idd_buf_ua = 1e6*ibuf
echo "dev_mv = $&dev_mv"
echo "offset_mv = $&offset_mv"
echo "idd_buf_ua = $&idd_buf_ua"
.endc
.end
