* NMOS-input comparator
.subckt comp_h VDD VSS en_h nbias tri vh set_h

* tail, five nbias units with enable switch
XMT1 ts nbias VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT2 ts nbias VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT3 ts nbias VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT4 ts nbias VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT5 ts nbias VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMEN tail en_h ts VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* 6 um2 each keeps the offset near 3 mV sigma, gm about 55 uS at 4 uA a side.
XM1A a tri tail VSS sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM1B b vh tail VSS sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* preamp loads
* Narrow loads run in strong inversion, so the node capacitance drops to a few fF
* and the pole moves with the square root of the bias rather than with the bias.
XMPDA a a VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPDB b b VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPXA a b VDD VDD sg13_hv_pmos w=0.36u l=0.5u as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
XMPXB b a VDD VDD sg13_hv_pmos w=0.36u l=0.5u as=0.1224p ad=0.1224p ps=1.4u pd=1.4u

* gain stage
* Mirrors of the preamp diodes (1.2 to 1) into NMOS diodes. The long cross pair adds
* a little positive feedback without pinning the idle side to VSS.
XMP2A xa a VDD VDD sg13_hv_pmos w=0.72u l=0.5u as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
XMP2B xb b VDD VDD sg13_hv_pmos w=0.72u l=0.5u as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
XMNDA xa xa VSS VSS sg13_hv_nmos w=0.4u l=0.6u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNDB xb xb VSS VSS sg13_hv_nmos w=0.4u l=0.6u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNXA xa xb VSS VSS sg13_hv_nmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNXB xb xa VSS VSS sg13_hv_nmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* push-pull output stage
* Only one of the pair conducts away from the threshold, so it draws no idle current.
* The 0.5u NMOS against the 0.8u PMOS puts the trip within about 0.5 mV of balance.
XMN3 y xa VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP3 y b VDD VDD sg13_hv_pmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* output buffer
* The first inverter is minimum size to keep the load on y near 3 fF.
XMNI y1 y VSS VSS sg13_hv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPI y1 y VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN4 y2 y1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP4 y2 y1 VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN5 set_h y2 VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5 set_h y2 VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* disable pull-ups
* With the tail off, a and b go to VDD so both gain stages stop, and y high holds set_h low.
XMUA a en_h VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUB b en_h VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUY y en_h VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
