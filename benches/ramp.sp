* Busro start from a supply ramp

* Solve with KLU, because the default solver takes about twice as long once the
* extracted blocks bring their coupling capacitors
.option klu

.include $ROOT/circuits/busro.sp

* Both supplies ramp from 0 in 5 us with en tied high
vsup vsup 0 pwl(0 0 5u {vdd})
rsup vsup VDD 1
vcore vcore 0 pwl(0 0 5u {vdd_core})
rcore vcore VDD_CORE 10
ren VDD_CORE en 1k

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

.csparam vsupply={vdd}
xdut VDD VDD_CORE 0 en trim5 trim4 trim3 trim2 trim1 trim0 clk clk_core busro

.control
save v(clk) v(clk_core)
tran 1n 13.5u 0 20n
let half = vsupply/2

* Frequency over one settled period
* Rise 2 after 10 us comes by about 12.7 us at 0.75 MHz, the lowest frequency the rows allow.
meas tran t_s when v(clk)=$&half rise=1 from=10u
meas tran t_e when v(clk)=$&half rise=2 from=10u
let f_mhz = 1/(t_e - t_s)*1e-6
echo "f_mhz = $&f_mhz"

* Swing into 1 pF as a share of VDD
meas tran clk_max max v(clk) from=10u to=13.5u
meas tran clk_min min v(clk) from=10u to=13.5u
let swing_pct = 100*(clk_max - clk_min)/vsupply
echo "swing_pct = $&swing_pct"
meas tran core_max max v(clk_core) from=10u to=13.5u
meas tran core_min min v(clk_core) from=10u to=13.5u
let core_swing_v = core_max - core_min
echo "core_swing_v = $&core_swing_v"
.endc
.end
