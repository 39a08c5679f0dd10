Kanrix wake-up from power-down with RF and LO running
* =============================================================================
* enable.sp          high-gain gain 1 us after enable
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

.control
set num_threads=1
* reset drops the saves, so each run sets them again
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch

* The 25 ps step holds the row's figure within 0.05 dB of a 10 ps run
* (design notes, section 4.8).

* reference, enabled at the operating point
tran 25p 250n 0 25p
linearize
wrdata enable_ref.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)

* wake-up, from the powered-down operating point
alterparam en_start=0
reset
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch
tran 25p 1.25u 0 25p
linearize
wrdata enable_wake.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)
.endc
.end
