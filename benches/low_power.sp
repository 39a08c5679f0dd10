Kanrix operating points in low power, outside CI
* =============================================================================
* low_power.sp       gain and compression points for the low-power table
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

.control
set num_threads=1

* reset drops the saves, so each run sets them again, and every plot is
* destroyed once its file is written to keep ngspice's memory down.

* high gain, full and low power
foreach power 0 1
  set tag = "full"
  if $power = 1
    set tag = "lp"
  end
  foreach level -60 -40
    alterparam lp=$power
    alterparam rf_dbm=$level
    reset
    save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch v(xdut.xcore.rf)
    tran 18p 250n 0 18p
    linearize
    wrdata {$tag}_hg_{$level}.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd) v(xdut.xcore.rf)
    destroy all
  end
end

* mid gain, low power
foreach level -60 -50 -30
  alterparam lp=1
  alterparam mg=1
  alterparam rf_dbm=$level
  reset
  save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch v(xdut.xcore.rf)
  tran 18p 250n 0 18p
  linearize
  wrdata lp_mg_{$level}.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd) v(xdut.xcore.rf)
  destroy all
end

* low gain, low power
alterparam mg=0
alterparam lg=1
alterparam rf_dbm=-60
reset
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch v(xdut.xcore.rf)
tran 18p 250n 0 18p
linearize
wrdata lp_lg_-60.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd) v(xdut.xcore.rf)
.endc
.end
