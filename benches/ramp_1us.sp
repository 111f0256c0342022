satin-frame ramp_1us: endpoint-line INL over 0 to 1.4 pC in 1 us frames, with the dark-after-full and early-charge records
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

* ramp 0, 0.2 ... 1.4 pC, then 1.4 pC in slots 1 to 7 and dark in slot 8
* slots 2, 4 and 6 of the last exposure end their charge 300 ns before the store opens, at 1.4 pC / 0.7 us
isignal 0 in pwl(0 0 27.5266u 0 27.5366u 0.2u 28.7266u 0.2u 28.7366u 0 28.7466u 0 28.7566u 0.4u 29.9466u 0.4u
+ 29.9566u 0 29.9666u 0 29.9766u 0.6u 31.1666u 0.6u 31.1766u 0 31.1866u 0 31.1966u 0.8u 32.3866u 0.8u
+ 32.3966u 0 32.4066u 0 32.4166u 1u 33.6066u 1u 33.6166u 0 33.6266u 0 33.6366u 1.2u 34.8266u 1.2u 34.8366u 0
+ 34.8466u 0 34.8566u 1.4u 36.0466u 1.4u 36.0566u 0 48.7066u 0 48.7166u 1.4u 49.9066u 1.4u 49.9166u 0
+ 49.9266u 0 49.9366u 2u 50.7266u 2u 50.7366u 0 51.1466u 0 51.1566u 1.4u 52.3466u 1.4u 52.3566u 0 52.3666u 0
+ 52.3766u 2u 53.1666u 2u 53.1766u 0 53.5866u 0 53.5966u 1.4u 54.7866u 1.4u 54.7966u 0 54.8066u 0 54.8166u 2u
+ 55.6066u 2u 55.6166u 0 56.0266u 0 56.0366u 1.4u 57.2266u 1.4u 57.2366u 0)

* sequencer, recorded from the RTL and played as PWL: dark exposure at 1 us, ramp at 23.4 us, full and early at 45.8 us, each read back at once
* frame k's reset opens near 3.01 + 1.22 (k - 1) us after its start pulse
.include ../build/benches/ramp_1us_controls.spice

* held nodes start at a full-scale level, so that precharge is exercised
.ic v(xchannel.xstorage.held1)=0.75 v(xchannel.xstorage.held2)=0.75 v(xchannel.xstorage.held3)=0.75
+ v(xchannel.xstorage.held4)=0.75 v(xchannel.xstorage.held5)=0.75 v(xchannel.xstorage.held6)=0.75
+ v(xchannel.xstorage.held7)=0.75 v(xchannel.xstorage.held8)=0.75

* trtol 50 loosens the truncation-error bound alone, because at the default of 7 every control edge
* took 200 to 700 time points; reltol still bounds each point's solution
.options method=gear rshunt=1e12 xtrtol=7 trtol=50 reltol=1e-4

.control
set num_threads=1
save out sample reset store1 store2 store3 store4 store5 store6 store7 store8
* the run stops 10 ns after the last read
* reltol 1e-4, because at 1e-3 the transient crossed the buffer's slew after output_enable in two
* 50 ns steps and stopped at ss_cold ('timestep too small'), and with trtol 50 it stopped at tt too
* tmax 40 ns, because with 50 ns steps newton stopped ('timestep too small' at vdda) while the 80 uA
* column buffer slewed the column up from 0 V, or just after a wake, in some corners and samples
tran 1n 67.72u 0 40n

* integration window of every frame
* charge is the current times the window that each frame had, and a window more than 50 ns off
* the signal's timing fails the run
let ok = 1
compose exposure_start values 1e-6 23.4e-6 45.8e-6
compose current values 0e-6 0e-6 0e-6 0e-6 0e-6 0e-6 0e-6 0e-6 0e-6 0.2e-6 0.4e-6 0.6e-6 0.8e-6 1e-6 1.2e-6 1.4e-6 1.4e-6 2e-6 1.4e-6 2e-6 1.4e-6 2e-6 1.4e-6 0e-6
compose early values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 1 0 0
let charge_pc = vector(24)
let e = 0
while e < 3
  let j = 0
  while j < 8
    let index = 8 * e + j
    let edge = index + 1
    let slot = j + 1
    let count = e + 1
    let expected = exposure_start[e] + 3.0116e-6 + 1.22e-6 * j
    let topen = -1
    let tstore = -1
    meas tran topen when v(reset)=0.6 fall=$&edge
    meas tran tstore when v(store$&slot)=0.6 fall=$&count
    if abs(topen - expected) > 50n
      echo "reset edge $&edge at $&topen s, expected $&expected s"
      let ok = 0
    end
    if abs(tstore - expected - 1e-6) > 50n
      echo "store$&slot edge $&count at $&tstore s, expected $&expected s plus the frame"
      let ok = 0
    end
    if early[index] > 0
      let charge_pc[index] = 1e12 * current[index] * (expected + 0.7e-6 - topen)
    else
      let charge_pc[index] = 1e12 * current[index] * (tstore - topen)
    end
    let j = j + 1
  end
  let e = e + 1
end

* column at the end of each read
let reads = vector(24)
let k = 0
while k < 24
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

* pedestal subtraction and endpoint line
if ok > 0
  let dark = reads[0,7]
  let ramp = reads[8,15]
  let full = reads[16,23]
  let ramp_delta = ramp - dark
  let full_delta = full - dark
  let ramp_charge = charge_pc[8,15]
  let full_charge = charge_pc[16,23]
  let slope = (ramp_delta[7] - ramp_delta[0]) / (ramp_charge[7] - ramp_charge[0])
  let full_scale = abs(slope) * 1.4
  if full_scale < 0.1
    echo "ramp full scale below 100 mV, no figure"
    let ok = 0
  end
end

* each record against the ramp's line
if ok > 0
  let line = ramp_delta[0] + slope * (ramp_charge - ramp_charge[0])
  let ramp_error = 100 * abs(ramp_delta - line) / full_scale
  let inl_ramp_pct = vecmax(ramp_error)
  let dark_line = ramp_delta[0] - slope * ramp_charge[0]
  let inl_dark_after_full_pct = 100 * abs(full_delta[7] - dark_line) / full_scale
  let early_error = vector(3)
  let i = 0
  while i < 3
    let slot = 2 * i + 1
    let early_line = ramp_delta[0] + slope * (full_charge[slot] - ramp_charge[0])
    let early_error[i] = 100 * abs(full_delta[slot] - early_line) / full_scale
    let i = i + 1
  end
  let inl_early_charge_pct = vecmax(early_error)
  let records = vector(3)
  let records[0] = inl_ramp_pct
  let records[1] = inl_dark_after_full_pct
  let records[2] = inl_early_charge_pct
  let inl_pct = vecmax(records)
  let gain_mv_per_pc = 1000 * slope
  echo "gain_mv_per_pc = $&gain_mv_per_pc"
  echo "inl_ramp_pct = $&inl_ramp_pct"
  echo "inl_dark_after_full_pct = $&inl_dark_after_full_pct"
  echo "inl_early_charge_pct = $&inl_early_charge_pct"
  echo "inl_pct = $&inl_pct"
else
  echo "reads missing or misplaced, no figure"
end
.endc
.end
