* run at fs, 3 V, 70 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_fs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_fs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 70
.param vdd=3.0
.param vddl=1.32
.include cells.spice
vsupply supply 0 {vdd}
rsupply supply vdda 1
vmeter vdda vdda_buffer 0
xbias vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u
ibias vbp 0 10u
voe enable_source 0 pwl(0 0 1u 0 1.001u {vdd})
roe enable_source output_enable 1k
voeb enable_b_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
roeb enable_b_source output_enable_b 1k
vbus bus_source 0 pwl(0 1.5 3u 1.5 3.001u 0.7 6u 0.7 6.001u 1.5)
rbus bus_source in 1k
cbus in 0 150f
xdut in out out output_enable output_enable_b vbp vdda_buffer 0 satin_buffer
ccolumn out 0 2p
.options method=gear reltol=1e-5
.control
set num_threads=1
save v(out) v(in) i(vmeter) v(xdut.bias) v(xdut.tail) v(xdut.mirror) v(xdut.stage1)
tran 1n 9u 0 20n
let off_current = 1
let off_tail = -1
let off_stage1 = -1
meas tran off_current avg i(vmeter) from=0.5u to=0.9u
meas tran off_bias find v(xdut.bias) at=0.9u
meas tran off_tail find v(xdut.tail) at=0.9u
meas tran off_mirror find v(xdut.mirror) at=0.9u
meas tran off_stage1 find v(xdut.stage1) at=0.9u
echo "powered down: bias $&off_bias, tail $&off_tail, mirror $&off_mirror, stage1 $&off_stage1 V"
let fall_at = -1
let fall_final = 1
let rise_at = -1
let rise_final = 1
meas tran fall_at find v(out) at=3.4u
meas tran fall_final find v(out) at=5.99u
meas tran rise_at find v(out) at=6.4u
meas tran rise_final find v(out) at=8.99u
let fall_error = 1e6*abs(fall_at-fall_final)
let rise_error = 1e6*abs(rise_at-rise_final)
echo "settling error $&fall_error uV falling, $&rise_error uV rising"
if fall_at > 0 and fall_final < 1 and rise_at > 0 and rise_final < 1.6
let settle_error = max(fall_error, rise_error)
echo "settle_error_uv = $&settle_error"
end
if abs(off_current) < 1
let off_current_na = 1e9*abs(off_current)
echo "off_current_na = $&off_current_na"
end
.endc
.param vdd=3.0
.param vddl=1.32
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
