* NMOS-input comparator
.subckt comp_h VDD VSS en_h nbias tri vh set_h

* tail, six nbias units with enable switch
* Six units give about 9.8 uA at tt, which is the only current drawn while tri is away from vh.
XMT1 ts nbias VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT2 ts nbias VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT3 ts nbias VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT4 ts nbias VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT5 ts nbias VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT6 ts nbias VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XMEN tail en_h ts VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* 6 um2 each keeps the offset near 3 mV sigma.
XM1A a tri tail VSS sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM1B b vh tail VSS sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* preamp loads
* Narrow diodes in strong inversion keep a and b small. The minimum-width cross
* pair cancels half of the diode conductance without hysteresis.
XMPDA a a VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPDB b b VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPXA a b VDD VDD sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPXB b a VDD VDD sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* fold the tri side down
* Only the tri side is folded, so this branch conducts only near and after the trip.
XMP2A xa a VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNDA xa xa VSS VSS sg13_hv_nmos w=0.4u l=0.6u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* output stage
* Push-pull, so it draws no idle current. 1.15u against 2.4u centres the trip
* within 1 mV of vh at tt; the trip moves about 2 mV per 0.1u of XMN3.
XMN3 y xa VSS VSS sg13_hv_nmos w=1.15u l=0.6u as=0.391p ad=0.391p ps=2.98u pd=2.98u
XMP3 y b VDD VDD sg13_hv_pmos w=2.4u l=0.5u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* output buffer
* The first stage is a PMOS against a 20u-long pull-down, so it switches once y is
* about 1 V below VDD instead of at mid-rail. The pull-down draws current only after a trip.
XMNI y1 VDD VSS VSS sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPI y1 y VDD VDD sg13_hv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN4 y2 y1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP4 y2 y1 VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN5 set_h y2 VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5 set_h y2 VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* disable pull-ups
XMUA a en_h VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUB b en_h VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUY y en_h VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
