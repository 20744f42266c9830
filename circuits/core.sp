* Steering core and integrator
.subckt core VDD VSS en_h pg pcas ncas php phpb phn phnb tri dummy

* Charge copy, four PMOS mirror units of 10u/2u
* Four units give 80 um2 of gate, so sigma(Id) stays near 1% for the duty cycle.
XMPC1 pcm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPC2 pcm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPC3 pcm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPC4 pcm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Charge steering pair at the mirror drain, deep in triode
* Each switch feeds its own cascode, so tri and dummy never share a node. A pair
* placed below one shared cascode would join tri to dummy while php and phpb overlap.
XMSPT pst php pcm VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSPD psd phpb pcm VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Charge cascodes, one set of four units on each path
* Short units keep the charge on pst and nst small. An idle path's source node
* drifts by about 0.2 V, and the mirror refills it at the next turn-on, which
* holds tri flat for a nanosecond or so at each turning point.
XMKCT1 tri pcas pst VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMKCT2 tri pcas pst VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMKCT3 tri pcas pst VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMKCT4 tri pcas pst VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMKCD1 dummy pcas psd VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMKCD2 dummy pcas psd VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMKCD3 dummy pcas psd VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMKCD4 dummy pcas psd VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Feed leg into the NMOS diode
XMPF1 pfm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPF2 pfm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPF3 pfm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPF4 pfm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Replica switch, always on
* It gives the feed leg the charge copy's mirror drain voltage, so Ich and the
* fed current keep their ratio.
XMSPF pfs VSS pfm VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKF1 ngd pcas pfs VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMKF2 ngd pcas pfs VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMKF3 ngd pcas pfs VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMKF4 ngd pcas pfs VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* NMOS diode, wide-swing cascode
* The mirror gates tie to the cascode drain, so the diode side sits at the
* same Vds as the discharge copy and the ratio holds with tri anywhere in VL..VH.
XMKD1 ngd ncas nfs VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMKD2 ngd ncas nfs VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMKD3 ngd ncas nfs VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMKD4 ngd ncas nfs VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMSNF nfs VDD nfm VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND1 nfm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMND2 nfm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMND3 nfm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMND4 nfm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Discharge copy, 160 um2 of gate against NMOS Vth mismatch
XMNC1 ncm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNC2 ncm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNC3 ncm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNC4 ncm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Discharge steering pair, overlapping high
XMSNT nst phn ncm VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSND nsd phnb ncm VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Discharge cascodes, one set on each path
XMKNT1 tri ncas nst VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMKNT2 tri ncas nst VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMKNT3 tri ncas nst VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMKNT4 tri ncas nst VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMKND1 dummy ncas nsd VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMKND2 dummy ncas nsd VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMKND3 dummy ncas nsd VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMKND4 dummy ncas nsd VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Integrator, 1.85 pF of cap_cmim with its bottom plate on VSS
* 35.1 um keeps f(0) above 1 MHz at ss_hot with the tuning range's margin, with the
* gate capacitance of both comparators' input pairs on tri.
XCI tri VSS cap_cmim w=35.1u l=35.1u

* Hold tri at VSS while disabled
XMEP enb en_h VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN enb en_h VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRS tri enb VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends core
