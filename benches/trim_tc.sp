* Trimmed resistor drift over temperature
.include $ROOT/circuits/trim_res.sp

* Supply for the bit inverters, and rtop at VDD/2 as the reference holds it
vsup VDD 0 {vdd}
vforce rtop 0 {vdd/2}
.csparam vforced={vdd/2}

* Reset code 24 (011000b)
vt5 t5_h 0 0
vt4 t4_h 0 {vdd}
vt3 t3_h 0 {vdd}
vt2 t2_h 0 0
vt1 t1_h 0 0
vt0 t0_h 0 0

xres VDD 0 rtop t0_h t1_h t2_h t3_h t4_h t5_h trim_res

.control
* Abort instead of falling back to a transient operating point
optran 1 1 1 0 1n 0

* Keep every result in the constants plot, because each analysis opens a new plot
let resistance = vector(3)
let n = 0
foreach celsius 27 -40 105
  option temp=$celsius
  op
  let resistance[n] = -vforced/i(vforce)
  let n = n + 1
end

* Report R(24) at 27 C and the mean drift
let r24_kohm = resistance[0]/1000
let tc_ppm = 1e6*(resistance[2] - resistance[1])/(resistance[0]*145)
echo "r24_kohm = $&r24_kohm"
echo "tc_ppm = $&tc_ppm"
.endc
.end
