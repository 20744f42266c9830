* Busro oscillator from enable

* Solve with KLU, because the default solver takes about twice as long once the
* extracted blocks bring their coupling capacitors
.option klu

.include $ROOT/circuits/busro.sp

* Supplies ramp in 0.2 us, then stay steady
vsup vsup 0 pwl(0 0 0.2u {vdd})
rsup vsup VDD 1
vcore vcore 0 pwl(0 0 0.2u {vdd_core})
rcore vcore VDD_CORE 10

* Enable at 6 us through 1 kOhm, 2 ns edge
* The ladder's taps and its resistors' body capacitance charge to VDD through the
* disabled ladder for several microseconds after the supply ramp, so the off current
* is read just before enable.
ven enx 0 pwl(0 0 6u 0 6.002u {vdd_core})
ren enx en 1k

* Reset code 24 (011000b)
rt5 trim5 0 1k
rt4 trim4 VDD_CORE 1k
rt3 trim3 VDD_CORE 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* Clock loads
cclk clk 0 1p
ccore clk_core 0 50f

* Supply value for the measures
.csparam vsupply={vdd}

xdut VDD VDD_CORE 0 en trim5 trim4 trim3 trim2 trim1 trim0 clk clk_core busro

.control
save v(clk) v(xdut.tri) v(xdut.dummy) i(vsup) v(xdut.xcore.pcm) v(xdut.xcore.ncm) v(VDD)
tran 1n 12u 0 20n
let half = vsupply/2

* Supply current while disabled
meas tran q_off integ i(vsup) from=5.5u to=5.95u
let idd_off_ua = -q_off/0.45u*1e6
echo "idd_off_ua = $&idd_off_ua"

* First full period after enable
meas tran t_r2 when v(clk)=$&half rise=2 from=6u
let t_first_us = (t_r2 - 6u)*1e6
echo "t_first_us = $&t_first_us"

* Period and duty over one cycle
* The cycle from rise 2 is still 0.3 to 0.5 % off while the ladder taps and the
* reference settle after enable, and the one from rise 3 is settled to 0.03 %. Rise 4
* comes by about 11.5 us at 0.75 MHz, the lowest frequency the rows allow. The run goes
* on to 12 us, a third of a period beyond it, so that the spike measurement finds the
* turning point after it and three settled ones in all.
meas tran t_a when v(clk)=$&half rise=3 from=6u
meas tran t_b when v(clk)=$&half rise=4 from=6u
meas tran t_fa when v(clk)=$&half fall=1 from=t_a
let f_mhz = 1/(t_b - t_a)*1e-6
echo "f_mhz = $&f_mhz"
let period = t_b - t_a
let duty_pct = 100*(t_fa - t_a)/period
echo "duty_pct = $&duty_pct"

* Supply current over whole periods
meas tran q_sup integ i(vsup) from=t_a to=t_b
let idd_ua = -q_sup/(t_b - t_a)*1e6
echo "idd_ua = $&idd_ua"

* Mirror headroom through the edges
let vds_pm = v(VDD) - v(xdut.xcore.pcm)
let vds_nm = v(xdut.xcore.ncm)
meas tran vds_pm_min min vds_pm from=t_a to=t_b
meas tran vds_nm_min min vds_nm from=t_a to=t_b
let mir_p_mv = vds_pm_min*1e3
let mir_n_mv = vds_nm_min*1e3
echo "mir_p_mv = $&mir_p_mv"
echo "mir_n_mv = $&mir_n_mv"

* Dummy node excursion
meas tran dum_max max v(xdut.dummy) from=t_a to=t_b
meas tran dum_min min v(xdut.dummy) from=t_a to=t_b
let dummy_mv = (dum_max - dum_min)*1e3
echo "dummy_mv = $&dummy_mv"

* Triangle for the spike measurement
wrdata tri.txt v(xdut.tri) v(clk)
echo "t_from = $&t_a" > window.txt
.endc
.end
