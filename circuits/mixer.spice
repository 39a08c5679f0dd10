* =============================================================================
* mixer.spice        double-balanced Gilbert mixer with PMOS bleed
* =============================================================================

.subckt mixer rf vrfb vbn vbp vlo_p vlo_n lo_p lo_n if_p if_n vdd vss

* -----------------------------------------------------------------------------
* Tail and RF pair
* -----------------------------------------------------------------------------
* 16x the vbn reference, gm/ID 11, 5.9 uA/um, Vdsat 0.14 V at tt
Xtail    tail  vbn   vss   vss   sky130_fd_pr__nfet_01v8   w=64  l=0.5   nf=16 ad=9.28  as=10.44 pd=68.64 ps=77.22

* gm/ID 16, 3.9 uA/um, fT 15 GHz at tt
Xrf_p    drain_p rf    tail  vss sky130_fd_pr__nfet_01v8   w=48  l=0.15  nf=8  ad=6.96  as=8.7   pd=50.32 ps=62.9
Xrf_n    drain_n vrfb  tail  vss sky130_fd_pr__nfet_01v8   w=48  l=0.15  nf=8  ad=6.96  as=8.7   pd=50.32 ps=62.9

* -----------------------------------------------------------------------------
* Bleed sources
* -----------------------------------------------------------------------------
* 10x the vbp reference, 1.9 uA/um, gm/ID 8 keeps their noise current low
Xbleed_p drain_p vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=50  l=1     nf=10 ad=7.25  as=8.7   pd=52.9  ps=63.48
Xbleed_n drain_n vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=50  l=1     nf=10 ad=7.25  as=8.7   pd=52.9  ps=63.48

* -----------------------------------------------------------------------------
* Switching quad
* -----------------------------------------------------------------------------
* gm/ID 16 at balance, 5.8 uA/um, fT 22 GHz at tt
Xsw_1    if_n  gate_p drain_p vss  sky130_fd_pr__nfet_01v8 w=8   l=0.15  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16
Xsw_2    if_p  gate_n drain_p vss  sky130_fd_pr__nfet_01v8 w=8   l=0.15  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16
Xsw_3    if_p  gate_p drain_n vss  sky130_fd_pr__nfet_01v8 w=8   l=0.15  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16
Xsw_4    if_n  gate_n drain_n vss  sky130_fd_pr__nfet_01v8 w=8   l=0.15  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16

* -----------------------------------------------------------------------------
* LO coupling and gate bias
* -----------------------------------------------------------------------------
* 1 pF, about 30 times the gate node, 0.3 dB of LO loss. The bottom plate
* sits on the 50 ohm LO pin.
Xclo_p   gate_p lo_p               sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xclo_n   gate_n lo_n               sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* 10 kohm, 16 MHz corner with C_lo
Xrlo_p   vlo_p gate_p vss          sky130_fd_pr__res_high_po  w=0.69 l=20
Xrlo_n   vlo_n gate_n vss          sky130_fd_pr__res_high_po  w=0.69 l=20

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* 1.5 kohm, 2.85 um wide because the head term dominates their mismatch
Xload_p  vdd   if_p   vss          sky130_fd_pr__res_high_po  w=2.85 l=12
Xload_n  vdd   if_n   vss          sky130_fd_pr__res_high_po  w=2.85 l=12

.ends mixer
