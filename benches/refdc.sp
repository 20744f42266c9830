* Reference DC figures
* supplies, one ammeter per block
vsup VDD 0 {vdd}
vil VDD vddl 0
vir VDD vddr 0
vib VDD vddb 0
vit VDD vddt 0
vic VDD vddc 0

* enable through 1 kOhm
ven enable 0 {vdd}
ren enable en_h 1k

* trim code through 1 kOhm, 24 = 011000
vt0 c0 0 0
vt1 c1 0 0
vt2 c2 0 0
vt3 c3 0 {vdd}
vt4 c4 0 {vdd}
vt5 c5 0 0
rt0 c0 t0_h 1k
rt1 c1 t1_h 1k
rt2 c2 t2_h 1k
rt3 c3 t3_h 1k
rt4 c4 t4_h 1k
rt5 c5 t5_h 1k

* blocks, with an ammeter into the resistor
xlad vddl 0 en_h vh vmid vl ladder
xref vddr 0 en_h vmid pcas rtop pg reference
xbias vddb 0 en_h pg pcas ncas nbias pbias bias
virr rtop rtrim 0
xtrim vddt 0 rtrim t0_h t1_h t2_h t3_h t4_h t5_h trim_res

* wiring estimates
cwpg pg 0 50f
cwrt rtop 0 50f
cwvh vh 0 50f
cwvm vmid 0 50f
cwvl vl 0 50f

* charge copy, four units and four cascodes into a node at VDD/2
xq1 qd pg vddc vddc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xq2 qd pg vddc vddc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xq3 qd pg vddc vddc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xq4 qd pg vddc vddc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqc1 qout pcas qd vddc sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqc2 qout pcas qd vddc sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqc3 qout pcas qd vddc sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqc4 qout pcas qd vddc sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vq qout 0 {vdd/2}

* feed leg, four units and four cascodes into the NMOS master
xf1 fd pg vddc vddc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xf2 fd pg vddc vddc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xf3 fd pg vddc vddc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xf4 fd pg vddc vddc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfc1 ng pcas fd vddc sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfc2 ng pcas fd vddc sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfc3 ng pcas fd vddc sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfc4 ng pcas fd vddc sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnc1 ng ncas nd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnc2 ng ncas nd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnc3 ng ncas nd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnc4 ng ncas nd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnm1 nd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnm2 nd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnm3 nd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnm4 nd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* discharge copy, four units and four cascodes from a node at VDD/2
xdc1 dout ncas dd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdc2 dout ncas dd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdc3 dout ncas dd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdc4 dout ncas dd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdm1 dd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdm2 dd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdm3 dd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdm4 dd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vd dout 0 {vdd/2}

* resistor alone for the temperature sweep, own code lines
vr rs 0 1
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 {vdd}
vs4 s4 0 {vdd}
vs5 s5 0 0
xtr vddt 0 rs s0 s1 s2 s3 s4 s5 trim_res

.control
* operating point at the reset code
op
set vnom = $&v(vdd)
let i_ua = i(virr)*1e6
let r24 = v(rtop)/i(virr)/1e3
let offset = (v(rtop)-v(vmid))*1e3
let pvds = (v(vdd)-v(qd))
let nvds = v(dd)
let pcasd = v(vdd)-v(pcas)
let iref = (i(vir)-i(virr))*1e6
let ibias = i(vib)*1e6
let ilad = i(vil)*1e6
let itrim = i(vit)*1e6
let ratio_c = i(vq)/i(virr)
let ratio_d = -i(vd)/i(virr)
let ic_na = i(vq)*1e9
let id_na = -i(vd)*1e9
set rc = $&ic_na
set rd = $&id_na
echo "i24_ua = $&i_ua"
echo "r24_loop_kohm = $&r24"
echo "offset_mv = $&offset"
echo "vmid_v = $&v(vmid)"
echo "pg_v = $&v(pg)"
echo "pcas_v = $&v(pcas)"
echo "ncas_v = $&v(ncas)"
echo "nbias_v = $&v(nbias)"
echo "pbias_v = $&v(pbias)"
echo "pmir_vds_v = $&pvds"
echo "nmir_vds_v = $&nvds"
echo "ladder_ua = $&ilad"
echo "reference_extra_ua = $&iref"
echo "bias_ua = $&ibias"
echo "trim_ua = $&itrim"
let ratio_c = (ratio_c - 1)*1e6
let ratio_d = (ratio_d - 1)*1e6
echo "charge_ratio_ppm = $&ratio_c"
echo "discharge_ratio_ppm = $&ratio_d"

* cascode headroom, copies at VH + 0.05 V and VL - 0.05 V
let vhigh = 0.75*$vnom + 0.05
let vlow = 0.25*$vnom - 0.05
let half = $vnom/2
set vhalf = $&half
alter vq dc = $&vhigh
alter vd dc = $&vlow
op
let dq = (i(vq)*1e9/$rc - 1)*100
let dd_ = (-i(vd)*1e9/$rd - 1)*100
let pvdsh = v(vdd)-v(qd)
let nvdsl = v(dd)
echo "charge_at_vh_pct = $&dq"
echo "discharge_at_vl_pct = $&dd_"
echo "pmir_vds_at_vh_v = $&pvdsh"
echo "nmir_vds_at_vl_v = $&nvdsl"
alter vq dc = $vhalf
alter vd dc = $vhalf

* codes 0 and 63
alter vt3 dc = 0
alter vt4 dc = 0
op
let i0 = i(virr)*1e6
let r0 = v(rtop)/i(virr)/1e3
echo "i0_ua = $&i0"
echo "r0_loop_kohm = $&r0"
let ron_bottom = v(xtrim.n1)/i(virr)
let ron_top = (v(xtrim.n6)-v(xtrim.n5))/i(virr)
echo "ron_bottom_ohm = $&ron_bottom"
echo "ron_top_code0_ohm = $&ron_top"

* code 31, top switch with its source highest
alter vt0 dc = $vnom
alter vt1 dc = $vnom
alter vt2 dc = $vnom
alter vt3 dc = $vnom
alter vt4 dc = $vnom
op
let ron_31 = (v(xtrim.n6)-v(xtrim.n5))/i(virr)
let vs_31 = v(xtrim.n5)
echo "ron_top_code31_ohm = $&ron_31"
echo "source_top_code31_v = $&vs_31"
alter vt5 dc = $vnom
op
let i63 = i(virr)*1e6
let r63 = v(rtop)/i(virr)/1e3
let off63 = (v(rtop)-v(vmid))*1e3
echo "i63_ua = $&i63"
echo "r63_loop_kohm = $&r63"
echo "offset63_mv = $&off63"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt5 dc = 0

* copy ratio over the supply at the reset code
foreach vs 2.7 3.6
  alter vsup dc = $vs
  alter ven dc = $vs
  alter vt3 dc = $vs
  alter vt4 dc = $vs
  let half = $vs/2
  alter vq dc = $&half
  alter vd dc = $&half
  op
  let ratio = (i(vq)/i(virr) - 1)*1e6
  set ratio_$vs = $&ratio
end
let dratio = ($ratio_3.6 - $ratio_2.7)*1e-4
echo "copy_ratio_2v7_ppm = $ratio_2.7"
echo "copy_ratio_3v6_ppm = $ratio_3.6"
echo "copy_ratio_change_pct = $&dratio"
alter vsup dc = $vnom
alter ven dc = $vnom
alter vt3 dc = $vnom
alter vt4 dc = $vnom
alter vq dc = $vhalf
alter vd dc = $vhalf

* disabled current
alter ven dc = 0
op
let ioff = (i(vil)+i(vir)+i(vib)+i(vit))*1e6
echo "disabled_ua = $&ioff"
alter ven dc = $vnom

* resistor over temperature at codes 24, 0 and 63
foreach tk -40 27 105
  option temp = $tk
  op
  let ra = -1/i(vr)/1e3
  echo "r24_kohm_at_$tk = $&ra"
end
alter vs3 dc = 0
alter vs4 dc = 0
foreach tk -40 27 105
  option temp = $tk
  op
  let ra = -1/i(vr)/1e3
  echo "r0_kohm_at_$tk = $&ra"
end
alter vs0 dc = $vnom
alter vs1 dc = $vnom
alter vs2 dc = $vnom
alter vs3 dc = $vnom
alter vs4 dc = $vnom
alter vs5 dc = $vnom
foreach tk -40 27 105
  option temp = $tk
  op
  let ra = -1/i(vr)/1e3
  echo "r63_kohm_at_$tk = $&ra"
end
.endc
.end
