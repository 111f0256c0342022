satin-frame model block run: leakage of each held node of the storage bank at the record's levels, awake and asleep
* the model command puts the kit header, the block netlists and the bench models ahead of this deck,
* and writes leakage_levels.spice, which holds each held node at one level through a source whose current is read

* rails through 1 ohm
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda 1

* bias, awake or asleep, with its keeper
xbias iref vref vref_bus vbp vbp_ota ota_sleep ota_sleep_b sleep_h sleep_hb 0 vdda 0 vdda vdda 0 satin_bias
xiref iref irail satin_iref_source
vsleep sleep_h 0 0
vsleep_b sleep_hb 0 {vdd}
xc_reference vref 0 cap_cmim w=37.36u l=37.36u

* storage bank holding, stores and reads open, bus reset closed as between reads; in sits at vref
xstorage vref bus vref_bus
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ vdda 0 vdda 0
+ satin_storage
xbuffer bus out out 0 vdda vbp vdda 0 satin_buffer
ccolumn out 0 2p
.include leakage_levels.spice

* rshunt 1e15 as in droop, because a shunt of 1e12 alone would draw 1.5 pA from a held node at 1.5 V;
* with abstol 1e-15 and reltol 1e-6 the awake operating point did not converge at fs_hot
.options method=gear rshunt=1e15 gmin=1e-15 abstol=1e-14 reltol=1e-5

* temperature as a node voltage, to show which temperature each operating point was solved at
btemperature temperature 0 v=temper

.control
set num_threads=1
foreach temperature {temperatures}
  option temp=$temperature
  let asleep = 0
  foreach state awake asleep
    if asleep = 0
      alter vsleep dc = 0
      alter vsleep_b dc = {vdd_value}
    else
      alter vsleep dc = {vdd_value}
      alter vsleep_b dc = 0
    end
    let asleep = 1
    op
    let value = v(temperature)
    echo "leakage_{$state}_{$temperature}c_vref_bus = $&v(vref_bus)"
    echo "leakage_{$state}_{$temperature}c_temperature = $&value"
    let value = i(vheld1)
    echo "leakage_{$state}_{$temperature}c_1 = $&value"
    let value = i(vheld2)
    echo "leakage_{$state}_{$temperature}c_2 = $&value"
    let value = i(vheld3)
    echo "leakage_{$state}_{$temperature}c_3 = $&value"
    let value = i(vheld4)
    echo "leakage_{$state}_{$temperature}c_4 = $&value"
    let value = i(vheld5)
    echo "leakage_{$state}_{$temperature}c_5 = $&value"
    let value = i(vheld6)
    echo "leakage_{$state}_{$temperature}c_6 = $&value"
    let value = i(vheld7)
    echo "leakage_{$state}_{$temperature}c_7 = $&value"
    let value = i(vheld8)
    echo "leakage_{$state}_{$temperature}c_8 = $&value"
    destroy all
  end
end
.endc
.end
