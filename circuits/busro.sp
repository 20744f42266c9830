* Busro top level
.subckt busro VDD VDD_CORE VSS en trim5 trim4 trim3 trim2 trim1 trim0 clk clk_core

* Core-level inputs
XUEN VDD VDD_CORE VSS en en_h level_up
XUT0 VDD VDD_CORE VSS trim0 t0_h level_up
XUT1 VDD VDD_CORE VSS trim1 t1_h level_up
XUT2 VDD VDD_CORE VSS trim2 t2_h level_up
XUT3 VDD VDD_CORE VSS trim3 t3_h level_up
XUT4 VDD VDD_CORE VSS trim4 t4_h level_up
XUT5 VDD VDD_CORE VSS trim5 t5_h level_up

* Reference and bias
XLAD VDD VSS en_h vh vmid vl ladder
XREF VDD VSS en_h vmid pcas rtop pg reference
XRES VDD VSS rtop t0_h t1_h t2_h t3_h t4_h t5_h trim_res
XBIAS VDD VSS en_h pg pcas ncas nbias pbias bias

* Integrator and dummy node
XCORE VDD VSS en_h pg pcas ncas php phpb phn phnb tri dummy core
XBUF VDD VSS en_h nbias vmid dummy buffer

* Thresholds and phases
XCH VDD VSS en_h nbias tri vh set_h comp_h
XCL VDD VSS en_h pbias tri vl rst_h comp_l
XLAT VDD VSS en_h set_h rst_h php phpb phn phnb clk_i latch

* Clock outputs
XDRV VDD VSS clk_i clk driver
XDN VDD_CORE VSS clk_i clk_core level_down

* estimated routes between blocks, 10 fF a net
cw_en_h en_h VSS 10.0f
cw_t0_h t0_h VSS 10.0f
cw_t1_h t1_h VSS 10.0f
cw_t2_h t2_h VSS 10.0f
cw_t3_h t3_h VSS 10.0f
cw_t4_h t4_h VSS 10.0f
cw_t5_h t5_h VSS 10.0f
cw_vh vh VSS 10.0f
cw_vmid vmid VSS 10.0f
cw_vl vl VSS 10.0f
cw_pcas pcas VSS 10.0f
cw_rtop rtop VSS 10.0f
cw_pg pg VSS 10.0f
cw_ncas ncas VSS 10.0f
cw_nbias nbias VSS 10.0f
cw_pbias pbias VSS 10.0f
cw_php php VSS 10.0f
cw_phpb phpb VSS 10.0f
cw_phn phn VSS 10.0f
cw_phnb phnb VSS 10.0f
cw_tri tri VSS 10.0f
cw_dummy dummy VSS 10.0f
cw_set_h set_h VSS 10.0f
cw_rst_h rst_h VSS 10.0f
cw_clk_i clk_i VSS 10.0f
.ends busro
