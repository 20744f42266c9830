* Busro frequency over supply at a fixed code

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

* Reset code 24 (011000b)
* make supply-codes runs copies at codes 0 and 63 with a longer run.
.param code=24 tstop=6.2u
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vt5 c5 0 {vdd_core*b5}
vt4 c4 0 {vdd_core*b4}
vt3 c3 0 {vdd_core*b3}
vt2 c2 0 {vdd_core*b2}
vt1 c1 0 {vdd_core*b1}
vt0 c0 0 {vdd_core*b0}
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
.csparam tstop={tstop}
xdut VDD VDD_CORE 0 en trim5 trim4 trim3 trim2 trim1 trim0 clk clk_core busro

.control
save v(clk)

* Run each supply from enable
set k = 0
foreach vs 2.7 3.0 3.3 3.6
  alter @vsup[pwl] = [ 0 0 0.2u $vs ]
  let half = $vs/2
  tran 1n $&tstop 0 20n
  meas tran t_s when v(clk)=$&half rise=3 from=0.5u
  meas tran t_e when v(clk)=$&half rise=4 from=0.5u
  let f = 1/(t_e - t_s)*1e-6
  echo "f at $vs V: $&f MHz"
  set fs$k = "$&f"
  let next = $k + 1
  set k = "$&next"
end

* Largest change over the supply range
let fs = vector(4)
let fs[0] = $fs0
let fs[1] = $fs1
let fs[2] = $fs2
let fs[3] = $fs3
let fmax = vecmax(fs)
let fmin = vecmin(fs)
let df_pct = 100*(fmax - fmin)/fmin
echo "df_pct = $&df_pct"
.endc
.end
