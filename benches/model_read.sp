satin-frame model block run: storage bank and column buffer, eight slots stored at known levels and read back
* the model command puts the kit header, the block netlists and the bench models ahead of this deck,
* and writes read_controls.spice and read_input.spice, with the record's read timing

* rails through 1 ohm
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda 1

* controls as the channel's level shifters drive them, with the delay and edge that the front-end run
* measured on its own level shifter, so that the bank's many controls cost no shifters here
.include read_controls.spice

* bias awake from its operating point
xbias iref vref vref_bus vbp vbp_ota ota_sleep ota_sleep_b 0 vdda 0 vdda vdda 0 vdda 0 satin_bias
xiref iref irail satin_iref_source
xc_reference vref 0 cap_cmim w=37.36u l=37.36u

* storage input from the integrator's side: a source behind about the ota's closed-loop output
* resistance, with the integrator's own 0.75 pF output load
.include read_input.spice
xr_source source in 0 rppd w=1u l=5.4u
xc_out in 0 cap_cmim w=22.4u l=22.4u

* storage bank and column buffer
xstorage in bus vref_bus
+ store1_h store1_hb store2_h store2_hb store3_h store3_hb store4_h store4_hb
+ store5_h store5_hb store6_h store6_hb store7_h store7_hb store8_h store8_hb
+ read1_h read1_hb read2_h read2_hb read3_h read3_hb read4_h read4_hb
+ read5_h read5_hb read6_h read6_hb read7_h read7_hb read8_h read8_hb
+ bus_reset_h bus_reset_hb vdda 0
+ satin_storage
xbuffer bus out out output_enable_h output_enable_hb vbp vdda 0 satin_buffer
ccolumn out 0 2p

* the channel's wires
cw_in in 0 40f
cw_vref vref 0 50f
cw_vref_bus vref_bus 0 50f
cw_bus bus 0 20f
cw_vbp vbp 0 50f

* held nodes start at a full-scale level, as in the record
.ic v(xstorage.held1)=0.75 v(xstorage.held2)=0.75 v(xstorage.held3)=0.75 v(xstorage.held4)=0.75
+ v(xstorage.held5)=0.75 v(xstorage.held6)=0.75 v(xstorage.held7)=0.75 v(xstorage.held8)=0.75

.options method=gear rshunt=1e12 xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save in bus out vref_bus xstorage.held1 xstorage.held2 xstorage.held3 xstorage.held4
+ xstorage.held5 xstorage.held6 xstorage.held7 xstorage.held8
tran 1n {stop_time} 0 10n
wrdata read.txt v(in) v(bus) v(out) v(vref_bus) v(xstorage.held1) v(xstorage.held2) v(xstorage.held3)
+ v(xstorage.held4) v(xstorage.held5) v(xstorage.held6) v(xstorage.held7) v(xstorage.held8)
.endc
.end
