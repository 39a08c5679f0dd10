* =============================================================================
* core.spice         I and Q mixers with gain switch
* =============================================================================

.include gain_switch.spice
.include mixer.spice

.subckt core lna_out vrfb vbn vbp vlo_ip vlo_in vlo_qp vlo_qn lo_ip lo_in lo_qp lo_qn
+ low_gain mid_gain if_ip if_in if_qp if_qn vdd vss

* -----------------------------------------------------------------------------
* Coupling and decoupling
* -----------------------------------------------------------------------------
* Every MIM is split into 27 um units, because the kit's generator stops at 30 um.
* C_c 2.9 pF, 22 ohm at 2.44 GHz in series with R_B
Xcc_1    lna_out rf                sky130_fd_pr__cap_mim_m3_1 w=27   l=27
Xcc_2    lna_out rf                sky130_fd_pr__cap_mim_m3_1 w=27   l=27

* vrfb decoupling, 8.7 pF, three units beside each mixer
Xdec_i1  vrfb    vss               sky130_fd_pr__cap_mim_m3_1 w=27   l=27
Xdec_i2  vrfb    vss               sky130_fd_pr__cap_mim_m3_1 w=27   l=27
Xdec_i3  vrfb    vss               sky130_fd_pr__cap_mim_m3_1 w=27   l=27
Xdec_q1  vrfb    vss               sky130_fd_pr__cap_mim_m3_1 w=27   l=27
Xdec_q2  vrfb    vss               sky130_fd_pr__cap_mim_m3_1 w=27   l=27
Xdec_q3  vrfb    vss               sky130_fd_pr__cap_mim_m3_1 w=27   l=27

* -----------------------------------------------------------------------------
* Gain switch and mixers
* -----------------------------------------------------------------------------
Xgain    rf vrfb low_gain mid_gain vdd vss                               gain_switch
Xmix_i   rf vrfb vbn vbp vlo_ip vlo_in lo_ip lo_in if_ip if_in vdd vss   mixer
Xmix_q   rf vrfb vbn vbp vlo_qp vlo_qn lo_qp lo_qn if_qp if_qn vdd vss   mixer

.ends core
