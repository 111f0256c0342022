satin-frame input-referred noise from .noise in the reset, integrating and reading states plus kT/C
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

* channel, iref and column
xchannel in out iref vdda 0 vddl
+ sleep kick reset store1 0 0 0 0 0 0 0
+ read1 0 0 0 0 0 0 0 bus_reset output_enable satin_channel
xiref iref irail satin_iref_source
ccolumn out 0 2p

* detector without its dc leakage, and the test current for the charge gain
cdetector in 0 0.3p
isignal 0 in dc 0 ac 0

* test currents for the noise gain at ref and the read share at bus
ireference 0 xchannel.ref dc 0 ac 0
ibus 0 xchannel.bus dc 0 ac 0

* controls at dc logic levels, awake in the reset state with slot 1 tracking
vsleep sleep 0 0
vkick kick 0 0
vreset reset 0 {vddl}
vstore1 store1 0 {vddl}
vread1 read1 0 0
vbus_reset bus_reset 0 {vddl}
voutput_enable output_enable 0 0

* bench-only dc paths for the open states, noiseless, with poles below 100 hz
* the open switches leak about 0.4 pA at 70 c, which would move inn, ref and bus by 0.4 v through 1 tohm, so the paths are 1 gohm
rpath_feedback in xchannel.integrator_out 1e9 noisy=0
rpath_reference xchannel.ref xchannel.vref 1e9 noisy=0
rpath_bus xchannel.bus xchannel.vref 1e9 noisy=0

* slots 2 to 8 hold a dark level, since a floating held node settles wherever leakage puts it and biases its switches
rheld2 xchannel.xstorage.held2 xchannel.vref 1e9 noisy=0
rheld3 xchannel.xstorage.held3 xchannel.vref 1e9 noisy=0
rheld4 xchannel.xstorage.held4 xchannel.vref 1e9 noisy=0
rheld5 xchannel.xstorage.held5 xchannel.vref 1e9 noisy=0
rheld6 xchannel.xstorage.held6 xchannel.vref 1e9 noisy=0
rheld7 xchannel.xstorage.held7 xchannel.vref 1e9 noisy=0
rheld8 xchannel.xstorage.held8 xchannel.vref 1e9 noisy=0

* temperature as a node voltage for the kT/C terms
btemperature temperature 0 v=temper

* ota replicas on copies of the operating point, because an extracted integrator renumbers its devices
vcopy_vdda copy_vdda 0 0
vcopy_vbp copy_vbp 0 0
vcopy_inn copy_inn 0 0
vcopy_ref copy_ref 0 0
vcopy_out copy_out 0 0
vcopy_tail copy_tail 0 0
vcopy_pd_out copy_pd_out 0 0
vcopy_pd_mir copy_pd_mir 0 0
vcopy_mir copy_mir 0 0
vcopy_vcp copy_vcp 0 0
vcopy_vcn copy_vcn 0 0
vcopy_ns_mir copy_ns_mir 0 0
vcopy_ns_out copy_ns_out 0 0
xreplica copy_vdda copy_vbp copy_inn copy_ref copy_out copy_tail copy_pd_out copy_pd_mir copy_mir copy_vcp copy_vcn copy_ns_mir copy_ns_out 0 satin_ota_replicas
xcapacitors 0 satin_capacitor_replicas

* the floating slots stall newton without a shunt, and 10 tohm stays far below the bench paths
.options rshunt=1e13

.control
set num_threads=1
set integrator_pmos = ( xp_tail xp_in xp_ref xp_cas_out xp_cas_mir xp_bias_cp xp_bias_cn )
set integrator_nmos = ( xn_cas_mir xn_cas_out xn_mir xn_out xn_bias_cn )
set buffer_pmos = ( xmp_tail xmp_in1 xmp_in2 xmp_load )
set buffer_nmos = ( xmn_mirror1 xmn_mirror2 xmn_out )
let offset_list = 1e3+0*vector(3)
let margin_list = -1e3+0*vector(3)
let settle_list = 1e3+0*vector(3)

* results cross plots as strings, each starting from a sentinel
set kelvin = -1
set vref_cascode_margin = -1e3
set cf = -1
set cd = -1
set cs = -1
set ota_frozen_v = -1
set vref_v = -1
set integrating_v = -1
set integrating_white_v = -1
set out_lag_ns = -1000
set held_lag_ns = -1000
set reading_v = -1
set gain_out = -1
set gain_held = -1
set noise_gain = -1
set read_capacitance = -1
set buffer_gain = -1
let k = 0

foreach state reset integrating reading
  if k = 1
    alter vreset dc = 0
  end
  if k = 2
    alter vreset dc = $logic_level
    alter vstore1 dc = 0
    alter vbus_reset dc = 0
    alter vread1 dc = $logic_level
    alter voutput_enable dc = $logic_level
  end

  * operating point check, on fresh plots so that a failed analysis leaves nothing stale behind
  destroy all
  op

  * replicas onto this state's operating point
  let level = v(vdda)
  alter vcopy_vdda dc = $&level
  let level = v(xchannel.vbp_ota)
  alter vcopy_vbp dc = $&level
  let level = v(in)
  alter vcopy_inn dc = $&level
  let level = v(xchannel.ref)
  alter vcopy_ref dc = $&level
  let level = v(xchannel.integrator_out)
  alter vcopy_out dc = $&level
  foreach node tail pd_out pd_mir mir vcp vcn ns_mir ns_out
    let level = v(xchannel.xintegrator.{$node})
    alter vcopy_{$node} dc = $&level
  end
  destroy all
  op
  if k = 0
    let logic = v(vddl_s)
    set logic_level = "$&logic"
    let value = v(temperature)+273.15
    set kelvin = "$&value"
    let value = -1
    let value = @c.xcapacitors.xc_f.c1[capacitance]
    set cf = "$&value"
    let value = -1
    let value = @c.xcapacitors.xc_d.c1[capacitance]
    set cd = "$&value"
    let value = -1
    let value = @c.xcapacitors.xc_s.c1[capacitance]
    set cs = "$&value"
    let value = 1e3*(@n.xchannel.xbias.xp_cas_ref.nsg13_hv_pmos[vds]-@n.xchannel.xbias.xp_cas_ref.nsg13_hv_pmos[vdss])
    set vref_cascode_margin = "$&value"
  end
  let offset = 1e3*(v(xchannel.integrator_out)-v(xchannel.vref))
  let settle = 1e3*(v(xchannel.xbias.drive)-v(xchannel.vref))
  let margin = 1e3

  * the integrator sleeps while the buffer reads, so its devices are checked in reset and integrating only
  if k < 2
    foreach device $integrator_pmos
      let headroom = 1e3*(@n.xreplica.{$device}.nsg13_hv_pmos[vds]-@n.xreplica.{$device}.nsg13_hv_pmos[vdss])
      if headroom < margin
        let margin = headroom
      end
    end
    foreach device $integrator_nmos
      let headroom = 1e3*(@n.xreplica.{$device}.nsg13_hv_nmos[vds]-@n.xreplica.{$device}.nsg13_hv_nmos[vdss])
      if headroom < margin
        let margin = headroom
      end
    end
  end
  if k = 2
    let column_offset = 1e3*(v(out)-v(xchannel.vref))
    if abs(column_offset) > abs(offset)
      let offset = column_offset
    end
    foreach device $buffer_pmos
      let headroom = 1e3*(@n.xchannel.xbuffer.{$device}.nsg13_hv_pmos[vds]-@n.xchannel.xbuffer.{$device}.nsg13_hv_pmos[vdss])
      if headroom < margin
        let margin = headroom
      end
    end
    foreach device $buffer_nmos
      let headroom = 1e3*(@n.xchannel.xbuffer.{$device}.nsg13_hv_nmos[vds]-@n.xchannel.xbuffer.{$device}.nsg13_hv_nmos[vdss])
      if headroom < margin
        let margin = headroom
      end
    end
  end
  let offset_list[k] = offset
  let settle_list[k] = settle
  let margin_list[k] = margin

  * reset: ota noise between out and ref, and vref, both frozen at reset release
  if k = 0
    let value = -1
    noise v(xchannel.integrator_out, xchannel.ref) isignal dec 20 1k 10g
    let value = onoise_total
    set ota_frozen_v = "$&value"
    destroy all
    let value = -1
    noise v(xchannel.vref) isignal dec 20 1k 10g
    let value = onoise_total
    set vref_v = "$&value"
  end

  * integrating: charge gain to out and the held node, noise gain from ref, held-node noise
  if k = 1
    alter isignal acmag = 1
    ac dec 20 100 1meg
    let out_transfer = -1
    let held_transfer = -1
    meas ac out_transfer find vm(xchannel.integrator_out) at=10k
    meas ac held_transfer find vm(xchannel.xstorage.held1) at=10k
    if out_transfer > 0 and held_transfer > 0
      let value = 2*pi*10e3*out_transfer
      set gain_out = "$&value"
      let value = 2*pi*10e3*held_transfer
      set gain_held = "$&value"
    end

    * lag: phase short of the ideal +90 deg of -1/(s Cf) at 500 khz, as a delay
    let out_phase = -10
    let held_phase = -10
    meas ac out_phase find vp(xchannel.integrator_out) at=500k
    meas ac held_phase find vp(xchannel.xstorage.held1) at=500k
    if out_phase > -10 and held_phase > -10
      let value = 1e9*(pi/2-out_phase)/(2*pi*500e3)
      set out_lag_ns = "$&value"
      let value = 1e9*(pi/2-held_phase)/(2*pi*500e3)
      set held_lag_ns = "$&value"
    end
    alter isignal acmag = 0
    alter ireference acmag = 1
    destroy all
    ac dec 20 100 1meg
    let noise_gain_ratio = vm(xchannel.integrator_out)/vm(xchannel.ref)
    let ratio = -1
    meas ac ratio find noise_gain_ratio at=10k
    if ratio > 0
      set noise_gain = "$&ratio"
    end
    alter ireference acmag = 0
    destroy all
    let value = -1
    noise v(xchannel.xstorage.held1) isignal dec 20 1k 10g
    let value = onoise_total
    set integrating_v = "$&value"

    * white part, above the flicker corners of the signal path
    destroy all
    let value = -1
    noise v(xchannel.xstorage.held1) isignal dec 20 1meg 10g
    let value = onoise_total
    set integrating_white_v = "$&value"
  end

  * reading: bus capacitance and buffer gain, column noise
  if k = 2
    alter ibus acmag = 1
    ac dec 20 100 1meg
    let bus_transfer = -1
    let ratio = -1
    let buffer_ratio = vm(out)/vm(xchannel.bus)
    meas ac bus_transfer find vm(xchannel.bus) at=10k
    meas ac ratio find buffer_ratio at=10k
    if bus_transfer > 0 and ratio > 0
      let value = 1/(2*pi*10e3*bus_transfer)
      set read_capacitance = "$&value"
      set buffer_gain = "$&ratio"
    end
    alter ibus acmag = 0
    destroy all
    let value = -1
    noise v(out) isignal dec 20 1k 10g
    let value = onoise_total
    set reading_v = "$&value"
  end
  let k = k+1
end

* operating point of each state
let pass_op = 1
let k = 0
foreach state reset integrating reading
  let offset = offset_list[k]
  let margin = margin_list[k]
  let settle = settle_list[k]
  echo {$state}_op_out_minus_vref_mv = $&offset
  echo {$state}_op_min_vds_minus_vdsat_mv = $&margin
  echo {$state}_op_filter_drive_minus_vref_mv = $&settle
  if abs(offset) < 10 and margin > 0 and abs(settle) < 1
    echo {$state}_op_check = pass
  else
    echo {$state}_op_check = fail
    let pass_op = 0
  end
  let k = k+1
end

* headroom of the vref mirror cascode in the reset state
echo vref_cascode_vds_minus_vdsat_mv = $vref_cascode_margin

* every term rests on these, so a sentinel left in any of them stops the figure
let kelvin = $kelvin
let cf = $cf
let cd = $cd
let cs = $cs
let ota_frozen_v = $ota_frozen_v
let vref_v = $vref_v
let integrating_v = $integrating_v
let integrating_white_v = $integrating_white_v
let out_lag_ns = $out_lag_ns
let held_lag_ns = $held_lag_ns
let reading_v = $reading_v
let gain_out = $gain_out
let gain_held = $gain_held
let noise_gain = $noise_gain
let read_capacitance = $read_capacitance
let buffer_gain = $buffer_gain
let measured = 1
if kelvin < 0 or cf < 0 or cd < 0 or cs < 0
  let measured = 0
end
if ota_frozen_v < 0 or vref_v < 0 or integrating_v < 0 or reading_v < 0 or integrating_white_v < 0
  let measured = 0
end
if out_lag_ns < -999 or held_lag_ns < -999
  let measured = 0
end
if gain_out < 0 or gain_held < 0 or noise_gain < 0 or read_capacitance < 0 or buffer_gain < 0
  let measured = 0
end
if measured = 0
  echo noise_measure = fail
end

if measured > 0 and pass_op > 0
  let q = 1.602176634e-19
  let kt = 1.380649e-23*kelvin
  let cbus = read_capacitance-cs
  let leakage = 5e-12*exp(0.693147*(kelvin-273.15-25)/7)

  * a held charge reaches the column through the share Cs/(Cs + Cbus) and the buffer
  let gain_read = gain_held*buffer_gain*cs/read_capacitance
  let cf_pf = 1e12*cf
  let cd_pf = 1e12*cd
  let cs_pf = 1e12*cs
  let cbus_pf = 1e12*cbus
  let charge_gain_mv_per_pc = 1e-9*gain_out
  let held_gain_mv_per_pc = 1e-9*gain_held
  let read_gain_mv_per_pc = 1e-9*gain_read
  echo cf_pf = $&cf_pf
  echo cd_pf = $&cd_pf
  echo cs_pf = $&cs_pf
  echo cbus_pf = $&cbus_pf
  echo charge_gain_mv_per_pc = $&charge_gain_mv_per_pc
  echo held_gain_mv_per_pc = $&held_gain_mv_per_pc
  echo read_gain_mv_per_pc = $&read_gain_mv_per_pc
  echo noise_gain = $&noise_gain

  * lag of the integrator loop, and of the store path behind it
  let store_lag_ns = held_lag_ns-out_lag_ns
  echo integrator_lag_ns = $&out_lag_ns
  echo store_lag_ns = $&store_lag_ns
  echo signal_lag_ns = $&held_lag_ns

  * formula terms
  let reset_inverting_e = sqrt(kt*cf)/q
  let reset_reference_e = sqrt(kt*cf^2/cd)/q
  let bus_reset_e = cf*sqrt(kt*cbus)/cs/q
  let leakage_e = sqrt(leakage*2e-6/q)

  * .noise terms, 1 khz to 10 ghz, referred through the gains above
  * the ota noise frozen at release sits on the inverting node's own capacitance, Cf (noise_gain - 1)
  let ota_frozen_e = ota_frozen_v*(noise_gain-1)/gain_out/q
  let vref_e = vref_v/gain_out/q
  let integrating_e = integrating_v/gain_held/q
  let integrating_white_e = integrating_white_v/gain_held/q
  let reading_e = reading_v/gain_read/q

  echo reset_inverting_e = $&reset_inverting_e
  echo reset_reference_e = $&reset_reference_e
  echo ota_frozen_e = $&ota_frozen_e
  echo vref_e = $&vref_e
  echo integrating_e = $&integrating_e
  echo integrating_white_e = $&integrating_white_e
  echo bus_reset_e = $&bus_reset_e
  echo reading_e = $&reading_e
  echo leakage_e = $&leakage_e

  * an estimate from .noise plus kT/C, since ngspice has no periodic noise analysis
  let total = reset_inverting_e^2+reset_reference_e^2+ota_frozen_e^2+vref_e^2
  let total = total+integrating_e^2+bus_reset_e^2+reading_e^2+leakage_e^2
  let input_noise_e = sqrt(total)
  echo input_noise_e = $&input_noise_e
end
.endc
.end
