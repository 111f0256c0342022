satin-frame exposure: sequencer in the loop, dark and pattern exposures read back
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
isignal 0 in pwl(0 0 25.8967u 0 25.9067u 0.2u 27.0167u 0.2u 27.0267u 0 27.1167u 0 27.1267u 1.4u 28.2367u 1.4u
+ 28.2467u 0 28.3367u 0 28.3467u 0.6u 29.4567u 0.6u 29.4667u 0 29.5567u 0 29.5667u 1.0u 30.6767u 1.0u
+ 30.6867u 0 31.9967u 0 32.0067u 1.2u 33.1167u 1.2u 33.1267u 0 33.2167u 0 33.2267u 0.4u 34.3367u 0.4u
+ 34.3467u 0 34.4367u 0 34.4467u 0.8u 35.5567u 0.8u 35.5667u 0)

* sequencer: dark exposure at 1 us, readout at 13.8 us, pattern exposure at 23 us, readout at 35.8 us
* 1 us frames keep the run under 3 min; frame k's reset opens 3.0067 + 1.22 (k - 1) us after its start pulse
vreset_n reset_n 0 pwl(0 0 0.1u 0 0.102u {vddl})
vstart_exposure start_exposure 0 pwl(0 0 1u 0 1.002u {vddl} 1.04u {vddl} 1.042u 0
+ 23u 0 23.002u {vddl} 23.04u {vddl} 23.042u 0)
vstart_readout start_readout 0 pwl(0 0 13.8u 0 13.802u {vddl} 13.84u {vddl} 13.842u 0
+ 35.8u 0 35.802u {vddl} 35.84u {vddl} 35.842u 0)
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

.options method=gear rshunt=1e12 xtrtol=7

.control
set num_threads=1
save out sample in xchannel.integrator_out xchannel.bus xchannel.vref xchannel.vref_bus
tran 1n 45u 0 10n

* column at the end of each read, dark reads first
let reads = vector(16)
let ok = 1
let k = 0
while k < 16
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

* gain fitted to the record itself, then frames within 2 % of full scale
if ok > 0
  compose charge_pc values 0.2 1.4 0.6 1.0 0.0 1.2 0.4 0.8
  let dark = reads[0,7]
  let pattern = reads[8,15]
  let delta = pattern - dark
  let gain = mean(charge_pc * delta) / mean(charge_pc * charge_pc)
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
  echo "worst_frame_error_pct = $&worst_error_pct"
  let j = 0
  while j < 8
    let frame = j + 1
    let frame_fc = 1000 * delta[j] / gain
    let dark_mv = 1000 * dark[j]
    set frame_name = "$&frame"
    echo frame{$frame_name}_fc = $&frame_fc
    echo dark{$frame_name}_mv = $&dark_mv
    let j = j + 1
  end
  echo "frames_ok = $&frames_ok"
end
.endc
.end
