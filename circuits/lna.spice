* =============================================================================
* lna.spice          cascode LNA, inductive degeneration
* =============================================================================

.subckt lna rfin lna_in gate source lna_out iref_lna vdd vss

* -----------------------------------------------------------------------------
* Input DC block
* -----------------------------------------------------------------------------
XCin    rfin     lna_in   sky130_fd_pr__cap_mim_m3_1 w=44.42 l=44.42
*       4.0 pF, 16 ohm in band, small beside Lg

* -----------------------------------------------------------------------------
* Common source and cascode
* -----------------------------------------------------------------------------
* M1 is longer than minimum on purpose. At 0.35 um its own Cgs resonates with
* Lg and Ls and sets the 50 ohm real part, so no extra gate capacitor is needed.
XM1     cascode  gate     source   vss      sky130_fd_pr__nfet_01v8
+       w=208.8  l=0.35   nf=58
+       ad=30.28 as=31.32 pd=225.62 ps=233.4
*       gm/ID 13.5, 6.2 uA/um, fT 7.3 GHz

XM2     lna_out  vdd      cascode  vss      sky130_fd_pr__nfet_01v8
+       w=122.4  l=0.15   nf=34
+       ad=17.75 as=18.79 pd=132.26 ps=140.04
*       gm/ID 13, 10.9 uA/um, fT 31 GHz

* -----------------------------------------------------------------------------
* Gate bias
* -----------------------------------------------------------------------------
* Mb is one finger of M1. In the kit model the wide multi-finger device
* carries about 10% more than 58 single fingers, so 58 fingers give 1.3 mA.
XMb     iref_lna iref_lna vss      vss      sky130_fd_pr__nfet_01v8
+       w=3.6    l=0.35   nf=1
+       ad=1.04  as=1.04  pd=7.78   ps=7.78
*       one finger of M1, 20 uA

XRg     iref_lna lna_in   vss      sky130_fd_pr__res_high_po w=1 l=30
*       10 kohm, fed at lna_in so its noise sees only C_in and the source

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_cascode   cascode   vss  12f
Cw_gate      gate      vss  16f
Cw_source    source    vss  16f
Cw_lna_in    lna_in    vss  13f
Cw_iref_lna  iref_lna  vss  12f
Cw_lna_out   lna_out   vss  9f

.ends lna
