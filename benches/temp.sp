* Busro drift over temperature at the code trimmed at 27 C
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

* Trim resistor copy for the code sweep, held at VDD/2
* The copy sees the same code at VDD level, so its current ratio between
* codes predicts the oscillator's frequency ratio.
vrt rsweep 0 {vdd/2}
vs5 s5 0 0
vs4 s4 0 0
vs3 s3 0 0
vs2 s2 0 0
vs1 s1 0 0
vs0 s0 0 0
xsweep VDD 0 rsweep s0 s1 s2 s3 s4 s5 trim_res

.csparam vsupply={vdd}
.csparam vcoresupply={vdd_core}
xdut VDD VDD_CORE 0 en trim5 trim4 trim3 trim2 trim1 trim0 clk clk_core busro

.control
save v(clk) i(vrt)
let half = vsupply/2
let current = vector(64)
let ftemp = vector(3)
option temp=27

* Sweep the code on the resistor copy, ending at the reset code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 24
  let rest = $code
  let b5 = floor(rest/32)
  let rest = rest - 32*b5
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let v5 = b5*vcoresupply
  let v4 = b4*vcoresupply
  let v3 = b3*vcoresupply
  let v2 = b2*vcoresupply
  let v1 = b1*vcoresupply
  let v0 = b0*vcoresupply
  alter vt5 dc=$&v5
  alter vt4 dc=$&v4
  alter vt3 dc=$&v3
  alter vt2 dc=$&v2
  alter vt1 dc=$&v1
  alter vt0 dc=$&v0
  let w5 = b5*vsupply
  let w4 = b4*vsupply
  let w3 = b3*vsupply
  let w2 = b2*vsupply
  let w1 = b1*vsupply
  let w0 = b0*vsupply
  alter vs5 dc=$&w5
  alter vs4 dc=$&w4
  alter vs3 dc=$&w3
  alter vs2 dc=$&w2
  alter vs1 dc=$&w1
  alter vs0 dc=$&w0
  op
  let current[$code] = -i(vrt)
end

* Frequency at the reset code
tran 1n 14u 0 5n
meas tran t_s when v(clk)=$&half rise=3
meas tran t_e when v(clk)=$&half rise=6
let f24 = 3/(t_e - t_s)*1e-6
echo "f at code 24, 27 C: $&f24 MHz"

* Code nearest 1 MHz from the current ratio
let best = 24
let besterr = abs(f24 - 1)
let k = 0
while k < 64
  let err = abs(f24*current[k]/current[24] - 1)
  if err < besterr
    let besterr = err
    let best = k
  end
  let k = k + 1
end
echo "code_27 = $&best"

* Confirm at 27 C, then both ends
set code = "$&best"
  let rest = $code
  let b5 = floor(rest/32)
  let rest = rest - 32*b5
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let v5 = b5*vcoresupply
  let v4 = b4*vcoresupply
  let v3 = b3*vcoresupply
  let v2 = b2*vcoresupply
  let v1 = b1*vcoresupply
  let v0 = b0*vcoresupply
  alter vt5 dc=$&v5
  alter vt4 dc=$&v4
  alter vt3 dc=$&v3
  alter vt2 dc=$&v2
  alter vt1 dc=$&v1
  alter vt0 dc=$&v0
  let w5 = b5*vsupply
  let w4 = b4*vsupply
  let w3 = b3*vsupply
  let w2 = b2*vsupply
  let w1 = b1*vsupply
  let w0 = b0*vsupply
  alter vs5 dc=$&w5
  alter vs4 dc=$&w4
  alter vs3 dc=$&w3
  alter vs2 dc=$&w2
  alter vs1 dc=$&w1
  alter vs0 dc=$&w0
set idx = 0
foreach tc 27 -40 105
  option temp=$tc
  tran 1n 14u 0 5n
  meas tran t_s when v(clk)=$&half rise=3
  meas tran t_e when v(clk)=$&half rise=6
  let fnow = 3/(t_e - t_s)*1e-6
  let ftemp[$idx] = fnow
  echo "f at $tc C: $&fnow MHz"
  let next = $idx + 1
  set idx = "$&next"
end
let dcold = abs(ftemp[1]/ftemp[0] - 1)
let dhot = abs(ftemp[2]/ftemp[0] - 1)
let drift_pct = 100*dcold
if dhot > dcold
  let drift_pct = 100*dhot
end
let f_trim27_mhz = ftemp[0]
echo "f_trim27_mhz = $&f_trim27_mhz"
echo "drift_pct = $&drift_pct"
.endc
.end
