* Trimmed reference resistor
.subckt trim_res VDD VSS rtop t0_h t1_h t2_h t3_h t4_h t5_h

* base, rhigh share sized for zero TC of R(24)
XRH rtop base1 VSS rhigh w=1u l=11.47u
XRB1 base1 base2 VSS rppd w=1u l=84.45u
XRB2 base2 base3 VSS rppd w=1u l=84.45u
XRB3 base3 base4 VSS rppd w=1u l=84.45u
XRB4 base4 base5 VSS rppd w=1u l=84.45u
XRB5 base5 base6 VSS rppd w=1u l=84.45u
XRB6 base6 base7 VSS rppd w=1u l=84.45u
XRB7 base7 base8 VSS rppd w=1u l=84.45u
XRB8 base8 n6 VSS rppd w=1u l=84.45u

* binary segments of 2.66 kOhm rppd units, largest on top
* segment 5, 32 units
XRS5_0 n6 s5_1 VSS rppd w=1u l=10.08u
XRS5_1 s5_1 s5_2 VSS rppd w=1u l=10.08u
XRS5_2 s5_2 s5_3 VSS rppd w=1u l=10.08u
XRS5_3 s5_3 s5_4 VSS rppd w=1u l=10.08u
XRS5_4 s5_4 s5_5 VSS rppd w=1u l=10.08u
XRS5_5 s5_5 s5_6 VSS rppd w=1u l=10.08u
XRS5_6 s5_6 s5_7 VSS rppd w=1u l=10.08u
XRS5_7 s5_7 s5_8 VSS rppd w=1u l=10.08u
XRS5_8 s5_8 s5_9 VSS rppd w=1u l=10.08u
XRS5_9 s5_9 s5_10 VSS rppd w=1u l=10.08u
XRS5_10 s5_10 s5_11 VSS rppd w=1u l=10.08u
XRS5_11 s5_11 s5_12 VSS rppd w=1u l=10.08u
XRS5_12 s5_12 s5_13 VSS rppd w=1u l=10.08u
XRS5_13 s5_13 s5_14 VSS rppd w=1u l=10.08u
XRS5_14 s5_14 s5_15 VSS rppd w=1u l=10.08u
XRS5_15 s5_15 s5_16 VSS rppd w=1u l=10.08u
XRS5_16 s5_16 s5_17 VSS rppd w=1u l=10.08u
XRS5_17 s5_17 s5_18 VSS rppd w=1u l=10.08u
XRS5_18 s5_18 s5_19 VSS rppd w=1u l=10.08u
XRS5_19 s5_19 s5_20 VSS rppd w=1u l=10.08u
XRS5_20 s5_20 s5_21 VSS rppd w=1u l=10.08u
XRS5_21 s5_21 s5_22 VSS rppd w=1u l=10.08u
XRS5_22 s5_22 s5_23 VSS rppd w=1u l=10.08u
XRS5_23 s5_23 s5_24 VSS rppd w=1u l=10.08u
XRS5_24 s5_24 s5_25 VSS rppd w=1u l=10.08u
XRS5_25 s5_25 s5_26 VSS rppd w=1u l=10.08u
XRS5_26 s5_26 s5_27 VSS rppd w=1u l=10.08u
XRS5_27 s5_27 s5_28 VSS rppd w=1u l=10.08u
XRS5_28 s5_28 s5_29 VSS rppd w=1u l=10.08u
XRS5_29 s5_29 s5_30 VSS rppd w=1u l=10.08u
XRS5_30 s5_30 s5_31 VSS rppd w=1u l=10.08u
XRS5_31 s5_31 n5 VSS rppd w=1u l=10.08u
* segment 4, 16 units
XRS4_0 n5 s4_1 VSS rppd w=1u l=10.08u
XRS4_1 s4_1 s4_2 VSS rppd w=1u l=10.08u
XRS4_2 s4_2 s4_3 VSS rppd w=1u l=10.08u
XRS4_3 s4_3 s4_4 VSS rppd w=1u l=10.08u
XRS4_4 s4_4 s4_5 VSS rppd w=1u l=10.08u
XRS4_5 s4_5 s4_6 VSS rppd w=1u l=10.08u
XRS4_6 s4_6 s4_7 VSS rppd w=1u l=10.08u
XRS4_7 s4_7 s4_8 VSS rppd w=1u l=10.08u
XRS4_8 s4_8 s4_9 VSS rppd w=1u l=10.08u
XRS4_9 s4_9 s4_10 VSS rppd w=1u l=10.08u
XRS4_10 s4_10 s4_11 VSS rppd w=1u l=10.08u
XRS4_11 s4_11 s4_12 VSS rppd w=1u l=10.08u
XRS4_12 s4_12 s4_13 VSS rppd w=1u l=10.08u
XRS4_13 s4_13 s4_14 VSS rppd w=1u l=10.08u
XRS4_14 s4_14 s4_15 VSS rppd w=1u l=10.08u
XRS4_15 s4_15 n4 VSS rppd w=1u l=10.08u
* segment 3, 8 units
XRS3_0 n4 s3_1 VSS rppd w=1u l=10.08u
XRS3_1 s3_1 s3_2 VSS rppd w=1u l=10.08u
XRS3_2 s3_2 s3_3 VSS rppd w=1u l=10.08u
XRS3_3 s3_3 s3_4 VSS rppd w=1u l=10.08u
XRS3_4 s3_4 s3_5 VSS rppd w=1u l=10.08u
XRS3_5 s3_5 s3_6 VSS rppd w=1u l=10.08u
XRS3_6 s3_6 s3_7 VSS rppd w=1u l=10.08u
XRS3_7 s3_7 n3 VSS rppd w=1u l=10.08u
* segment 2, 4 units
XRS2_0 n3 s2_1 VSS rppd w=1u l=10.08u
XRS2_1 s2_1 s2_2 VSS rppd w=1u l=10.08u
XRS2_2 s2_2 s2_3 VSS rppd w=1u l=10.08u
XRS2_3 s2_3 n2 VSS rppd w=1u l=10.08u
* segment 1, 2 units
XRS1_0 n2 s1_1 VSS rppd w=1u l=10.08u
XRS1_1 s1_1 n1 VSS rppd w=1u l=10.08u
* segment 0, 1 unit
XRS0_0 n1 VSS VSS rppd w=1u l=10.08u

* bypass switches, below 100 Ohm at ss, 2.7 V, 105 C
XMS5 n6 bypass5 n5 VSS sg13_hv_nmos w=40u l=0.6u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMS4 n5 bypass4 n4 VSS sg13_hv_nmos w=40u l=0.6u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMS3 n4 bypass3 n3 VSS sg13_hv_nmos w=40u l=0.6u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMS2 n3 bypass2 n2 VSS sg13_hv_nmos w=40u l=0.6u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMS1 n2 bypass1 n1 VSS sg13_hv_nmos w=40u l=0.6u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMS0 n1 bypass0 VSS VSS sg13_hv_nmos w=40u l=0.6u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* bit inverters, high bit opens the switch
XMP0 bypass0 t0_h VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN0 bypass0 t0_h VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 bypass1 t1_h VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 bypass1 t1_h VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 bypass2 t2_h VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 bypass2 t2_h VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 bypass3 t3_h VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3 bypass3 t3_h VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 bypass4 t4_h VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 bypass4 t4_h VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5 bypass5 t5_h VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN5 bypass5 t5_h VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
