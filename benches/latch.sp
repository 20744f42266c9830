* Steering latch, clock driver and level shifters
.param tend=8u

* supplies, one source per block for its current
vdd VDD 0 {vdd}
vddl vddl 0 {vdd}
vddd vddd 0 {vdd}
vddu vddu 0 {vdd}
vcore vcore 0 {vdd_core}
vcored vcored 0 {vdd_core}

* core enable, shifted up to en_h
ven en0 0 pwl(0 0 200n 0 200.5n {vdd_core} 6.7u {vdd_core} 6.7005u 0)
ren en0 en_c 1k
xup vddu vcore 0 en_c en_h level_up

* comparator stand-ins, 1 kOhm and 0.5 ns edges
vset set0 0 pwl(0n {0} 1000n {0} 1000.5n {vdd} 1030n {vdd} 1030.5n {0} 2000n {0} 2000.5n {vdd} 2030n {vdd} 2030.5n {0} 3000n {0} 3000.5n {vdd} 3030n {vdd} 3030.5n {0} 4000n {0} 4000.5n {vdd} 4030n {vdd} 4030.5n {0} 5000n {0} 5000.5n {vdd} 5030n {vdd} 5030.5n {0} 6000n {0} 6000.5n {vdd} 6030n {vdd} 6030.5n {0} 7500n {0} 7500.5n {vdd} 7530n {vdd} 7530.5n {0})
rset set0 set_h 1k
vrst rst0 0 pwl(0n {0} 1500n {0} 1500.5n {vdd} 1530n {vdd} 1530.5n {0} 2500n {0} 2500.5n {vdd} 2530n {vdd} 2530.5n {0} 3500n {0} 3500.5n {vdd} 3530n {vdd} 3530.5n {0} 4500n {0} 4500.5n {vdd} 4530n {vdd} 4530.5n {0} 4980n {0} 4980.5n {vdd} 5100n {vdd} 5100.5n {0} 6500n {0} 6500.5n {vdd} 6530n {vdd} 6530.5n {0})
rrst rst0 rst_h 1k

xlat vddl 0 en_h set_h rst_h php phpb phn phnb clk_i latch

* steering switch gates as phase loads
vsw sw 0 {vdd/2}
xlp1 sw php sw VDD sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlp2 sw phpb sw VDD sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xln1 sw phn sw 0 sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xln2 sw phnb sw 0 sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* clock driver into 1 pF, then down to the core into 50 fF
xdrv vddd 0 clk_i clk driver
cclk clk 0 1p
xdn vcored 0 clk clk_core level_down
ccore clk_core 0 50f

* level_up static cases: input high, input low, core absent
vuin1 uin1 0 {vdd_core}
ruin1 uin1 uin1r 1k
vddu1 vddu1 0 {vdd}
xu1 vddu1 vcore 0 uin1r uout1 level_up
vddu2 vddu2 0 {vdd}
xu2 vddu2 vcore 0 0 uout2 level_up
* VDD ramps up in 1 us with the core supply absent
vddu3 vddu3 0 pwl(0 0 1u {vdd})
xu3 vddu3 0 0 0 uout3 level_up
vddu4 vddu4 0 {vdd}
vc4 core4 0 0
xu4 vddu4 core4 0 core4 uout4 level_up

* core supply ramp for the power-on threshold, input tied to the core supply
vddu5 vddu5 0 {vdd}
vc5 core5 0 pwl(0 0 {tend} {vdd_core})
xu5 vddu5 core5 0 core5 uout5 level_up

.control
* read the corner supplies
op
let vddv = v(vdd)
let vcv = v(vcore)
let vh = vddv/2
let vch = vcv/2
let v10 = 0.1*vddv
let v90 = 0.9*vddv
set vhs = "$&vh"
set vchs = "$&vch"
set v10s = "$&v10"
set v90s = "$&v90"
set vcs = "$&vcv"
set vddvs = "$&vddv"
echo "corner supplies: vdd = $&vddv vdd_core = $&vcv"

tran 0.1n 8u
echo "transient done"

* set edge at 2 us
meas tran ts when v(set_h)=$vhs rise=1 td=1.9u
meas tran tpp_r when v(php)=$vhs rise=1 td=1.9u
meas tran tpb_f when v(phpb)=$vhs fall=1 td=1.9u
meas tran tpn_r when v(phn)=$vhs rise=1 td=1.9u
meas tran tnb_f when v(phnb)=$vhs fall=1 td=1.9u
meas tran tck_r when v(clk)=$vhs rise=1 td=1.9u
meas tran tcc_r when v(clk_core)=$vchs rise=1 td=1.9u
meas tran tck10_r when v(clk)=$v10s rise=1 td=1.9u
meas tran tck90_r when v(clk)=$v90s rise=1 td=1.9u

* reset edge at 2.5 us
meas tran tr when v(rst_h)=$vhs rise=1 td=2.4u
meas tran tpp_f when v(php)=$vhs fall=1 td=2.4u
meas tran tpb_r when v(phpb)=$vhs rise=1 td=2.4u
meas tran tpn_f when v(phn)=$vhs fall=1 td=2.4u
meas tran tnb_r when v(phnb)=$vhs rise=1 td=2.4u
meas tran tck_f when v(clk)=$vhs fall=1 td=2.4u
meas tran tcc_f when v(clk_core)=$vchs fall=1 td=2.4u
meas tran tck90_f when v(clk)=$v90s fall=1 td=2.4u
meas tran tck10_f when v(clk)=$v10s fall=1 td=2.4u

* phase delays
let td_set_php = 1e9*(tpp_r - ts)
let td_set_phpb = 1e9*(tpb_f - ts)
let td_set_phn = 1e9*(tpn_r - ts)
let td_set_phnb = 1e9*(tnb_f - ts)
let td_rst_php = 1e9*(tpp_f - tr)
let td_rst_phpb = 1e9*(tpb_r - tr)
let td_rst_phn = 1e9*(tpn_f - tr)
let td_rst_phnb = 1e9*(tnb_r - tr)
let td_set_ns = max(max(td_set_php, td_set_phpb), max(td_set_phn, td_set_phnb))
let td_rst_ns = max(max(td_rst_php, td_rst_phpb), max(td_rst_phn, td_rst_phnb))
let td_set_first_ns = min(min(td_set_php, td_set_phpb), min(td_set_phn, td_set_phnb))
let td_rst_first_ns = min(min(td_rst_php, td_rst_phpb), min(td_rst_phn, td_rst_phnb))
echo "td_set_php_ns = $&td_set_php"
echo "td_set_phpb_ns = $&td_set_phpb"
echo "td_set_phn_ns = $&td_set_phn"
echo "td_set_phnb_ns = $&td_set_phnb"
echo "td_rst_php_ns = $&td_rst_php"
echo "td_rst_phpb_ns = $&td_rst_phpb"
echo "td_rst_phn_ns = $&td_rst_phn"
echo "td_rst_phnb_ns = $&td_rst_phnb"
echo "td_set_ns = $&td_set_ns"
echo "td_rst_ns = $&td_rst_ns"
echo "td_set_first_ns = $&td_set_first_ns"
echo "td_rst_first_ns = $&td_rst_first_ns"

* overlaps, worst of both edges
let ovp_set = 1e9*(tpp_r - tpb_f)
let ovp_rst = 1e9*(tpb_r - tpp_f)
let ovn_set = 1e9*(tnb_f - tpn_r)
let ovn_rst = 1e9*(tpn_f - tnb_r)
let ovl_p_ns = min(ovp_set, ovp_rst)
let ovl_n_ns = min(ovn_set, ovn_rst)
let ovl_max_ns = max(max(ovp_set, ovp_rst), max(ovn_set, ovn_rst))
echo "ovl_p_set_ns = $&ovp_set"
echo "ovl_p_rst_ns = $&ovp_rst"
echo "ovl_n_set_ns = $&ovn_set"
echo "ovl_n_rst_ns = $&ovn_rst"
echo "ovl_p_ns = $&ovl_p_ns"
echo "ovl_n_ns = $&ovl_n_ns"
echo "ovl_max_ns = $&ovl_max_ns"

* clock edges and delays
let clk_tr_ns = 1e9*(tck90_r - tck10_r)
let clk_tf_ns = 1e9*(tck10_f - tck90_f)
let clk_dr_ns = 1e9*(tck_r - ts)
let clk_df_ns = 1e9*(tck_f - tr)
let clk_skew_ns = clk_dr_ns - clk_df_ns
let core_dr_ns = 1e9*(tcc_r - tck_r)
let core_df_ns = 1e9*(tcc_f - tck_f)
let core_skew_ns = core_dr_ns - core_df_ns
echo "clk_tr_ns = $&clk_tr_ns"
echo "clk_tf_ns = $&clk_tf_ns"
echo "clk_dr_ns = $&clk_dr_ns"
echo "clk_df_ns = $&clk_df_ns"
echo "clk_skew_ns = $&clk_skew_ns"
echo "core_dr_ns = $&core_dr_ns"
echo "core_df_ns = $&core_df_ns"
echo "core_skew_ns = $&core_skew_ns"

* supply currents over two periods at 1 MHz
meas tran il avg i(vddl) from=2u to=4u
meas tran id avg i(vddd) from=2u to=4u
meas tran ic avg i(vcored) from=2u to=4u
let idd_latch_ua = -1e6*il
let idd_driver_ua = -1e6*id
let idd_core_ua = -1e6*ic
echo "idd_latch_ua = $&idd_latch_ua"
echo "idd_driver_ua = $&idd_driver_ua"
echo "idd_core_ua = $&idd_core_ua"

* reset dominance, set during a held reset at 5 us
meas tran pp_dom max v(php) from=4.98u to=5.1u
meas tran pn_dom max v(phn) from=4.98u to=5.1u
let rdom_ok = (pp_dom lt $vhs) * (pn_dom lt $vhs)
echo "reset_dominant = $&rdom_ok"

* enable low, set pulse at 7.5 us must not leave the charge state
meas tran enh_low find v(en_h) at=7.4u
meas tran pp_off max v(php) from=7.4u to=8u
meas tran pn_off max v(phn) from=7.4u to=8u
meas tran pb_off min v(phpb) from=7.4u to=8u
meas tran ck_off max v(clk) from=7.4u to=8u
let en_ok = (enh_low lt $vhs) * (pp_off lt $vhs) * (pn_off lt $vhs) * (pb_off gt $vhs) * (ck_off lt $vhs)
echo "en_low_ok = $&en_ok"
meas tran il_off avg i(vddl) from=7.8u to=8u
let idd_latch_off_ua = -1e6*il_off
echo "idd_latch_off_ua = $&idd_latch_off_ua"

* level_up: enable delays, static states and currents
meas tran tenc_r when v(en_c)=$vchs rise=1
meas tran tenh_r when v(en_h)=$vhs rise=1
meas tran tenc_f when v(en_c)=$vchs fall=1
meas tran tenh_f when v(en_h)=$vhs fall=1
let lu_dr_ns = 1e9*(tenh_r - tenc_r)
let lu_df_ns = 1e9*(tenh_f - tenc_f)
echo "lu_dr_ns = $&lu_dr_ns"
echo "lu_df_ns = $&lu_df_ns"
meas tran uo1 find v(uout1) at=4u
meas tran uo2 find v(uout2) at=4u
meas tran uo3 find v(uout3) at=4u
meas tran uo4 find v(uout4) at=4u
meas tran iu1 avg i(vddu1) from=3u to=4u
meas tran iu2 avg i(vddu2) from=3u to=4u
meas tran iu3 avg i(vddu3) from=3u to=4u
let lu_follow_ok = (uo1 gt 0.9*$vddvs) * (uo2 lt 0.1*$vddvs)
let lu_nocore_ok = (uo3 lt 0.1*$vddvs) * (uo4 lt 0.1*$vddvs)
let lu_high_ua = -1e6*iu1
let lu_low_ua = -1e6*iu2
let lu_nocore_ua = -1e6*iu3
echo "lu_follow_ok = $&lu_follow_ok"
echo "lu_nocore_ok = $&lu_nocore_ok"
echo "lu_high_ua = $&lu_high_ua"
echo "lu_low_ua = $&lu_low_ua"
echo "lu_nocore_ua = $&lu_nocore_ua"

* level_up power-on threshold on a slow core ramp
let lu_trip_v = 99
meas tran tu5 when v(uout5)=$vhs rise=1
let lu_trip_v = tu5/8e-6*$vcs
echo "lu_trip_v = $&lu_trip_v"
.endc
.end
