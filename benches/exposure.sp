satin-frame exposure: sequencer in the loop, a pattern exposure read back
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

* pattern charge 0.2 1.4 0.6 1.0 0.0 1.2 0.4 0.8 pC, flowing through each whole 1 us frame
isignal 0 in pwl(0 0 3.9227u 0 3.9327u 0.2u 5.0427u 0.2u 5.0527u 0 5.1427u 0 5.1527u 1.4u 6.2627u
+ 1.4u 6.2727u 0 6.3627u 0 6.3727u 0.6u 7.4827u 0.6u 7.4927u 0 7.5827u 0 7.5927u 1u 8.7027u 1u
+ 8.7127u 0 10.0227u 0 10.0327u 1.2u 11.1427u 1.2u 11.1527u 0 11.2427u 0 11.2527u 0.4u 12.3627u 0.4u
+ 12.3727u 0 12.4627u 0 12.4727u 0.8u 13.5827u 0.8u 13.5927u 0)

* sequencer: pattern exposure at 1 us, readout at 14 us
* 1 us frames keep the run short; frame k's reset opens 3.0327 + 1.22 (k - 1) us after its start pulse, and each phase ends 0.3 us after its last frame or read
vreset_n reset_n 0 pwl(0 0 0.1u 0 0.102u {vddl})
vstart_exposure start_exposure 0 pwl(0 0 1u 0 1.002u {vddl} 1.04u {vddl} 1.042u 0)
vstart_readout start_readout 0 pwl(0 0 14u 0 14.002u {vddl} 14.04u {vddl} 14.042u 0)
vhigh high 0 {vddl}
* frame_cycles = 50
xcontrols reset_n start_exposure start_readout 0
+ 0 0 high high 0 0 high 0 vddl
+ sleep kick reset store1 store2 store3 store4 store5 store6 store7 store8
+ read1 read2 read3 read4 read5 read6 read7 read8 bus_reset output_enable sample
+ satin_sequenced_controls

* held nodes start at a full-scale level, so that precharge is exercised
.ic v(xchannel.xstorage.held1)=0.75 v(xchannel.xstorage.held2)=0.75 v(xchannel.xstorage.held3)=0.75
+ v(xchannel.xstorage.held4)=0.75 v(xchannel.xstorage.held5)=0.75 v(xchannel.xstorage.held6)=0.75
+ v(xchannel.xstorage.held7)=0.75 v(xchannel.xstorage.held8)=0.75

* reltol 1e-4 and tmax 5 ns, because with the cosimulation's bridges newton stopped at single edges
* at looser settings, a different edge at each corner
.options method=gear rshunt=1e12 xtrtol=7 reltol=1e-4

.control
set num_threads=1
save out sample in xchannel.integrator_out xchannel.bus xchannel.vref xchannel.vref_bus
tran 1n 23.1u 0 5n

* column at the end of each read
let reads = vector(8)
let ok = 1
let k = 0
while k < 8
  let edge = k + 1
  let tsample = -1
  meas tran tsample when v(sample)=0.6 fall=$&edge
  if tsample < 0
    let ok = 0
  else
    let tread = tsample - 2n
    let vread = -100
    meas tran vread find v(out) at=$&tread
    if vread < -99
      let ok = 0
    else
      let reads[k] = vread
    end
  end
  let k = k + 1
end

* gain and pedestal fitted to the record itself, then frames within 2 % of full scale
* the eight slots' dark reads spanned 0.21 mV at tt with a dark exposure of their own (exposure at
* commit 4ba8cfe), against 2 % of full scale near 14 mV, so the record needs no dark exposure
if ok > 0
  compose charge_pc values 0.2 1.4 0.6 1.0 0.0 1.2 0.4 0.8
  let charge_mean = mean(charge_pc)
  let read_mean = mean(reads)
  let charge_offset = charge_pc - charge_mean
  let gain = mean(charge_offset * (reads - read_mean)) / mean(charge_offset * charge_offset)
  let pedestal = read_mean - gain * charge_mean
  let delta = reads - pedestal
  let full_scale = abs(gain) * 1.4
  let error_pct = 100 * abs(delta - gain * charge_pc) / full_scale
  let frames_ok = 0
  let j = 0
  while j < 8
    if error_pct[j] < 2
      let frames_ok = frames_ok + 1
    end
    let j = j + 1
  end
  let gain_mv_per_pc = 1000 * gain
  let worst_error_pct = vecmax(error_pct)
  echo "gain_mv_per_pc = $&gain_mv_per_pc"
  let pedestal_mv = 1000 * pedestal
  echo "pedestal_mv = $&pedestal_mv"
  echo "worst_frame_error_pct = $&worst_error_pct"
  let j = 0
  while j < 8
    let frame = j + 1
    let frame_fc = 1000 * delta[j] / gain
    set frame_name = "$&frame"
    echo frame{$frame_name}_fc = $&frame_fc
    let j = j + 1
  end
  echo "frames_ok = $&frames_ok"
end
.endc
.end
