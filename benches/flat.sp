satin-frame flat: frame 1 gain against the mean of the eight frames, 1.0 pC in 2 us frames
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

* 1.0 pC flowing through each whole 2 us frame
isignal 0 in pwl(0 0 34.3066u 0 34.3166u 0.5u 36.5066u 0.5u 36.5166u 0 36.5266u 0 36.5366u 0.5u 38.7266u 0.5u
+ 38.7366u 0 38.7466u 0 38.7566u 0.5u 40.9466u 0.5u 40.9566u 0 40.9666u 0 40.9766u 0.5u 43.1666u 0.5u
+ 43.1766u 0 43.1866u 0 43.1966u 0.5u 45.3866u 0.5u 45.3966u 0 45.4066u 0 45.4166u 0.5u 47.6066u 0.5u
+ 47.6166u 0 47.6266u 0 47.6366u 0.5u 49.8266u 0.5u 49.8366u 0 49.8466u 0 49.8566u 0.5u 52.0466u 0.5u
+ 52.0566u 0)

* sequencer, recorded from the RTL and played as PWL: dark exposure at 1 us, flat exposure at 31.4 us, each read back at once
* frame k's reset opens near 3.01 + 2.22 (k - 1) us after its start pulse
.include ../build/benches/flat_controls.spice

* held nodes start at a full-scale level, so that precharge is exercised
.ic v(xchannel.xstorage.held1)=0.75 v(xchannel.xstorage.held2)=0.75 v(xchannel.xstorage.held3)=0.75
+ v(xchannel.xstorage.held4)=0.75 v(xchannel.xstorage.held5)=0.75 v(xchannel.xstorage.held6)=0.75
+ v(xchannel.xstorage.held7)=0.75 v(xchannel.xstorage.held8)=0.75

* reltol 1e-4, because at 1e-3 newton stopped at one edge in one mismatch sample, a different one each time the design moved
* trtol 50 loosens the truncation-error bound alone, because at the default of 7 every control edge
* took 200 to 700 time points; reltol still bounds each point's solution
.options method=gear rshunt=1e12 xtrtol=7 trtol=50 reltol=1e-4

.control
set num_threads=1
save out sample reset store1 store2 store3 store4 store5 store6 store7 store8
* the run stops 10 ns after the last read
* tmax 40 ns, because with 50 ns steps newton stopped ('timestep too small' at vdda) while the 80 uA
* column buffer slewed the column up from 0 V, or just after a wake, in some corners and samples
tran 1n 61.32u 0 40n

* integration window of every frame
* charge is the current times the window that each frame had, and a window more than 50 ns off
* the signal's timing fails the run
let ok = 1
compose exposure_start values 1e-6 31.4e-6
compose current values 0e-6 0e-6 0e-6 0e-6 0e-6 0e-6 0e-6 0e-6 0.5e-6 0.5e-6 0.5e-6 0.5e-6 0.5e-6 0.5e-6 0.5e-6 0.5e-6
compose early values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let charge_pc = vector(16)
let e = 0
while e < 2
  let j = 0
  while j < 8
    let index = 8 * e + j
    let edge = index + 1
    let slot = j + 1
    let count = e + 1
    let expected = exposure_start[e] + 3.0116e-6 + 2.22e-6 * j
    let topen = -1
    let tstore = -1
    meas tran topen when v(reset)=0.6 fall=$&edge
    meas tran tstore when v(store$&slot)=0.6 fall=$&count
    if abs(topen - expected) > 50n
      echo "reset edge $&edge at $&topen s, expected $&expected s"
      let ok = 0
    end
    if abs(tstore - expected - 2e-6) > 50n
      echo "store$&slot edge $&count at $&tstore s, expected $&expected s plus the frame"
      let ok = 0
    end
    if early[index] > 0
      let charge_pc[index] = 1e12 * current[index] * (expected + 1.7e-6 - topen)
    else
      let charge_pc[index] = 1e12 * current[index] * (tstore - topen)
    end
    let j = j + 1
  end
  let e = e + 1
end

* column at the end of each read
let reads = vector(16)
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

* per-frame gain after pedestal subtraction
if ok > 0
  let gain = (reads[8,15] - reads[0,7]) / charge_pc[8,15]
  let gain_mean = mean(gain)
  if abs(gain_mean) < 0.1
    echo "mean gain below 100 mV/pC, no figure"
    let ok = 0
  end
end

if ok > 0
  let frame_gain_dev_pct = 100 * (gain[0] - gain_mean) / gain_mean
  let gain_mv_per_pc = 1000 * gain_mean
  echo "gain_mv_per_pc = $&gain_mv_per_pc"
  echo "frame_gain_dev_pct = $&frame_gain_dev_pct"
else
  echo "reads missing or misplaced, no figure"
end
.endc
.end
