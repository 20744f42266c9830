* Core to VDD level shifter
.subckt level_up VDD VDD_CORE VSS in out_h

* invert the input in the core domain
* Minimum core devices, since inb only drives one thick-oxide gate.
XMN1 inb in VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 inb in VDD_CORE VDD_CORE sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull down the differential pair
* While x is high, XMN2 must outrun XMP2 and XMP4, both fully on. At 1u/2u a high input
* passes from 0.65 V (ff, 105 C, 2.7 V) to 0.92 V (ss, -40 C, 3.6 V) of core supply.
XMN2 x in VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 y inb VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-couple the weak loads
* Long channels keep the fight with the pull-downs short of current, and they set the
* slow falling edge.
XMP2 x y VDD VDD sg13_hv_pmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMP3 y x VDD VDD sg13_hv_pmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* keep y low while x is high
* Without it y floats while the core supply is absent. It is off whenever in is high.
XMN5 y x VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* leak x high without a core supply
* One device with no inner node, because a node between two long channels floated far
* outside the rails on a fast supply ramp. L = 60u keeps it near 0.16 uA at tt while in
* is high.
XMP4 x VDD_CORE VDD VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* tie x to VDD
* The gates of XMP2 and XMP4 couple y up and x down on a 0.2 us supply ramp, enough to
* flip the latch. About 74 fF of MIM makes x follow VDD, at the cost of slower edges.
XC1 x VDD cap_cmim w=7u l=7u

* buffer the output
XMN4 out_h x VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP6 out_h x VDD VDD sg13_hv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* estimated wire loads, 1.3 fF per device terminal
cw_inb inb VSS 3.9f
cw_in in VSS 3.9f
cw_x x VSS 10.4f
cw_y y VSS 5.2f
cw_out_h out_h VSS 2.6f
.ends
