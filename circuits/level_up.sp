* Core to VDD level shifter
.subckt level_up VDD VDD_CORE VSS in out_h

* invert the input in the core domain
* Minimum core devices, since inb only drives one thick-oxide gate.
XMN1 inb in VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 inb in VDD_CORE VDD_CORE sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull down the differential pair
* Long and narrow, so a core input below about 0.6 V stays under the leaker current.
XMN2 x in VSS VSS sg13_hv_nmos w=0.5u l=3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3 y inb VSS VSS sg13_hv_nmos w=0.5u l=3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cross-couple the weak loads
* About 0.3 uA fully on at ss_hot, a fifth of what the pull-downs sink at 1.08 V.
XMP2 x y VDD VDD sg13_hv_pmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMP3 y x VDD VDD sg13_hv_pmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* keep y low while x is high
* Without it y floats while the core supply is absent. It is off whenever in is high.
XMN5 y x VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* leak x high without a core supply
* One device with no inner node, because a node between two long channels floated far
* outside the rails on a fast supply ramp. L = 60u keeps it near 0.16 uA at tt while in
* is high, and the pull-down still beats it and the load at 1.08 V at ss_cold.
XMP4 x VDD_CORE VDD VDD sg13_hv_pmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* tie x to VDD
* The gates of XMP2 and XMP4 couple y up and x down on a 0.2 us supply ramp, enough to
* flip the latch. About 74 fF of MIM makes x follow VDD, at the cost of slower edges.
XC1 x VDD cap_cmim w=7u l=7u

* buffer the output
XMN4 out_h x VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP6 out_h x VDD VDD sg13_hv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends
