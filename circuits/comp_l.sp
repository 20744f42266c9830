* PMOS-input comparator
.subckt comp_l VDD VSS en_h pbias tri vl rst_h

* invert the enable
XMNE en_b en_h VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPE en_b en_h VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, six pbias units and a short seventh, with enable switch
* About 9.7 uA at tt, which is the only current drawn while tri is away from vl.
* The 1.5u unit adds 3 % of current for speed.
XMT1 ts pbias VDD VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT2 ts pbias VDD VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT3 ts pbias VDD VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT4 ts pbias VDD VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT5 ts pbias VDD VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT6 ts pbias VDD VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT7 ts pbias VDD VDD sg13_hv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMEN tail en_b ts VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* 16.8 um2 each for offset, and wide enough to run near weak inversion, so the
* loads and the gain stage reach the input divided by a larger gm. The pair works
* down to vl = 0.675 V because its drains sit only one NMOS Vgs above VSS.
XM1A a tri tail VDD sg13_hv_pmos w=28u l=0.6u as=9.52p ad=9.52p ps=56.68u pd=56.68u
XM1B b vl tail VDD sg13_hv_pmos w=28u l=0.6u as=9.52p ad=9.52p ps=56.68u pd=56.68u

* preamp loads
* Long and narrow, so their mismatch reaches the input at a low gm/ID while the gate
* area on a and b stays small. Each is split into two series halves, drawn apart for
* a common centroid. The cross pair cancels part of the diode conductance.
XMNDA1 a a da VSS sg13_hv_nmos w=0.6u l=1.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNDA2 da a VSS VSS sg13_hv_nmos w=0.6u l=1.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNDB1 b b db VSS sg13_hv_nmos w=0.6u l=1.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNDB2 db b VSS VSS sg13_hv_nmos w=0.6u l=1.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNXA1 a b ca VSS sg13_hv_nmos w=0.3u l=2.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNXA2 ca b VSS VSS sg13_hv_nmos w=0.3u l=2.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNXB1 b a cb VSS sg13_hv_nmos w=0.3u l=2.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNXB2 cb a VSS VSS sg13_hv_nmos w=0.3u l=2.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* fold the tri side up
* Only the tri side is folded, so this branch conducts only near and after the trip.
* 1.26 um2 for XMN2A, which reaches the input divided by the preamp gain only.
XMN2A xa a VSS VSS sg13_hv_nmos w=0.7u l=1.8u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMPDA xa xa VDD VDD sg13_hv_pmos w=1.05u l=0.875u as=0.357p ad=0.357p ps=2.78u pd=2.78u

* output stage
* Push-pull, so it draws no idle current. 2.18u against 1.6u centres the trip
* between the corners. The long NMOS here and in the fold keep the trip within
* 1.5 mV of vl from ss_cold to ff_cold.
XMP3 y xa VDD VDD sg13_hv_pmos w=2.18u l=0.5u as=0.7412p ad=0.7412p ps=5.04u pd=5.04u
XMN3 y b VSS VSS sg13_hv_nmos w=1.6u l=0.9u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* output buffer
* The first stage is an NMOS against a 20u-long pull-up, so it switches once y is
* about one NMOS threshold above VSS. The pull-up is gated off while disabled.
XMNI y1 y VSS VSS sg13_hv_nmos w=1.2u l=0.6u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPI y1 en_b VDD VDD sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNO rst_h y1 VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPO rst_h y1 VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* disable clamps
* With the tail off, a and b are held at VSS and y is pulled high, so rst_h stays high.
XMDA a en_b VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDB b en_b VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUY y en_h VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
