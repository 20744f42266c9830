* VDD to core level shifter
.subckt level_down VDD_CORE VSS in_h out

* invert in_h on the core supply with thick-oxide devices
* The PMOS sees only VDD_CORE of gate drive, so it is six times the NMOS width.
XMN1 a in_h VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 a in_h VDD_CORE VDD_CORE sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* drive out into 50 fF with core devices
* Their gates see only VDD_CORE, and they give a far sharper edge than thick oxide.
XMN2 out a VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 out a VDD_CORE VDD_CORE sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* estimated wire loads, 1.3 fF per device terminal
cw_a a VSS 5.2f
cw_in_h in_h VSS 2.6f
cw_out out VSS 2.6f
.ends
