* Reference start-up and enable
* chain under test, code 24, loads return into a stiff VDD/2 divider
.subckt chain VDD en rtop pg
ren en en_h 1k
rt0 t0_h 0 1k
rt1 t1_h 0 1k
rt2 t2_h 0 1k
rt3 t3_h VDD 1k
rt4 t4_h VDD 1k
rt5 t5_h 0 1k
xlad VDD 0 en_h vh vmid vl ladder
xref VDD 0 en_h vmid pcas rtop pg reference
xbias VDD 0 en_h pg pcas ncas nbias pbias bias
xtrim VDD 0 rtop t0_h t1_h t2_h t3_h t4_h t5_h trim_res

* wiring estimates
cwpg pg 0 50f
cwrt rtop 0 50f
cwvh vh 0 50f
cwvm vmid 0 50f
cwvl vl 0 50f

* VDD/2 for the copies
rh1 VDD half 10k
rh2 half 0 10k
* charge copy, four units and four cascodes into a node at VDD/2
xq1 qd pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xq2 qd pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xq3 qd pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xq4 qd pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqc1 half pcas qd VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqc2 half pcas qd VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqc3 half pcas qd VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqc4 half pcas qd VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* feed leg, four units and four cascodes into the NMOS master
xf1 fd pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xf2 fd pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xf3 fd pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xf4 fd pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfc1 ng pcas fd VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfc2 ng pcas fd VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfc3 ng pcas fd VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfc4 ng pcas fd VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnc1 ng ncas nd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnc2 ng ncas nd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnc3 ng ncas nd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnc4 ng ncas nd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnm1 nd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnm2 nd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnm3 nd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnm4 nd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* discharge copy, four units and four cascodes from a node at VDD/2
xdc1 half ncas dd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdc2 half ncas dd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdc3 half ncas dd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdc4 half ncas dd 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdm1 dd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdm2 dd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdm3 dd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdm4 dd ng 0 0 sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends

* fast ramp in 1 us, then enable low from 12 us to 16 us
vfast vfast 0 pwl(0 0 1u {vdd})
vfen fen 0 pwl(0 0 1u {vdd} 12u {vdd} 12.01u 0 16u 0 16.01u {vdd})
xfast vfast fen rtopf pgf chain

* slow ramp in 1 ms, enable tied to the supply
vslow vslow 0 pwl(0 0 1m {vdd})
xslow vslow vslow rtops pgs chain

.control
set err_ramp = 999
set err_toggle = 999
set err_slow = 999
set ts_ramp = 999
set ts_toggle = 999

echo "running the 1 us ramp and the enable toggle"
tran 2n 24u 0 10n
let vhalf = vecmax(v(vfast))/2
let errv = abs(v(rtopf)-vhalf)/vhalf*100
meas tran err_ramp_avg avg errv from=11.5u to=11.9u
meas tran err_toggle_avg avg errv from=23.5u to=23.9u
meas tran t_ramp_last when errv=1 cross=last from=0.5u to=11.9u
meas tran t_toggle_last when errv=1 cross=last from=16u to=23.9u
set err_ramp = $&err_ramp_avg
set err_toggle = $&err_toggle_avg
let t1u = t_ramp_last*1e6
let t2u = (t_toggle_last-16.005u)*1e6
set ts_ramp = $&t1u
set ts_toggle = $&t2u

echo "running the 1 ms ramp"
tran 100n 1.02m 0 1u
let vhalf = vecmax(v(vslow))/2
let errv = abs(v(rtops)-vhalf)/vhalf*100
meas tran err_slow_avg avg errv from=1.01m to=1.02m
set err_slow = $&err_slow_avg

echo "err_ramp_pct = $err_ramp"
echo "err_toggle_pct = $err_toggle"
echo "err_slow_pct = $err_slow"
echo "t_settle_ramp_us = $ts_ramp"
echo "t_settle_us = $ts_toggle"
let ew = $err_ramp
if $err_toggle > ew
  let ew = $err_toggle
end
if $err_slow > ew
  let ew = $err_slow
end
echo "err_pct = $&ew"
.endc
.end
