* Busro drift over temperature at the code trimmed at 27 C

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

* Trim resistor copy for the code sweep, on its own steady supply
* The DUT supplies are still at 0 V in the operating point, so the copy gets its
* own source. Its current ratio between codes predicts the oscillator's
* frequency ratio, because 2 tau is only about 2% of the period.
vcopy VCOPY 0 {vdd}
vrt rsweep 0 {vdd/2}
vs5 s5 0 0
vs4 s4 0 0
vs3 s3 0 0
vs2 s2 0 0
vs1 s1 0 0
vs0 s0 0 0
xsweep VCOPY 0 rsweep s0 s1 s2 s3 s4 s5 trim_res

.csparam vsupply={vdd}
.csparam vcoresupply={vdd_core}
xdut VDD VDD_CORE 0 en trim5 trim4 trim3 trim2 trim1 trim0 clk clk_core busro

.control
save v(clk) i(vrt)
define bitof(codeval, bitpos) floor(codeval/(2^bitpos)) - 2*floor(codeval/(2^(bitpos+1)))
let half = vsupply/2
let current = 0*vector(64)
let ftemp = vector(3)
option temp=27

* Keep every result in the constants plot, because each analysis opens a new plot
let code = 0
let k = 0
let lo = 0
let hi = 63
let mid = 0
let up = 0
let step = 0
let best = 24
let next = 0
let pass = 0
let moved = 0
let f24 = 0
let fbest = 0
let fnear = 0
let fnow = 0
let v5 = 0
let v4 = 0
let v3 = 0
let v2 = 0
let v1 = 0
let v0 = 0
let w5 = 0
let w4 = 0
let w3 = 0
let w2 = 0
let w1 = 0
let w0 = 0

* Frequency at the reset code, 27 C
let v4 = vcoresupply
let v3 = vcoresupply
alter vt4 dc=$&v4
alter vt3 dc=$&v3
tran 1n 6.2u 0 20n
meas tran t_s when v(clk)=$&half rise=3 from=0.5u
meas tran t_e when v(clk)=$&half rise=4 from=0.5u
let f24 = 1/(t_e - t_s)*1e-6
echo "f at code 24, 27 C: $&f24 MHz"

* Bisect the codes on the resistor copy for the last one still at or above 1 MHz
* The frequency at a code is predicted as f24 I(code)/I(24), which falls with the code.
* The first three operating points take codes 24, 0 and 63, then each halves the range.
let k = 0
while k < 9
  let code = 24
  if k eq 1
    let code = 0
  end
  if k eq 2
    let code = 63
  end
  if k > 2
    if hi - lo < 2
      break
    end
    let code = floor((lo + hi)/2)
  end
  let w5 = bitof(code, 5)*vsupply
  let w4 = bitof(code, 4)*vsupply
  let w3 = bitof(code, 3)*vsupply
  let w2 = bitof(code, 2)*vsupply
  let w1 = bitof(code, 1)*vsupply
  let w0 = bitof(code, 0)*vsupply
  alter vs5 dc=$&w5
  alter vs4 dc=$&w4
  alter vs3 dc=$&w3
  alter vs2 dc=$&w2
  alter vs1 dc=$&w1
  alter vs0 dc=$&w0
  op
  let current[code] = -i(vrt)
  if k > 2
    if f24*current[code]/current[24] ge 1
      let lo = code
    else
      let hi = code
    end
  end
  let k = k + 1
end
let r_ratio_0 = current[24]/current[0]
let r_ratio_63 = current[24]/current[63]
echo "copy R(0)/R(24) = $&r_ratio_0, R(63)/R(24) = $&r_ratio_63"

* Take the nearer of the two codes about 1 MHz
let best = lo
if abs(f24*current[hi]/current[24] - 1) < abs(f24*current[lo]/current[24] - 1)
  let best = hi
end
if f24*current[0]/current[24] < 1
  let best = 0
end
if f24*current[63]/current[24] > 1
  let best = 63
end
* Run the chosen code at 27 C, then move to a neighbour that the local ratio puts nearer
* The ratio over the whole range leaves out the turning delays, which take a larger share
* of the period at the slow corners, so the first pick can be one code off 1 MHz.
let pass = 0
let moved = 1
while pass < 4
  let v5 = bitof(best, 5)*vcoresupply
  let v4 = bitof(best, 4)*vcoresupply
  let v3 = bitof(best, 3)*vcoresupply
  let v2 = bitof(best, 2)*vcoresupply
  let v1 = bitof(best, 1)*vcoresupply
  let v0 = bitof(best, 0)*vcoresupply
  alter vt5 dc=$&v5
  alter vt4 dc=$&v4
  alter vt3 dc=$&v3
  alter vt2 dc=$&v2
  alter vt1 dc=$&v1
  alter vt0 dc=$&v0
  tran 1n 5.4u 0 20n
  meas tran t_s when v(clk)=$&half rise=3 from=0.5u
  meas tran t_e when v(clk)=$&half rise=4 from=0.5u
  let fbest = 1/(t_e - t_s)*1e-6
  echo "f at code $&best, 27 C: $&fbest MHz"

  * Measure the copy at both neighbours, and keep this code unless one is predicted nearer 1 MHz
  let next = best
  let k = 0
  while k < 2
    let code = best - 1 + 2*k
    if code ge 0
      if code le 63
        if current[code] eq 0
          let w5 = bitof(code, 5)*vsupply
          let w4 = bitof(code, 4)*vsupply
          let w3 = bitof(code, 3)*vsupply
          let w2 = bitof(code, 2)*vsupply
          let w1 = bitof(code, 1)*vsupply
          let w0 = bitof(code, 0)*vsupply
          alter vs5 dc=$&w5
          alter vs4 dc=$&w4
          alter vs3 dc=$&w3
          alter vs2 dc=$&w2
          alter vs1 dc=$&w1
          alter vs0 dc=$&w0
          op
          let current[code] = -i(vrt)
        end
        let fnear = fbest*current[code]/current[best]
        if abs(fnear - 1) < abs(fbest - 1)
          let next = code
        end
      end
    end
    let k = k + 1
  end
  let moved = next ne best
  if moved eq 0
    break
  end
  let best = next
  let pass = pass + 1
end
if moved
  echo "code search did not settle after four runs at 27 C"
end

* Trim step at the chosen code, the larger of its two neighbours
let step = 0
if best > 0
  let step = abs(current[best-1]/current[best] - 1)
end
if best < 63
  let up = abs(current[best+1]/current[best] - 1)
  if up > step
    let step = up
  end
end
let step_pct = 100*step
echo "code_27 = $&best"
echo "step_27_pct = $&step_pct"

* Run both ends at the chosen code
let ftemp[0] = fbest
echo "f at 27 C: $&fbest MHz"
set idx = 1
foreach tc -40 105
  option temp=$tc
  tran 1n 5.4u 0 20n
  meas tran t_s when v(clk)=$&half rise=3 from=0.5u
  meas tran t_e when v(clk)=$&half rise=4 from=0.5u
  let fnow = 1/(t_e - t_s)*1e-6
  let ftemp[$idx] = fnow
  echo "f at $tc C: $&fnow MHz"
  let next = $idx + 1
  set idx = "$&next"
end
let f_trim27_mhz = ftemp[0]
echo "f_trim27_mhz = $&f_trim27_mhz"

* Drift only where the chosen code really trims to 1 MHz
let dcold = abs(ftemp[1]/ftemp[0] - 1)
let dhot = abs(ftemp[2]/ftemp[0] - 1)
let drift_pct = 100*dcold
if dhot > dcold
  let drift_pct = 100*dhot
end
let miss = abs(f_trim27_mhz - 1)
if moved
  echo "no drift figure, because the code search did not settle"
else
  if miss > step
    echo "f at the chosen code misses 1 MHz by more than one trim step, so no drift figure"
  else
    echo "drift_pct = $&drift_pct"
  end
end
.endc
.end
