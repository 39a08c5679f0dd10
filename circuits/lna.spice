* =============================================================================
* lna.spice          cascode LNA, inductive degeneration
* =============================================================================

.subckt lna rfin lna_in gate source lna_out iref_lna vdd vss

* -----------------------------------------------------------------------------
* Input DC block
* -----------------------------------------------------------------------------
* 4.0 pF in four units of at most 30 um, 16 ohm in band, small beside Lg.
* The bottom plates sit on rfin, the node of lower impedance.
XCin1   lna_in   rfin     sky130_fd_pr__cap_mim_m3_1 w=22.12 l=22.12
XCin2   lna_in   rfin     sky130_fd_pr__cap_mim_m3_1 w=22.12 l=22.12
XCin3   lna_in   rfin     sky130_fd_pr__cap_mim_m3_1 w=22.12 l=22.12
XCin4   lna_in   rfin     sky130_fd_pr__cap_mim_m3_1 w=22.12 l=22.12

* -----------------------------------------------------------------------------
* Common source and cascode
* -----------------------------------------------------------------------------
* M1 is longer than minimum on purpose. At 0.35 um its own Cgs resonates with
* Lg and Ls and sets the 50 ohm real part, so no extra gate capacitor is needed.
* M1 and M2 share one diffusion, M1's outer strips on the cascode node. Junction
* areas are those of the drawn 0.33 um strips, the shared strip split evenly.
XM1     cascode  gate     source   vss      sky130_fd_pr__nfet_01v8
+       w=208.8  l=0.35   nf=58
+       ad=35.05 as=34.45 pd=231.87 ps=227.94
*       gm/ID 13.5, 6.2 uA/um, fT 7.3 GHz

XM2     lna_out  vdd      cascode  vss      sky130_fd_pr__nfet_01v8
+       w=122.4  l=0.15   nf=34
+       ad=20.20 as=20.79 pd=133.62 ps=137.55
*       gm/ID 13, 10.9 uA/um, fT 31 GHz

* -----------------------------------------------------------------------------
* Gate bias
* -----------------------------------------------------------------------------
* Mb is one finger of M1, drawn beside it on the same orientation, so M1
* carries 58 times iref_lna (57.8 times at tt, schematic and extracted alike).
XMb     iref_lna iref_lna vss      vss      sky130_fd_pr__nfet_01v8
+       w=3.6    l=0.35   nf=1
+       ad=1.19  as=1.19  pd=7.86   ps=7.86
*       one finger of M1, 20 uA

* Magic's generator draws res_high_po only at the kit widths, so Rg is 0.69 um
* wide at the length that gives the 9.89 kohm of w = 1, l = 30 at tt.
XRg     iref_lna lna_in   vss      sky130_fd_pr__res_high_po w=0.69 l=20.375
*       10 kohm, fed at lna_in so its noise sees only C_in and the source

.ends lna
