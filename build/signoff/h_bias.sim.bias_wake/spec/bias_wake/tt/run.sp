* run at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 27
.param vdd=3.3
.param vddl=1.2
.include cells.spice
vsupply vsup 0 {vdd}
rsupply vsup vdda 1
vrail rail 0 3.3
vrail_set rail_set 0 3.3
xiref_set gset gset rail_set rail_set sg13_hv_pmos w=5u l=10u
iiref_set gset 0 10u
xiref iref gset rail rail sg13_hv_pmos w=5u l=10u
vsleep sleep_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vsleep_b sleep_b_src 0 pwl(0 0 1u 0 1.001u {vdd})
vkick kick_src 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
vkick_b kick_b_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd})
rsleep sleep_src sleep 1k
rsleep_b sleep_b_src sleep_b 1k
rkick kick_src kick 1k
rkick_b kick_b_src kick_b 1k
xdut iref vref vref_bus vbp sleep sleep_b kick kick_b vdda 0 satin_bias
xtail dtail vbp vdda vdda sg13_hv_pmos w=60u l=2u ng=6
xbuf1 dbuf1 vbp vdda vdda sg13_hv_pmos w=5u l=2u
xbuf2 dbuf2 vbp vdda vdda sg13_hv_pmos w=25u l=2u ng=3
vtail dtail hold 0
vbuf1 dbuf1 hold 0
vbuf2 dbuf2 hold 0
vhold hold 0 1.5
cref vref 0 2.2p
vreset reset 0 pulse(0 {vdd} 1.52u 1n 1n 100n 520n)
vreset_b reset_b 0 pulse({vdd} 0 1.52u 1n 1n 100n 520n)
xbus_n vref_bus reset bus 0 sg13_hv_nmos w=2u l=0.45u
xbus_p vref_bus reset_b bus vdda sg13_hv_pmos w=4u l=0.4u
cbus bus 0 0.14p
rpull bus pull 1meg
vpull pull 0 0.8
.options method=gear reltol=1e-5
.control
set num_threads=1
save v(vref) v(vref_bus) v(bus) i(vsupply) i(vrail) i(vtail) i(vbuf1) i(vbuf2)
tran 2n 21u 0 20n
let ok = 1
meas tran vref_end find v(vref) at=21u
meas tran tail_end find i(vtail) at=21u
meas tran buf1_end find i(vbuf1) at=21u
meas tran buf2_end find i(vbuf2) at=21u
let err_vref = abs(v(vref) - vref_end)
let err_tail = abs(i(vtail) / tail_end - 1)
let err_buf1 = abs(i(vbuf1) / buf1_end - 1)
let err_buf2 = abs(i(vbuf2) / buf2_end - 1)
meas tran t_vref when err_vref=50u cross=last
meas tran t_tail when err_tail=1m cross=last
meas tran t_buf1 when err_buf1=1m cross=last
meas tran t_buf2 when err_buf2=1m cross=last
meas tran late_vref max err_vref from=16u to=21u
meas tran late_tail max err_tail from=16u to=21u
meas tran late_buf1 max err_buf1 from=16u to=21u
meas tran late_buf2 max err_buf2 from=16u to=21u
if late_vref > 50u
let ok = 0
end
if late_tail > 1m
let ok = 0
end
if late_buf1 > 1m
let ok = 0
end
if late_buf2 > 1m
let ok = 0
end
meas tran vref_3us find v(vref) at=4u
meas tran dip max err_vref from=4u to=21u
meas tran sleep_vdda avg i(vsupply) from=0.5u to=0.99u
meas tran sleep_rail avg i(vrail) from=0.5u to=0.99u
meas tran active_vdda find i(vsupply) at=21u
let t_last = vecmax(t_vref)
if t_tail > t_last
let t_last = t_tail
end
if t_buf1 > t_last
let t_last = t_buf1
end
if t_buf2 > t_last
let t_last = t_buf2
end
let settle = (t_last - 1u) * 1e6
let vref_err = (vref_3us - vref_end) * 1e6
let sleep = -(sleep_vdda + sleep_rail) * 1e6
let consumers = tail_end + buf1_end + buf2_end
let active = (-active_vdda - consumers) * 1e6
let dip_uv = dip * 1e6
print t_vref t_tail t_buf1 t_buf2 late_vref late_tail late_buf1 late_buf2
print consumers
if ok = 1
echo "settle_us = $&settle"
end
echo "vref_v = $&vref_end"
echo "vref_error_at_3us_uv = $&vref_err"
echo "sleep_ua = $&sleep"
echo "active_ua = $&active"
echo "vref_bus_dip_uv = $&dip_uv"
.endc
.param vdd=3.3
.param vddl=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
