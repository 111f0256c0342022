h_char device characterization
vdd vdda 0 {vdd}
* pmos pair candidate: source at vdda, drain at vdda-1.5
vgp gp 0 0
vdp dp 0 {vdd-1.5}
xp1 dp gp vdda vdda sg13_hv_pmos w=10u l=1u ng=1
vgn gn 0 0
vdn dn 0 1.5
xn1 dn gn 0 0 sg13_hv_nmos w=10u l=1u ng=1
xr1 r1 0 0 rppd w=0.5u l=295.1u
ir1 0 r1 10u
.control
set num_threads=1
op
print v(r1)
show n.xp1.nsg13_hv_pmos
print @n.xp1.nsg13_hv_pmos[vds] @n.xp1.nsg13_hv_pmos[vdss] @n.xp1.nsg13_hv_pmos[ids] @n.xp1.nsg13_hv_pmos[as] @n.xp1.nsg13_hv_pmos[ad]
.endc
.end
