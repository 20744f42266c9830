* Core to VDD level shifter ramps, delays and currents

* time the slow core ramp passes 0.6 V
.param tcore={10u + 15u*0.6/vdd_core}

* next stage of every output, 10 fF and a thick-oxide inverter
.subckt lu_load VDD VSS out_h
cwire out_h VSS 10f
XMP nxt out_h VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN nxt out_h VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

* ramp VDD in 5 us with the core supply held at 0
vdda vdda 0 pwl(0 0 5u {vdd})
rina 0 ina 1k
xa vdda 0 0 ina outa level_up
xla vdda 0 outa lu_load

* ramp both supplies together
vddb vddb 0 pwl(0 0 5u {vdd})
vcoreb vcoreb 0 pwl(0 0 5u {vdd_core})
rinb 0 inb 1k
xb vddb vcoreb 0 inb outb level_up
xlb vddb 0 outb lu_load

* bring the core supply 10 us after VDD
vddc vddc 0 pwl(0 0 5u {vdd})
vcorec vcorec 0 pwl(0 0 10u 0 15u {vdd_core})
rinc 0 inc 1k
xc vddc vcorec 0 inc outc level_up
xlc vddc 0 outc lu_load

* ramp the core supply slowly with the input tied to it
vddd vddd 0 pwl(0 0 5u {vdd})
vcored vcored 0 pwl(0 0 10u 0 25u {vdd_core})
rind vcored ind 1k
xd vddd vcored 0 ind outd level_up
xld vddd 0 outd lu_load

* ramp both supplies in 0.2 us as the oscillator benches do
vddg vddg 0 pwl(0 0 0.2u {vdd})
vcoreg vcoreg 0 pwl(0 0 0.2u {vdd_core})
ring 0 ing 1k
xg vddg vcoreg 0 ing outg level_up
xlg vddg 0 outg lu_load

* ramp VDD in 0.2 us with the core supply held at 0
vddh vddh 0 pwl(0 0 0.2u {vdd})
rinh 0 inh 1k
xh vddh 0 0 inh outh level_up
xlh vddh 0 outh lu_load

* toggle the input on steady supplies
vdde vdde 0 {vdd}
vcoree vcoree 0 {vdd_core}
vloade vloade 0 {vdd}
vpe pe 0 pwl(0 0 3u 0 3.001u {vdd_core} 6u {vdd_core} 6.001u 0)
rine pe ine 1k
xe vdde vcoree 0 ine oute level_up
xle vloade 0 oute lu_load

* drop the core supply under a high input
vddf vddf 0 {vdd}
vcoref vcoref 0 pwl(0 {vdd_core} 15u {vdd_core} 16u 0)
rinf vcoref inf 1k
xf vddf vcoref 0 inf outf level_up
xlf vddf 0 outf lu_load

.csparam vsupply={vdd}
.csparam vcoresupply={vdd_core}
.csparam tcorelow={tcore}

.control
let vh = vsupply/2
let vch = vcoresupply/2
set vhs = "$&vh"
set vchs = "$&vch"
echo "corner supplies: vdd = $&vsupply vdd_core = $&vcoresupply"

* limit the step to 10 ns
tran 10n 30u
echo "transient done"

* output low while the core supply is absent
meas tran oa max v(outa) from=0 to=30u
meas tran ob max v(outb) from=0 to=30u
meas tran oc max v(outc) from=0 to=30u
meas tran od max v(outd) from=0 to=$&tcorelow
let out_off_max_v = max(max(oa, ob), max(oc, od))
echo "out_off_max_v = $&out_off_max_v"

* output low through a fast ramp
meas tran og max v(outg) from=0 to=30u
meas tran oh max v(outh) from=0 to=30u
let out_fast_max_v = max(og, oh)
echo "out_fast_max_v = $&out_fast_max_v"

* inner nodes stay within the rails
meas tran xamin min v(xa.x) from=0 to=30u
meas tran xbmin min v(xb.x) from=0 to=30u
meas tran xcmin min v(xc.x) from=0 to=30u
meas tran xdmin min v(xd.x) from=0 to=30u
meas tran xamax max v(xa.x) from=0 to=30u
meas tran xbmax max v(xb.x) from=0 to=30u
meas tran xcmax max v(xc.x) from=0 to=30u
meas tran xdmax max v(xd.x) from=0 to=30u
let x_min_v = min(min(xamin, xbmin), min(xcmin, xdmin))
let x_over_v = max(max(xamax, xbmax), max(xcmax, xdmax)) - vsupply
echo "x_min_v = $&x_min_v"
echo "x_over_v = $&x_over_v"

* propagation delay, both edges
meas tran tin_r when v(ine)=$vchs rise=1
meas tran tout_r when v(oute)=$vhs rise=1
meas tran tin_f when v(ine)=$vchs fall=1
meas tran tout_f when v(oute)=$vhs fall=1
let delay_rise_ns = 1e9*(tout_r - tin_r)
let delay_fall_ns = 1e9*(tout_f - tin_f)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"

* output levels of the toggled instance
meas tran olow find v(oute) at=2.9u
meas tran ohigh find v(oute) at=5.9u
let out_low_v = olow
let out_high_v = ohigh
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"

* output low after the core supply drops
meas tran ocol find v(outf) at=30u
let out_collapse_v = ocol
echo "out_collapse_v = $&out_collapse_v"

* static VDD current in each state
meas tran ie_low avg i(vdde) from=2u to=3u
meas tran ie_high avg i(vdde) from=5u to=6u
meas tran if_off avg i(vddf) from=28u to=30u
let idd_low_ua = -1e6*ie_low
let idd_high_ua = -1e6*ie_high
let idd_nocore_ua = -1e6*if_off
echo "idd_low_ua = $&idd_low_ua"
echo "idd_high_ua = $&idd_high_ua"
echo "idd_nocore_ua = $&idd_nocore_ua"
.endc
.end
