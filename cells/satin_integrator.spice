.subckt satin_integrator inn ref vref out fb reset reset_b sleep sleep_b vbp vdda vssa

* tail
* 60 uA from vbp, l=2u like the reference diode; vdsat near 0.15 V keeps it saturated at ss_cold
xtail tail vbp vdda vdda sg13_hv_pmos w=60u l=2u ng=6

* input pair
* wide and near weak inversion, so vsg stays near 0.9 V and gm/id is high for low noise
xpair_ref drain_ref ref tail tail sg13_hv_pmos w=40u l=1u ng=4
xpair_inn drain_inn inn tail tail sg13_hv_pmos w=40u l=1u ng=4

* pmos cascodes
xcasc_ref mirror_gate vcp drain_ref vdda sg13_hv_pmos w=20u l=0.5u ng=2
xcasc_inn out vcp drain_inn vdda sg13_hv_pmos w=20u l=0.5u ng=2

* wide-swing cascoded nmos mirror
* long bottom devices for matching and output resistance, so the gain holds over the swing
xmirror_ref mirror_ref mirror_gate vssa vssa sg13_hv_nmos w=10u l=2u ng=2
xmirror_out mirror_out mirror_gate vssa vssa sg13_hv_nmos w=10u l=2u ng=2
xmcasc_ref mirror_gate vcn mirror_ref vssa sg13_hv_nmos w=10u l=1u ng=2
xmcasc_out out vcn mirror_out vssa sg13_hv_nmos w=10u l=1u ng=2

* cascode biases
* 2.5 uA each from vbp into long nmos diodes; both fall to vssa asleep
xbias_vcp vcp vbp vdda vdda sg13_hv_pmos w=2.5u l=2u
xdiode_vcp vcp vcp vssa vssa sg13_hv_nmos w=1u l=4u
xbias_vcn vcn vbp vdda vdda sg13_hv_pmos w=2.5u l=2u
xdiode_vcn vcn vcn vssa vssa sg13_hv_nmos w=1u l=8u

* output load
* 2 pF sets the loop's bandwidth below the reset switch pole and limits the sampled ota noise
xcomp out vssa cap_cmim w=36.5u l=36.5u

* feedback capacitor, 1.8 pF
xcf inn fb cap_cmim w=34.64u l=34.64u

* reset switch
xreset_n inn fb reset vssa sg13_hv_nmos w=1u l=0.45u
xreset_p inn fb reset_b vdda sg13_hv_pmos w=2u l=0.4u

* reference side
* same switch and gates as the reset, so both inputs take the same charge
xref_n ref vref reset vssa sg13_hv_nmos w=1u l=0.45u
xref_p ref vref reset_b vdda sg13_hv_pmos w=2u l=0.4u
* cd equals cf plus the 0.3 pF detector, the pair gates and wiring being alike on both sides
xcd ref vssa cap_cmim w=37.42u l=37.42u

* sleep switch to the keeper on vref
xsleep_n out vref sleep vssa sg13_hv_nmos w=1u l=0.45u
xsleep_p out vref sleep_b vdda sg13_hv_pmos w=2u l=0.4u
.ends
