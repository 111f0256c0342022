.subckt satin_level_shifter in out out_b vddl vdda vssa

* input inverter on the logic rail
xmp_invert in_b in vddl vddl sg13_lv_pmos w=1u l=0.13u
xmn_invert in_b in vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* pull-downs see only vddl on the gate, so they must overpower the fast pmos at sf_cold
xmn_set node_a in vssa vssa sg13_hv_nmos w=8u l=0.45u ng=2
xmn_reset node_b in_b vssa vssa sg13_hv_nmos w=8u l=0.45u ng=2

* cross-coupled loads, long and narrow to lose the fight
xmp_a node_a node_b vdda vdda sg13_hv_pmos w=0.5u l=2u
xmp_b node_b node_a vdda vdda sg13_hv_pmos w=0.5u l=2u

* both outputs are taken from node_a so that out and out_b differ by one small inverter
xmp_first node_c node_a vdda vdda sg13_hv_pmos w=1u l=0.4u
xmn_first node_c node_a vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xmp_second node_d node_c vdda vdda sg13_hv_pmos w=1u l=0.4u
xmn_second node_d node_c vssa vssa sg13_hv_nmos w=0.5u l=0.45u

* dummy inverter balances the load on node_b
xmp_dummy node_e node_b vdda vdda sg13_hv_pmos w=1u l=0.4u
xmn_dummy node_e node_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u

* output drivers for about 60 ff of switch gates
xmp_out out node_d vdda vdda sg13_hv_pmos w=4u l=0.4u
xmn_out out node_d vssa vssa sg13_hv_nmos w=2u l=0.45u
xmp_out_b out_b node_c vdda vdda sg13_hv_pmos w=4u l=0.4u
xmn_out_b out_b node_c vssa vssa sg13_hv_nmos w=2u l=0.45u

* estimated wire loads of the undrawn cell, 2 ff a node
* a latch node with only device capacitance lets the time step collapse when the latch flips
cw_in_b in_b vssa 2f
cw_node_a node_a vssa 2f
cw_node_b node_b vssa 2f
cw_node_c node_c vssa 2f
cw_node_d node_d vssa 2f
cw_node_e node_e vssa 2f
.ends
