Kanrix high-gain conversion gain against IF frequency
* =============================================================================
* if_response.sp     conversion gain from 1 to 60 MHz IF
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

* LO below the RF by the IF
.param f_if = 20e6
.param f_lo = {f_rf - f_if}

.control
set num_threads=1
* reset drops the saves, so each run sets them again
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch

* The fit takes 50 ns of settling and then 200 ns or one IF period, whichever
* is longer, so the runs below 5 MHz are lengthened to cover the period.
foreach mhz 1 2 5 10 20 40 60
  alterparam f_if={$mhz}e6
  reset
  save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch
  let tstop = 250e-9
  if 1e-6/$mhz > 200e-9
    let tstop = 50e-9 + 1e-6/$mhz
  end
  tran 10p $&tstop 0 10p
  linearize
  wrdata if_response_{$mhz}mhz.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)
end
.endc
.end
