Kanrix gain-mode walk after enable
* =============================================================================
* mode.sp            gain 0.5 us after each change of the mode walk
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

.control
set num_threads=1
* reset drops the saves, so each run sets them again
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch v(xdut.vrfb) v(xdut.xcore.xmix_i_tail)

* The 31.25 ps step holds each mode_delta figure within 0.05 dB of a 10 ps run,
* and 250 ns is a whole number of steps, which the reference fits need
* (design notes, section 4.8).

* references, mid and low gain at the operating point
alterparam mg=1
reset
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch v(xdut.vrfb) v(xdut.xcore.xmix_i_tail)
tran 31.25p 250n 0 31.25p
linearize
wrdata mode_ref_mg.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)

alterparam lg=1
reset
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch v(xdut.vrfb) v(xdut.xcore.xmix_i_tail)
tran 31.25p 250n 0 31.25p
linearize
wrdata mode_ref_lg.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)

* walk: enable in high gain at 20 ns, mid gain at 1.52 us, low gain at 2.27 us
* The RF and the LO start at 1.4 us, because the settling before needs neither.
* Only the part from 1.47 us on is kept, to hold the text file small.
alterparam lg=0
alterparam mg=0
alterparam mg_step=1
alterparam lg_step=1
alterparam en_start=0
alterparam t_signal=1.4u
reset
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch v(xdut.vrfb) v(xdut.xcore.xmix_i_tail)
tran 31.25p 3.02u 1.47u 31.25p
linearize
wrdata mode_walk.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)

* dip of vrfb and of the I-mixer tail node in the 0.75 us after each change
meas tran vrfb_before_mg avg v(xdut.vrfb) from=1.47u to=1.52u
meas tran vrfb_least_mg  min v(xdut.vrfb) from=1.52u to=2.27u
meas tran vrfb_before_lg avg v(xdut.vrfb) from=2.22u to=2.27u
meas tran vrfb_least_lg  min v(xdut.vrfb) from=2.27u to=3.02u
meas tran tail_before_mg avg v(xdut.xcore.xmix_i_tail) from=1.47u to=1.52u
meas tran tail_least_mg  min v(xdut.xcore.xmix_i_tail) from=1.52u to=2.27u
meas tran tail_before_lg avg v(xdut.xcore.xmix_i_tail) from=2.22u to=2.27u
meas tran tail_least_lg  min v(xdut.xcore.xmix_i_tail) from=2.27u to=3.02u
let vrfb_dip_mg = 1e3*(vrfb_before_mg - vrfb_least_mg)
let vrfb_dip_lg = 1e3*(vrfb_before_lg - vrfb_least_lg)
let tail_dip_mg = 1e3*(tail_before_mg - tail_least_mg)
let tail_dip_lg = 1e3*(tail_before_lg - tail_least_lg)
let vrfb_dip    = vrfb_dip_mg
if vrfb_dip_lg > vrfb_dip_mg
  let vrfb_dip = vrfb_dip_lg
end
echo "vrfb_dip_mg_mv = $&vrfb_dip_mg"
echo "vrfb_dip_lg_mv = $&vrfb_dip_lg"
echo "tail_dip_mg_mv = $&tail_dip_mg"
echo "tail_dip_lg_mv = $&tail_dip_lg"
echo "vrfb_dip_mv = $&vrfb_dip"
.endc
.end
