* Reference start-up and enable

* Solve with KLU, because the default solver takes about twice as long once the
* extracted blocks bring their coupling capacitors
.option klu

* Chain under test at code 24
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

* core and buffer as the mirror load, tri held at VDD/2 by a stiff divider
* Charge flows onto tri and discharge comes from dummy, so both branches conduct.
rh1 VDD half 10k
rh2 half 0 10k
xcore VDD 0 en_h pg pcas ncas 0 VDD 0 VDD half dummy core
xbuf VDD 0 en_h nbias vmid dummy buffer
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

* Hold the fast chain off, so that its enable edge at 12 us does not fall inside a 1 us step
alter @vfast[pwl] = [ 0 0 1 0 ]
alter @vfen[pwl] = [ 0 0 1 0 ]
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
