.subckt satin_channel in out iref vdda vssa vddl
+ sleep kick reset store1 store2 store3 store4 store5 store6 store7 store8
+ read1 read2 read3 read4 read5 read6 read7 read8 bus_reset output_enable

* level shifters
xls_sleep sleep sleep_h sleep_hb vddl vdda vssa satin_level_shifter
xls_kick kick kick_h kick_hb vddl vdda vssa satin_level_shifter
xls_reset reset reset_h reset_hb vddl vdda vssa satin_level_shifter
xls_store1 store1 store1_h store1_hb vddl vdda vssa satin_level_shifter
xls_store2 store2 store2_h store2_hb vddl vdda vssa satin_level_shifter
xls_store3 store3 store3_h store3_hb vddl vdda vssa satin_level_shifter
xls_store4 store4 store4_h store4_hb vddl vdda vssa satin_level_shifter
xls_store5 store5 store5_h store5_hb vddl vdda vssa satin_level_shifter
xls_store6 store6 store6_h store6_hb vddl vdda vssa satin_level_shifter
xls_store7 store7 store7_h store7_hb vddl vdda vssa satin_level_shifter
xls_store8 store8 store8_h store8_hb vddl vdda vssa satin_level_shifter
xls_read1 read1 read1_h read1_hb vddl vdda vssa satin_level_shifter
xls_read2 read2 read2_h read2_hb vddl vdda vssa satin_level_shifter
xls_read3 read3 read3_h read3_hb vddl vdda vssa satin_level_shifter
xls_read4 read4 read4_h read4_hb vddl vdda vssa satin_level_shifter
xls_read5 read5 read5_h read5_hb vddl vdda vssa satin_level_shifter
xls_read6 read6 read6_h read6_hb vddl vdda vssa satin_level_shifter
xls_read7 read7 read7_h read7_hb vddl vdda vssa satin_level_shifter
xls_read8 read8 read8_h read8_hb vddl vdda vssa satin_level_shifter
xls_bus_reset bus_reset bus_reset_h bus_reset_hb vddl vdda vssa satin_level_shifter
xls_output_enable output_enable output_enable_h output_enable_hb vddl vdda vssa satin_level_shifter

* bias and reference
xbias iref vref vref_bus vbp vbp_ota ota_sleep ota_sleep_b sleep_h sleep_hb kick_h kick_hb
+ output_enable_h output_enable_hb vdda vssa satin_bias

* integrator, fb tied to its own output, asleep also while the column buffer reads
xintegrator in ref vref integrator_out integrator_out reset_h reset_hb ota_sleep ota_sleep_b vbp_ota vdda vssa satin_integrator

* storage bank
xstorage integrator_out bus vref_bus
+ store1_h store1_hb store2_h store2_hb store3_h store3_hb store4_h store4_hb
+ store5_h store5_hb store6_h store6_hb store7_h store7_hb store8_h store8_hb
+ read1_h read1_hb read2_h read2_hb read3_h read3_hb read4_h read4_hb
+ read5_h read5_hb read6_h read6_hb read7_h read7_hb read8_h read8_hb
+ bus_reset_h bus_reset_hb vdda vssa
+ satin_storage

* column buffer, fb tied to its own output
xbuffer bus out out output_enable_h output_enable_hb vbp vdda vssa satin_buffer

* estimated wire loads between blocks; the drawn integrator and storage bank bring their own
* 1.2 V control wires from the sequencer, without which a bare gate node at a buffer output stalls the time step
cw_sleep sleep vssa 20f
cw_kick kick vssa 20f
cw_reset reset vssa 20f
cw_store1 store1 vssa 20f
cw_store2 store2 vssa 20f
cw_store3 store3 vssa 20f
cw_store4 store4 vssa 20f
cw_store5 store5 vssa 20f
cw_store6 store6 vssa 20f
cw_store7 store7 vssa 20f
cw_store8 store8 vssa 20f
cw_read1 read1 vssa 20f
cw_read2 read2 vssa 20f
cw_read3 read3 vssa 20f
cw_read4 read4 vssa 20f
cw_read5 read5 vssa 20f
cw_read6 read6 vssa 20f
cw_read7 read7 vssa 20f
cw_read8 read8 vssa 20f
cw_bus_reset bus_reset vssa 20f
cw_output_enable output_enable vssa 20f
cw_in in vssa 30f
cw_vref vref vssa 50f
cw_vref_bus vref_bus vssa 50f
cw_integrator_out integrator_out vssa 40f
cw_bus bus vssa 20f
cw_vbp vbp vssa 50f
cw_vbp_ota vbp_ota vssa 30f
cw_ota_sleep ota_sleep vssa 10f
cw_ota_sleep_b ota_sleep_b vssa 10f
cw_sleep_h sleep_h vssa 10f
cw_sleep_hb sleep_hb vssa 10f
cw_kick_h kick_h vssa 10f
cw_kick_hb kick_hb vssa 10f
cw_reset_h reset_h vssa 10f
cw_reset_hb reset_hb vssa 10f
cw_store1_h store1_h vssa 10f
cw_store1_hb store1_hb vssa 10f
cw_store2_h store2_h vssa 10f
cw_store2_hb store2_hb vssa 10f
cw_store3_h store3_h vssa 10f
cw_store3_hb store3_hb vssa 10f
cw_store4_h store4_h vssa 10f
cw_store4_hb store4_hb vssa 10f
cw_store5_h store5_h vssa 10f
cw_store5_hb store5_hb vssa 10f
cw_store6_h store6_h vssa 10f
cw_store6_hb store6_hb vssa 10f
cw_store7_h store7_h vssa 10f
cw_store7_hb store7_hb vssa 10f
cw_store8_h store8_h vssa 10f
cw_store8_hb store8_hb vssa 10f
cw_read1_h read1_h vssa 10f
cw_read1_hb read1_hb vssa 10f
cw_read2_h read2_h vssa 10f
cw_read2_hb read2_hb vssa 10f
cw_read3_h read3_h vssa 10f
cw_read3_hb read3_hb vssa 10f
cw_read4_h read4_h vssa 10f
cw_read4_hb read4_hb vssa 10f
cw_read5_h read5_h vssa 10f
cw_read5_hb read5_hb vssa 10f
cw_read6_h read6_h vssa 10f
cw_read6_hb read6_hb vssa 10f
cw_read7_h read7_h vssa 10f
cw_read7_hb read7_hb vssa 10f
cw_read8_h read8_h vssa 10f
cw_read8_hb read8_hb vssa 10f
cw_bus_reset_h bus_reset_h vssa 10f
cw_bus_reset_hb bus_reset_hb vssa 10f
cw_output_enable_h output_enable_h vssa 10f
cw_output_enable_hb output_enable_hb vssa 10f
.ends
