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

* tail bias, I/18 from pg into a diode
* The weak-inversion pair's gm follows the tail current, so a lower tail keeps the crossover
* below the rtop pole at ff_cold.
XMPT ntb pg VDD VDD sg13_hv_pmos w=2.2u l=2u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMNT ntb ntb VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail, I/9, two diode units as drawn
* One 4u device carries about a fifth less than two 2u units at this length.
XMN0A tail ntb VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN0B tail ntb VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair in weak inversion, gm/ID near 25, 360 um2 for about 0.5 mV offset
XMN1 load rtop tail VSS sg13_hv_nmos w=60u l=6u as=20.4p ad=20.4p ps=120.7u pd=120.7u
XMN2 pg vmid tail VSS sg13_hv_nmos w=60u l=6u as=20.4p ad=20.4p ps=120.7u pd=120.7u

* load mirror at the mirror-unit current density, so pg sits where MP0 needs it
* 39 um2 puts its threshold mismatch near 0.45 mV at the input, and its gate pole
* near 3 MHz stays above the loop's crossover.
XMP1 load load VDD VDD sg13_hv_pmos w=7u l=5.6u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMP2 pg load VDD VDD sg13_hv_pmos w=7u l=5.6u as=2.38p ad=2.38p ps=14.68u pd=14.68u

* Miller compensation from pg to rtop
* Rz near 4/gm of MP0 puts a left half-plane zero under the rtop pole, which the pair's
* gate capacitance has pulled down. A larger Cc slows the start from enable.
XCC pg comp cap_cmim w=24.7u l=24.7u
XRZ comp rtop VSS rppd w=1u l=230u

* start-up leg, pulls pg until the tail diode conducts
XMS1 pg start VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS3A start ntb VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS3B start ntb VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS4 start enb VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Keep this pull-up weak, because it draws about 0.2 uA against XMS3A and XMS3B once the reference runs.
XMS5 pullup enb VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 start rtop pullup VDD sg13_hv_pmos w=0.5u l=50u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
