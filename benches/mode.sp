Kanrix change to low gain after enable
* =============================================================================
* mode.sp            low-gain gain 0.5 us after a mode change
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

.control
set num_threads=1
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch v(xdut.vrfb) v(xdut.xcore.xmix_i_tail)

* reference, low gain at the operating point
alterparam lg=1
reset
tran 10p 250n 0 10p
linearize
wrdata mode_ref.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)

* enable in high gain at 20 ns, low gain 1.5 us later
* Only the last 0.75 us is kept, because the whole run at 10 ps is 30 MB of text.
alterparam lg=0
alterparam lg_step=1
alterparam t_low=1.52u
alterparam en_start=0
reset
tran 10p 2.22u 1.47u 10p
linearize
wrdata mode_change.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)

* dip of vrfb and of the I-mixer tail node after the change
meas tran vrfb_before avg v(xdut.vrfb) from=1.47u to=1.52u
meas tran vrfb_least  min v(xdut.vrfb) from=1.52u to=2.02u
meas tran tail_before avg v(xdut.xcore.xmix_i_tail) from=1.47u to=1.52u
meas tran tail_least  min v(xdut.xcore.xmix_i_tail) from=1.52u to=2.02u
let vrfb_dip = 1e3*(vrfb_before - vrfb_least)
let tail_dip = 1e3*(tail_before - tail_least)
echo "vrfb_dip_mv = $&vrfb_dip"
echo "tail_dip_mv = $&tail_dip"
.endc
.end
