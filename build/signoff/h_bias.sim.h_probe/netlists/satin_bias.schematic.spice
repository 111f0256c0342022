* satin_bias
.subckt satin_bias iref vref vref_bus vbp sleep sleep_b kick kick_b vdda vssa
xsw_iref iref sleep_b ntop vssa sg13_hv_nmos w=4u l=0.45u ng=1
xn_cas_in ntop ntop nmid vssa sg13_hv_nmos w=20u l=1u ng=2
xn_dio nmid nmid vssa vssa sg13_hv_nmos w=10u l=2u ng=1
xn_off_in ntop sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xn_cas_bp ncas ntop nsink vssa sg13_hv_nmos w=20u l=1u ng=2
xn_mir_bp nsink nmid vssa vssa sg13_hv_nmos w=10u l=2u ng=1
xp_dio vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xp_cas_dio ncas ncas vbp vdda sg13_hv_pmos w=40u l=0.5u ng=4
xc_bp vbp vdda cap_cmim w=26u l=26u
xp_off_bp vbp sleep_b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xp_off_cas ncas sleep_b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xp_mir_ref nsrc vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xp_cas_ref vraw ncas nsrc vdda sg13_hv_pmos w=40u l=0.5u ng=4
xr_ref vraw vssa vssa rppd w=1u l=584u
xp_tail_fol nfol vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xp_in_fol nfol_l vraw nfol vdda sg13_hv_pmos w=20u l=1u ng=2
xp_fb_fol drive drive nfol vdda sg13_hv_pmos w=20u l=1u ng=2
xn_ld_fol nfol_l nfol_l vssa vssa sg13_hv_nmos w=4u l=4u ng=1
xn_ld_fol_out drive nfol_l vssa vssa sg13_hv_nmos w=4u l=4u ng=1
xn_off_fol nfol_l sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xn_off_fol_tail nfol sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xc_drive drive vssa cap_cmim w=18u l=18u
xr_filt drive vref vssa rppd w=1u l=2450u
xc_filt vref vssa cap_cmim w=82u l=82u
xn_kick drive kick vref vssa sg13_hv_nmos w=2u l=0.45u ng=1
xp_kick drive kick_b vref vdda sg13_hv_pmos w=2u l=0.4u ng=1
xn_kick_dum vref kick_b vref vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp_kick_dum vref kick vref vdda sg13_hv_pmos w=1u l=0.4u ng=1
xp_tail_bus nbus vbp vdda vdda sg13_hv_pmos w=5u l=2u ng=1
xp_in_bus nbus_l vref nbus vdda sg13_hv_pmos w=10u l=1u ng=1
xp_fb_bus vref_bus vref_bus nbus vdda sg13_hv_pmos w=10u l=1u ng=1
xn_ld_bus nbus_l nbus_l vssa vssa sg13_hv_nmos w=2u l=4u ng=1
xn_ld_bus_out vref_bus nbus_l vssa vssa sg13_hv_nmos w=2u l=4u ng=1
xn_off_bus nbus_l sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xn_off_bus_tail nbus sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xc_bus vref_bus vssa cap_cmim w=26u l=26u
xp_keep keep sleep_b vdda vdda sg13_hv_pmos w=0.5u l=200u ng=1
xn_keep1 keep keep nkeep1 vssa sg13_hv_nmos w=1u l=10u ng=1
xn_keep2 nkeep1 nkeep1 nkeep2 vssa sg13_hv_nmos w=1u l=10u ng=1
xn_keep3 nkeep2 nkeep2 vssa vssa sg13_hv_nmos w=1u l=10u ng=1
xn_keep_ref keep sleep vref vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xn_keep_bus keep sleep vref_bus vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends satin_bias
