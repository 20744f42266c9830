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
* Four 4.5u fingers a side, common-centroid with dummies. 18 um2 puts each device
* near 1.65 mV sigma and the pair in moderate inversion. A wider pair adds drain and
* overlap capacitance on a and b faster than it adds gain, and its overlap raises the
* turnover spike on tri by about 0.16 mV per um2 of each device.
XM1A a tri tail VSS sg13_hv_nmos w=18u l=1u as=5.4p ad=5.4p ps=21.6u pd=21.6u
XM1B b vh tail VSS sg13_hv_nmos w=18u l=1u as=5.4p ad=5.4p ps=21.6u pd=21.6u

* preamp loads
* Two fingers a device, so the diodes and the cross pair are each drawn
* common-centroid. The narrow devices run at a low gm/ID, so their mismatch
* reaches the input reduced by gm_load/gm_in. The cross pair at 0.6 of the diode
* cancels part of the diode conductance without hysteresis.
XMPDA1 a a VDD VDD sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPDA2 a a VDD VDD sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPDB1 b b VDD VDD sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPDB2 b b VDD VDD sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPXA1 a b VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPXA2 a b VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPXB1 b a VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPXB2 b a VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* fold the tri side down
* Only the tri side is folded, so this branch conducts only near and after the trip.
* XMP2A at 1.08 times the diode centres the trip.
XMP2A1 xa a VDD VDD sg13_hv_pmos w=0.325u l=0.6u as=0.1105p ad=0.1105p ps=1.33u pd=1.33u
XMP2A2 xa a VDD VDD sg13_hv_pmos w=0.325u l=0.6u as=0.1105p ad=0.1105p ps=1.33u pd=1.33u
XMNDA xa xa VSS VSS sg13_hv_nmos w=0.4u l=0.6u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* output stage
* Push-pull, so it draws no idle current. Both mirrors are built from copies of
* their diode's unit (three NMOS, eight PMOS), so the balance of the two currents
* does not rest on a width ratio that moves with the corner.
XMN3A y xa VSS VSS sg13_hv_nmos w=0.4u l=0.6u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMN3B y xa VSS VSS sg13_hv_nmos w=0.4u l=0.6u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMN3C y xa VSS VSS sg13_hv_nmos w=0.4u l=0.6u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP3A y b VDD VDD sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3B y b VDD VDD sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3C y b VDD VDD sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3D y b VDD VDD sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3E y b VDD VDD sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3F y b VDD VDD sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3G y b VDD VDD sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3H y b VDD VDD sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
