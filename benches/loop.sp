* Reference OTA loop gain
* supplies
vsup VDD 0 {vdd}

* enable through 1 kOhm
ven enable 0 {vdd}
ren enable en_h 1k

* trim code through 1 kOhm, starts at 0
vt0 c0 0 0
vt1 c1 0 0
vt2 c2 0 0
vt3 c3 0 0
vt4 c4 0 0
vt5 c5 0 0
rt0 c0 t0_h 1k
rt1 c1 t1_h 1k
rt2 c2 t2_h 1k
rt3 c3 t3_h 1k
rt4 c4 t4_h 1k
rt5 c5 t5_h 1k

* blocks
xlad VDD 0 en_h vh vmid vl ladder
xref VDD 0 en_h vinput pcas rtop pg reference
xbias VDD 0 en_h pg pcas ncas nbias pbias bias
xtrim VDD 0 rtop t0_h t1_h t2_h t3_h t4_h t5_h trim_res

* measurement source in series with the OTA input
vinj vinput vmid dc 0 ac 1

* wiring estimates
cwpg pg 0 50f
cwrt rtop 0 50f
cwvh vh 0 50f
cwvm vmid 0 50f
cwvl vl 0 50f

* core and buffer as the mirror load on pg, pcas and ncas
* Charge flows onto tri and discharge comes from dummy, so both branches conduct.
xcore VDD 0 en_h pg pcas ncas php phpb phn phnb tri dummy core
xbuf VDD 0 en_h nbias vmid dummy buffer
vtri tri 0 {vdd/2}
vphp php 0 0
vphpb phpb 0 {vdd}
vphn phn 0 0
vphnb phnb 0 {vdd}

.control
* The OTA compares vinput with rtop directly, so the feedback factor is one
* and the loop gain follows from the closed-loop response as T = H/(1 - H).
set pm_0 = -999
set pm_63 = -999
set ugf_0 = -1
set ugf_63 = -1
op
set vnom = $&v(vdd)
let err = (v(rtop)-v(vmid))*1e3
echo "op_offset_mv = $&err"
foreach code 0 63
  if $code = 63
    alter vt0 dc = $vnom
    alter vt1 dc = $vnom
    alter vt2 dc = $vnom
    alter vt3 dc = $vnom
    alter vt4 dc = $vnom
    alter vt5 dc = $vnom
  end
  echo "running ac at code $code"
  ac dec 40 100 1e9
  let h = v(rtop)/v(vinput)
  let t = h/(1-h)
  let tmag = abs(t)
  let tph = cph(t)*180/pi
  let f = frequency
  let n = length(f)
  let k = 1
  let found = 0
  while k < n
    if found = 0
      if tmag[k] < 1
        let a = ln(tmag[k-1])/(ln(tmag[k-1])-ln(tmag[k]))
        let fu = exp(ln(f[k-1]) + a*(ln(f[k])-ln(f[k-1])))
        let pu = tph[k-1] + a*(tph[k]-tph[k-1])
        let pm = 180 + pu
        let fk = real(fu)/1e3
        let pmr = real(pm)
        set pm_$code = $&pmr
        set ugf_$code = $&fk
        let found = 1
      end
    end
    let k = k + 1
  end
  let t0 = tmag[0]
  let t0db = 20*log10(t0)
  echo "dc_gain{$code}_db = $&t0db"
  destroy
end
echo "pm0_deg = $pm_0"
echo "pm63_deg = $pm_63"
echo "ugf0_khz = $ugf_0"
echo "ugf63_khz = $ugf_63"
let pmw = $pm_0
if $pm_63 < $pm_0
  let pmw = $pm_63
end
echo "pm_deg = $&pmw"
.endc
.end
