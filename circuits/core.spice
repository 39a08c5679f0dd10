* =============================================================================
* core.spice         I and Q mixers with gain switch
* =============================================================================

.include gain_switch.spice
.include mixer.spice

.subckt core lna_out vrfb vbn vbp vlo_ip vlo_in vlo_qp vlo_qn lo_ip lo_in lo_qp lo_qn
+ low_gain if_ip if_in if_qp if_qn vdd vss

* -----------------------------------------------------------------------------
* Coupling and decoupling
* -----------------------------------------------------------------------------
* 3 pF, 22 ohm at 2.44 GHz in series with R_B
Xcc      lna_out rf                sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
* 2 x 5 pF, one under each mixer
Xdec_i   vrfb    vss               sky130_fd_pr__cap_mim_m3_1 w=50   l=50
Xdec_q   vrfb    vss               sky130_fd_pr__cap_mim_m3_1 w=50   l=50

* -----------------------------------------------------------------------------
* Gain switch and mixers
* -----------------------------------------------------------------------------
Xgain    rf vrfb low_gain vdd vss                                        gain_switch
Xmix_i   rf vrfb vbn vbp vlo_ip vlo_in lo_ip lo_in if_ip if_in vdd vss   mixer
Xmix_q   rf vrfb vbn vbp vlo_qp vlo_qn lo_qp lo_qn if_qp if_qn vdd vss   mixer

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* 30 um, 1 via
Cw_lna_out lna_out vss  8f
* 150 um to both RF pairs and the switch, 4 vias
Cw_rf      rf      vss  35f
* 200 um, 6 vias
Cw_vrfb    vrfb    vss  50f
* 150 um, 4 vias
Cw_vbn     vbn     vss  35f
Cw_vbp     vbp     vss  35f
* 80 um, 2 vias
Cw_vlo_ip  vlo_ip  vss  18f
Cw_vlo_in  vlo_in  vss  18f
Cw_vlo_qp  vlo_qp  vss  18f
Cw_vlo_qn  vlo_qn  vss  18f
Cw_lo_ip   lo_ip   vss  18f
Cw_lo_in   lo_in   vss  18f
Cw_lo_qp   lo_qp   vss  18f
Cw_lo_qn   lo_qn   vss  18f
* 50 um, 2 vias
Cw_if_ip   if_ip   vss  15f
Cw_if_in   if_in   vss  15f
Cw_if_qp   if_qp   vss  15f
Cw_if_qn   if_qn   vss  15f
* 60 um, 2 vias
Cw_low_gain low_gain vss 16f

.ends core
