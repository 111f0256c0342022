satin-frame supply_step: pedestal shift for a 100 mV, 5 ns analog-rail step during integration
.include ../cells/satin_channel.spice
.include ../cells/satin_level_shifter.spice
.include ../cells/satin_bias.spice
.include ../cells/satin_integrator.spice
.include ../cells/satin_storage.spice
.include ../cells/satin_buffer.spice
.include satin_fixture.spice

* rails through 1 ohm, vdda steps down at 19.36 us and back up at 42.16 us
vdda_source vdda_s 0 pwl(0 {vdd} 19.36u {vdd} 19.365u {vdd - 0.1}
+ 42.16u {vdd - 0.1} 42.165u {vdd})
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

* controls, four exposures of three frames in the sequencer's slot order, each read at once and then
* asleep, since the integrator sleeps while the column buffer reads and a frame must follow a wake with kick
* exposure 1: 1.0 pC in slot 1 and dark frames at the rail as set
* exposure 2: the rail steps down halfway through slot 2 and stays down through slot 3 and the read
* exposure 3: dark frames at the lower rail
* exposure 4: the rail steps back up halfway through slot 2
* a stepped frame and the frame after it are compared with the same slot of the exposure before, whose
* rail did not step, so that the wake and slot pedestals cancel
* output_enable rises 300 ns before bus_reset opens, so that the column buffer has settled
* on the reset bus when the first read closes
* the 1.0 pC frame takes the first read after wake, whose column starts from its sleep level
va_sleep a_sleep 0 pwl(0 {vddl} 1u {vddl} 1.001u 0 13u 0 13.001u {vddl} 13.14u {vddl} 13.141u 0 24.4u 0
+ 24.401u {vddl} 24.54u {vddl} 24.541u 0 35.8u 0 35.801u {vddl} 35.94u {vddl} 35.941u 0)
va_kick a_kick 0 pwl(0 0 1u 0 1.001u {vddl} 3u {vddl} 3.001u 0 13.14u 0 13.141u {vddl} 15.14u {vddl}
+ 15.141u 0 24.54u 0 24.541u {vddl} 26.54u {vddl} 26.541u 0 35.94u 0 35.941u {vddl} 37.94u {vddl}
+ 37.941u 0)
va_reset a_reset 0 pwl(0 {vddl} 4u {vddl} 4.001u 0 6.02u 0 6.021u {vddl} 6.22u {vddl} 6.221u 0 8.24u 0
+ 8.241u {vddl} 8.44u {vddl} 8.441u 0 10.46u 0 10.461u {vddl} 16.14u {vddl} 16.141u 0 18.16u 0
+ 18.161u {vddl} 18.36u {vddl} 18.361u 0 20.38u 0 20.381u {vddl} 20.58u {vddl} 20.581u 0 22.6u 0
+ 22.601u {vddl} 27.54u {vddl} 27.541u 0 29.56u 0 29.561u {vddl} 29.76u {vddl} 29.761u 0 31.78u 0
+ 31.781u {vddl} 31.98u {vddl} 31.981u 0 34u 0 34.001u {vddl} 38.94u {vddl} 38.941u 0 40.96u 0
+ 40.961u {vddl} 41.16u {vddl} 41.161u 0 43.18u 0 43.181u {vddl} 43.38u {vddl} 43.381u 0 45.4u 0
+ 45.401u {vddl})
va_store1 a_store1 0 pwl(0 0 3.82u 0 3.821u {vddl} 6u {vddl} 6.001u 0 15.96u 0 15.961u {vddl}
+ 18.14u {vddl} 18.141u 0 27.36u 0 27.361u {vddl} 29.54u {vddl} 29.541u 0 38.76u 0 38.761u {vddl}
+ 40.94u {vddl} 40.941u 0)
va_store2 a_store2 0 pwl(0 0 6.04u 0 6.041u {vddl} 8.22u {vddl} 8.221u 0 18.18u 0 18.181u {vddl}
+ 20.36u {vddl} 20.361u 0 29.58u 0 29.581u {vddl} 31.76u {vddl} 31.761u 0 40.98u 0 40.981u {vddl}
+ 43.16u {vddl} 43.161u 0)
va_store3 a_store3 0 pwl(0 0 8.26u 0 8.261u {vddl} 10.44u {vddl} 10.441u 0 20.4u 0 20.401u {vddl}
+ 22.58u {vddl} 22.581u 0 31.8u 0 31.801u {vddl} 33.98u {vddl} 33.981u 0 43.2u 0 43.201u {vddl}
+ 45.38u {vddl} 45.381u 0)
va_read1 a_read1 0 pwl(0 0 10.8u 0 10.801u {vddl} 11.2u {vddl} 11.201u 0)
va_read2 a_read2 0 pwl(0 0 11.54u 0 11.541u {vddl} 11.94u {vddl} 11.941u 0 22.94u 0 22.941u {vddl}
+ 23.34u {vddl} 23.341u 0 34.34u 0 34.341u {vddl} 34.74u {vddl} 34.741u 0 45.74u 0 45.741u {vddl}
+ 46.14u {vddl} 46.141u 0)
va_read3 a_read3 0 pwl(0 0 12.28u 0 12.281u {vddl} 12.68u {vddl} 12.681u 0 23.68u 0 23.681u {vddl}
+ 24.08u {vddl} 24.081u 0 35.08u 0 35.081u {vddl} 35.48u {vddl} 35.481u 0 46.48u 0 46.481u {vddl}
+ 46.88u {vddl} 46.881u 0)
va_bus_reset a_bus_reset 0 pwl(0 {vddl} 10.78u {vddl} 10.781u 0 11.22u 0 11.221u {vddl} 11.52u {vddl}
+ 11.521u 0 11.96u 0 11.961u {vddl} 12.26u {vddl} 12.261u 0 12.7u 0 12.701u {vddl} 22.92u {vddl} 22.921u 0
+ 23.36u 0 23.361u {vddl} 23.66u {vddl} 23.661u 0 24.1u 0 24.101u {vddl} 34.32u {vddl} 34.321u 0 34.76u 0
+ 34.761u {vddl} 35.06u {vddl} 35.061u 0 35.5u 0 35.501u {vddl} 45.72u {vddl} 45.721u 0 46.16u 0
+ 46.161u {vddl} 46.46u {vddl} 46.461u 0 46.9u 0 46.901u {vddl})
va_output_enable a_output_enable 0 pwl(0 0 10.48u 0 10.481u {vddl} 12.7u {vddl} 12.701u 0 22.62u 0
+ 22.621u {vddl} 24.1u {vddl} 24.101u 0 34.02u 0 34.021u {vddl} 35.5u {vddl} 35.501u 0 45.42u 0
+ 45.421u {vddl} 46.9u {vddl} 46.901u 0)

xb_sleep sleep a_sleep vddl 0 sg13g2_buf_1
xb_kick kick a_kick vddl 0 sg13g2_buf_1
xb_reset reset a_reset vddl 0 sg13g2_buf_1
xb_store1 store1 a_store1 vddl 0 sg13g2_buf_1
xb_store2 store2 a_store2 vddl 0 sg13g2_buf_1
xb_store3 store3 a_store3 vddl 0 sg13g2_buf_1
xb_store4 store4 0 vddl 0 sg13g2_buf_1
xb_store5 store5 0 vddl 0 sg13g2_buf_1
xb_store6 store6 0 vddl 0 sg13g2_buf_1
xb_store7 store7 0 vddl 0 sg13g2_buf_1
xb_store8 store8 0 vddl 0 sg13g2_buf_1
xb_read1 read1 a_read1 vddl 0 sg13g2_buf_1
xb_read2 read2 a_read2 vddl 0 sg13g2_buf_1
xb_read3 read3 a_read3 vddl 0 sg13g2_buf_1
xb_read4 read4 0 vddl 0 sg13g2_buf_1
xb_read5 read5 0 vddl 0 sg13g2_buf_1
xb_read6 read6 0 vddl 0 sg13g2_buf_1
xb_read7 read7 0 vddl 0 sg13g2_buf_1
xb_read8 read8 0 vddl 0 sg13g2_buf_1
xb_bus_reset bus_reset a_bus_reset vddl 0 sg13g2_buf_1
xb_output_enable output_enable a_output_enable vddl 0 sg13g2_buf_1

* 0.5 uA through the whole 2 us frame gives 1.0 pC
* it starts as reset opens, because current through the closed reset switch would offset the frame
isignal 0 in pwl(0 0 4u 0 4.001u 0.5u 6.02u 0.5u 6.021u 0)

* held nodes start at a full-scale level, so that precharge is exercised
.ic v(xchannel.xstorage.held1)=0.75 v(xchannel.xstorage.held2)=0.75 v(xchannel.xstorage.held3)=0.75
+ v(xchannel.xstorage.held4)=0.75 v(xchannel.xstorage.held5)=0.75 v(xchannel.xstorage.held6)=0.75
+ v(xchannel.xstorage.held7)=0.75 v(xchannel.xstorage.held8)=0.75

* the bench starts the column at 0 V, the low end of the levels that a readout may find it at: asleep the
* disabled buffer leaves out between off devices, and from an unset start the asleep operating point failed
* at ff_hot and in mismatch samples 2 and 7
.ic v(out)=0

* rshunt 1e13, because 1e12 draws 1.5 pA from a held node at 1.5 V, and with 1e14 or more the asleep operating point fails at some corners and mismatch samples
* gmin equals 1/rshunt, so that gmin stepping ends at the shunt instead of jumping down to it
* trtol 200 loosens the truncation-error bound alone, because at the default of 7 every control edge
* took 200 to 700 time points; reltol still bounds each point's solution
.options method=gear trtol=200 rshunt=1e13 gmin=1e-13 abstol=1e-11 reltol=1e-5

.csparam vdd_value = {vdd}
.csparam vddl_value = {vddl}
.control
set num_threads=1
save out xchannel.vref xchannel.vref_bus
* tmax 40 ns, because with 50 ns steps newton stopped ('timestep too small' at vdda) while the 80 uA
* column buffer slewed the column up from 0 V, or just after a wake, in some corners and samples
tran 1n 46.9u 0 40n

let ok = 1
let time_end = time[length(time) - 1]
if time_end < 46.89u
  echo "supply_step: the transient stopped at $&time_end s"
  let ok = 0
end

* column at the end of each read
let read_charge = -100
let read_reference_down = -100
let read_reference_next = -100
let read_step_down = -100
let read_next_down = -100
let read_reference_up = -100
let read_reference_next_up = -100
let read_step_up = -100
let read_next_up = -100
meas tran read_charge find v(out) at=11.198u
meas tran read_reference_down find v(out) at=11.938u
meas tran read_reference_next find v(out) at=12.678u
meas tran read_step_down find v(out) at=23.338u
meas tran read_next_down find v(out) at=24.078u
meas tran read_reference_up find v(out) at=34.738u
meas tran read_reference_next_up find v(out) at=35.478u
meas tran read_step_up find v(out) at=46.138u
meas tran read_next_up find v(out) at=46.878u
if read_charge < -99 or read_reference_down < -99 or read_reference_next < -99 or read_step_down < -99
  let ok = 0
end
if read_next_down < -99 or read_reference_up < -99 or read_reference_next_up < -99 or read_step_up < -99
  let ok = 0
end
if read_next_up < -99
  let ok = 0
end

* gain from the 1.0 pC frame against the dark frame of slot 2, holes pull the column down
if ok > 0
  let gain_mv_per_pc = 1000 * (read_charge - read_reference_down)
  if gain_mv_per_pc > -200 or gain_mv_per_pc < -1000
    echo "supply_step: gain out of range, $&gain_mv_per_pc mV/pC"
    let ok = 0
  end
end

if ok > 0
  let step_down_fc = 1e6 * (read_step_down - read_reference_down) / gain_mv_per_pc
  let next_down_fc = 1e6 * (read_next_down - read_reference_next) / gain_mv_per_pc
  let step_up_fc = 1e6 * (read_step_up - read_reference_up) / gain_mv_per_pc
  let next_up_fc = 1e6 * (read_next_up - read_reference_next_up) / gain_mv_per_pc
  let pedestal_shift_fc = abs(step_down_fc)
  if abs(next_down_fc) > pedestal_shift_fc
    let pedestal_shift_fc = abs(next_down_fc)
  end
  if abs(step_up_fc) > pedestal_shift_fc
    let pedestal_shift_fc = abs(step_up_fc)
  end
  if abs(next_up_fc) > pedestal_shift_fc
    let pedestal_shift_fc = abs(next_up_fc)
  end
  let reference_mv = 1000 * read_reference_down
  echo "reference_mv = $&reference_mv"
  echo "gain_mv_per_pc = $&gain_mv_per_pc"
  echo "step_down_fc = $&step_down_fc"
  echo "next_down_fc = $&next_down_fc"
  echo "step_up_fc = $&step_up_fc"
  echo "next_up_fc = $&next_up_fc"
  echo "pedestal_shift_fc = $&pedestal_shift_fc"
else
  echo "supply_step: a measure failed, no figure"
end

* shifts of vref at the end of the frames after each step and of vref_bus at the end of their reads,
* beside the column's
* vref is taken before output_enable, because the integrator's sleep for the read moves it by millivolts
let shifts_ok = 1
let vref_reference_down = -100
let vref_next_down = -100
let vref_reference_up = -100
let vref_next_up = -100
let vref_bus_reference_down = -100
let vref_bus_next_down = -100
let vref_bus_reference_up = -100
let vref_bus_next_up = -100
meas tran vref_reference_down find v(xchannel.vref) at=10.438u
meas tran vref_next_down find v(xchannel.vref) at=22.578u
meas tran vref_reference_up find v(xchannel.vref) at=33.978u
meas tran vref_next_up find v(xchannel.vref) at=45.378u
meas tran vref_bus_reference_down find v(xchannel.vref_bus) at=12.678u
meas tran vref_bus_next_down find v(xchannel.vref_bus) at=24.078u
meas tran vref_bus_reference_up find v(xchannel.vref_bus) at=35.478u
meas tran vref_bus_next_up find v(xchannel.vref_bus) at=46.878u
if vref_reference_down < -99 or vref_next_down < -99 or vref_reference_up < -99 or vref_next_up < -99
  let shifts_ok = 0
end
if vref_bus_reference_down < -99 or vref_bus_next_down < -99 or vref_bus_reference_up < -99 or vref_bus_next_up < -99
  let shifts_ok = 0
end
if shifts_ok > 0
  let vref_shift_down_uv = 1e6 * (vref_next_down - vref_reference_down)
  let vref_shift_up_uv = 1e6 * (vref_next_up - vref_reference_up)
  let vref_bus_shift_down_uv = 1e6 * (vref_bus_next_down - vref_bus_reference_down)
  let vref_bus_shift_up_uv = 1e6 * (vref_bus_next_up - vref_bus_reference_up)
  echo "vref_shift_down_uv = $&vref_shift_down_uv"
  echo "vref_shift_up_uv = $&vref_shift_up_uv"
  echo "vref_bus_shift_down_uv = $&vref_bus_shift_down_uv"
  echo "vref_bus_shift_up_uv = $&vref_bus_shift_up_uv"
  if ok > 0
    let column_shift_down_uv = 1e6 * (read_next_down - read_reference_next)
    let column_shift_up_uv = 1e6 * (read_next_up - read_reference_next_up)
    echo "column_shift_down_uv = $&column_shift_down_uv"
    echo "column_shift_up_uv = $&column_shift_up_uv"
  end
end

* readout from the awake operating point, the integrator held in reset as in a readout
* the frames above close reset 20 ns before each buffer enable, and the filtered vref then recovers
* for microseconds from the reset switch, which would hide the buffer's own share
let logic = vddl_value
alter @va_sleep[pwl] = [ 0 0 1e-3 0 ]
alter @va_kick[pwl] = [ 0 0 1e-3 0 ]
alter @va_reset[pwl] = [ 0 $&logic 1e-3 $&logic ]
alter @va_store1[pwl] = [ 0 0 1e-3 0 ]
alter @va_output_enable[pwl] = [ 0 0 0.3e-6 0 0.301e-6 $&logic 1.04e-6 $&logic 1.041e-6 0 ]
alter @va_bus_reset[pwl] = [ 0 $&logic 0.6e-6 $&logic 0.601e-6 0 1.04e-6 0 1.041e-6 $&logic ]
alter @va_read1[pwl] = [ 0 0 0.62e-6 0 0.621e-6 $&logic 1.02e-6 $&logic 1.021e-6 0 ]
destroy all
save out xchannel.vref xchannel.vref_bus
tran 1n 1.6u 0 20n
let events_ok = 1
let time_end = time[length(time) - 1]
if time_end < 1.59u
  echo "supply_step: the readout run stopped at $&time_end s"
  let events_ok = 0
end
let start_enable = -100
let start_bus_reset = -100
let start_disable = -100
let vref_awake = -100
let vref_bus_awake = -100
meas tran start_enable find v(xchannel.vref) at=0.3u
meas tran start_bus_reset find v(xchannel.vref) at=0.6u
meas tran start_disable find v(xchannel.vref) at=1.04u
meas tran vref_awake find v(xchannel.vref) at=0.29u
meas tran vref_bus_awake find v(xchannel.vref_bus) at=0.29u
if start_enable < -99 or start_bus_reset < -99 or start_disable < -99
  let events_ok = 0
end
if vref_awake < -99 or vref_bus_awake < -99
  let events_ok = 0
end
if events_ok > 0
  let excursion_enable = abs(v(xchannel.vref) - start_enable)
  let excursion_bus_reset = abs(v(xchannel.vref) - start_bus_reset)
  let excursion_disable = abs(v(xchannel.vref) - start_disable)
  let peak_enable = -1
  let peak_bus_reset = -1
  let peak_disable = -1
  meas tran peak_enable max excursion_enable from=0.3u to=0.6u
  meas tran peak_bus_reset max excursion_bus_reset from=0.6u to=1.04u
  meas tran peak_disable max excursion_disable from=1.04u to=1.6u
  if peak_enable < 0 or peak_bus_reset < 0 or peak_disable < 0
    let events_ok = 0
  end
end
if events_ok > 0
  let vref_excursion_enable_uv = 1e6 * peak_enable
  let vref_excursion_bus_reset_uv = 1e6 * peak_bus_reset
  let vref_excursion_disable_uv = 1e6 * peak_disable
  echo "vref_excursion_enable_uv = $&vref_excursion_enable_uv"
  echo "vref_excursion_bus_reset_uv = $&vref_excursion_bus_reset_uv"
  echo "vref_excursion_disable_uv = $&vref_excursion_disable_uv"
end
set vref_awake = "$&vref_awake"
set vref_bus_awake = "$&vref_bus_awake"
set events_ok = "$&events_ok"

* dc shifts per 100 mV of rail, from the awake operating point at the lower rail
let rail_low = vdd_value - 0.1
alter @vdda_source[pwl] = [ 0 $&rail_low 1e-3 $&rail_low ]
destroy all
save xchannel.vref xchannel.vref_bus
tran 1n 20n 0 5n
let vref_low = -100
let vref_bus_low = -100
meas tran vref_low find v(xchannel.vref) at=20n
meas tran vref_bus_low find v(xchannel.vref_bus) at=20n
let vref_awake = $vref_awake
let vref_bus_awake = $vref_bus_awake
if $events_ok > 0 and vref_low > -99 and vref_bus_low > -99
  let vref_dc_shift_uv = 1e6 * (vref_awake - vref_low)
  let vref_bus_dc_shift_uv = 1e6 * (vref_bus_awake - vref_bus_low)
  echo "vref_dc_shift_uv = $&vref_dc_shift_uv"
  echo "vref_bus_dc_shift_uv = $&vref_bus_dc_shift_uv"
end
.endc
.end
