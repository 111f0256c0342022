.subckt satin_buffer in out fb output_enable output_enable_b vbp vdda vssa

* bias line of its own, 2.5 uA mirrored from vbp, so that the charge moved by the enable switches
* stays off vbp and out of the integrator tail and the reference followers
xmp_copy ncopy vbp vdda vdda sg13_hv_pmos w=5u l=4u
xmn_copy ncopy ncopy vssa vssa sg13_hv_nmos w=5u l=8u
xmn_copy_out bias ncopy vssa vssa sg13_hv_nmos w=5u l=8u
xmp_diode bias bias vdda vdda sg13_hv_pmos w=2.5u l=2u
* 3 pF puts the line's pole well inside the loop bandwidth, where the loop takes out the diode chain's noise
xc_bias bias vdda cap_cmim w=45u l=45u
* 1 Mohm tie to vbp, so that bias is defined asleep, when the copy carries no current;
* without it the asleep operating point did not converge at fs_hot
xr_tie bias vbp vssa rhigh w=0.5u l=340u

* tail, 40 uA, slews the Miller capacitor at 5.7 V/us
* the current sources on bias are short so that little gate charge moves on bias when their drains are switched
xmp_tail tail_source bias vdda vdda sg13_hv_pmos w=19u l=1u
xmp_enable_tail tail output_enable_b tail_source vdda sg13_hv_pmos w=4u l=0.4u

* input pair in its own well, gm about 220 uS, for 5 MHz on 7 pF
* no narrower, because at fs_hot the column must have settled 300 ns after enable from 0 V
xmp_in1 mirror fb tail tail sg13_hv_pmos w=36u l=0.5u ng=8
xmp_in2 stage1 in tail tail sg13_hv_pmos w=36u l=0.5u ng=8

* mirror load at about 0.4 of the pair's gm
* a longer mirror lifts its gate so far that the fb-side pair device leaves saturation below a 0.64 V read
xmn_mirror1 mirror mirror vssa vssa sg13_hv_nmos w=11u l=5u
xmn_mirror2 stage1 mirror vssa vssa sg13_hv_nmos w=11u l=5u

* second stage, near weak inversion, so that p2 sits far above the unity-gain frequency on 6 pF
xmn_out out stage1 vssa vssa sg13_hv_nmos w=80u l=0.5u ng=20
* 80 uA source, enough for the column, xc_out and the miller capacitor to follow the first stage's 5.7 V/us.
* It sets the reading power, because the integrator sleeps while the buffer reads
xmp_load load_source bias vdda vdda sg13_hv_pmos w=37.6u l=1u ng=8
xmp_enable_load out output_enable_b load_source vdda sg13_hv_pmos w=28u l=0.4u ng=4

* Miller compensation, 7 pF
* the nulling resistor stays near half of 1/gm of the output device, because its noise reaches the column directly
xr_zero stage1 zero vssa rppd w=2u l=2.5u
xc_miller zero out cap_cmim w=68.3u l=68.3u

* 4 pF on out, beside the 2 pF column, lowers the output node's share of the column noise.
* More would need more load current than the power limit leaves
* top plate on vssa, because the kit's 55 mohm series resistor on the floating out of a disabled
* buffer made the asleep and awake operating points of power fail
xc_out vssa out cap_cmim w=51.6u l=51.6u

* off state, every internal node pulled low so the pair and second stage stay off
* out itself is left high-impedance when disabled, as a column output shared with other channels must be;
* wake, power and supply_step start the column at 0 V as an initial condition
xmn_tail_off tail output_enable_b vssa vssa sg13_hv_nmos w=1u l=0.5u
xmn_mirror_off mirror output_enable_b vssa vssa sg13_hv_nmos w=1u l=0.5u
xmn_stage1_off stage1 output_enable_b vssa vssa sg13_hv_nmos w=1u l=0.5u
.ends
