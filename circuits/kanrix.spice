* =============================================================================
* kanrix.spice       Kanrix receive front end, top level
* =============================================================================

.include coil.spice
.include lna.spice
.include bias.spice
.include core.spice
.include highpass.spice

.subckt kanrix rfin lo_ip lo_in lo_qp lo_qn low_gain mid_gain low_power enable if_ip if_in if_qp if_qn vdd vss

* -----------------------------------------------------------------------------
* LNA and its coils
* -----------------------------------------------------------------------------
Xlna    rfin lna_in gate source lna_out iref_lna vdd vss  lna
Xlg     lna_in  gate     coil  l=9.0n
Xls     source  vss      coil  l=1.05n
Xld     vdd     lna_out  coil  l=10.4n

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
Xbias   enable low_power iref_lna vbn vbn_mix vbp vrfb vlo vcm vcm_fast window window_b vdd vss  bias

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------
* All four LO-gate bias ports join vlo here. They are separate core ports so
* that a static LO can be applied to the core alone.
Xcore   lna_out vrfb vbn_mix vbp vlo vlo vlo vlo lo_ip lo_in lo_qp lo_qn low_gain mid_gain
+       mix_ip mix_in mix_qp mix_qn vdd vss  core

* -----------------------------------------------------------------------------
* IF coupling
* -----------------------------------------------------------------------------
Xhp_i   mix_ip mix_in if_ip if_in vcm vcm_fast window window_b vss  highpass
Xhp_q   mix_qp mix_qn if_qp if_qn vcm vcm_fast window window_b vss  highpass

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* rfin carries the pad and its route. Coil and LNA nets carry their own in lna.spice.
Cw_rfin      rfin      vss  100f
Cw_lna_out   lna_out   vss  25f
Cw_vbn_mix   vbn_mix   vss  35f
Cw_vbp       vbp       vss  35f
Cw_vrfb      vrfb      vss  35f
Cw_vlo       vlo       vss  35f
Cw_vcm       vcm       vss  45f
Cw_vcm_fast  vcm_fast  vss  45f
Cw_window    window    vss  45f
Cw_window_b  window_b  vss  45f
Cw_lo_ip     lo_ip     vss  30f
Cw_lo_in     lo_in     vss  30f
Cw_lo_qp     lo_qp     vss  30f
Cw_lo_qn     lo_qn     vss  30f
.ends kanrix
