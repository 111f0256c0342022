.subckt satin_bias iref vref vref_bus vbp vbp_ota ota_sleep ota_sleep_b sleep sleep_b kick kick_b idle idle_b vdda vssa

* iref input
* series switch opens the iref path asleep, so the iref rail delivers no current
* a pmos in a well on iref, because ntop sits up to 1.7 V above vssa, where an nmos switch barely conducts
xsw_iref ntop sleep iref iref sg13_hv_pmos w=4u l=0.4u ng=1
* wide-swing input, the resistor puts the cascode gate ntop 0.5 V above the mirror gate nmid
* so that every sink keeps 0.2 V beyond its vdsat and its current does not follow vdda
xr_in ntop nmid vssa rppd w=1u l=200u
xn_cas_in nmid ntop nsrc_in vssa sg13_hv_nmos w=20u l=2u ng=2
xn_dio nsrc_in nmid vssa vssa sg13_hv_nmos w=10u l=8u ng=1
* pull-down of the input gates asleep, no current flows because the series switch is open
xn_off_in ntop sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1

* vbp branch, cascoded sink
xn_cas_bp vbp ntop nsink_bp vssa sg13_hv_nmos w=20u l=2u ng=2
xn_mir_bp nsink_bp nmid vssa vssa sg13_hv_nmos w=10u l=8u ng=1
* vbp diode, shared by the integrator tail, the follower tails and the column buffer's own copy
xp_dio vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
* decoupling to vdda, so that vbp follows a vdda step
xc_bp vbp vdda cap_cmim w=26u l=26u
xp_off_bp vbp sleep_b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1

* integrator tail line, cut from vbp and taken to vdda while the channel is idle (the column buffer reads),
* because the integrator has no work then and its 125 uA would take the channel past its power limit
xp_ota_on vbp_ota idle vbp vdda sg13_hv_pmos w=2u l=0.4u ng=1
* wide, so that the tail gate reaches vdda within 10 ns of output_enable, as the sleep switches close
xp_ota_off vbp_ota idle_b vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1

* integrator sleep, asleep or idle, a nor and an inverter on vdda
xp_nor_sleep nnor sleep vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1
xp_nor_idle ota_sleep_b idle nnor vdda sg13_hv_pmos w=2u l=0.4u ng=1
xn_nor_sleep ota_sleep_b sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xn_nor_idle ota_sleep_b idle vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp_inv_sleep ota_sleep ota_sleep_b vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1
xn_inv_sleep ota_sleep ota_sleep_b vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1

* reference diode branch, 2.5 uA into a quarter of the vref mirror at its current density
* the sink is 5.1 um wide rather than 5 um, which puts vref at 1.50 V at tt
xn_cas_gd sense ntop nsink_gd vssa sg13_hv_nmos w=5u l=2u ng=1
xn_mir_gd nsink_gd nmid vssa vssa sg13_hv_nmos w=5.1u l=16u ng=1
xr_deg_gd vdda ndeg_gd vssa rppd w=1u l=620u
xp_mir_gd nsrc_gd diode ndeg_gd vdda sg13_hv_pmos w=5u l=4u ng=1
xp_cas_gd sense ncas nsrc_gd vdda sg13_hv_pmos w=10u l=1u ng=1
* compensation, the dominant pole of the loop
xc_sense sense vdda cap_cmim w=9u l=9u

* loop from sense back to diode through a pmos and an nmos follower, so that diode is driven
* from a low impedance, and sense sits near diode, where the cascoded sink still has headroom
xr_lift vdda nlift vssa rhigh w=0.5u l=150u
xp_fol_gd nfol_gd sense nlift vdda sg13_hv_pmos w=10u l=0.5u ng=1
xn_on_fol_gd nfol_gd sleep_b vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp_on_drv ndrv sleep vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1
xn_drv ndrv nlift diode vssa sg13_hv_nmos w=20u l=1u ng=2
* 10 uA through 30 kohm puts the cascode gate ncas 0.3 V below diode
xr_cas diode ncas_r vssa rppd w=1u l=116u
xn_on_cas ncas_r sleep_b ncas vssa sg13_hv_nmos w=2u l=0.45u ng=1
xn_bias_gd ncas nmid vssa vssa sg13_hv_nmos w=10u l=8u ng=1
* asleep diode and sense go to vssa and ncas to vdda, so every pmos path is open and the
* nmos follower charges diode at once after wake
xn_off_diode diode sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xn_off_sense sense sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp_off_cas ncas sleep_b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1

* gate filter of the vref mirror, 30 Mohm and 10 pF, corner near 500 Hz
* the resistor's body and the capacitor go to vdda, because the gate must follow a vdda step
xr_filt_gate diode gate vdda rhigh w=0.5u l=10150u
xc_gate gate vdda cap_cmim w=82u l=82u
* kick bypass, an nmos because gate sits 1.0 to 1.9 V above vssa, where a pmos switch barely conducts
xn_kick_gate diode kick gate vssa sg13_hv_nmos w=0.8u l=0.45u ng=1
* half-size dummy takes back the channel charge that the opening switch leaves on gate
xn_kick_gate_dum gate kick_b gate vssa sg13_hv_nmos w=0.4u l=0.45u ng=1

* vref current mirror, degenerated and long to lower its flicker noise
xr_deg_ref vdda ndeg_ref vssa rppd w=1u l=155u
xp_mir_ref nsrc_ref gate ndeg_ref vdda sg13_hv_pmos w=20u l=4u ng=2
xp_cas_ref vraw ncas nsrc_ref vdda sg13_hv_pmos w=40u l=1u ng=4
* iref x r gives 1.50 V, referenced to vssa
xr_ref vraw vssa vssa rppd w=1u l=584u
xc_raw vraw vssa cap_cmim w=12u l=12u

* follower from vraw, drives the filter and charges it during kick
xp_tail_fol nfol vbp vdda vdda sg13_hv_pmos w=10u l=2u ng=1
* pair wells on vdda, because asleep nfol is grounded, and a well on nfol then forward-biased drive
* and held vref near 0.66 V, below the keeper
xp_in_fol nfol_l vraw nfol vdda sg13_hv_pmos w=80u l=0.5u ng=8
xp_fb_fol drive drive nfol vdda sg13_hv_pmos w=80u l=0.5u ng=8
xn_ld_fol nfol_l nfol_l vssa vssa sg13_hv_nmos w=4u l=4u ng=1
xn_ld_fol_out drive nfol_l vssa vssa sg13_hv_nmos w=4u l=4u ng=1
* asleep the tail and load gates are grounded, so that neither the pair nor the output device drains the keeper
xn_off_fol nfol_l sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xn_off_fol_tail nfol sleep vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
* follower load, keeps the loop stable when the filter is not bypassed
xc_drive drive vssa cap_cmim w=18u l=18u

* noise filter, about 30 kHz with the integrator reference load
xr_filt drive vref vssa rppd w=1u l=2450u
xc_filt vref vssa cap_cmim w=63u l=63u

* kick bypass of the filter resistor
* the pmos sits in a well of its own on drive, which follows vref, so it has no body effect and
* its junctions do not couple vref to vdda
xn_kick drive kick vref vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp_kick drive kick_b vref drive sg13_hv_pmos w=2u l=0.4u ng=1
* dummies take back the channel charge that the opening switch leaves on vref
* both are under half size, because with the level shifters' edges drive, the low-impedance side,
* takes more than half of it; half-size dummies left vref 26 to 48 uV high at 3.3 and 3.6 V
* the small nmos dummy also couples little of vref to kick_b, which sits at vdda
xn_kick_dum vref kick_b vref vssa sg13_hv_nmos w=0.3u l=0.45u ng=1
xp_kick_dum vref kick vref drive sg13_hv_pmos w=0.8u l=0.4u ng=1

* bus reference, a mirror of its own from gate, 2.5 uA into 600 kohm
xr_deg_bus vdda ndeg_bus vssa rppd w=1u l=620u
xp_mir_bus nsrc_bus gate ndeg_bus vdda sg13_hv_pmos w=5u l=4u ng=1
xp_cas_bus bus_raw ncas nsrc_bus vdda sg13_hv_pmos w=10u l=1u ng=1
xr_bus bus_raw vssa vssa rppd w=1u l=2336u
xc_bus_raw bus_raw vssa cap_cmim w=12u l=12u

* bus follower
xp_tail_bus nbus vbp vdda vdda sg13_hv_pmos w=5u l=2u ng=1
xp_in_bus nbus_l bus_raw nbus vdda sg13_hv_pmos w=10u l=1u ng=1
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
