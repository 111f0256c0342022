.subckt satin_storage in bus vref
+ store1 store1_b store2 store2_b store3 store3_b store4 store4_b
+ store5 store5_b store6 store6_b store7 store7_b store8 store8_b
+ read1 read1_b read2 read2_b read3 read3_b read4 read4_b
+ read5 read5_b read6 read6_b read7 read7_b read8 read8_b
+ bus_reset bus_reset_b vdda vssa

* off level of the held-side pmos gates, about 0.5 v above vref, 0.1 to 0.2 ua
* a pmos gate at vdda over a held node near 0.5 v leaks about 2 pa per um by gate-induced drain leakage at ff_hot,
* so every pmos on a held node turns off at vhigh instead, which still reverse-biases it by about 0.6 v
xp_high_pull vhigh vssa vdda vdda sg13_hv_pmos w=0.3u l=200u
* clamp in its own well, so that vhigh sits about 0.5 v above vref at every corner
xp_high_clamp vssa vref vhigh vhigh sg13_hv_pmos w=4u l=1u
xc_high vhigh vssa cap_cmim w=26u l=26u

* dummy cs at each end of the drawn row, both plates on vssa, so the end slots see the same neighbours as the rest
xcs_dummy_left vssa vssa cap_cmim w=25.8u l=25.8u
xcs_dummy_right vssa vssa cap_cmim w=25.8u l=25.8u

* slot 1
* store tg straight onto cs, tau about 2 ns
xsn1 in store1 held1 vssa sg13_hv_nmos w=1u l=0.45u
xsp1 in store_gate1 held1 vdda sg13_hv_pmos w=1u l=0.4u
* half-size dummies on the held side take back the channel charge
xdn1 held1 store1_b held1 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp1 held1 dummy_gate1 held1 vdda sg13_hv_pmos w=0.5u l=0.4u
* cs about 1 pf
xcs1 held1 vssa cap_cmim w=25.8u l=25.8u
* read tg, minimum size, because it only shares cs with the bus in 400 ns
xrn1 held1 read1 bus vssa sg13_hv_nmos w=0.3u l=0.45u
xrp1 held1 read_gate1 bus vdda sg13_hv_pmos w=0.3u l=0.4u
* pmos gate drivers between vhigh and vssa
xgsp1 store_gate1 store1 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgsn1 store_gate1 store1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgdp1 dummy_gate1 store1_b vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgdn1 dummy_gate1 store1_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgrp1 read_gate1 read1 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgrn1 read_gate1 read1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u

* slot 2
xsn2 in store2 held2 vssa sg13_hv_nmos w=1u l=0.45u
xsp2 in store_gate2 held2 vdda sg13_hv_pmos w=1u l=0.4u
xdn2 held2 store2_b held2 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp2 held2 dummy_gate2 held2 vdda sg13_hv_pmos w=0.5u l=0.4u
xcs2 held2 vssa cap_cmim w=25.8u l=25.8u
xrn2 held2 read2 bus vssa sg13_hv_nmos w=0.3u l=0.45u
xrp2 held2 read_gate2 bus vdda sg13_hv_pmos w=0.3u l=0.4u
xgsp2 store_gate2 store2 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgsn2 store_gate2 store2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgdp2 dummy_gate2 store2_b vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgdn2 dummy_gate2 store2_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgrp2 read_gate2 read2 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgrn2 read_gate2 read2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u

* slot 3
xsn3 in store3 held3 vssa sg13_hv_nmos w=1u l=0.45u
xsp3 in store_gate3 held3 vdda sg13_hv_pmos w=1u l=0.4u
xdn3 held3 store3_b held3 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp3 held3 dummy_gate3 held3 vdda sg13_hv_pmos w=0.5u l=0.4u
xcs3 held3 vssa cap_cmim w=25.8u l=25.8u
xrn3 held3 read3 bus vssa sg13_hv_nmos w=0.3u l=0.45u
xrp3 held3 read_gate3 bus vdda sg13_hv_pmos w=0.3u l=0.4u
xgsp3 store_gate3 store3 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgsn3 store_gate3 store3 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgdp3 dummy_gate3 store3_b vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgdn3 dummy_gate3 store3_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgrp3 read_gate3 read3 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgrn3 read_gate3 read3 vssa vssa sg13_hv_nmos w=0.5u l=0.45u

* slot 4
xsn4 in store4 held4 vssa sg13_hv_nmos w=1u l=0.45u
xsp4 in store_gate4 held4 vdda sg13_hv_pmos w=1u l=0.4u
xdn4 held4 store4_b held4 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp4 held4 dummy_gate4 held4 vdda sg13_hv_pmos w=0.5u l=0.4u
xcs4 held4 vssa cap_cmim w=25.8u l=25.8u
xrn4 held4 read4 bus vssa sg13_hv_nmos w=0.3u l=0.45u
xrp4 held4 read_gate4 bus vdda sg13_hv_pmos w=0.3u l=0.4u
xgsp4 store_gate4 store4 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgsn4 store_gate4 store4 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgdp4 dummy_gate4 store4_b vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgdn4 dummy_gate4 store4_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgrp4 read_gate4 read4 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgrn4 read_gate4 read4 vssa vssa sg13_hv_nmos w=0.5u l=0.45u

* slot 5
xsn5 in store5 held5 vssa sg13_hv_nmos w=1u l=0.45u
xsp5 in store_gate5 held5 vdda sg13_hv_pmos w=1u l=0.4u
xdn5 held5 store5_b held5 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp5 held5 dummy_gate5 held5 vdda sg13_hv_pmos w=0.5u l=0.4u
xcs5 held5 vssa cap_cmim w=25.8u l=25.8u
xrn5 held5 read5 bus vssa sg13_hv_nmos w=0.3u l=0.45u
xrp5 held5 read_gate5 bus vdda sg13_hv_pmos w=0.3u l=0.4u
xgsp5 store_gate5 store5 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgsn5 store_gate5 store5 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgdp5 dummy_gate5 store5_b vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgdn5 dummy_gate5 store5_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgrp5 read_gate5 read5 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgrn5 read_gate5 read5 vssa vssa sg13_hv_nmos w=0.5u l=0.45u

* slot 6
xsn6 in store6 held6 vssa sg13_hv_nmos w=1u l=0.45u
xsp6 in store_gate6 held6 vdda sg13_hv_pmos w=1u l=0.4u
xdn6 held6 store6_b held6 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp6 held6 dummy_gate6 held6 vdda sg13_hv_pmos w=0.5u l=0.4u
xcs6 held6 vssa cap_cmim w=25.8u l=25.8u
xrn6 held6 read6 bus vssa sg13_hv_nmos w=0.3u l=0.45u
xrp6 held6 read_gate6 bus vdda sg13_hv_pmos w=0.3u l=0.4u
xgsp6 store_gate6 store6 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgsn6 store_gate6 store6 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgdp6 dummy_gate6 store6_b vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgdn6 dummy_gate6 store6_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgrp6 read_gate6 read6 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgrn6 read_gate6 read6 vssa vssa sg13_hv_nmos w=0.5u l=0.45u

* slot 7
xsn7 in store7 held7 vssa sg13_hv_nmos w=1u l=0.45u
xsp7 in store_gate7 held7 vdda sg13_hv_pmos w=1u l=0.4u
xdn7 held7 store7_b held7 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp7 held7 dummy_gate7 held7 vdda sg13_hv_pmos w=0.5u l=0.4u
xcs7 held7 vssa cap_cmim w=25.8u l=25.8u
xrn7 held7 read7 bus vssa sg13_hv_nmos w=0.3u l=0.45u
xrp7 held7 read_gate7 bus vdda sg13_hv_pmos w=0.3u l=0.4u
xgsp7 store_gate7 store7 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgsn7 store_gate7 store7 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgdp7 dummy_gate7 store7_b vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgdn7 dummy_gate7 store7_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgrp7 read_gate7 read7 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgrn7 read_gate7 read7 vssa vssa sg13_hv_nmos w=0.5u l=0.45u

* slot 8
xsn8 in store8 held8 vssa sg13_hv_nmos w=1u l=0.45u
xsp8 in store_gate8 held8 vdda sg13_hv_pmos w=1u l=0.4u
xdn8 held8 store8_b held8 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp8 held8 dummy_gate8 held8 vdda sg13_hv_pmos w=0.5u l=0.4u
xcs8 held8 vssa cap_cmim w=25.8u l=25.8u
xrn8 held8 read8 bus vssa sg13_hv_nmos w=0.3u l=0.45u
xrp8 held8 read_gate8 bus vdda sg13_hv_pmos w=0.3u l=0.4u
xgsp8 store_gate8 store8 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgsn8 store_gate8 store8 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgdp8 dummy_gate8 store8_b vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgdn8 dummy_gate8 store8_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xgrp8 read_gate8 read8 vhigh vdda sg13_hv_pmos w=0.5u l=0.4u
xgrn8 read_gate8 read8 vssa vssa sg13_hv_nmos w=0.5u l=0.45u

* bus reset tg
xbn bus bus_reset vref vssa sg13_hv_nmos w=0.6u l=0.45u
xbp bus bus_reset_b vref vdda sg13_hv_pmos w=1.2u l=0.4u
.ends
