Kanrix mixer-stack headroom with the LO running
* =============================================================================
* headroom.sp        least Vds - Vdsat of each mixer-stack device
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

* -----------------------------------------------------------------------------
* Shadow devices
* -----------------------------------------------------------------------------
* Each mixer device has a kit device of the same size here, outside the IP,
* whose terminals are driven to the mixer's node voltages. Its Vdsat stands in
* for the mixer device's, because the extracted core renumbers its devices and
* a probe inside it cannot be read. Inner nets take the extracted core's flat
* names (xmix_i/tail becomes xmix_i_tail).
.subckt shadow_nfet d g s w=1 l=0.15 nf=1
ed  dd  0  d  0  1
eg  gg  0  g  0  1
es  ss  0  s  0  1
xm  dd  gg  ss  0  sky130_fd_pr__nfet_01v8  w={w} l={l} nf={nf}
+   ad={0.145*w} as={0.145*w} pd={w+0.58*nf} ps={w+0.58*nf}
.ends shadow_nfet

.subckt shadow_pfet d g s b w=1 l=0.15 nf=1
ed  dd  0  d  0  1
eg  gg  0  g  0  1
es  ss  0  s  0  1
eb  bb  0  b  0  1
xm  dd  gg  ss  bb  sky130_fd_pr__pfet_01v8  w={w} l={l} nf={nf}
+   ad={0.145*w} as={0.145*w} pd={w+0.58*nf} ps={w+0.58*nf}
.ends shadow_pfet

xsh_i_tail     xdut.xcore.xmix_i_tail     xdut.vbn_mix               0                          shadow_nfet w=64 l=0.5 nf=16
xsh_i_rf_p     xdut.xcore.xmix_i_drain_p  xdut.xcore.rf              xdut.xcore.xmix_i_tail     shadow_nfet w=48 l=0.15 nf=8
xsh_i_rf_n     xdut.xcore.xmix_i_drain_n  xdut.vrfb                  xdut.xcore.xmix_i_tail     shadow_nfet w=48 l=0.15 nf=8
xsh_i_sw_1     xdut.mix_in     xdut.xcore.xmix_i_gate_p   xdut.xcore.xmix_i_drain_p  shadow_nfet w=8 l=0.15 nf=2
xsh_i_sw_2     xdut.mix_ip     xdut.xcore.xmix_i_gate_n   xdut.xcore.xmix_i_drain_p  shadow_nfet w=8 l=0.15 nf=2
xsh_i_sw_3     xdut.mix_ip     xdut.xcore.xmix_i_gate_p   xdut.xcore.xmix_i_drain_n  shadow_nfet w=8 l=0.15 nf=2
xsh_i_sw_4     xdut.mix_in     xdut.xcore.xmix_i_gate_n   xdut.xcore.xmix_i_drain_n  shadow_nfet w=8 l=0.15 nf=2
xsh_i_bleed_p  xdut.xcore.xmix_i_drain_p  xdut.vbp                   vdd                        vdd shadow_pfet w=50 l=1 nf=10
xsh_i_bleed_n  xdut.xcore.xmix_i_drain_n  xdut.vbp                   vdd                        vdd shadow_pfet w=50 l=1 nf=10

xsh_q_tail     xdut.xcore.xmix_q_tail     xdut.vbn_mix               0                          shadow_nfet w=64 l=0.5 nf=16
xsh_q_rf_p     xdut.xcore.xmix_q_drain_p  xdut.xcore.rf              xdut.xcore.xmix_q_tail     shadow_nfet w=48 l=0.15 nf=8
xsh_q_rf_n     xdut.xcore.xmix_q_drain_n  xdut.vrfb                  xdut.xcore.xmix_q_tail     shadow_nfet w=48 l=0.15 nf=8
xsh_q_sw_1     xdut.mix_qn     xdut.xcore.xmix_q_gate_p   xdut.xcore.xmix_q_drain_p  shadow_nfet w=8 l=0.15 nf=2
xsh_q_sw_2     xdut.mix_qp     xdut.xcore.xmix_q_gate_n   xdut.xcore.xmix_q_drain_p  shadow_nfet w=8 l=0.15 nf=2
xsh_q_sw_3     xdut.mix_qp     xdut.xcore.xmix_q_gate_p   xdut.xcore.xmix_q_drain_n  shadow_nfet w=8 l=0.15 nf=2
xsh_q_sw_4     xdut.mix_qn     xdut.xcore.xmix_q_gate_n   xdut.xcore.xmix_q_drain_n  shadow_nfet w=8 l=0.15 nf=2
xsh_q_bleed_p  xdut.xcore.xmix_q_drain_p  xdut.vbp                   vdd                        vdd shadow_pfet w=50 l=1 nf=10
xsh_q_bleed_n  xdut.xcore.xmix_q_drain_n  xdut.vbp                   vdd                        vdd shadow_pfet w=50 l=1 nf=10

* -----------------------------------------------------------------------------
* Run and margins
* -----------------------------------------------------------------------------
.control
set num_threads=1

* 20 ns with the LO running, margins taken over the last 15 ns on a 10 ps
* grid, in full power and then in low power. reset drops the saves, so each
* pass sets them again. The tail currents are read from the shadows.
foreach power 0 1
  set tag = ""
  if $power = 1
    set tag = "lp_"
    alterparam lp=1
    reset
  end

  save none
  save @m.xsh_i_tail.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xsh_i_rf_p.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xsh_i_rf_n.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xsh_i_sw_1.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xsh_i_sw_2.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xsh_i_sw_3.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xsh_i_sw_4.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xsh_i_bleed_p.xm.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xsh_i_bleed_n.xm.msky130_fd_pr__pfet_01v8[vdsat]
  save v(xdut.xcore.xmix_i_tail)
  save v(xdut.xcore.xmix_i_drain_p)
  save v(xdut.xcore.xmix_i_drain_n)
  save v(xdut.mix_ip)
  save v(xdut.mix_in)
  save v(xdut.xcore.xmix_i_gate_p)
  save v(xdut.xcore.xmix_i_gate_n)
  save @m.xsh_q_tail.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xsh_q_rf_p.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xsh_q_rf_n.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xsh_q_sw_1.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xsh_q_sw_2.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xsh_q_sw_3.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xsh_q_sw_4.xm.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xsh_q_bleed_p.xm.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xsh_q_bleed_n.xm.msky130_fd_pr__pfet_01v8[vdsat]
  save v(xdut.xcore.xmix_q_tail)
  save v(xdut.xcore.xmix_q_drain_p)
  save v(xdut.xcore.xmix_q_drain_n)
  save v(xdut.mix_qp)
  save v(xdut.mix_qn)
  save v(xdut.xcore.xmix_q_gate_p)
  save v(xdut.xcore.xmix_q_gate_n)
  save v(xdut.xcore.rf) v(xdut.vrfb) v(xdut.vbn_mix) v(xdut.vbp) v(vdd)
  save @m.xsh_i_tail.xm.msky130_fd_pr__nfet_01v8[id] @m.xsh_q_tail.xm.msky130_fd_pr__nfet_01v8[id]

  tran 10p 20n 0 10p
  linearize
  let first = 500
  let last  = length(time) - 1

  let margin = abs(v(xdut.xcore.xmix_i_tail)) - abs(@m.xsh_i_tail.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let tail_i_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.xcore.xmix_i_drain_p) - v(xdut.xcore.xmix_i_tail))) - abs(@m.xsh_i_rf_p.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let rf_p_i_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.xcore.xmix_i_drain_n) - v(xdut.xcore.xmix_i_tail))) - abs(@m.xsh_i_rf_n.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let rf_n_i_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.mix_in) - v(xdut.xcore.xmix_i_drain_p))) - abs(@m.xsh_i_sw_1.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let sw_1_i_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.mix_ip) - v(xdut.xcore.xmix_i_drain_p))) - abs(@m.xsh_i_sw_2.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let sw_2_i_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.mix_ip) - v(xdut.xcore.xmix_i_drain_n))) - abs(@m.xsh_i_sw_3.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let sw_3_i_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.mix_in) - v(xdut.xcore.xmix_i_drain_n))) - abs(@m.xsh_i_sw_4.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let sw_4_i_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.xcore.xmix_i_drain_p) - v(vdd))) - abs(@m.xsh_i_bleed_p.xm.msky130_fd_pr__pfet_01v8[vdsat])
  let bleed_p_i_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.xcore.xmix_i_drain_n) - v(vdd))) - abs(@m.xsh_i_bleed_n.xm.msky130_fd_pr__pfet_01v8[vdsat])
  let bleed_n_i_mv = 1e3*vecmin(margin[first,last])

  let margin = abs(v(xdut.xcore.xmix_q_tail)) - abs(@m.xsh_q_tail.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let tail_q_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.xcore.xmix_q_drain_p) - v(xdut.xcore.xmix_q_tail))) - abs(@m.xsh_q_rf_p.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let rf_p_q_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.xcore.xmix_q_drain_n) - v(xdut.xcore.xmix_q_tail))) - abs(@m.xsh_q_rf_n.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let rf_n_q_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.mix_qn) - v(xdut.xcore.xmix_q_drain_p))) - abs(@m.xsh_q_sw_1.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let sw_1_q_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.mix_qp) - v(xdut.xcore.xmix_q_drain_p))) - abs(@m.xsh_q_sw_2.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let sw_2_q_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.mix_qp) - v(xdut.xcore.xmix_q_drain_n))) - abs(@m.xsh_q_sw_3.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let sw_3_q_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.mix_qn) - v(xdut.xcore.xmix_q_drain_n))) - abs(@m.xsh_q_sw_4.xm.msky130_fd_pr__nfet_01v8[vdsat])
  let sw_4_q_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.xcore.xmix_q_drain_p) - v(vdd))) - abs(@m.xsh_q_bleed_p.xm.msky130_fd_pr__pfet_01v8[vdsat])
  let bleed_p_q_mv = 1e3*vecmin(margin[first,last])
  let margin = abs((v(xdut.xcore.xmix_q_drain_n) - v(vdd))) - abs(@m.xsh_q_bleed_n.xm.msky130_fd_pr__pfet_01v8[vdsat])
  let bleed_n_q_mv = 1e3*vecmin(margin[first,last])

  let tail_margin_mv = tail_i_mv
  if tail_q_mv < tail_margin_mv
    let tail_margin_mv = tail_q_mv
  end
  let stack_margin_mv = rf_p_i_mv
  if rf_p_i_mv < stack_margin_mv
    let stack_margin_mv = rf_p_i_mv
  end
  if rf_n_i_mv < stack_margin_mv
    let stack_margin_mv = rf_n_i_mv
  end
  if sw_1_i_mv < stack_margin_mv
    let stack_margin_mv = sw_1_i_mv
  end
  if sw_2_i_mv < stack_margin_mv
    let stack_margin_mv = sw_2_i_mv
  end
  if sw_3_i_mv < stack_margin_mv
    let stack_margin_mv = sw_3_i_mv
  end
  if sw_4_i_mv < stack_margin_mv
    let stack_margin_mv = sw_4_i_mv
  end
  if bleed_p_i_mv < stack_margin_mv
    let stack_margin_mv = bleed_p_i_mv
  end
  if bleed_n_i_mv < stack_margin_mv
    let stack_margin_mv = bleed_n_i_mv
  end
  if rf_p_q_mv < stack_margin_mv
    let stack_margin_mv = rf_p_q_mv
  end
  if rf_n_q_mv < stack_margin_mv
    let stack_margin_mv = rf_n_q_mv
  end
  if sw_1_q_mv < stack_margin_mv
    let stack_margin_mv = sw_1_q_mv
  end
  if sw_2_q_mv < stack_margin_mv
    let stack_margin_mv = sw_2_q_mv
  end
  if sw_3_q_mv < stack_margin_mv
    let stack_margin_mv = sw_3_q_mv
  end
  if sw_4_q_mv < stack_margin_mv
    let stack_margin_mv = sw_4_q_mv
  end
  if bleed_p_q_mv < stack_margin_mv
    let stack_margin_mv = bleed_p_q_mv
  end
  if bleed_n_q_mv < stack_margin_mv
    let stack_margin_mv = bleed_n_q_mv
  end
  echo "{$tag}tail_i_mv = $&tail_i_mv"
  echo "{$tag}rf_p_i_mv = $&rf_p_i_mv"
  echo "{$tag}rf_n_i_mv = $&rf_n_i_mv"
  echo "{$tag}sw_1_i_mv = $&sw_1_i_mv"
  echo "{$tag}sw_2_i_mv = $&sw_2_i_mv"
  echo "{$tag}sw_3_i_mv = $&sw_3_i_mv"
  echo "{$tag}sw_4_i_mv = $&sw_4_i_mv"
  echo "{$tag}bleed_p_i_mv = $&bleed_p_i_mv"
  echo "{$tag}bleed_n_i_mv = $&bleed_n_i_mv"
  echo "{$tag}tail_q_mv = $&tail_q_mv"
  echo "{$tag}rf_p_q_mv = $&rf_p_q_mv"
  echo "{$tag}rf_n_q_mv = $&rf_n_q_mv"
  echo "{$tag}sw_1_q_mv = $&sw_1_q_mv"
  echo "{$tag}sw_2_q_mv = $&sw_2_q_mv"
  echo "{$tag}sw_3_q_mv = $&sw_3_q_mv"
  echo "{$tag}sw_4_q_mv = $&sw_4_q_mv"
  echo "{$tag}bleed_p_q_mv = $&bleed_p_q_mv"
  echo "{$tag}bleed_n_q_mv = $&bleed_n_q_mv"
  let current = @m.xsh_i_tail.xm.msky130_fd_pr__nfet_01v8[id]
  let tail_current_i_ua = 1e6*mean(current[first,last])
  let current = @m.xsh_q_tail.xm.msky130_fd_pr__nfet_01v8[id]
  let tail_current_q_ua = 1e6*mean(current[first,last])
  echo "{$tag}tail_current_i_ua = $&tail_current_i_ua"
  echo "{$tag}tail_current_q_ua = $&tail_current_q_ua"
  let vrfb_mv = 1e3*mean(v(xdut.vrfb))
  let tail_i_node_mv = 1e3*mean(v(xdut.xcore.xmix_i_tail))
  echo "{$tag}vrfb_mv = $&vrfb_mv"
  echo "{$tag}tail_node_mv = $&tail_i_node_mv"
  echo "{$tag}tail_margin_mv = $&tail_margin_mv"
  echo "{$tag}stack_margin_mv = $&stack_margin_mv"
end
.endc
.end
