Kanrix conversion gain against RF power in the three gain modes
* =============================================================================
* sweep.sp           compression curves, all three gain modes
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

.control
set num_threads=1
* reset drops the saves, so each run sets them again
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch

* Every plot is destroyed once its file is written. ngspice otherwise keeps
* about 0.3 GB for each run of the extracted core, and four corners side by
* side ran out of memory.

foreach power -60 -50 -44 -40 -36 -32 -28 -24
  alterparam lg=0
  alterparam mg=0
  alterparam rf_dbm=$power
  reset
  save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch
  tran 10p 250n 0 10p
  linearize
  wrdata sweep_hg_{$power}.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)
  destroy all
end

foreach power -50 -40 -34 -30 -27 -24 -21 -18
  alterparam lg=0
  alterparam mg=1
  alterparam rf_dbm=$power
  reset
  save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch
  tran 10p 250n 0 10p
  linearize
  wrdata sweep_mg_{$power}.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)
  destroy all
end

foreach power -50 -40 -34 -30 -26 -22 -18 -14 -10 -6
  alterparam lg=1
  alterparam mg=0
  alterparam rf_dbm=$power
  reset
  save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch
  tran 10p 250n 0 10p
  linearize
  wrdata sweep_lg_{$power}.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)
  destroy all
end
.endc
.end
