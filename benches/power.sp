satin-frame power: analog rail power while integrating, supply current asleep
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

* controls, wake at 1 us, eight 2 us frames from 4 us, asleep again at 21.56 us
va_sleep a_sleep 0 pwl(0 {vddl} 1u {vddl} 1.001u 0 21.56u 0 21.561u {vddl})
va_kick a_kick 0 pwl(0 0 1u 0 1.001u {vddl} 3u {vddl} 3.001u 0)
va_reset a_reset 0 pwl(0 {vddl} 4u {vddl} 4.001u 0 6.02u 0 6.021u {vddl} 6.22u {vddl} 6.221u 0
+ 8.24u 0 8.241u {vddl} 8.44u {vddl} 8.441u 0 10.46u 0 10.461u {vddl} 10.66u {vddl} 10.661u 0
+ 12.68u 0 12.681u {vddl} 12.88u {vddl} 12.881u 0 14.9u 0 14.901u {vddl} 15.1u {vddl} 15.101u 0
+ 17.12u 0 17.121u {vddl} 17.32u {vddl} 17.321u 0 19.34u 0 19.341u {vddl} 19.54u {vddl} 19.541u 0
+ 21.56u 0 21.561u {vddl})
va_store1 a_store1 0 pwl(0 0 3.82u 0 3.821u {vddl} 6u {vddl} 6.001u 0)
va_store2 a_store2 0 pwl(0 0 6.04u 0 6.041u {vddl} 8.22u {vddl} 8.221u 0)
va_store3 a_store3 0 pwl(0 0 8.26u 0 8.261u {vddl} 10.44u {vddl} 10.441u 0)
va_store4 a_store4 0 pwl(0 0 10.48u 0 10.481u {vddl} 12.66u {vddl} 12.661u 0)
va_store5 a_store5 0 pwl(0 0 12.7u 0 12.701u {vddl} 14.88u {vddl} 14.881u 0)
va_store6 a_store6 0 pwl(0 0 14.92u 0 14.921u {vddl} 17.1u {vddl} 17.101u 0)
va_store7 a_store7 0 pwl(0 0 17.14u 0 17.141u {vddl} 19.32u {vddl} 19.321u 0)
va_store8 a_store8 0 pwl(0 0 19.36u 0 19.361u {vddl} 21.54u {vddl} 21.541u 0)

xb_sleep sleep a_sleep vddl 0 sg13g2_buf_1
xb_kick kick a_kick vddl 0 sg13g2_buf_1
xb_reset reset a_reset vddl 0 sg13g2_buf_1
xb_store1 store1 a_store1 vddl 0 sg13g2_buf_1
xb_store2 store2 a_store2 vddl 0 sg13g2_buf_1
xb_store3 store3 a_store3 vddl 0 sg13g2_buf_1
xb_store4 store4 a_store4 vddl 0 sg13g2_buf_1
xb_store5 store5 a_store5 vddl 0 sg13g2_buf_1
xb_store6 store6 a_store6 vddl 0 sg13g2_buf_1
xb_store7 store7 a_store7 vddl 0 sg13g2_buf_1
xb_store8 store8 a_store8 vddl 0 sg13g2_buf_1
xb_read1 read1 0 vddl 0 sg13g2_buf_1
xb_read2 read2 0 vddl 0 sg13g2_buf_1
xb_read3 read3 0 vddl 0 sg13g2_buf_1
xb_read4 read4 0 vddl 0 sg13g2_buf_1
xb_read5 read5 0 vddl 0 sg13g2_buf_1
xb_read6 read6 0 vddl 0 sg13g2_buf_1
xb_read7 read7 0 vddl 0 sg13g2_buf_1
xb_read8 read8 0 vddl 0 sg13g2_buf_1
xb_bus_reset bus_reset vddl vddl 0 sg13g2_buf_1
xb_output_enable output_enable 0 vddl 0 sg13g2_buf_1

* 0.35 uA through the whole exposure gives 0.7 pC a frame
isignal 0 in pwl(0 0 3.99u 0 3.991u 0.35u 21.55u 0.35u 21.551u 0)

* held nodes start at a full-scale level, so that precharge is exercised
.ic v(xchannel.xstorage.held1)=0.75 v(xchannel.xstorage.held2)=0.75 v(xchannel.xstorage.held3)=0.75
+ v(xchannel.xstorage.held4)=0.75 v(xchannel.xstorage.held5)=0.75 v(xchannel.xstorage.held6)=0.75
+ v(xchannel.xstorage.held7)=0.75 v(xchannel.xstorage.held8)=0.75

* the column starts at 0 V, as after sleep: asleep the disabled buffer leaves out between off devices,
* and from an unset start the asleep operating point failed
.ic v(out)=0

* rshunt 1e13, because 1e12 draws 1.5 pA from a held node at 1.5 V, and with 1e14 or more the asleep operating point fails at some corners and mismatch samples
* reltol 1e-5, because the asleep operating point does not converge at 1e-4
* gmin equals 1/rshunt, so that gmin stepping ends at the shunt instead of jumping down to it
* trtol 200 loosens the truncation-error bound alone, because at the default of 7 every control edge
* took 200 to 700 time points; reltol still bounds each point's solution
.options method=gear trtol=200 rshunt=1e13 gmin=1e-13 abstol=1e-11 reltol=1e-5

.control
set num_threads=1
save vdda irail vdda_source#branch viref_sense#branch
tran 1n 32u 0 20n

let i_vdda = -i(vdda_source)
let i_iref = i(viref_sense)
let p_vdda = v(vdda) * i_vdda
let p_iref = v(irail) * i_iref
let ok = 1
let time_end = time[length(time) - 1]
if time_end < 31.99u
  echo "power: the transient stopped at $&time_end s"
  let ok = 0
end

* asleep before the wake and 8 us after the exposure
let vdda_before = -1
let iref_before = -1
let vdda_after = -1
let iref_after = -1
meas tran vdda_before avg i_vdda from=0.2u to=0.95u
meas tran iref_before avg i_iref from=0.2u to=0.95u
meas tran vdda_after avg i_vdda from=29.5u to=31.5u
meas tran iref_after avg i_iref from=29.5u to=31.5u
if vdda_before < -0.5 or iref_before < -0.5 or vdda_after < -0.5 or iref_after < -0.5
  let ok = 0
end

* integration windows of the eight frames
let power_vdda = 0
let power_iref = 0
let k = 0
while k < 8
  let window_start = 4u + 2.22u * k
  let window_stop = window_start + 2u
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
  echo "sleep_before_vdda_ua = $&sleep_before_vdda_ua"
  echo "sleep_before_iref_ua = $&sleep_before_iref_ua"
  echo "sleep_after_vdda_ua = $&sleep_after_vdda_ua"
  echo "sleep_after_iref_ua = $&sleep_after_iref_ua"
  echo "sleep_ua = $&sleep_ua"
  echo "active_vdda_mw = $&active_vdda_mw"
  echo "active_iref_mw = $&active_iref_mw"
  echo "active_mw = $&active_mw"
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
