* Busro model check, whole oscillator at one code

* Solve with KLU, because the default solver takes about twice as long once the
* extracted blocks bring their coupling capacitors
.option klu

* The driver sets the code bits and tstop, which holds at least four rising edges.
.include $ROOT/circuits/busro.sp

* Supplies ramp in 0.2 us, then stay steady
vsup vsup 0 pwl(0 0 0.2u {vdd})
rsup vsup VDD 1
vcoresup vcoresup 0 pwl(0 0 0.2u {vdd_core})
rcore vcoresup VDD_CORE 10

* Enable at 0.3 us through 1 kOhm
ven enx 0 pwl(0 0 0.3u 0 0.302u {vdd_core})
ren enx en 1k

* Code pins through 1 kOhm
vt5 c5 0 {bit5*vdd_core}
vt4 c4 0 {bit4*vdd_core}
vt3 c3 0 {bit3*vdd_core}
vt2 c2 0 {bit2*vdd_core}
vt1 c1 0 {bit1*vdd_core}
vt0 c0 0 {bit0*vdd_core}
rt5 c5 trim5 1k
rt4 c4 trim4 1k
rt3 c3 trim3 1k
rt2 c2 trim2 1k
rt1 c1 trim1 1k
rt0 c0 trim0 1k

* Clock loads
cclk clk 0 1p
ccore clk_core 0 50f

.csparam vsupply={vdd}
.csparam tend={tstop}
xdut VDD VDD_CORE 0 en trim5 trim4 trim3 trim2 trim1 trim0 clk clk_core busro

.control
save v(clk)
let half = vsupply/2
tran 1n $&tend 0 20n

* One settled period, from the 3rd rising edge
* The period from the 2nd is still 0.3 to 0.5 % off while the ladder taps and the
* reference settle after enable.
meas tran t_third when v(clk)=$&half rise=3 from=0.3u
meas tran t_fourth when v(clk)=$&half rise=4 from=0.3u
let period = t_fourth - t_third
echo "period_s = $&period"
.endc
.end
