.subckt satin_integrator inn ref vref out fb reset reset_b sleep sleep_b vbp vdda vssa

* tail, 60 uA from vbp
xp_tail tail vbp vdda vdda sg13_hv_pmos w=60u l=2u ng=6

* input pair, wide so that it sits near weak inversion and keeps the tail out of triode at ss_cold
* the pair and its cascodes share one well tied to the tail
xp_in pd_out inn tail tail sg13_hv_pmos w=80u l=1u ng=8
xp_ref pd_mir ref tail tail sg13_hv_pmos w=80u l=1u ng=8

* pmos cascodes
xp_cas_out out vcp pd_out tail sg13_hv_pmos w=40u l=0.5u ng=4
xp_cas_mir mir vcp pd_mir tail sg13_hv_pmos w=40u l=0.5u ng=4

* wide-swing cascoded nmos mirror load
xn_cas_mir mir vcn ns_mir vssa sg13_hv_nmos w=60u l=1u ng=6
xn_cas_out out vcn ns_out vssa sg13_hv_nmos w=60u l=1u ng=6
xn_mir ns_mir mir vssa vssa sg13_hv_nmos w=60u l=2u ng=6
xn_out ns_out mir vssa vssa sg13_hv_nmos w=60u l=2u ng=6

* pmos cascode bias, 3 uA into rppd, so that vcp follows vref over the res corners
xp_bias_cp vcp vbp vdda vdda sg13_hv_pmos w=3u l=2u ng=1
xr_cp vcp vssa vssa rppd w=0.5u l=671u

* nmos cascode bias, 2 uA into a long diode, one overdrive above the mirror gate
xp_bias_cn vcn vbp vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xn_bias_cn vcn vcn vssa vssa sg13_hv_nmos w=1u l=4u ng=1

* feedback capacitor, 1.8 pF, top plate on inn
xc_f inn fb cap_cmim w=34.59u l=34.59u

* reset switch
xn_reset inn reset fb vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp_reset inn reset_b fb vdda sg13_hv_pmos w=1u l=0.4u ng=1

* reference-side copy of the reset switch
xn_reset_ref ref reset vref vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp_reset_ref ref reset_b vref vdda sg13_hv_pmos w=1u l=0.4u ng=1

* dummy capacitor, cf plus the 0.3 pF detector, top plate on ref
xc_d ref vssa cap_cmim w=37.36u l=37.36u

* sleep switch to the keeper on vref
xn_sleep out sleep vref vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_sleep out sleep_b vref vdda sg13_hv_pmos w=0.5u l=0.4u ng=1

.ends
