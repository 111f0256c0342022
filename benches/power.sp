satin-frame power: analog rail power while integrating, while reading and over an exposure and its readout, supply current asleep
.include ../cells/satin_channel.spice
.include ../cells/satin_level_shifter.spice
.include ../cells/satin_bias.spice
.include ../cells/satin_integrator.spice
.include ../cells/satin_storage.spice
.include ../cells/satin_buffer.spice
.include satin_fixture.spice

* rails through 1 ohm
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda 1
vddl_source vddl_s 0 {vddl}
rddl vddl_s vddl 1

* channel, detector and column
xchannel in out iref vdda 0 vddl
+ sleep kick reset store1 store2 store3 store4 store5 store6 store7 store8
+ read1 read2 read3 read4 read5 read6 read7 read8 bus_reset output_enable satin_channel
xdetector in 0 satin_detector
ccolumn out 0 2p

* iref source and its ammeter
* only the current delivered into iref is counted, because the mirror's own reference leg
* is bench-only and stays on asleep
xiref iref_source irail satin_iref_source
viref_sense iref_source iref 0

* sequencer, recorded from the RTL and played as PWL: exposure at 1 us, asleep near 21.87 us,
* readout at 22 us, asleep again near 31.23 us
.include ../build/benches/power_controls.spice

* 0.35 uA through the eight frames gives 0.7 pC a frame
isignal 0 in pwl(0 0 4.01u 0 4.011u 0.35u 21.56u 0.35u 21.561u 0)

* held nodes start at a full-scale level, so that precharge is exercised
.ic v(xchannel.xstorage.held1)=0.75 v(xchannel.xstorage.held2)=0.75 v(xchannel.xstorage.held3)=0.75
+ v(xchannel.xstorage.held4)=0.75 v(xchannel.xstorage.held5)=0.75 v(xchannel.xstorage.held6)=0.75
+ v(xchannel.xstorage.held7)=0.75 v(xchannel.xstorage.held8)=0.75

* the bench starts the column at 0 V, the low end of the levels that a readout may find it at: asleep the
* disabled buffer leaves out between off devices, and from an unset start the asleep operating point failed
.ic v(out)=0

* rshunt 1e13, because 1e12 draws 1.5 pA from a held node at 1.5 V, and with 1e14 or more the asleep operating point fails at some corners and mismatch samples
* reltol 1e-5, because the asleep operating point does not converge at 1e-4
* gmin equals 1/rshunt, so that gmin stepping ends at the shunt instead of jumping down to it
* trtol 200 loosens the truncation-error bound alone, because at the default of 7 every control edge
* took 200 to 700 time points; reltol still bounds each point's solution
.options method=gear trtol=200 rshunt=1e13 gmin=1e-13 abstol=1e-11 reltol=1e-5

.control
set num_threads=1
save vdda irail vdda_source#branch viref_sense#branch sleep reset output_enable
+ store1 store2 store3 store4 store5 store6 store7 store8
tran 1n 41.5u 0 20n

let i_vdda = -i(vdda_source)
let i_iref = i(viref_sense)
let p_vdda = v(vdda) * i_vdda
let p_iref = v(irail) * i_iref
let p_rail = p_vdda + p_iref
let ok = 1
let time_end = time[length(time) - 1]
if time_end < 41.49u
  echo "power: the transient stopped at $&time_end s"
  let ok = 0
end

* asleep before the exposure and 8 us after the readout
let vdda_before = -1
let iref_before = -1
let vdda_after = -1
let iref_after = -1
meas tran vdda_before avg i_vdda from=0.2u to=0.95u
meas tran iref_before avg i_iref from=0.2u to=0.95u
meas tran vdda_after avg i_vdda from=39.2u to=41.2u
meas tran iref_after avg i_iref from=39.2u to=41.2u
if vdda_before < -0.5 or iref_before < -0.5 or vdda_after < -0.5 or iref_after < -0.5
  let ok = 0
end

* integration windows of the eight frames, from reset opening to store k opening
let power_vdda = 0
let power_iref = 0
let k = 1
while k <= 8
  let window_start = -1
  let window_stop = -1
  meas tran window_start when v(reset)=0.6 fall=$&k
  meas tran window_stop when v(store$&k)=0.6 fall=1
  if window_start < 0 or window_stop < window_start + 1.9u or window_stop > window_start + 2.1u
    echo "power: integration window $&k from $&window_start to $&window_stop s"
    let ok = 0
    let window_start = 0
    let window_stop = 1u
  end
  let frame_vdda = -1
  let frame_iref = -1
  meas tran frame_vdda avg p_vdda from=$&window_start to=$&window_stop
  meas tran frame_iref avg p_iref from=$&window_start to=$&window_stop
  if frame_vdda < -0.5 or frame_iref < -0.5
    let ok = 0
  end
  let power_vdda = power_vdda + frame_vdda / 8
  let power_iref = power_iref + frame_iref / 8
  let k = k + 1
end

* readout, while output_enable is high
let read_start = -1
let read_stop = -1
meas tran read_start when v(output_enable)=0.6 rise=1
meas tran read_stop when v(output_enable)=0.6 fall=1
if read_start < 20u or read_stop < read_start + 5u
  echo "power: output_enable high from $&read_start to $&read_stop s"
  let ok = 0
  let read_start = 0
  let read_stop = 1u
end
let reading = -1
meas tran reading avg p_rail from=$&read_start to=$&read_stop

* awake through the exposure and through its readout, from each wake to the next sleep
let awake_energy = 0
let awake_time = 0
let k = 1
while k <= 2
  let wake_at = -1
  let sleep_at = -1
  meas tran wake_at when v(sleep)=0.6 fall=$&k
  meas tran sleep_at when v(sleep)=0.6 rise=$&k
  if wake_at < 0 or sleep_at < wake_at + 5u
    echo "power: awake phase $&k from $&wake_at to $&sleep_at s"
    let ok = 0
    let wake_at = 0
    let sleep_at = 1u
  end
  let phase_energy = -1
  meas tran phase_energy integ p_rail from=$&wake_at to=$&sleep_at
  if phase_energy < 0
    let ok = 0
  end
  let awake_energy = awake_energy + phase_energy
  let awake_time = awake_time + sleep_at - wake_at
  let k = k + 1
end
if reading < 0
  let ok = 0
end

if ok > 0
  let sleep_before_vdda_ua = 1e6 * vdda_before
  let sleep_before_iref_ua = 1e6 * iref_before
  let sleep_after_vdda_ua = 1e6 * vdda_after
  let sleep_after_iref_ua = 1e6 * iref_after
  let sleep_before_ua = sleep_before_vdda_ua + sleep_before_iref_ua
  let sleep_after_ua = sleep_after_vdda_ua + sleep_after_iref_ua
  let sleep_ua = sleep_before_ua
  if sleep_after_ua > sleep_ua
    let sleep_ua = sleep_after_ua
  end
  let active_vdda_mw = 1e3 * power_vdda
  let active_iref_mw = 1e3 * power_iref
  let active_mw = active_vdda_mw + active_iref_mw
  let reading_mw = 1e3 * reading
  let awake_mean_mw = 1e3 * awake_energy / awake_time
  echo "sleep_before_vdda_ua = $&sleep_before_vdda_ua"
  echo "sleep_before_iref_ua = $&sleep_before_iref_ua"
  echo "sleep_after_vdda_ua = $&sleep_after_vdda_ua"
  echo "sleep_after_iref_ua = $&sleep_after_iref_ua"
  echo "sleep_ua = $&sleep_ua"
  echo "active_vdda_mw = $&active_vdda_mw"
  echo "active_iref_mw = $&active_iref_mw"
  echo "active_mw = $&active_mw"
  echo "reading_mw = $&reading_mw"
  echo "awake_mean_mw = $&awake_mean_mw"
else
  echo "power: a measure failed, no figure"
end

* headroom of the vref mirror cascode, awake in the reset state
* a short transient from the awake operating point, with sleep held low, because a bare op
* ignores the held-node initial conditions and does not converge
alter @va_sleep[pwl] = [ 0 0 1 0 ]
destroy all
save all
tran 1n 20n 0 5n
let time_end = time[length(time) - 1]
let vref_awake = v(xchannel.vref)[length(time) - 1]
if time_end < 19.9n
  echo "power: the awake run stopped at $&time_end s, no cascode headroom"
else
  if vref_awake > 1 and vref_awake < 2
    let margin = 1e3*(@n.xchannel.xbias.xp_cas_ref.nsg13_hv_pmos[vds]-@n.xchannel.xbias.xp_cas_ref.nsg13_hv_pmos[vdss])
    echo "vref_cascode_vds_minus_vdsat_mv = $&margin"
  else
    echo "power: vref is $&vref_awake V awake, outside 1 to 2 V, no cascode headroom"
  end
end
.endc
.end
