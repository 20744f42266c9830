* Supply ladder with filtered taps
.subckt ladder VDD VSS en_h vh vmid vl

* four equal rhigh segments, 250 kOhm each at tt
* The width is set by the span's matching, about 0.025 % of VDD in sigma.
XR1 VDD vh VSS rhigh w=4u l=720u
XR2 vh vmid VSS rhigh w=4u l=720u
XR3 vmid vl VSS rhigh w=4u l=720u
XR4 vl bottom VSS rhigh w=4u l=720u

* enable switch, about 0.3 kOhm, shifts vmid by under 0.02%
XMN1 bottom en_h VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* tap filters, about 0.1 us with the tap resistance
XC1 vh VSS cap_cmim w=15u l=15u
XC2 vmid VSS cap_cmim w=15u l=15u
XC3 vl VSS cap_cmim w=15u l=15u
.ends
