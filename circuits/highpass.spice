* =============================================================================
* highpass.spice     IF coupling and output bias
* =============================================================================

.subckt highpass inp inn outp outn vcm vcm_fast window window_b vss

* coupling capacitors
* 100 x 100 um MIM, 20 pF, corner 13 kHz with R_hp at typical
XChp_p  inp   outp  sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XChp_n  inn   outn  sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* bias resistors
* 0.69 um res_xhigh_po, 190 um long, about 600 kohm at typical
XRhp_p  outp  vcm   vss  sky130_fd_pr__res_xhigh_po w=0.69 l=190
XRhp_n  outn  vcm   vss  sky130_fd_pr__res_xhigh_po w=0.69 l=190

* fast-settle switches
* Each shorts its pin to vcm_fast during the window. lvt in an isolated p-well
* with the body on vcm_fast, so that it still conducts at ss_cold, where both
* ends sit at vcm and a body on vss leaves no overdrive. vcm_fast falls by up
* to 0.4 V when its source opens, which leaves these junctions reversed.
* 75 ohm at tt, 170 ohm at ss_hot.
XMset_p  outp  window    vcm_fast vcm_fast  sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8  pd=31.74 ps=42.32
XMset_n  outn  window    vcm_fast vcm_fast  sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8  pd=31.74 ps=42.32
* Dummies on the pins take back the channel charge that each switch leaves on
* its pin when the window closes. Two thirds of the switch rather than half,
* because window_b rises after the switch is off and the pin side then takes
* more than half of its charge.
XMdum_p  outp  window_b  outp  vcm_fast sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
XMdum_n  outn  window_b  outn  vcm_fast sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74

* wire loads
* 60 um from the mixer and one via stack, 120 um to the pin and one via stack
Cw_inp     inp      vss  11f
Cw_inn     inn      vss  11f
Cw_outp    outp     vss  17f
Cw_outn    outn     vss  17f
* 80 um of window routes along the switches and one via stack
Cw_vcm_fast vcm_fast vss  13f
Cw_window  window   vss  13f
Cw_window_b window_b vss  13f
.ends highpass
