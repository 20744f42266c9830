* Busro trim range at codes 0, 24 and 63

* Solve with KLU, because the default solver takes about twice as long once the
* extracted blocks bring their coupling capacitors
.option klu

.include $ROOT/circuits/busro.sp

* Supplies ramp in 0.2 us, then stay steady
vsup vsup 0 pwl(0 0 0.2u {vdd})
rsup vsup VDD 1
vcore vcore 0 pwl(0 0 0.2u {vdd_core})
rcore vcore VDD_CORE 10

* Enable at 0.5 us through 1 kOhm
ven enx 0 pwl(0 0 0.5u 0 0.502u {vdd_core})
ren enx en 1k

* Code pins, set per run
vt5 c5 0 0
vt4 c4 0 0
vt3 c3 0 0
vt2 c2 0 0
vt1 c1 0 0
vt0 c0 0 0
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
.csparam vcoresupply={vdd_core}
xdut VDD VDD_CORE 0 en trim5 trim4 trim3 trim2 trim1 trim0 clk clk_core busro

.control
save v(clk)
define bitof(codeval, bitpos) floor(codeval/(2^bitpos)) - 2*floor(codeval/(2^(bitpos+1)))
let half = vsupply/2
let vc = vcoresupply

* Run each code from enable
foreach code 24 0 63
  let v5 = bitof($code, 5)*vc
  let v4 = bitof($code, 4)*vc
  let v3 = bitof($code, 3)*vc
  let v2 = bitof($code, 2)*vc
  let v1 = bitof($code, 1)*vc
  let v0 = bitof($code, 0)*vc
  alter vt5 dc=$&v5
  alter vt4 dc=$&v4
  alter vt3 dc=$&v3
  alter vt2 dc=$&v2
  alter vt1 dc=$&v1
  alter vt0 dc=$&v0

  * Measure from the 3rd to the 4th rising edge, after the taps and the reference
  * have settled, and stop after it, about 7.4 us at code 63 at the slow corners
  set stop = 6.2u
  if $code = 63
    set stop = 7.8u
  end
  tran 1n $stop 0 20n
  meas tran t_s when v(clk)=$&half rise=3 from=0.5u
  meas tran t_e when v(clk)=$&half rise=4 from=0.5u
  let f = 1/(t_e - t_s)*1e-6
  set f$code = "$&f"
end

* Range about the reset code
let f24 = $f24
let f0 = $f0
let f63 = $f63
let f_untrimmed_mhz = f24
let up_pct = 100*(f0/f24 - 1)
let down_pct = 100*(1 - f63/f24)
echo "f_untrimmed_mhz = $&f_untrimmed_mhz"
echo "up_pct = $&up_pct"
echo "down_pct = $&down_pct"
echo "f0_mhz = $&f0"
echo "f63_mhz = $&f63"
.endc
.end
