Kanrix wake-up of one mismatch sample with RF and LO held
* =============================================================================
* wake_mc.sp         IF pin and offset errors after enable, mismatch
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
.control
set num_threads=1
* reset drops the saves, so each run sets them again
save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.window) v(vdd)

* Timing as in the wake bench, less the standby stretch before enable
let step   = 1e-9
let t_en   = 20e-9
let t_read = t_en + 2.0e-6
let t_stop = t_read + 20e-9

* pin levels at the enabled operating point of this sample
alterparam rf_on = 0
alterparam lo_on = 0
alterparam lp = 0
alterparam en_start = 1
reset
save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.window) v(vdd)
op
let op_ip = v(if_ip)
let op_in = v(if_in)
let op_qp = v(if_qp)
let op_qn = v(if_qn)
set op_ip = "$&op_ip"
set op_in = "$&op_in"
set op_qp = "$&op_qp"
set op_qn = "$&op_qn"

* wake-up from the powered-down operating point
alterparam en_start = 0
alterparam t_enable = $&t_en
reset
save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.window) v(vdd)
tran $&step $&t_stop 0 $&step
linearize

let op_ip = $op_ip
let op_in = $op_in
let op_qp = $op_qp
let op_qn = $op_qn

* Every measure starts from a value that voids its figure, because a failed
* measure keeps the value it had.
let end_ip = 1e3
let end_in = 1e3
let end_qp = 1e3
let end_qn = 1e3
meas tran end_ip find v(if_ip) at=$&t_read
meas tran end_in find v(if_in) at=$&t_read
meas tran end_qp find v(if_qp) at=$&t_read
meas tran end_qn find v(if_qn) at=$&t_read

* The window must have opened and closed, so that a sample that never
* settled through it is not read as one that did.
let supply    = mean(v(vdd))
let open_flag = v(xdut.window) gt 0.5*supply
let t_close   = vecmax(time*open_flag) + step
let opened    = (mean(open_flag) gt 0) & (t_close lt t_read - 200e-9)

let unread = (end_ip ge 1e3) | (end_in ge 1e3) | (end_qp ge 1e3) | (end_qn ge 1e3)
if (unread = 0) & (opened = 1)
  let error_ip = 1e3*abs(end_ip - op_ip)
  let error_in = 1e3*abs(end_in - op_in)
  let error_qp = 1e3*abs(end_qp - op_qp)
  let error_qn = 1e3*abs(end_qn - op_qn)
  let settle_mv = error_ip
  if error_in > settle_mv
    let settle_mv = error_in
  end
  if error_qp > settle_mv
    let settle_mv = error_qp
  end
  if error_qn > settle_mv
    let settle_mv = error_qn
  end

  * differential offset of each pair against its own enabled level
  let offset_i_mv = 1e3*abs((end_ip - end_in) - (op_ip - op_in))
  let offset_q_mv = 1e3*abs((end_qp - end_qn) - (op_qp - op_qn))
  let offset_mv = offset_i_mv
  if offset_q_mv > offset_mv
    let offset_mv = offset_q_mv
  end
  echo "settle_mv = $&settle_mv"
  echo "offset_i_mv = $&offset_i_mv"
  echo "offset_q_mv = $&offset_q_mv"
  echo "offset_mv = $&offset_mv"
else
  echo "no figure: the pins could not be read 2.0 us after enable, or the window did not open and close"
end
.endc
.end
