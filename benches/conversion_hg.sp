Kanrix conversion gain, high gain
* =============================================================================
* conversion_hg.sp  high-gain run of the conversion bench
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

.control
set num_threads=1
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch

* The 18 ps step holds each row's figure within 0.05 dB of a 10 ps run
* (design notes, section 4.8).

* high-gain mode
tran 18p 250n 0 18p
linearize
wrdata conversion_hg.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)
.endc
.end
