satin-frame model block run: .noise of the read path in the reading state, slot 1 on the bus and the buffer on
* the model command puts the kit header, the block netlists and the bench models ahead of this deck

* rails through 1 ohm
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda 1

* bias awake
xbias iref vref vref_bus vbp vbp_ota ota_sleep ota_sleep_b 0 vdda 0 vdda vdda 0 vdda 0 satin_bias
xiref iref irail satin_iref_source
xc_reference vref 0 cap_cmim w=37.36u l=37.36u

* storage bank with read1 closed and bus reset open, in at vref, column buffer on
xstorage vref bus vref_bus
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ vdda 0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ 0 vdda vdda 0
+ satin_storage
xbuffer bus out out vdda 0 vbp vdda 0 satin_buffer
ccolumn out 0 2p
isignal 0 bus dc 0 ac 0

* bench-only dc paths, noiseless: the bus and slot 1 to vref_bus, and slots 2 to 8 to a dark level, since a
* floating held node settles wherever leakage puts it and biases its switches
rpath_bus bus vref_bus 1e9 noisy=0
rheld2 xstorage.held2 vref_bus 1e9 noisy=0
rheld3 xstorage.held3 vref_bus 1e9 noisy=0
rheld4 xstorage.held4 vref_bus 1e9 noisy=0
rheld5 xstorage.held5 vref_bus 1e9 noisy=0
rheld6 xstorage.held6 vref_bus 1e9 noisy=0
rheld7 xstorage.held7 vref_bus 1e9 noisy=0
rheld8 xstorage.held8 vref_bus 1e9 noisy=0

.options rshunt=1e13

.control
set num_threads=1
op
let offset_mv = 1e3 * (v(out) - v(vref_bus))
echo "reading_out_minus_vref_bus_mv = $&offset_mv"
noise v(out) isignal dec 20 1k 10g
let value = onoise_total
echo "reading_noise_v = $&value"
.endc
.end
