* Busro model, integrator capacitance with the comparator inputs

* Solve with KLU, because the default solver takes several times as long once the
* extracted blocks bring their coupling capacitors
.option klu

* The driver sets vl_tap, vh_tap and slope from the branch-current run.

* Supply and enable
vsup VDD 0 {vdd}
ven en_h 0 {vdd}

* Reset code 24 (011000b)
vt5 t5_h 0 0
vt4 t4_h 0 {vdd}
vt3 t3_h 0 {vdd}
vt2 t2_h 0 0
vt1 t1_h 0 0
vt0 t0_h 0 0

* Reference, bias, dummy node and comparators with their latch
xlad VDD 0 en_h vh vmid vl ladder
xref VDD 0 en_h vmid pcas rtop pg reference
xres VDD 0 rtop t0_h t1_h t2_h t3_h t4_h t5_h trim_res
xbias VDD 0 en_h pg pcas ncas nbias pbias bias
xbuf VDD 0 en_h nbias vmid dummy buffer
xch VDD 0 en_h nbias tri vh set_h comp_h
xcl VDD 0 en_h pbias tri vl rst_h comp_l
xlat VDD 0 en_h set_h rst_h lphp lphpb lphn lphnb lclk latch

* Ramp tri up and down inside the thresholds, once in each steering state
* Each ramp stays 30 mV inside the taps, so neither comparator trips.
.param vlow = {vl_tap + 0.03}
.param vhigh = {vh_tap - 0.03}
.param span = {(vhigh - vlow)/slope}
.param t1 = 0.3u
.param t2 = {t1 + span}
.param t3 = {t2 + 0.2u}
.param t4 = {t3 + span}
.param t5 = {t4 + 0.5u}
.param t6 = {t5 + span}
.param t7 = {t6 + 0.2u}
.param t8 = {t7 + span}
.param tstop = {t8 + 0.1u}
vtri src 0 pwl(0 {vlow} {t1} {vlow} {t2} {vhigh} {t3} {vhigh} {t4} {vlow}
+ {t5} {vlow} {t6} {vhigh} {t7} {vhigh} {t8} {vlow})
vmeas src tri 0

* Steering phases, charge state first and discharge state from the middle hold
.param tswap = {t4 + 0.1u}
vphp php 0 pwl(0 0 {tswap} 0 {tswap + 2n} {vdd})
vphpb phpb 0 pwl(0 {vdd} {tswap} {vdd} {tswap + 2n} 0)
vphn phn 0 pwl(0 0 {tswap} 0 {tswap + 2n} {vdd})
vphnb phnb 0 pwl(0 {vdd} {tswap} {vdd} {tswap + 2n} 0)

xcore VDD 0 en_h pg pcas ncas php phpb phn phnb tri dummy core

* Start the operating point from the ladder's division and the running reference
* Without it the operating point can fail at ff_cold (timestep too small at vh), and
* with KLU it fails there at a singular noise node of the latch.
.nodeset v(vh)={0.75*vdd} v(vmid)={0.5*vdd} v(vl)={0.25*vdd}
+ v(pg)={vdd-0.78} v(rtop)={vdd/2} v(xref.nd)={vdd-0.28} v(xref.load)={vdd-0.77}
+ v(xref.ntb)=0.63 v(xref.tail)={vdd/2-0.75} v(xref.comp)={vdd/2} v(pcas)={vdd-1.12} v(ncas)=1.0
+ v(nbias)=0.67 v(pbias)={vdd-0.72}
.option itl1=1000

.csparam tend = {tstop}
.csparam edge1 = {t1}
.csparam edge2 = {t2}
.csparam edge3 = {t3}
.csparam edge4 = {t4}
.csparam edge5 = {t5}
.csparam edge6 = {t6}
.csparam edge7 = {t7}
.csparam edge8 = {t8}
.csparam level_low = {vlow}
.csparam level_high = {vhigh}

* Routes between blocks, 10 fF a net as in circuits/busro.sp
cw_en_h en_h 0 10f
cw_t0_h t0_h 0 10f
cw_t1_h t1_h 0 10f
cw_t2_h t2_h 0 10f
cw_t3_h t3_h 0 10f
cw_t4_h t4_h 0 10f
cw_t5_h t5_h 0 10f
cw_vh vh 0 10f
cw_vmid vmid 0 10f
cw_vl vl 0 10f
cw_pcas pcas 0 10f
cw_rtop rtop 0 10f
cw_pg pg 0 10f
cw_ncas ncas 0 10f
cw_nbias nbias 0 10f
cw_pbias pbias 0 10f
cw_tri tri 0 10f
cw_dummy dummy 0 10f
cw_set_h set_h 0 10f
cw_rst_h rst_h 0 10f

.control
* Abort instead of falling back to a transient operating point
optran 1 1 1 0 1n 0

save v(tri) i(vmeas)
tran 0.5n $&tend 0 2n
wrdata ramp v(tri) i(vmeas)

* Tell the measurement where the ramps lie
echo "ramp_edges $&edge1 $&edge2 $&edge3 $&edge4 $&edge5 $&edge6 $&edge7 $&edge8"
echo "ramp_levels $&level_low $&level_high"
.endc
.end
