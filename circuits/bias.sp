* Cascode and tail bias
.subckt bias VDD VSS en_h pg pcas ncas nbias pbias

* enable inverter
XMPI enb en_h VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI enb en_h VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nbias, one mirror unit with its cascode into the tail unit diode
XMPA na pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPAC nbias pcas na VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNA nbias nbias VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pbias, cascoded tail unit copy into the PMOS tail unit diode
XMNB nb nbias VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNBC pbias ncas nb VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPB pbias pbias VDD VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* pcas at I/16, a triode PMOS sets the mirror drain drop and a quarter cascode unit adds its Vsg
XMPX px pcas VDD VDD sg13_hv_pmos w=1u l=5.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPY pcas pcas px VDD sg13_hv_pmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMNC pcas ns VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pcas sink fed without a cascode, so pcas cannot hold its own feed off
XMPS ns pg VDD VDD sg13_hv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMNS ns ns VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ncas at I/8, the NMOS counterpart
XMPD nd pg VDD VDD sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPDC ncas pcas nd VDD sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMNY ncas ncas nx VSS sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMNX nx ncas VSS VSS sg13_hv_nmos w=1u l=8.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* park every line while disabled
XMPE1 pcas en_h VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPE2 pbias en_h VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNE1 nbias enb VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNE2 ncas enb VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNE3 ns enb VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads, 1.3 fF per device terminal
cw_enb enb VSS 6.5f
cw_en_h en_h VSS 5.2f
cw_na na VSS 2.6f
cw_pg pg VSS 3.9f
cw_nbias nbias VSS 6.5f
cw_pcas pcas VSS 9.1f
cw_nb nb VSS 2.6f
cw_pbias pbias VSS 5.2f
cw_ncas ncas VSS 7.8f
cw_px px VSS 2.6f
cw_ns ns VSS 6.5f
cw_nd nd VSS 2.6f
cw_nx nx VSS 2.6f
.ends
