* Copy ratio of the branch currents over supply
.include $ROOT/circuits/busro.sp

* Supply swept below, bits at VDD for code 24
vsup VDD 0 {vdd}
ren VDD en_h 1k
rb5 t5 0 1k
rb4 t4 VDD 1k
rb3 t3 VDD 1k
rb2 t2 0 1k
rb1 t1 0 1k
rb0 t0 0 1k

* Reference, bias and core with tri held at VDD/2
xlad VDD 0 en_h vh vmid vl ladder
xref VDD 0 en_h vmid pcas rtop pg reference
xres VDD rb rtop t0 t1 t2 t3 t4 t5 trim_res
vrb rb 0 0
xbias VDD 0 en_h pg pcas ncas nbias pbias bias
xcore VDD 0 en_h pg pcas ncas php phpb phn phnb tri dummy core
xbuf VDD 0 en_h nbias vmid dummy buffer
etri tri 0 vmid 0 1

* Charge onto tri, discharge into dummy
vphp php 0 0
vphpb phpb 0 {vdd}
vphn phn 0 0
vphnb phnb 0 {vdd}

.control
let ratio = vector(4)
set idx = 0
foreach vs 2.7 3.0 3.3 3.6
  alter vsup dc=$vs
  alter vphpb dc=$vs
  alter vphnb dc=$vs
  op
  let now = -i(etri)/i(vrb)
  let ratio[$idx] = now
  echo "charge copy over I(R) at $vs V: $&now"
  let next = $idx + 1
  set idx = "$&next"
end
let copy_dev_pct = 100*(vecmax(ratio) - vecmin(ratio))/mean(ratio)
echo "copy_dev_pct = $&copy_dev_pct"
.endc
.end
