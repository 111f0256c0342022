bias operating point probe
.include ../../cells/satin_bias.spice
vsupply vdda 0 {vdd}
vrail rail 0 3.3
xsrc_dio gsrc gsrc rail rail sg13_hv_pmos w=5u l=10u
isrc gsrc 0 10u
xsrc iref gsrc rail rail sg13_hv_pmos w=5u l=10u
vsl sleep 0 {vdd}
vslb sleep_b 0 0
vk kick 0 0
vkb kick_b 0 {vdd}
xdut iref vref vref_bus vbp sleep sleep_b kick kick_b vdda 0 satin_bias
xl1 dl1 vbp vdda vdda sg13_hv_pmos w=60u l=2u ng=6
xl2 dl2 vbp vdda vdda sg13_hv_pmos w=5u l=2u
xl3 dl3 vbp vdda vdda sg13_hv_pmos w=25u l=2u ng=3
vl1 dl1 0 1.5
vl2 dl2 0 1.5
vl3 dl3 0 1.5
.options method=gear reltol=1e-5
.control
set num_threads=1
op
print all
print i(vsupply) i(vl1) i(vl2) i(vl3)
dc vsupply 3.0 3.6 0.1
print all
.endc
.end
