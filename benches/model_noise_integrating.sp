satin-frame model block run: .noise of the integrator and its tracking slot in the integrating state
* the model command puts the kit header, the block netlists and the bench models ahead of this deck

* rails through 1 ohm
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda 1

* bias awake, integrator with reset open, detector without its dc leakage
xbias iref vref vref_bus vbp vbp_ota ota_sleep ota_sleep_b 0 vdda 0 vdda 0 vdda vdda 0 satin_bias
xiref iref irail satin_iref_source
xintegrator in ref vref integrator_out integrator_out 0 vdda 0 vdda vbp_ota vdda 0 satin_integrator
cdetector in 0 0.3p
isignal 0 in dc 0 ac 1

* the tracking slot as in the front-end run: the store switch's resistance and Cs
xr_store integrator_out store_node 0 rppd w=1u l=7.8u
xc_store store_node 0 cap_cmim w=25.8u l=25.8u
xc_bus vref_bus 0 cap_cmim w=14u l=14u

* bench-only dc paths for the open reset switches, noiseless, 1 gohm as in noise
rpath_feedback in integrator_out 1e9 noisy=0
rpath_reference ref vref 1e9 noisy=0

.options rshunt=1e13

.control
set num_threads=1
op
let offset_mv = 1e3 * (v(integrator_out) - v(vref))
echo "integrating_out_minus_vref_mv = $&offset_mv"
ac dec 20 100 1meg
let transfer = -1
meas ac transfer find vm(store_node) at=10k
if transfer > 0
  let gain = 2 * pi * 10e3 * transfer
  echo "integrating_gain_v_per_c = $&gain"
end
destroy all
noise v(store_node) isignal dec 20 1k 10g
let value = onoise_total
echo "integrating_noise_v = $&value"
.endc
.end
