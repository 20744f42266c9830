* Steering core and integrator
.subckt core VDD VSS en_h pg pcas ncas php phpb phn phnb tri dummy

* Charge copy, four PMOS mirror units of 10u/2u
* Four units give 80 um2 of gate, so sigma(Id) stays near 1% for the duty cycle.
XMPC1 pcm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPC2 pcm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPC3 pcm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPC4 pcm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Charge cascode
XMKC1 pcd pcas pcm VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMKC2 pcd pcas pcm VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMKC3 pcd pcas pcm VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMKC4 pcd pcas pcm VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Feed leg into the NMOS diode
XMPF1 pfm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPF2 pfm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPF3 pfm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPF4 pfm pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMKF1 ngd pcas pfm VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMKF2 ngd pcas pfm VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMKF3 ngd pcas pfm VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMKF4 ngd pcas pfm VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* NMOS diode, wide-swing cascode
* The mirror gates tie to the cascode drain, so the diode side sits at the
* same Vds as the discharge copy and the ratio holds with tri anywhere in VL..VH.
XMKD1 ngd ncas nfm VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMKD2 ngd ncas nfm VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMKD3 ngd ncas nfm VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMKD4 ngd ncas nfm VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMND1 nfm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMND2 nfm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMND3 nfm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMND4 nfm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Discharge copy, 160 um2 of gate against NMOS Vth mismatch
XMNC1 ncm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNC2 ncm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNC3 ncm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNC4 ncm ngd VSS VSS sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMKN1 ncd ncas ncm VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMKN2 ncd ncas ncm VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMKN3 ncd ncas ncm VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMKN4 ncd ncas ncm VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS steering pair
* php and phpb overlap low at each edge, so pcd always has a path and the
* cascode never leaves saturation. The pair is sized for about 50 mV of drop
* at 10 uA and no more, to keep the channel charge exchanged at an edge small.
XMSPT tri php pcd VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSPD dummy phpb pcd VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS steering pair, overlapping high
XMSNT tri phn ncd VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSND dummy phnb ncd VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Half-size shorted devices on tri
* They switch opposite to the tri-side switches and take back the half of
* the channel charge that those release onto tri at a turning point.
XMHP tri phpb tri VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHN tri phnb tri VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Integrator, 1.95 pF of cap_cmim with its bottom plate on VSS
XCI tri VSS cap_cmim w=36u l=36u

* Hold tri at VSS while disabled
XMEP enb en_h VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN enb en_h VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRS tri enb VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wiring estimates
Cwtri tri VSS 30f
Cwdum dummy VSS 30f
Cwpcd pcd VSS 10f
Cwncd ncd VSS 10f
.ends core
