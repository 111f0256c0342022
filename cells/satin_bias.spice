.subckt satin_bias iref vref vref_bus vbp sleep sleep_b kick kick_b vdda vssa

* iref input
* series switch opens the iref path asleep, so the iref rail delivers no current
xsw_iref iref sleep_b ntop vssa sg13_hv_nmos w=4u l=0.45u ng=1
* input cascode diode, wide so that it costs little headroom
xn_cas_in ntop ntop nmid vssa sg13_hv_nmos w=20u l=1u ng=2
* input diode, long to lower its noise and mismatch
xn_dio nmid nmid vssa vssa sg13_hv_nmos w=10u l=2u ng=1
* pull-down of the input gates asleep, no current flows because the series switch is open
xn_off_in ntop sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1

* vbp branch sink
xn_cas_bp ncas ntop nsink vssa sg13_hv_nmos w=20u l=1u ng=2
xn_mir_bp nsink nmid vssa vssa sg13_hv_nmos w=10u l=2u ng=1

* vbp diode, the common bias interface
xp_dio vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
* stacked cascode diode, sets the gate of the vref cascode one vsg below vbp
xp_cas_dio ncas ncas vbp vdda sg13_hv_pmos w=40u l=0.5u ng=4
* decoupling to vdda, so that vbp follows a vdda step
xc_bp vbp vdda cap_cmim w=26u l=26u
* asleep vbp and ncas go to vdda and every consumer is off
xp_off_bp vbp sleep_b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xp_off_cas ncas sleep_b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1

* vref current mirror, cascoded for a low vdda sensitivity
xp_mir_ref nsrc vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xp_cas_ref vraw ncas nsrc vdda sg13_hv_pmos w=40u l=0.5u ng=4
* iref x r gives 1.50 V, referenced to vssa
xr_ref vraw vssa vssa rppd w=1u l=584u

* follower from vraw, drives the filter and charges it during kick
xp_tail_fol nfol vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xp_in_fol nfol_l vraw nfol vdda sg13_hv_pmos w=80u l=0.5u ng=8
xp_fb_fol drive drive nfol vdda sg13_hv_pmos w=80u l=0.5u ng=8
xn_ld_fol nfol_l nfol_l vssa vssa sg13_hv_nmos w=4u l=4u ng=1
xn_ld_fol_out drive nfol_l vssa vssa sg13_hv_nmos w=4u l=4u ng=1
* asleep the tail and load gates are grounded, so that neither the pair nor the output device drains the keeper
xn_off_fol nfol_l sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xn_off_fol_tail nfol sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
* follower load, keeps the loop stable when the filter is not bypassed
xc_drive drive vssa cap_cmim w=18u l=18u

* noise filter, about 20 kHz with the integrator reference load
xr_filt drive vref vssa rppd w=1u l=2450u
xc_filt vref vssa cap_cmim w=63u l=63u

* kick bypass of the filter resistor
xn_kick drive kick vref vssa sg13_hv_nmos w=2u l=0.45u ng=1
xp_kick drive kick_b vref vdda sg13_hv_pmos w=2u l=0.4u ng=1
* half-size dummies take back the channel charge that the opening switch leaves on vref
xn_kick_dum vref kick_b vref vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp_kick_dum vref kick vref vdda sg13_hv_pmos w=1u l=0.4u ng=1

* bus follower from the follower output ahead of the filter, so that the gate charge of its pair
* during a bus reset reaches vref only through the filter
xr_bus_in drive bus_in vssa rppd w=1u l=190u
xc_bus_in bus_in vssa cap_cmim w=12u l=12u
xp_tail_bus nbus vbp vdda vdda sg13_hv_pmos w=5u l=2u ng=1
xp_in_bus nbus_l bus_in nbus vdda sg13_hv_pmos w=10u l=1u ng=1
xp_fb_bus vref_bus vref_bus nbus vdda sg13_hv_pmos w=10u l=1u ng=1
xn_ld_bus nbus_l nbus_l vssa vssa sg13_hv_nmos w=2u l=4u ng=1
xn_ld_bus_out vref_bus nbus_l vssa vssa sg13_hv_nmos w=2u l=4u ng=1
xn_off_bus nbus_l sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xn_off_bus_tail nbus sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xc_bus vref_bus vssa cap_cmim w=26u l=26u

* sleep keeper
* small switch at the rail, so that its gate edge does not couple into keep
xp_keep_on nkeep sleep_b vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1
* long pmos with its gate on vssa limits the keeper current to about 0.2 uA
xp_keep keep vssa nkeep vdda sg13_hv_pmos w=0.5u l=200u ng=1
* two diodes hold keep near the middle of the signal range
xn_keep1 keep keep nkeep1 vssa sg13_hv_nmos w=1u l=2u ng=1
xn_keep2 nkeep1 nkeep1 vssa vssa sg13_hv_nmos w=1u l=2u ng=1
xn_keep_ref keep sleep vref vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xn_keep_bus keep sleep vref_bus vssa sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends
