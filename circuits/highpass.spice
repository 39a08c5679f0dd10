* =============================================================================
* highpass.spice     IF coupling and output bias
* =============================================================================

.subckt highpass inp inn outp outn vcm vcm_fast window window_b vss

* coupling capacitors
* 20.0 pF each, corner 13 kHz with R_hp at typical. Twelve 28.7 um MIM units,
* because the kit's generator stops at 30 um a side. Top plate on the output,
* so the bottom plate's capacitance to the substrate loads the mixer.
XChp_p1  outp  inp   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_p2  outp  inp   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_p3  outp  inp   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_p4  outp  inp   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_p5  outp  inp   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_p6  outp  inp   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_p7  outp  inp   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_p8  outp  inp   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_p9  outp  inp   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_p10 outp  inp   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_p11 outp  inp   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_p12 outp  inp   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_n1  outn  inn   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_n2  outn  inn   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_n3  outn  inn   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_n4  outn  inn   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_n5  outn  inn   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_n6  outn  inn   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_n7  outn  inn   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_n8  outn  inn   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_n9  outn  inn   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_n10 outn  inn   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_n11 outn  inn   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XChp_n12 outn  inn   sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7

* bias resistors
* 0.69 um res_xhigh_po, 190 um long, about 600 kohm at typical for the 13 kHz
* corner with C_hp. Drawn as one device folded into four segments, because
* separate series devices left an inner node that made ngspice's operating
* point overflow in half or more of the mismatch samples. Magic extracts the
* folded body as 190.01 um.
XRhp_p   outp  vcm   vss  sky130_fd_pr__res_xhigh_po w=0.69 l=190
XRhp_n   outn  vcm   vss  sky130_fd_pr__res_xhigh_po w=0.69 l=190

* fast-settle switches
* Each shorts its pin to vcm_fast during the window. lvt in an isolated p-well
* with the body on vcm_fast, so that it still conducts at ss_cold, where both
* ends sit at vcm and a body on vss leaves no overdrive. vcm_fast falls by up
* to 0.4 V when its source opens, which leaves these junctions reversed.
* 75 ohm at tt, 170 ohm at ss_hot. The deep n-well and its ring are tied to
* vcm_fast as well, so no well junction of the block can be forward-biased.
XMset_p  outp  window    vcm_fast vcm_fast  sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8  pd=31.74 ps=42.32
XMset_n  outn  window    vcm_fast vcm_fast  sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8  pd=31.74 ps=42.32
* Dummies on the pins take back the channel charge that each switch leaves on
* its pin when the window closes. Two thirds of the switch rather than half,
* because window_b rises after the switch is off and the pin side then takes
* more than half of its charge.
XMdum_p  outp  window_b  outp  vcm_fast sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
XMdum_n  outn  window_b  outn  vcm_fast sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74

.ends highpass
