* Step of rtop after a code change
.include $ROOT/circuits/busro.sp

* Steady supply, code steps from 24 to 63 at 2 us and to 0 at 5 us
vsup VDD 0 {vdd}
ren VDD en_h 1k
vb5 t5 0 pwl(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0)
vb4 t4 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
vb3 t3 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
vb2 t2 0 pwl(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0)
vb1 t1 0 pwl(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0)
vb0 t0 0 pwl(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0)
rb5 t5 b5 1k
rb4 t4 b4 1k
rb3 t3 b3 1k
rb2 t2 b2 1k
rb1 t1 b1 1k
rb0 t0 b0 1k

* Reference with its real loads
xlad VDD 0 en_h vh vmid vl ladder
xref VDD 0 en_h vmid pcas rtop pg reference
xres VDD 0 rtop b0 b1 b2 b3 b4 b5 trim_res
xbias VDD 0 en_h pg pcas ncas nbias pbias bias
xcore VDD 0 en_h pg pcas ncas php phpb phn phnb tri dummy core
xbuf VDD 0 en_h nbias vmid dummy buffer
vphp php 0 0
vphpb phpb 0 {vdd}
vphn phn 0 0
vphnb phnb 0 {vdd}
etri tri 0 vmid 0 1

.control
save v(rtop) v(vmid)
tran 1n 8u 0 2n
let err = 100*(v(rtop) - v(vmid))/v(vmid)
meas tran peak63 max err from=2u to=5u
meas tran peak0 min err from=5u to=8u
meas tran settle63 when err=0.5 fall=last from=2u to=5u
meas tran settle0 when err=-0.5 rise=last from=5u to=8u
let settle63_ns = (settle63 - 2u)*1e9
let settle0_ns = (settle0 - 5u)*1e9
echo "step to 63: peak error $&peak63 %, settled within 0.5% after $&settle63_ns ns"
echo "step to 0: peak error $&peak0 %, settled within 0.5% after $&settle0_ns ns"
.endc
.end
