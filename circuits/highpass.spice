* =============================================================================
* highpass.spice     IF coupling and output bias
* =============================================================================

.subckt highpass inp inn outp outn vcm vss

* coupling capacitors
* 100 x 100 um MIM, 20 pF, corner 13 kHz with R_hp at typical
XChp_p  inp   outp  sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XChp_n  inn   outn  sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* bias resistors
* 0.69 um res_xhigh_po, 190 um long, about 600 kohm at typical
XRhp_p  outp  vcm   vss  sky130_fd_pr__res_xhigh_po w=0.69 l=190
XRhp_n  outn  vcm   vss  sky130_fd_pr__res_xhigh_po w=0.69 l=190

* wire loads
* 60 um from the mixer and one via stack, 120 um to the pin and one via stack
Cw_inp   inp   vss  11f
Cw_inn   inn   vss  11f
Cw_outp  outp  vss  17f
Cw_outn  outn  vss  17f
.ends highpass
