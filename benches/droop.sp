satin-frame droop: held frames over a 100 us sleep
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

* channel, detector, iref and column
xchannel in out iref vdda 0 vddl
+ sleep kick reset store1 store2 store3 store4 store5 store6 store7 store8
+ read1 read2 read3 read4 read5 read6 read7 read8 bus_reset output_enable satin_channel
xdetector in 0 satin_detector
xiref iref irail satin_iref_source
ccolumn out 0 2p

* controls, wake at 1 us, eight 1 us frames from 4 us, asleep from 13.56 us
va_sleep a_sleep 0 pwl(0 {vddl} 1u {vddl} 1.001u 0 13.56u 0 13.561u {vddl})
va_kick a_kick 0 pwl(0 0 1u 0 1.001u {vddl} 3u {vddl} 3.001u 0)
va_reset a_reset 0 pwl(0 {vddl} 4u {vddl} 4.001u 0 5.02u 0 5.021u {vddl} 5.22u {vddl} 5.221u 0
+ 6.24u 0 6.241u {vddl} 6.44u {vddl} 6.441u 0 7.46u 0 7.461u {vddl} 7.66u {vddl} 7.661u 0 8.68u 0
+ 8.681u {vddl} 8.88u {vddl} 8.881u 0 9.9u 0 9.901u {vddl} 10.1u {vddl} 10.101u 0 11.12u 0
+ 11.121u {vddl} 11.32u {vddl} 11.321u 0 12.34u 0 12.341u {vddl} 12.54u {vddl} 12.541u 0 13.56u 0
+ 13.561u {vddl})
va_store1 a_store1 0 pwl(0 0 3.82u 0 3.821u {vddl} 5u {vddl} 5.001u 0)
va_store2 a_store2 0 pwl(0 0 5.04u 0 5.041u {vddl} 6.22u {vddl} 6.221u 0)
va_store3 a_store3 0 pwl(0 0 6.26u 0 6.261u {vddl} 7.44u {vddl} 7.441u 0)
va_store4 a_store4 0 pwl(0 0 7.48u 0 7.481u {vddl} 8.66u {vddl} 8.661u 0)
va_store5 a_store5 0 pwl(0 0 8.7u 0 8.701u {vddl} 9.88u {vddl} 9.881u 0)
va_store6 a_store6 0 pwl(0 0 9.92u 0 9.921u {vddl} 11.1u {vddl} 11.101u 0)
va_store7 a_store7 0 pwl(0 0 11.14u 0 11.141u {vddl} 12.32u {vddl} 12.321u 0)
va_store8 a_store8 0 pwl(0 0 12.36u 0 12.361u {vddl} 13.54u {vddl} 13.541u 0)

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

* ramp of 0, 0.2 ... 1.4 pC in slots 1 to 8, 1 us frames because only the held levels matter
isignal 0 in pwl(0 0 5.22u 0 5.221u 0.2u 6.24u 0.2u 6.241u 0 6.44u 0 6.441u 0.4u 7.46u 0.4u 7.461u 0
+ 7.66u 0 7.661u 0.6u 8.68u 0.6u 8.681u 0 8.88u 0 8.881u 0.8u 9.9u 0.8u 9.901u 0 10.1u 0
+ 10.101u 1.0u 11.12u 1.0u 11.121u 0 11.32u 0 11.321u 1.2u 12.34u 1.2u 12.341u 0 12.54u 0
+ 12.541u 1.4u 13.56u 1.4u 13.561u 0)

* held nodes start at a full-scale level, so that precharge is exercised
.ic v(xchannel.xstorage.held1)=0.75 v(xchannel.xstorage.held2)=0.75 v(xchannel.xstorage.held3)=0.75
+ v(xchannel.xstorage.held4)=0.75 v(xchannel.xstorage.held5)=0.75 v(xchannel.xstorage.held6)=0.75
+ v(xchannel.xstorage.held7)=0.75 v(xchannel.xstorage.held8)=0.75

* rshunt 1e15, because ngspice also puts it on the internal nodes of every device on a held node,
* and at 1e13 those shunts drew about 3 pA from a held node at 1.5 V
* gmin equals 1/rshunt, because gmin stepping stops at gmin and then solves once at 1/rshunt, and that jump
* from 1e-12 to 1e-15 failed asleep at sf_cold; no device here draws current through gmin
* trtol 200 loosens the truncation-error bound alone, because at the default of 7 every control edge
* took 200 to 700 time points; reltol still bounds each point's solution
.options method=gear trtol=200 rshunt=1e15 gmin=1e-15 abstol=1e-11 reltol=1e-5

.control
set num_threads=1
save xchannel.xstorage.held1 xchannel.xstorage.held2 xchannel.xstorage.held3 xchannel.xstorage.held4
+ xchannel.xstorage.held5 xchannel.xstorage.held6 xchannel.xstorage.held7 xchannel.xstorage.held8
+ xchannel.integrator_out xchannel.bus
tran 1n 114.6u 0 50n

let ok = 1
let time_end = time[length(time) - 1]
if time_end < 114.56u
  echo "droop: the transient stopped at $&time_end s"
  let ok = 0
end

* held nodes 1 us after sleep and 100 us later
let droop = vector(8)
let k = 0
while k < 8
  let slot = k + 1
  let held_start = -100
  let held_stop = -100
  meas tran held_start find v(xchannel.xstorage.held$&slot) at=14.56u
  meas tran held_stop find v(xchannel.xstorage.held$&slot) at=114.56u
  if held_start < -99 or held_stop < -99
    let ok = 0
  else
    let droop[k] = 1e6 * (held_stop - held_start)
    let held_mv = 1000 * held_start
    let droop_slot = droop[k]
    echo "held$&slot: $&held_mv mV, change $&droop_slot uV"
  end
  let k = k + 1
end

* sleep levels at the end of the hold
let integrator_out_sleep_v = -100
let bus_sleep_v = -100
meas tran integrator_out_sleep_v find v(xchannel.integrator_out) at=114.56u
meas tran bus_sleep_v find v(xchannel.bus) at=114.56u
if integrator_out_sleep_v < -99 or bus_sleep_v < -99
  let ok = 0
end

if ok > 0
  let droop_uv = vecmax(abs(droop))
  echo "integrator_out_sleep_v = $&integrator_out_sleep_v"
  echo "bus_sleep_v = $&bus_sleep_v"
  echo "droop_uv = $&droop_uv"
else
  echo "droop: a measure failed, no figure"
end
.endc
.end
