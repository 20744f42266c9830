* Dummy node buffer
.subckt buffer VDD VSS en_h nbias vmid dummy

* invert the enable
XMN0 enb en_h VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP0 enb en_h VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate the bias lines
* The PMOS bias diode runs at half a unit, the smallest current that keeps gn fast.
XMN1 nbl en_h nbias VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 nbl enb VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 pbl nbl VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1 pbl pbl VDD VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 pbl en_h VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* compare dummy with vmid, half a bias unit of tail current
* Long 4u/1u inputs sit in weak inversion for the most gm per uA.
XMN4 tail nbl VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN5 o1 vmid tail VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN6 vctrl dummy tail VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3 o1 o1 VDD VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4 vctrl o1 VDD VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* set the dominant pole
* About 0.22 pF puts the crossover near 6 MHz at tt, well below the dummy pole.
XC1 vctrl VSS cap_cmim w=12u l=12u

* shift vctrl up and down, half a unit each
XMP5 VSS vctrl gn gn sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMP6 gn pbl VDD VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN7 VDD vctrl gp VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN8 gp nbl VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* drive dummy with class-AB followers
* Wide, so both stay in weak inversion and dummy moves only tens of mV when the
* load flips. The width ratio to the input followers sets about 4.5 uA at tt.
XMN9 VDD gn dummy VSS sg13_hv_nmos w=60u l=0.6u as=20.4p ad=20.4p ps=120.68u pd=120.68u
XMP7 VSS gp dummy dummy sg13_hv_pmos w=60u l=0.5u as=20.4p ad=20.4p ps=120.68u pd=120.68u

* clamp the output gates off when disabled
XMN10 gn enb VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP8 gp en_h VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* absorb the edge steps
* About 0.94 pF slows the 2I step to 13 to 21 mV/ns, so the followers take over
* before the excursion grows.
XC2 dummy VSS cap_cmim w=25u l=25u
.ends
