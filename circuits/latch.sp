* Steering phase latch
.subckt latch VDD VSS en_h set_h rst_h php phpb phn phnb clk_i

* invert the enable
XMN0 enb en_h VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP0 enb en_h VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate the set input, n1 = nor(set_h, q)
* Logic stages use 1u/0.6u NMOS against 3u/0.5u PMOS per series device, about
* 0.1 ns into the next gates.
XMN1 n1 set_h VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 n1 q VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 n1a set_h VDD VDD sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP2 n1 q n1a VDD sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* hold q low on reset or disable, q = nor(rst_h, enb, n1)
* Reset and enable sit at the top of the stack, so n1 alone decides the set edge.
XMN3 q rst_h VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4 q enb VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN5 q n1 VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 qa1 rst_h VDD VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMP4 qa2 enb qa1 VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMP5 q n1 qa2 VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* buffer q into complement and true copies
XMN6 qb q VSS VSS sg13_hv_nmos w=1.5u l=0.6u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP6 qb q VDD VDD sg13_hv_pmos w=4.5u l=0.5u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN7 qt qb VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP7 qt qb VDD VDD sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* delay both copies for the overlap
* The qb chain is slower than the qt chain by about two inverter delays, which
* evens out the overlap at the two edges.
XMN8 qb1 qb VSS VSS sg13_hv_nmos w=0.5u l=1.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP8 qb1 qb VDD VDD sg13_hv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN9 qbd qb1 VSS VSS sg13_hv_nmos w=0.5u l=1.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP9 qbd qb1 VDD VDD sg13_hv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN10 qt1 qt VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP10 qt1 qt VDD VDD sg13_hv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN11 qtd qt1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP11 qtd qt1 VDD VDD sg13_hv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* drive php = nor(qb, qbd), which rises late and falls early
* Phase gates are sized for about 0.2 ns into one steering switch gate.
XMN12 php qb VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN13 php qbd VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP12 ppa qb VDD VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMP13 php qbd ppa VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* drive phpb = nor(qt, qtd)
XMN14 phpb qt VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN15 phpb qtd VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP14 pba qt VDD VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMP15 phpb qtd pba VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* drive phn = nand(qb, qbd), which rises early and falls late
XMN16 phn qb pna VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17 pna qbd VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP16 phn qb VDD VDD sg13_hv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP17 phn qbd VDD VDD sg13_hv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* drive phnb = nand(qt, qtd)
XMN18 phnb qt nba VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN19 nba qtd VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP18 phnb qt VDD VDD sg13_hv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP19 phnb qtd VDD VDD sg13_hv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* drive clk_i with the timing of qt, high in the discharge state
XMN20 clk_i qb VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP20 clk_i qb VDD VDD sg13_hv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* estimated wire loads, 1.3 fF per device terminal
cw_enb enb VSS 5.2f
cw_en_h en_h VSS 2.6f
cw_n1 n1 VSS 6.5f
cw_set_h set_h VSS 2.6f
cw_q q VSS 10.4f
cw_n1a n1a VSS 2.6f
cw_rst_h rst_h VSS 2.6f
cw_qa1 qa1 VSS 2.6f
cw_qa2 qa2 VSS 2.6f
cw_qb qb VSS 15.6f
cw_qt qt VSS 10.4f
cw_qb1 qb1 VSS 5.2f
cw_qbd qbd VSS 7.8f
cw_qt1 qt1 VSS 5.2f
cw_qtd qtd VSS 7.8f
cw_php php VSS 3.9f
cw_ppa ppa VSS 2.6f
cw_phpb phpb VSS 3.9f
cw_pba pba VSS 2.6f
cw_phn phn VSS 3.9f
cw_pna pna VSS 2.6f
cw_phnb phnb VSS 3.9f
cw_nba nba VSS 2.6f
cw_clk_i clk_i VSS 2.6f
.ends
