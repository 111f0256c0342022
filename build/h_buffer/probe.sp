buffer operating point probe
.include ../../cells/satin_buffer.spice
vsupply supply 0 {vdd}
rsupply supply vdda 1
xbias vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u
ibias vbp 0 10u
voe output_enable 0 {vdd}
voeb output_enable_b 0 0
vin in 0 1.5
xdut in out out output_enable output_enable_b vbp vdda 0 satin_buffer
cload out 0 2p
.control
set num_threads=1
op
show n.xdut.xmp_tail.nsg13_hv_pmos
print v(out) v(xdut.tail) v(xdut.stage1) v(xdut.mirror)
.endc
.end
