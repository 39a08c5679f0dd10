* =============================================================================
* frontend.spice     front end wired at bench level
* =============================================================================

* The blocks are wired as in circuits/kanrix.spice, but at bench level, so that
* a bench reaches the loop node vbn and the LNA output. viref reads the LNA
* reference current and vlna_out the current into the LNA output.

.include ../circuits/kanrix.spice

xbias    enable low_power iref_bias vbn vbn_mix vbp vrfb vlo vcm vcm_fast window window_b vdd 0  bias
viref    iref_bias iref_lna 0
xlna     rfin lna_in gate source lna_pin iref_lna vdd 0  lna
vlna_out lna_out lna_pin 0
xlg      lna_in  gate     coil  l=9.0n
xls      source  0        coil  l=1.05n
xld      vdd     lna_out  coil  l=10.4n
xcore    lna_out vrfb vbn_mix vbp vlo vlo vlo vlo lo_ip lo_in lo_qp lo_qn low_gain mid_gain
+        mix_ip mix_in mix_qp mix_qn vdd 0  core
xhp_i    mix_ip mix_in if_ip if_in vcm vcm_fast window window_b 0  highpass
xhp_q    mix_qp mix_qn if_qp if_qn vcm vcm_fast window window_b 0  highpass

* wire loads of the top level
cw_rfin      rfin      0  100f
cw_lna_out   lna_out   0  25f
cw_vbn_mix   vbn_mix   0  35f
cw_vbp       vbp       0  35f
cw_vrfb      vrfb      0  35f
cw_vlo       vlo       0  35f
cw_vcm       vcm       0  45f
cw_vcm_fast  vcm_fast  0  45f
cw_window    window    0  45f
cw_window_b  window_b  0  45f
cw_lo_ip     lo_ip     0  30f
cw_lo_in     lo_in     0  30f
cw_lo_qp     lo_qp     0  30f
cw_lo_qn     lo_qn     0  30f

* IF loads
cif_ip   if_ip  0  1p
cif_in   if_in  0  1p
cif_qp   if_qp  0  1p
cif_qn   if_qn  0  1p
