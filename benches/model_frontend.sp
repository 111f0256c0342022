satin-frame model block run: bias and integrator woken from sleep, eight dark frames, then one 1.4 pC frame
* the model command puts the kit header, the block netlists and the bench models ahead of this deck,
* and writes frontend_controls.spice from the control record, so that every frame keeps the record's time after wake

* rails through 1 ohm
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda 1
vddl_source vddl_s 0 {vddl}
rddl vddl_s vddl 1

* controls on vddl, level-shifted as in the channel, so that the switches see the channel's edges
.include frontend_controls.spice
xls_sleep sleep sleep_h sleep_hb vddl vdda 0 satin_level_shifter
xls_kick kick kick_h kick_hb vddl vdda 0 satin_level_shifter
xls_reset reset reset_h reset_hb vddl vdda 0 satin_level_shifter

* bias, integrator, detector and iref
xbias iref vref vref_bus vbp vbp_ota ota_sleep ota_sleep_b sleep_h sleep_hb kick_h kick_hb 0 vdda vdda 0 satin_bias
xintegrator in ref vref integrator_out integrator_out reset_h reset_hb ota_sleep ota_sleep_b vbp_ota vdda 0 satin_integrator
xdetector in 0 satin_detector
xiref iref irail satin_iref_source
.include frontend_signal.spice

* loads: one tracking slot on out (about 2 kohm of store switch and 1 pF), the disabled column buffer
* on vbp, and the bus reset switch with the bus on vref_bus, with the channel's wires
xr_store integrator_out store_node 0 rppd w=1u l=7.8u
xc_store store_node 0 cap_cmim w=25.8u l=25.8u
xbuffer vref_bus column column 0 vdda vbp vdda 0 satin_buffer
ccolumn column 0 2p
xc_bus vref_bus 0 cap_cmim w=14u l=14u
cw_in in 0 30f
cw_vref vref 0 50f
cw_vref_bus vref_bus 0 50f
cw_out integrator_out 0 40f
cw_vbp vbp 0 50f

.options method=gear rshunt=1e12 xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save integrator_out vref vref_bus vbp ref reset_h reset_hb
tran 1n {stop_time} 0 10n
wrdata frontend.txt v(integrator_out) v(vref) v(vref_bus) v(vbp) v(ref) v(reset_h) v(reset_hb)
.endc
.end
