* Dummy node buffer loop gain and edge excursion
.param inom={6.5u*vdd/3.3}
.param imax={10.5u*vdd/3.6}
.param iu=inom

* supplies
vddb vddb 0 {vdd}
vdd VDD 0 {vdd}
ven en0 0 dc {vdd}
ren en0 en_h 1k

* bias stand-in for the reference
ibias VDD nbias {iu/4}
xnb nbias nbias 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vmid tap, 125 kOhm source with the ladder filter
vmidac vm0 0 dc {vdd/2} ac 1
rmid vm0 vmid 125k
cmid vmid 0 2p

xbuf vddb 0 en_h nbias vmid dummy buffer

* charge branch, PMOS mirror and cascode units
ipref pg 0 {iu}
xpd1 pg pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpd2 pg pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpd3 pg pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpd4 pg pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpm1 pms pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpm2 pms pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpm3 pms pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpm4 pms pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vpcas pcas 0 {vdd-1.4}
xpc1 psw pcas pms VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpc2 psw pcas pms VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpc3 psw pcas pms VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpc4 psw pcas pms VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* discharge branch, NMOS mirror and cascode units
inref VDD ng {iu}
xnd1 ng ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnd2 ng ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnd3 ng ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnd4 ng ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnm1 nms ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnm2 nms ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnm3 nms ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnm4 nms ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vncas ncas 0 1.4
xnc1 nsw ncas nms 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnc2 nsw ncas nms 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnc3 nsw ncas nms 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnc4 nsw ncas nms 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* steering switches, tri held at mid-rail by the integrator stand-in
vtri tri 0 {vdd/2}
xsp1 tri php psw VDD sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsp2 dummy phpb psw VDD sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsn1 tri phn nsw 0 sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsn2 dummy phnb nsw 0 sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* dummy wiring estimate
cwire dummy 0 30f

* phases, discharge state while ph is high, 1 ns edges
vph ph0 0 dc 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
vphb phb0 0 dc {vdd} pulse({vdd} 0 1u 1n 1n 499n 1u)
rph1 ph0 php 200
rph2 phb0 phpb 200
rph3 ph0 phn 200
rph4 phb0 phnb 200

.control
* read the corner supply
op
let vddv = v(vdd)
set vdds = "$&vddv"
let inomv = 6.5e-6*$vdds/3.3
let imaxv = 10.5e-6*$vdds/3.6
set inoms = "$&inomv"
set imaxs = "$&imaxv"

* loop gain in both states at nominal and highest current
foreach ival $inoms $imaxs
  let ibq = $ival/4
  alter ibias dc = $&ibq
  alter ipref dc = $ival
  alter inref dc = $ival
  foreach st 0 $vdds
    alter vph dc = $st
    alter vphb dc = $vdds
    if $st > 0
      alter vphb dc = 0
    end
    ac dec 40 1k 1g
    let h = v(dummy)/v(vmid)
    let tl = h/(1-h)
    let mag = db(tl)
    let phs = 180 + cph(tl)*180/pi
    meas ac ugv when mag=0
    meas ac pmv find phs when mag=0
    meas ac a0 find mag at=1k
    echo "case i = $ival ph = $st: ugf = $&ugv pm = $&pmv a0_db = $&a0"
  end
end

* collect the worst case
let pm_deg = min(ac1.pmv, min(ac2.pmv, min(ac3.pmv, ac4.pmv)))
let ugf_mhz = 1e-6*min(ac1.ugv, min(ac2.ugv, min(ac3.ugv, ac4.ugv)))
let ugf_max_mhz = 1e-6*max(ac1.ugv, max(ac2.ugv, max(ac3.ugv, ac4.ugv)))
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_max_mhz = $&ugf_max_mhz"

* own supply current at the nominal current, mean of the two states
let ibq = $inoms/4
alter ibias dc = $&ibq
alter ipref dc = $inoms
alter inref dc = $inoms
alter vph dc = 0
alter vphb dc = $vdds
op
let ich = -i(vddb) - $inoms
set ichs = "$&ich"
alter vph dc = $vdds
alter vphb dc = 0
op
let idis = -i(vddb)
let idd_nom_ua = 1e6*($ichs + idis)/2
echo "idd_nom_ua = $&idd_nom_ua"

* edge excursion at the highest current
let ibq = $imaxs/4
alter ibias dc = $&ibq
alter ipref dc = $imaxs
alter inref dc = $imaxs
alter vph dc = 0
alter vphb dc = $vdds
tran 0.2n 5u
let dv = v(dummy) - v(vmid)
meas tran dvmax max dv from=2u to=5u
meas tran dvmin min dv from=2u to=5u
meas tran dvavg avg dv from=2u to=5u
meas tran ibuf avg i(vddb) from=2u to=5u
let dev_mv = 1000*max(abs(dvmax), abs(dvmin))
let offset_mv = 1000*dvavg
let idd_buf_ua = -1e6*ibuf
echo "dev_mv = $&dev_mv"
echo "offset_mv = $&offset_mv"
let iq_buf_ua = idd_buf_ua - 0.5e6*$imaxs
echo "idd_buf_ua = $&idd_buf_ua"
echo "iq_buf_ua = $&iq_buf_ua"

* supply current with the enable low
* Average over whole periods, because the load still swings dummy rail to rail.
alter ven dc = 0
tran 1n 4u
meas tran ioff avg i(vddb) from=2u to=4u
let idd_off_ua = -1e6*ioff
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
