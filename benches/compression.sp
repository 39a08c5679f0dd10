Kanrix low- and mid-gain compression, full and low power
* =============================================================================
* compression.sp     conversion gain at two RF levels, three operating points
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

.control
set num_threads=1
alterparam lg=1
alterparam rf_dbm=-50
reset
* reset drops the saves, so each run sets them again
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch v(xdut.xcore.rf)

* The 25 ps step holds each row's figure within 0.05 dB of a 10 ps run
* (design notes, section 4.8).

tran 25p 250n 0 25p
linearize
wrdata compression_50.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd) v(xdut.xcore.rf)

alterparam rf_dbm=-34
reset
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch v(xdut.xcore.rf)
tran 25p 250n 0 25p
linearize
wrdata compression_34.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd) v(xdut.xcore.rf)

* mid-gain mode
alterparam lg=0
alterparam mg=1
alterparam rf_dbm=-50
reset
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch v(xdut.xcore.rf)
tran 25p 250n 0 25p
linearize
wrdata compression_mg_50.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd) v(xdut.xcore.rf)

alterparam rf_dbm=-30
reset
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch v(xdut.xcore.rf)
tran 25p 250n 0 25p
linearize
wrdata compression_mg_30.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd) v(xdut.xcore.rf)

* low gain in low power
alterparam mg=0
alterparam lg=1
alterparam lp=1
alterparam rf_dbm=-50
reset
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch v(xdut.xcore.rf)
tran 25p 250n 0 25p
linearize
wrdata compression_lp_50.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd) v(xdut.xcore.rf)

alterparam rf_dbm=-34
reset
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch v(xdut.xcore.rf)
tran 25p 250n 0 25p
linearize
wrdata compression_lp_34.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd) v(xdut.xcore.rf)
.endc
.end
