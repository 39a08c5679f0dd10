Kanrix wake-up from power-down with RF and LO running
* =============================================================================
* enable.sp          high-gain gain 1 us after enable
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

.control
set num_threads=1
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch

* reference, enabled at the operating point
tran 10p 250n 0 10p
linearize
wrdata enable_ref.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)

* wake-up, from the powered-down operating point
alterparam en_start=0
reset
tran 10p 1.25u 0 10p
linearize
wrdata enable_wake.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)
.endc
.end
