* Busro model, turning-point delays on a source ramp

* Solve with KLU, because the default solver takes several times as long once the
* extracted blocks bring their coupling capacitors
.option klu

* The driver sets the code bits, vl_tap, vh_tap and both slopes.

* Supplies and enable
vsup VDD 0 {vdd}
vcore VDD_CORE 0 {vdd_core}
ven en_h 0 {vdd}

* Code at the level-shifted switch gates
vt5 t5_h 0 {bit5*vdd}
vt4 t4_h 0 {bit4*vdd}
vt3 t3_h 0 {bit3*vdd}
vt2 t2_h 0 {bit2*vdd}
vt1 t1_h 0 {bit1*vdd}
vt0 t0_h 0 {bit0*vdd}

* Everything but the integrator's own loop
xlad VDD 0 en_h vh vmid vl ladder
xref VDD 0 en_h vmid pcas rtop pg reference
xres VDD 0 rtop t0_h t1_h t2_h t3_h t4_h t5_h trim_res
xbias VDD 0 en_h pg pcas ncas nbias pbias bias
xcore VDD 0 en_h pg pcas ncas php phpb phn phnb tri dummy core
xbuf VDD 0 en_h nbias vmid dummy buffer
xch VDD 0 en_h nbias tri vh set_h comp_h
xcl VDD 0 en_h pbias tri vl rst_h comp_l
xlat VDD 0 en_h set_h rst_h php phpb phn phnb clk_i latch
xdrv VDD 0 clk_i clk driver
xdn VDD_CORE 0 clk_i clk_core level_down
cclk clk 0 1p
ccore clk_core 0 50f

* Ramp tri through vh at the charge slope and back through vl at the discharge slope
* The ramp starts below vl, so the reset-dominant latch begins in the charge state,
* and runs 80 ns past each tap before it turns.
.param vstart = {vl_tap - 0.1}
.param vtop = {vh_tap + 80n*slope_up}
.param vbottom = {vl_tap - 80n*slope_down}
.param t1 = 0.3u
.param t2 = {t1 + (vtop - vstart)/slope_up}
.param t3 = {t2 + (vtop - vbottom)/slope_down}
.param tstop = {t3 + 0.05u}
vtri src 0 pwl(0 {vstart} {t1} {vstart} {t2} {vtop} {t3} {vbottom})
vmeas src tri 0

* Start the operating point from the ladder's division and the running reference
* Without it the operating point can fail at ff_cold (timestep too small at vh), and
* with KLU it fails there at a singular noise node of the latch.
.nodeset v(vh)={0.75*vdd} v(vmid)={0.5*vdd} v(vl)={0.25*vdd}
+ v(pg)={vdd-0.78} v(rtop)={vdd/2} v(xref.nd)={vdd-0.28} v(xref.load)={vdd-0.77}
+ v(xref.ntb)=0.63 v(xref.tail)={vdd/2-0.75} v(xref.comp)={vdd/2} v(pcas)={vdd-1.12} v(ncas)=1.0
+ v(nbias)=0.67 v(pbias)={vdd-0.72}
.option itl1=1000

.csparam tend = {tstop}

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
cw_php php 0 10f
cw_phpb phpb 0 10f
cw_phn phn 0 10f
cw_phnb phnb 0 10f
cw_clk_i clk_i 0 10f

.control
* Abort instead of falling back to a transient operating point
optran 1 1 1 0 1n 0

save v(tri) i(vmeas)
tran 0.1n $&tend 0 0.5n
wrdata turn v(tri) i(vmeas)
.endc
.end
