.subckt satin_integrator inn ref vref out fb reset reset_b sleep sleep_b vbp vdda vssa

* tail, 120 uA from vbp
xp_tail tail vbp vdda vdda sg13_hv_pmos w=120u l=2u ng=12

* input pair, wide and short for gm (about 1 mS at 70 c), since the loop lag is (cf + cload)/(beta gm)
* near weak inversion its vsg stays small, which keeps the tail out of triode at ss_cold
* the pair and its cascodes share one well tied to the tail
xp_in pd_out inn tail tail sg13_hv_pmos w=400u l=0.45u ng=20
xp_ref pd_mir ref tail tail sg13_hv_pmos w=400u l=0.45u ng=20

* pmos cascodes
xp_cas_out out vcp pd_out tail sg13_hv_pmos w=80u l=0.5u ng=8
xp_cas_mir mir vcp pd_mir tail sg13_hv_pmos w=80u l=0.5u ng=8

* wide-swing cascoded nmos mirror load
* the mirror is narrow for a large vdsat, so its gm and noise stay near 0.4 of the pair's,
* and short, so that its gate capacitance keeps the mirror pole far above the loop's crossing
xn_cas_mir mir vcn ns_mir vssa sg13_hv_nmos w=80u l=0.5u ng=8
xn_cas_out out vcn ns_out vssa sg13_hv_nmos w=80u l=0.5u ng=8
xn_mir ns_mir mir vssa vssa sg13_hv_nmos w=20u l=1u ng=2
xn_out ns_out mir vssa vssa sg13_hv_nmos w=20u l=1u ng=2

* pmos cascode bias, 3 uA into rppd, so that vcp follows vref over the res corners
xp_bias_cp vcp vbp vdda vdda sg13_hv_pmos w=3u l=2u ng=1
xr_cp vcp vssa vssa rppd w=0.5u l=671u

* nmos cascode bias, 2 uA into a long diode, one overdrive above the mirror gate
xp_bias_cn vcn vbp vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xn_bias_cn vcn vcn vssa vssa sg13_hv_nmos w=1u l=4u ng=1
* asleep vcn is grounded, so that the nmos cascodes are off and the asleep operating point converges
xn_off_cn vcn sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1

* output load, 0.75 pF
* between store k opening and store k+1 closing no cs loads out, and without this load
* the phase margin in reset falls to 41 deg at tt
xc_out out vssa cap_cmim w=22.4u l=22.4u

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
* asleep the tail and the pair's well follow out, which the sleep switch holds at vref, so that no node
* of the ota floats; a floating well under the 400 um pair stopped the asleep operating point at sf_cold
xn_off_tail tail sleep out vssa sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends
