.subckt satin_storage in bus vref
+ store1 store1_b store2 store2_b store3 store3_b store4 store4_b
+ store5 store5_b store6 store6_b store7 store7_b store8 store8_b
+ read1 read1_b read2 read2_b read3 read3_b read4 read4_b
+ read5 read5_b read6 read6_b read7 read7_b read8 read8_b
+ bus_reset bus_reset_b vdda vssa

* slot 1
* store tg: small, because its channel charge and the part of it that follows vdda land on cs
* it is about 2 kohm, so tau moves from 5.1 to 5.8 ns over the swing (0.04 % of full scale)
xsn1 in store1 track1 vssa sg13_hv_nmos w=1u l=0.45u
xsp1 in store1_b track1 vdda sg13_hv_pmos w=2u l=0.4u
* half-size dummies take back the channel charge, including its part that follows vdda
xdn1 track1 store1_b track1 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp1 track1 store1 track1 vdda sg13_hv_pmos w=1u l=0.4u
* 3.2 kohm sets tau near 5 ns with the switch and cs, because the lag follows the current at the end of a frame
* and not its charge, and a full-scale 2 us frame then lags by 0.7 ua x 5 ns = 3.5 fc
xrs1 track1 held1 vssa rppd w=0.5u l=6u
* cs about 1 pF
xcs1 held1 vssa cap_cmim w=25.8u l=25.8u
* read tg: only has to share cs with about 0.15 pF of bus in 400 ns
xrn1 held1 read1 bus vssa sg13_hv_nmos w=0.6u l=0.45u
xrp1 held1 read1_b bus vdda sg13_hv_pmos w=1.2u l=0.4u

* slot 2
xsn2 in store2 track2 vssa sg13_hv_nmos w=1u l=0.45u
xsp2 in store2_b track2 vdda sg13_hv_pmos w=2u l=0.4u
xdn2 track2 store2_b track2 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp2 track2 store2 track2 vdda sg13_hv_pmos w=1u l=0.4u
xrs2 track2 held2 vssa rppd w=0.5u l=6u
xcs2 held2 vssa cap_cmim w=25.8u l=25.8u
xrn2 held2 read2 bus vssa sg13_hv_nmos w=0.6u l=0.45u
xrp2 held2 read2_b bus vdda sg13_hv_pmos w=1.2u l=0.4u

* slot 3
xsn3 in store3 track3 vssa sg13_hv_nmos w=1u l=0.45u
xsp3 in store3_b track3 vdda sg13_hv_pmos w=2u l=0.4u
xdn3 track3 store3_b track3 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp3 track3 store3 track3 vdda sg13_hv_pmos w=1u l=0.4u
xrs3 track3 held3 vssa rppd w=0.5u l=6u
xcs3 held3 vssa cap_cmim w=25.8u l=25.8u
xrn3 held3 read3 bus vssa sg13_hv_nmos w=0.6u l=0.45u
xrp3 held3 read3_b bus vdda sg13_hv_pmos w=1.2u l=0.4u

* slot 4
xsn4 in store4 track4 vssa sg13_hv_nmos w=1u l=0.45u
xsp4 in store4_b track4 vdda sg13_hv_pmos w=2u l=0.4u
xdn4 track4 store4_b track4 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp4 track4 store4 track4 vdda sg13_hv_pmos w=1u l=0.4u
xrs4 track4 held4 vssa rppd w=0.5u l=6u
xcs4 held4 vssa cap_cmim w=25.8u l=25.8u
xrn4 held4 read4 bus vssa sg13_hv_nmos w=0.6u l=0.45u
xrp4 held4 read4_b bus vdda sg13_hv_pmos w=1.2u l=0.4u

* slot 5
xsn5 in store5 track5 vssa sg13_hv_nmos w=1u l=0.45u
xsp5 in store5_b track5 vdda sg13_hv_pmos w=2u l=0.4u
xdn5 track5 store5_b track5 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp5 track5 store5 track5 vdda sg13_hv_pmos w=1u l=0.4u
xrs5 track5 held5 vssa rppd w=0.5u l=6u
xcs5 held5 vssa cap_cmim w=25.8u l=25.8u
xrn5 held5 read5 bus vssa sg13_hv_nmos w=0.6u l=0.45u
xrp5 held5 read5_b bus vdda sg13_hv_pmos w=1.2u l=0.4u

* slot 6
xsn6 in store6 track6 vssa sg13_hv_nmos w=1u l=0.45u
xsp6 in store6_b track6 vdda sg13_hv_pmos w=2u l=0.4u
xdn6 track6 store6_b track6 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp6 track6 store6 track6 vdda sg13_hv_pmos w=1u l=0.4u
xrs6 track6 held6 vssa rppd w=0.5u l=6u
xcs6 held6 vssa cap_cmim w=25.8u l=25.8u
xrn6 held6 read6 bus vssa sg13_hv_nmos w=0.6u l=0.45u
xrp6 held6 read6_b bus vdda sg13_hv_pmos w=1.2u l=0.4u

* slot 7
xsn7 in store7 track7 vssa sg13_hv_nmos w=1u l=0.45u
xsp7 in store7_b track7 vdda sg13_hv_pmos w=2u l=0.4u
xdn7 track7 store7_b track7 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp7 track7 store7 track7 vdda sg13_hv_pmos w=1u l=0.4u
xrs7 track7 held7 vssa rppd w=0.5u l=6u
xcs7 held7 vssa cap_cmim w=25.8u l=25.8u
xrn7 held7 read7 bus vssa sg13_hv_nmos w=0.6u l=0.45u
xrp7 held7 read7_b bus vdda sg13_hv_pmos w=1.2u l=0.4u

* slot 8
xsn8 in store8 track8 vssa sg13_hv_nmos w=1u l=0.45u
xsp8 in store8_b track8 vdda sg13_hv_pmos w=2u l=0.4u
xdn8 track8 store8_b track8 vssa sg13_hv_nmos w=0.5u l=0.45u
xdp8 track8 store8 track8 vdda sg13_hv_pmos w=1u l=0.4u
xrs8 track8 held8 vssa rppd w=0.5u l=6u
xcs8 held8 vssa cap_cmim w=25.8u l=25.8u
xrn8 held8 read8 bus vssa sg13_hv_nmos w=0.6u l=0.45u
xrp8 held8 read8_b bus vdda sg13_hv_pmos w=1.2u l=0.4u

* bus reset tg
xbn bus bus_reset vref vssa sg13_hv_nmos w=0.6u l=0.45u
xbp bus bus_reset_b vref vdda sg13_hv_pmos w=1.2u l=0.4u
.ends
