Kanrix conversion gain against RF power in both modes
* =============================================================================
* sweep.sp           compression curves, both gain modes
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

.control
set num_threads=1
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch

foreach power -60 -50 -44 -40 -36 -32 -28 -24
  alterparam lg=0
  alterparam rf_dbm=$power
  reset
  tran 10p 250n 0 10p
  linearize
  wrdata sweep_hg_{$power}.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)
end

foreach power -50 -40 -34 -30 -26 -22 -18 -14 -10 -6
  alterparam lg=1
  alterparam rf_dbm=$power
  reset
  tran 10p 250n 0 10p
  linearize
  wrdata sweep_lg_{$power}.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)
end
.endc
.end
