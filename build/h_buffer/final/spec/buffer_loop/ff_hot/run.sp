* run at ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 70
.param vdd=3.6
.param vddl=1.32
.include cells.spice
vsupply supply 0 {vdd}
rsupply supply vdda 1
xbias vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u
ibias vbp 0 10u
voe output_enable 0 {vdd}
voeb output_enable_b 0 0
vin in 0 dc 1.5 ac 0
xdut in out fb output_enable output_enable_b vbp vdda 0 satin_buffer
vprobe out fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0
ccolumn out 0 2p
.control
set num_threads=1
let pm_list = vector(2)
let ugf_list = vector(2)
let gain_list = vector(2)
let offset_list = vector(4)
let margin_list = vector(4)
let k = 0
set failed = 0
foreach level 1.5 0.64 1.7 0.45
alter vin dc = $level
op
let offset_list[k] = 1e3*(v(out)-v(in))
let margin = 1e3
foreach device xmp_tail xmp_in1 xmp_in2 xmp_load
let headroom = 1e3*(@n.xdut.{$device}.nsg13_hv_pmos[vds]-@n.xdut.{$device}.nsg13_hv_pmos[vdss])
if headroom < margin
let margin = headroom
end
end
foreach device xmn_mirror1 xmn_mirror2 xmn_out
let headroom = 1e3*(@n.xdut.{$device}.nsg13_hv_nmos[vds]-@n.xdut.{$device}.nsg13_hv_nmos[vdss])
if headroom < margin
let margin = headroom
end
end
let margin_list[k] = margin
if k < 2
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 100 1g
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 100 1g
let tv = -{$voltage_run}.v(out)/{$voltage_run}.v(fb)
let ti = -i(vprobe)/(i(vprobe)+1)
let tloop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(tloop)
let loop_deg = 180/pi*cph(tloop)
let loop_gain = -1e3
let crossing = -1
let crossing_phase = 1e3
meas ac loop_gain find loop_db at=100
meas ac crossing when loop_db=0
meas ac crossing_phase find loop_deg at=crossing
if crossing > 0 and crossing_phase < 1e3
let pm_list[k] = 180+crossing_phase
let ugf_list[k] = crossing
let gain_list[k] = loop_gain
else
set failed = 1
end
end
let k = k+1
end
alter vin dc = 1.5
alter vin acmag = 1
noise v(out) vin dec 20 1k 10g
let noise_uv = 1e6*onoise_total
let read_offset = offset_list[0]
if abs(offset_list[1]) > abs(read_offset)
let read_offset = offset_list[1]
end
let read_margin = vecmin(margin_list[0,1])
let range_margin = vecmin(margin_list)
echo "out - in at 1.5, 0.64, 1.7, 0.45 V: $&offset_list mV"
echo "min vds - vdsat at 1.5, 0.64, 1.7, 0.45 V: $&margin_list mV"
echo "loop at 1.5, 0.64 V: phase margin $&pm_list deg, ugf $&ugf_list Hz, dc gain $&gain_list dB"
echo "op_out_minus_in_mv = $&read_offset"
echo "op_min_vds_minus_vdsat_mv = $&read_margin"
echo "range_min_vds_minus_vdsat_mv = $&range_margin"
echo "output_noise_uv = $&noise_uv"
if $failed = 0
if abs(read_offset) < 10 and read_margin > 0
let pm = vecmin(pm_list)
let ugf_mhz = 1e-6*vecmin(ugf_list)
let gain = vecmin(gain_list)
echo "phase_margin_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&gain"
end
end
.endc
.param vdd=3.6
.param vddl=1.32
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
