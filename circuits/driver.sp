* Clock driver
.subckt driver VDD VSS clk_i clk

* predrive the output gates, taper of about 5
XMN1 clkb clk_i VSS VSS sg13_hv_nmos w=0.6u l=0.6u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMP1 clkb clk_i VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* drive clk into 1 pF
* Sized for edges of about 2 ns into 1 pF at tt. The PMOS is 3.3 times the NMOS
* width, which matches the rise and fall.
XMN2 clk clkb VSS VSS sg13_hv_nmos w=3u l=0.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP2 clk clkb VDD VDD sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* estimated wire loads, 1.3 fF per device terminal
cw_clkb clkb VSS 5.2f
cw_clk_i clk_i VSS 2.6f
cw_clk clk VSS 2.6f
.ends
