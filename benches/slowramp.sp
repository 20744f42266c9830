* Busro start from a slow supply ramp

* Solve with KLU, because the default solver takes about twice as long once the
* extracted blocks bring their coupling capacitors
.option klu

.include $ROOT/circuits/busro.sp

* VDD rises in 12 us, VDD_CORE arrives from 4.8 to 7.2 us
* The core supply arrives while VDD is at 40 to 60% of its value, so the comparators
* first trip on a supply that is still rising.
vsup vsup 0 pwl(0 0 12u {vdd})
rsup vsup VDD 1
vcore vcore 0 pwl(0 0 4.8u 0 7.2u {vdd_core})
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
save v(clk)
tran 5n 15.8u 0 20n
let half = vsupply/2

* Frequency over one settled period
* Rise 2 after 13 us comes by about 15.7 us at 0.75 MHz, the lowest frequency the rows allow.
meas tran t_s when v(clk)=$&half rise=1 from=13u
meas tran t_e when v(clk)=$&half rise=2 from=13u
let f_mhz = 1/(t_e - t_s)*1e-6
echo "f_mhz = $&f_mhz"

* Swing into 1 pF as a share of VDD
meas tran clk_max max v(clk) from=13u to=15.8u
meas tran clk_min min v(clk) from=13u to=15.8u
let swing_pct = 100*(clk_max - clk_min)/vsupply
echo "swing_pct = $&swing_pct"
.endc
.end
