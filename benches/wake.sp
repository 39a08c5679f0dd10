Kanrix wake-up from power-down with RF and LO held
* =============================================================================
* wake.sp            IF settling after enable, standby current
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

* -----------------------------------------------------------------------------
* Shadow of a settle switch
* -----------------------------------------------------------------------------
* A kit device of the switch's size outside the IP, with its gate on window and
* its source and body on vcm_fast. Its drain sits 10 mV above, so that vshadow
* reads the on-resistance at the pins' level without a probe inside a block.
eshadow_g  shadow_g  0         xdut.window  0  1
eshadow_s  shadow_s  0         xdut.vcm_fast 0  1
eshadow_d  shadow_e  0         xdut.vcm_fast 0  1
vshadow    shadow_e  shadow_d  dc 0.01
xshadow    shadow_d  shadow_g  shadow_s  shadow_s  sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6

* -----------------------------------------------------------------------------
* Runs and figures
* -----------------------------------------------------------------------------
.control
set num_threads=1
* reset drops the saves, so each run sets them again
save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.window) v(xdut.vcm) v(xdut.vcm_fast) v(xdut.vrfb) v(xdut.mix_ip) v(xdut.mix_in) v(xdut.mix_qp) v(xdut.mix_qn) v(vdd) vdd#branch vshadow#branch

* Timing of the transient. Enable rises at t_enable after a stretch at
* power-down, and the pins are read 2.0 us after the edge.
let step     = 1e-9
let t_en     = 300e-9
let t_read   = t_en + 2.0e-6
let t_stop   = t_read + 20e-9
let low_from = 100e-9
let low_to   = t_en - 10e-9
let run_from = t_read - 200e-9

alterparam rf_on = 0
alterparam lo_on = 0

* One wake-up in full power, then one in low power. Figures of the second
* carry the prefix lp_.
foreach lp_level 0 1
  if $lp_level = 0
    set prefix = ""
  else
    set prefix = "lp_"
  end
  alterparam lp = $lp_level

  * pin levels at the enabled operating point
  alterparam en_start = 1
  reset
  save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.window) v(xdut.vcm) v(xdut.vcm_fast) v(xdut.vrfb) v(xdut.mix_ip) v(xdut.mix_in) v(xdut.mix_qp) v(xdut.mix_qn) v(vdd) vdd#branch vshadow#branch
  op
  let op_ip   = v(if_ip)
  let op_in   = v(if_in)
  let op_qp   = v(if_qp)
  let op_qn   = v(if_qn)
  let op_vcm  = v(xdut.vcm)
  let op_vrfb = v(xdut.vrfb)
  set op_ip   = "$&op_ip"
  set op_in   = "$&op_in"
  set op_qp   = "$&op_qp"
  set op_qn   = "$&op_qn"
  set op_vcm  = "$&op_vcm"
  set op_vrfb = "$&op_vrfb"
  echo "{$prefix}op_vcm_v = $&op_vcm"
  echo "{$prefix}op_vrfb_v = $&op_vrfb"

  * wake-up from the powered-down operating point
  alterparam en_start = 0
  alterparam t_enable = $&t_en
  reset
  save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.window) v(xdut.vcm) v(xdut.vcm_fast) v(xdut.vrfb) v(xdut.mix_ip) v(xdut.mix_in) v(xdut.mix_qp) v(xdut.mix_qn) v(vdd) vdd#branch vshadow#branch
  tran $&step $&t_stop 0 $&step
  linearize

  let op_ip   = $op_ip
  let op_in   = $op_in
  let op_qp   = $op_qp
  let op_qn   = $op_qn
  let op_vcm  = $op_vcm
  let op_vrfb = $op_vrfb
  let supply  = mean(v(vdd))
  let half    = 0.5*supply

  * Every measure starts from a value that voids its figure, because a failed
  * measure keeps the value it had.
  let i_standby = 1
  let i_window  = 1
  let i_run     = 1
  let end_ip    = 1e3
  let end_in    = 1e3
  let end_qp    = 1e3
  let end_qn    = 1e3

  * The window is read on the uniform grid, where a window that never opens
  * gives no time rather than a failed measure.
  let open_flag = v(xdut.window) gt half
  let open_time = time*open_flag + t_stop*(1 - open_flag)
  let t_open    = vecmin(open_time)
  let t_close   = vecmax(time*open_flag) + step
  let open_grid = mean(open_flag)*length(open_flag)
  meas tran i_standby avg vdd#branch from=$&low_from to=$&low_to
  meas tran i_run avg vdd#branch from=$&run_from to=$&t_read
  meas tran end_ip find v(if_ip) at=$&t_read
  meas tran end_in find v(if_in) at=$&t_read
  meas tran end_qp find v(if_qp) at=$&t_read
  meas tran end_qn find v(if_qn) at=$&t_read

  * standby current, enable low
  if i_standby le 0
    let standby_ua = -1e6*i_standby
    echo "{$prefix}standby_ua = $&standby_ua"
  else
    echo "no figure: the supply current with enable low could not be read"
  end

  * pins 2.0 us after enable
  let unread = (end_ip ge 1e3) | (end_in ge 1e3) | (end_qp ge 1e3) | (end_qn ge 1e3)
  if unread = 0
    let error_ip = 1e3*abs(end_ip - op_ip)
    let error_in = 1e3*abs(end_in - op_in)
    let error_qp = 1e3*abs(end_qp - op_qp)
    let error_qn = 1e3*abs(end_qn - op_qn)
    let wake_settle_mv = error_ip
    if error_in > wake_settle_mv
      let wake_settle_mv = error_in
    end
    if error_qp > wake_settle_mv
      let wake_settle_mv = error_qp
    end
    if error_qn > wake_settle_mv
      let wake_settle_mv = error_qn
    end
    echo "{$prefix}error_ip_mv = $&error_ip"
    echo "{$prefix}error_in_mv = $&error_in"
    echo "{$prefix}error_qp_mv = $&error_qp"
    echo "{$prefix}error_qn_mv = $&error_qn"
    echo "{$prefix}wake_settle_mv = $&wake_settle_mv"
  else
    echo "no figure: a pin could not be read 2.0 us after enable"
  end

  * supply power over the last 200 ns before the pins are read, window closed
  if i_run le 0
    let power_mw = -1e3*supply*i_run
    echo "{$prefix}power_mw = $&power_mw"
  else
    echo "no figure: the supply current after the window could not be read"
  end

  * window figures, only for a window that opens after enable and closes
  let opened = (open_grid gt 0) & (t_open gt t_en) & (t_close gt t_open) & (t_close lt run_from)
  let opened = opened & (abs(open_grid*step - (t_close - t_open)) lt 2*step)
  if opened = 1
    let window_us       = 1e6*(t_close - t_open)
    let window_close_us = 1e6*(t_close - t_en)
    echo "{$prefix}window_us = $&window_us"
    echo "{$prefix}window_close_us = $&window_close_us"

    meas tran i_window avg vdd#branch from=$&t_open to=$&t_close
    if i_window le 0
      let wake_power_mw = -1e3*supply*i_window
      echo "{$prefix}wake_power_mw = $&wake_power_mw"
    else
      echo "no figure: the supply current over the window could not be read"
    end

    * Each pin's step at the close is read across its coupling capacitor, pin
    * less mixer output, because the pins follow the mixers' last settling.
    let coupled_ip  = v(if_ip) - v(xdut.mix_ip)
    let coupled_in  = v(if_in) - v(xdut.mix_in)
    let coupled_qp  = v(if_qp) - v(xdut.mix_qp)
    let coupled_qn  = v(if_qn) - v(xdut.mix_qn)
    let t_before    = t_close - 5e-9
    let t_after     = t_close + 30e-9
    let t_level     = t_close - 40e-9
    let level       = 1e3
    let ishadow     = 0
    let vrfb_before = 1e3
    let before_ip   = 1e3
    let before_in   = 1e3
    let before_qp   = 1e3
    let before_qn   = 1e3
    let after_ip    = 1e3
    let after_in    = 1e3
    let after_qp    = 1e3
    let after_qn    = 1e3
    meas tran level avg v(xdut.vcm_fast) from=$&t_level to=$&t_before
    meas tran ishadow find vshadow#branch at=$&t_level
    meas tran vrfb_before find v(xdut.vrfb) at=$&t_before
    meas tran before_ip find v(coupled_ip) at=$&t_before
    meas tran before_in find v(coupled_in) at=$&t_before
    meas tran before_qp find v(coupled_qp) at=$&t_before
    meas tran before_qn find v(coupled_qn) at=$&t_before
    meas tran after_ip find v(coupled_ip) at=$&t_after
    meas tran after_in find v(coupled_in) at=$&t_after
    meas tran after_qp find v(coupled_qp) at=$&t_after
    meas tran after_qn find v(coupled_qn) at=$&t_after
    if level lt 1e3
      let source_offset_mv = 1e3*(level - op_vcm)
      echo "{$prefix}source_offset_mv = $&source_offset_mv"
    end
    if vrfb_before lt 1e3
      let vrfb_close_mv = 1e3*(vrfb_before - op_vrfb)
      echo "{$prefix}vrfb_close_mv = $&vrfb_close_mv"
    end
    if abs(ishadow) gt 0
      let settle_ron_ohm = 0.01/abs(ishadow)
      echo "{$prefix}settle_ron_ohm = $&settle_ron_ohm"
    end
    let unread = (before_ip ge 1e3) | (before_in ge 1e3) | (before_qp ge 1e3) | (before_qn ge 1e3)
    let unread = unread | (after_ip ge 1e3) | (after_in ge 1e3) | (after_qp ge 1e3) | (after_qn ge 1e3)
    if unread = 0
      let step_ip_mv = 1e3*(after_ip - before_ip)
      let step_in_mv = 1e3*(after_in - before_in)
      let step_qp_mv = 1e3*(after_qp - before_qp)
      let step_qn_mv = 1e3*(after_qn - before_qn)
      echo "{$prefix}step_ip_mv = $&step_ip_mv"
      echo "{$prefix}step_in_mv = $&step_in_mv"
      echo "{$prefix}step_qp_mv = $&step_qp_mv"
      echo "{$prefix}step_qn_mv = $&step_qn_mv"
    end
  else
    echo "no figure: the settle window did not open and close after enable"
  end

  wrdata {$prefix}wake_pins.txt v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.window) v(xdut.vcm) v(xdut.vcm_fast) v(xdut.mix_ip)
end
.endc
.end
