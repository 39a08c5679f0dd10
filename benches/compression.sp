Kanrix low- and mid-gain compression
* =============================================================================
* compression.sp     low- and mid-gain conversion gain at two RF levels each
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

.control
set num_threads=1
alterparam lg=1
alterparam rf_dbm=-50
reset
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch v(xdut.xcore.rf)

* The 25 ps step holds each row's figure within 0.05 dB of a 10 ps run
* (design notes, section 4.8).

tran 25p 250n 0 25p
linearize
wrdata compression_50.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd) v(xdut.xcore.rf)

alterparam rf_dbm=-34
reset
tran 25p 250n 0 25p
linearize
wrdata compression_34.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd) v(xdut.xcore.rf)

* mid-gain mode
alterparam lg=0
alterparam mg=1
alterparam rf_dbm=-50
reset
tran 25p 250n 0 25p
linearize
wrdata compression_mg_50.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd) v(xdut.xcore.rf)

alterparam rf_dbm=-30
reset
tran 25p 250n 0 25p
linearize
wrdata compression_mg_30.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd) v(xdut.xcore.rf)
.endc
.end
