* Reference OTA and pass device
.subckt reference VDD VSS en_h vmid pcas rtop pg

* enable inverter
XMPI enb en_h VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI enb en_h VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold pg at VDD while disabled
XMPE pg en_h VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pass device, four mirror units
XMP0A nd pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP0B nd pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP0C nd pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP0D nd pg VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* pass cascode, four cascode units
XMC0A rtop pcas nd VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMC0B rtop pcas nd VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMC0C rtop pcas nd VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMC0D rtop pcas nd VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* tail bias, I/16 from pg into a diode
XMPT ntb pg VDD VDD sg13_hv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMNT ntb ntb VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail, I/8
XMN0 tail ntb VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, gm/ID near 10 keeps Cc small and slewing fast, 45 um2 for about 1.5 mV offset
XMN1 load rtop tail VSS sg13_hv_nmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN2 pg vmid tail VSS sg13_hv_nmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* load mirror at the mirror-unit current density, so pg sits where MP0 needs it
XMP1 load load VDD VDD sg13_hv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP2 pg load VDD VDD sg13_hv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* Miller compensation from pg to rtop, Rz above 1/gm of MP0 moves its zero to the left half-plane
XCC pg comp cap_cmim w=18.4u l=18.4u
XRZ comp rtop VSS rppd w=1u l=58u

* start-up leg, pulls pg until the tail diode conducts
XMS1 pg start VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS3 start ntb VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS4 start enb VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Keep this pull-up weak, because it draws about 0.2 uA against XMS3 once the reference runs.
XMS5 pullup enb VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 start rtop pullup VDD sg13_hv_pmos w=0.5u l=50u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
