satin-frame wake: pedestal 3 us after wake against the settled channel, input-referred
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

* controls, wake at 1 us, a dark frame in slot 1 with reset released 3.0 us after wake, then 1.0 pC in
* slot 2 for the gain, both read at once in slot order
* output_enable rises 300 ns before bus_reset opens, so that the column buffer has settled
* on the reset bus when read1 closes
va_sleep a_sleep 0 pwl(0 {vddl} 1u {vddl} 1.001u 0)
va_kick a_kick 0 pwl(0 0 1u 0 1.001u {vddl} 3u {vddl} 3.001u 0)
va_reset a_reset 0 pwl(0 {vddl} 4u {vddl} 4.001u 0 6.02u 0 6.021u {vddl} 6.22u {vddl} 6.221u 0 8.24u 0
+ 8.241u {vddl})
va_store1 a_store1 0 pwl(0 0 3.82u 0 3.821u {vddl} 6u {vddl} 6.001u 0)
va_store2 a_store2 0 pwl(0 0 6.04u 0 6.041u {vddl} 8.22u {vddl} 8.221u 0)
va_read1 a_read1 0 pwl(0 0 8.58u 0 8.581u {vddl} 8.98u {vddl} 8.981u 0)
va_read2 a_read2 0 pwl(0 0 9.32u 0 9.321u {vddl} 9.72u {vddl} 9.721u 0)
va_bus_reset a_bus_reset 0 pwl(0 {vddl} 8.56u {vddl} 8.561u 0 9u 0 9.001u {vddl} 9.3u {vddl} 9.301u 0
+ 9.74u 0 9.741u {vddl})
va_output_enable a_output_enable 0 pwl(0 0 8.26u 0 8.261u {vddl} 9.74u {vddl} 9.741u 0)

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

* 0.5 uA through the whole 2 us frame gives 1.0 pC
* it starts as reset opens, because current through the closed reset switch would offset the frame
isignal 0 in pwl(0 0 6.22u 0 6.221u 0.5u 8.24u 0.5u 8.241u 0)

* held nodes start at a full-scale level, so that precharge is exercised
.ic v(xchannel.xstorage.held1)=0.75 v(xchannel.xstorage.held2)=0.75 v(xchannel.xstorage.held3)=0.75
+ v(xchannel.xstorage.held4)=0.75 v(xchannel.xstorage.held5)=0.75 v(xchannel.xstorage.held6)=0.75
+ v(xchannel.xstorage.held7)=0.75 v(xchannel.xstorage.held8)=0.75

* the bench starts the column at 0 V in both runs, so that the first read slews it fully.
* Left to the operating point, the disabled buffer leaks it to 0.9 V asleep and to vdda awake,
* and at ff_hot the settled run's read then came 1.34 mV below the early one
.ic v(out)=0

* rshunt 1e13, because 1e12 draws 1.5 pA from a held node at 1.5 V, and with 1e14 or more the asleep operating point fails at some corners and mismatch samples
* gmin equals 1/rshunt, so that gmin stepping ends at the shunt instead of jumping down to it
* trtol 200 loosens the truncation-error bound alone, because at the default of 7 every control edge
* took 200 to 700 time points; reltol still bounds each point's solution
.options method=gear trtol=200 rshunt=1e13 gmin=1e-13 abstol=1e-11 reltol=1e-5

* ref is seeded near its asleep level: a seed only starts the operating point's iterations, and where
* ref is driven the solution is the same; where the reference-side switch is open asleep, ref is held
* by leakage alone and the fs_hot operating point does not converge from an unseeded start
.nodeset v(xchannel.ref)=1.5

.control
set num_threads=1
save out xchannel.xstorage.held1
tran 1n 9.74u 0 20n

let ok = 1
let time_end = time[length(time) - 1]
if time_end < 9.73u
  echo "wake: the transient stopped at $&time_end s"
  let ok = 0
end

* column at the end of each read, held node before the read
let read_early = -100
let read_charge = -100
let held_early = -100
meas tran read_early find v(out) at=8.978u
meas tran read_charge find v(out) at=9.718u
meas tran held_early find v(xchannel.xstorage.held1) at=6.018u
if read_early < -99 or read_charge < -99 or held_early < -99
  let ok = 0
end

* gain from the 1.0 pC frame, holes pull the column down
if ok > 0
  let gain_mv_per_pc = 1000 * (read_charge - read_early)
  if gain_mv_per_pc > -200 or gain_mv_per_pc < -1000
    echo "wake: gain out of range, $&gain_mv_per_pc mV/pC"
    let ok = 0
  end
end
set ok_early = "$&ok"
set read_early = "$&read_early"
set held_early = "$&held_early"
let gain_value = -1
if ok > 0
  let gain_value = gain_mv_per_pc
end
set gain_mv_per_pc = "$&gain_value"

* settled reference: the same frame in a run started from the awake operating point
* the gate filter of the vref mirror takes milliseconds, so five of its time constants are not simulated
alter @va_sleep[pwl] = [ 0 0 1e-3 0 ]
alter @va_kick[pwl] = [ 0 0 1e-3 0 ]
destroy all
tran 1n 9u 0 20n
let ok = $ok_early
let time_end = time[length(time) - 1]
if time_end < 8.99u
  echo "wake: the awake run stopped at $&time_end s"
  let ok = 0
end
let read_awake = -100
let held_awake = -100
meas tran read_awake find v(out) at=8.978u
meas tran held_awake find v(xchannel.xstorage.held1) at=6.018u
if read_awake < -99 or held_awake < -99
  let ok = 0
end

if ok > 0
  let read_early = $read_early
  let held_early = $held_early
  let gain_mv_per_pc = $gain_mv_per_pc
  let pedestal_early_mv = 1000 * read_early
  let pedestal_settled_mv = 1000 * read_awake
  let held_shift_uv = 1e6 * (held_early - held_awake)
  let shift_fc = 1e6 * (read_early - read_awake) / gain_mv_per_pc
  let pedestal_error_fc = abs(shift_fc)
  echo "pedestal_early_mv = $&pedestal_early_mv"
  echo "pedestal_settled_mv = $&pedestal_settled_mv"
  echo "held_shift_uv = $&held_shift_uv"
  echo "gain_mv_per_pc = $&gain_mv_per_pc"
  echo "pedestal_shift_signed_fc = $&shift_fc"
  echo "pedestal_error_fc = $&pedestal_error_fc"
else
  echo "wake: a measure failed, no figure"
end
.endc
.end
