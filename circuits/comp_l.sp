* PMOS-input comparator
.subckt comp_l VDD VSS en_h pbias tri vl rst_h

* enable inverter
XMNE en_b en_h VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPE en_b en_h VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, five pbias units with enable switch
XMT1 ts pbias VDD VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT2 ts pbias VDD VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT3 ts pbias VDD VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT4 ts pbias VDD VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT5 ts pbias VDD VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMEN tail en_b ts VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* 8 um2 each for offset. The pair works down to vl = 0.675 V because its
* drains sit only one NMOS Vgs above VSS.
XM1A a tri tail VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM1B b vl tail VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* preamp loads
* Narrow loads in strong inversion keep the node near 5 fF. The long cross pair
* cancels a little over half of the diode conductance.
XMNDA a a VSS VSS sg13_hv_nmos w=0.4u l=0.6u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNDB b b VSS VSS sg13_hv_nmos w=0.4u l=0.6u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNXA a b VSS VSS sg13_hv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNXB b a VSS VSS sg13_hv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* gain stage
* Mirrors of the preamp diodes (1.2 to 1) into PMOS diodes, with a weak long cross pair.
XMN2A xa a VSS VSS sg13_hv_nmos w=0.48u l=0.6u as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
XMN2B xb b VSS VSS sg13_hv_nmos w=0.48u l=0.6u as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
XMPDA xa xa VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDB xb xb VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPXA xa xb VDD VDD sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPXB xb xa VDD VDD sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* push-pull output stage
* Only one of the pair conducts away from the threshold, so it draws no idle current.
* The trip moves about 3 mV per 0.1u of the PMOS; 1u against 0.5u centres it at tt.
XMP3 y xa VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 y b VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffer
* The first inverter is minimum size to keep the load on y near 3 fF.
XMNI yb y VSS VSS sg13_hv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPI yb y VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNO rst_h yb VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPO rst_h yb VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* disable clamps
* With the tail off, a and b are held at VSS so both gain stages stop, and y high holds rst_h high.
XMDA a en_b VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDB b en_b VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUY y en_h VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
