satin-frame power_up: first frames after the rails come up from 0, against the settled channel, input-referred
.include ../cells/satin_channel.spice
.include ../cells/satin_level_shifter.spice
.include ../cells/satin_bias.spice
.include ../cells/satin_integrator.spice
.include ../cells/satin_storage.spice
.include ../cells/satin_buffer.spice
.include satin_fixture.spice

* rails and iref from 0 in 1 us, then asleep for 250 us, the datasheet's least wait, until the wake at twake
* the settled run sets ramp to 0 and awake to 1
.param twake = 251u
.param ramp = 1
.param awake = 0
.csparam twake_value = {twake}

* rails through 1 ohm
vdda_source vdda_s 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
rdda vdda_s vdda 1
vddl_source vddl_s 0 pwl(0 {vddl*(1-ramp)} 1u {vddl})
rddl vddl_s vddl 1

* channel, detector and column
xchannel in out iref vdda 0 vddl
+ sleep kick reset store1 store2 store3 store4 store5 store6 store7 store8
+ read1 read2 read3 read4 read5 read6 read7 read8 bus_reset output_enable satin_channel
xdetector in 0 satin_detector
ccolumn out 0 2p

* iref from a pmos mirror on its own rail, which comes up with the others
virail irail 0 pwl(0 {3.3*(1-ramp)} 1u 3.3)
iset idiode 0 pwl(0 {10u*(1-ramp)} 1u 10u)
xiref_diode idiode idiode irail irail sg13_hv_pmos w=10u l=2u
xiref_out iref idiode irail irail sg13_hv_pmos w=10u l=2u

* controls, the sequencer held in reset until the wake: asleep, reset and bus_reset closed
* then a dark frame in slot 1 with reset released 3.0 us after wake, 1.0 pC in slot 2, both read at once
va_sleep a_sleep 0 pwl(0 {vddl*(1-ramp)*(1-awake)} 1u {vddl*(1-awake)} {twake} {vddl*(1-awake)} {twake+1n} 0)
va_kick a_kick 0 pwl(0 0 {twake} 0 {twake+1n} {vddl*(1-awake)} {twake+2u} {vddl*(1-awake)} {twake+2.001u} 0)
va_reset a_reset 0 pwl(0 {vddl*(1-ramp)} 1u {vddl} {twake+3u} {vddl} {twake+3.001u} 0 {twake+5.02u} 0
+ {twake+5.021u} {vddl} {twake+5.22u} {vddl} {twake+5.221u} 0 {twake+7.24u} 0 {twake+7.241u} {vddl})
va_store1 a_store1 0 pwl(0 0 {twake+2.82u} 0 {twake+2.821u} {vddl} {twake+5u} {vddl} {twake+5.001u} 0)
va_store2 a_store2 0 pwl(0 0 {twake+5.04u} 0 {twake+5.041u} {vddl} {twake+7.22u} {vddl} {twake+7.221u} 0)
va_read1 a_read1 0 pwl(0 0 {twake+7.58u} 0 {twake+7.581u} {vddl} {twake+7.98u} {vddl} {twake+7.981u} 0)
va_read2 a_read2 0 pwl(0 0 {twake+8.32u} 0 {twake+8.321u} {vddl} {twake+8.72u} {vddl} {twake+8.721u} 0)
va_bus_reset a_bus_reset 0 pwl(0 {vddl*(1-ramp)} 1u {vddl} {twake+7.56u} {vddl} {twake+7.561u} 0
+ {twake+8u} 0 {twake+8.001u} {vddl} {twake+8.3u} {vddl} {twake+8.301u} 0 {twake+8.74u} 0 {twake+8.741u} {vddl})
va_output_enable a_output_enable 0 pwl(0 0 {twake+7.26u} 0 {twake+7.261u} {vddl} {twake+8.74u} {vddl}
+ {twake+8.741u} 0)

xb_sleep sleep a_sleep vddl 0 sg13g2_buf_1
xb_kick kick a_kick vddl 0 sg13g2_buf_1
xb_reset reset a_reset vddl 0 sg13g2_buf_1
xb_store1 store1 a_store1 vddl 0 sg13g2_buf_1
xb_store2 store2 a_store2 vddl 0 sg13g2_buf_1
xb_store3 store3 0 vddl 0 sg13g2_buf_1
xb_store4 store4 0 vddl 0 sg13g2_buf_1
xb_store5 store5 0 vddl 0 sg13g2_buf_1
xb_store6 store6 0 vddl 0 sg13g2_buf_1
xb_store7 store7 0 vddl 0 sg13g2_buf_1
xb_store8 store8 0 vddl 0 sg13g2_buf_1
xb_read1 read1 a_read1 vddl 0 sg13g2_buf_1
xb_read2 read2 a_read2 vddl 0 sg13g2_buf_1
xb_read3 read3 0 vddl 0 sg13g2_buf_1
xb_read4 read4 0 vddl 0 sg13g2_buf_1
xb_read5 read5 0 vddl 0 sg13g2_buf_1
xb_read6 read6 0 vddl 0 sg13g2_buf_1
xb_read7 read7 0 vddl 0 sg13g2_buf_1
xb_read8 read8 0 vddl 0 sg13g2_buf_1
xb_bus_reset bus_reset a_bus_reset vddl 0 sg13g2_buf_1
xb_output_enable output_enable a_output_enable vddl 0 sg13g2_buf_1

* 0.5 uA through the whole 2 us frame of slot 2 gives 1.0 pC
isignal 0 in pwl(0 0 {twake+5.22u} 0 {twake+5.221u} 0.5u {twake+7.24u} 0.5u {twake+7.241u} 0)

* the column and the held nodes at 0 V, as every node starts in the power-up run, and so in the settled
* run too, whose awake operating point did not converge with the held nodes only seeded at 0.75 V
.ic v(out)=0 v(xchannel.xstorage.held1)=0 v(xchannel.xstorage.held2)=0 v(xchannel.xstorage.held3)=0
+ v(xchannel.xstorage.held4)=0 v(xchannel.xstorage.held5)=0 v(xchannel.xstorage.held6)=0
+ v(xchannel.xstorage.held7)=0 v(xchannel.xstorage.held8)=0
.nodeset v(xchannel.ref)=1.5

* gmin equals 1/rshunt, so that gmin stepping ends at the shunt instead of jumping down to it
* trtol 200 loosens the truncation-error bound alone, because at the default of 7 every control edge
* took 200 to 700 time points; reltol still bounds each point's solution
.options method=gear trtol=200 rshunt=1e13 gmin=1e-13 abstol=1e-11 reltol=1e-5

.control
set num_threads=1

* power-up from every node at 0 V, no operating point
* tmax 30 ns, because at 40 and 50 ns newton stopped at sf_cold while the buffer slewed the column up from 0 V
save out
let wake_at = twake_value
let stop = wake_at + 8.74e-6
let first_read = wake_at + 7.978e-6
let second_read = wake_at + 8.718e-6
tran 1n $&stop 0 30n uic
let ok = 1
let time_end = time[length(time) - 1]
if time_end < stop - 1n
  echo "power_up: the transient stopped at $&time_end s"
  let ok = 0
end
let read_first = -100
let read_second = -100
meas tran read_first find v(out) at=$&first_read
meas tran read_second find v(out) at=$&second_read
if read_first < -99 or read_second < -99
  let ok = 0
end
* a variable keeps six digits, 10 uV at the column's level and 0.02 fC at the input, so each read
* crosses the reset as whole millivolts and the rest
let first_mv = floor(1000 * read_first)
let first_rest = 1000 * read_first - first_mv
let second_mv = floor(1000 * read_second)
let second_rest = 1000 * read_second - second_mv
set ok_early = "$&ok"
set first_mv = "$&first_mv"
set first_rest = "$&first_rest"
set second_mv = "$&second_mv"
set second_rest = "$&second_rest"

* settled reference: the same frames in a run from the awake operating point, its wake placed at 2 us
alterparam ramp = 0
alterparam awake = 1
alterparam twake = 2u
reset
destroy all
save out
tran 1n 10.74u 0 20n
let ok = $ok_early
let time_end = time[length(time) - 1]
if time_end < 10.73u
  echo "power_up: the settled run stopped at $&time_end s"
  let ok = 0
end
let settled_first = -100
let settled_second = -100
meas tran settled_first find v(out) at=9.978u
meas tran settled_second find v(out) at=10.718u
if settled_first < -99 or settled_second < -99
  let ok = 0
end

* gain from the settled 1.0 pC frame, holes pull the column down
if ok > 0
  let gain_mv_per_pc = 1000 * (settled_second - settled_first)
  if gain_mv_per_pc > -200 or gain_mv_per_pc < -1000
    echo "power_up: gain out of range, $&gain_mv_per_pc mV/pC"
    let ok = 0
  end
end

if ok > 0
  let read_first = ($first_mv + $first_rest) / 1000
  let read_second = ($second_mv + $second_rest) / 1000
  let asleep_us = 1e6 * wake_at - 1
  let first_fc = 1e6 * (read_first - settled_first) / gain_mv_per_pc
  let second_fc = 1e6 * (read_second - settled_second) / gain_mv_per_pc
  let pedestal_error_fc = abs(first_fc)
  if abs(second_fc) > pedestal_error_fc
    let pedestal_error_fc = abs(second_fc)
  end
  echo "asleep_us = $&asleep_us"
  echo "gain_mv_per_pc = $&gain_mv_per_pc"
  echo "first_frame_fc = $&first_fc"
  echo "second_frame_fc = $&second_fc"
  echo "pedestal_error_fc = $&pedestal_error_fc"
else
  echo "power_up: a measure failed, no figure"
end
.endc
.end
