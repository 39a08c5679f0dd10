* =============================================================================
* gain_switch.spice  mixer-input bias resistor with low- and mid-gain shunts
* =============================================================================

.subckt gain_switch rf vrfb low_gain mid_gain vdd vss

* -----------------------------------------------------------------------------
* Bias resistor
* -----------------------------------------------------------------------------
* 450 ohm, same width as the mixer loads
Xrb      rf     vrfb   vss         sky130_fd_pr__res_high_po  w=2.85 l=2.7

* -----------------------------------------------------------------------------
* Shunt switch
* -----------------------------------------------------------------------------
* Msw is referenced to vss through Csw instead of sitting across R_B. With its
* source on vrfb (near 1.0 V at ss_cold) the gate drive vdd - vrfb stays under
* the lvt threshold, and three sizings missed a 12 dB step there.

* 5.8 pF as four 27 um units, because the kit's generator stops at 30 um a side.
* 13 ohm at 2.44 GHz, 5.2 pF at cap low.
Xcsw_1   rf     shunt              sky130_fd_pr__cap_mim_m3_1 w=27   l=27
Xcsw_2   rf     shunt              sky130_fd_pr__cap_mim_m3_1 w=27   l=27
Xcsw_3   rf     shunt              sky130_fd_pr__cap_mim_m3_1 w=27   l=27
Xcsw_4   rf     shunt              sky130_fd_pr__cap_mim_m3_1 w=27   l=27

* R_on 23 ohm at ss_cold, 37 ohm at ss_hot, 24 ohm at tt
Xsw      shunt  gate   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8  pd=31.74 ps=42.32

* Bleed to vss, 54 kohm at tt, 0.31 us with Csw. Without it shunt follows rf up
* at enable, and the first change to low gain then pulls rf and vrfb down and
* starves the mixers.
Xbleed_1 shunt   bleed_1 vss       sky130_fd_pr__res_high_po  w=0.35 l=12.5
Xbleed_2 bleed_1 bleed_2 vss       sky130_fd_pr__res_high_po  w=0.35 l=12.5
Xbleed_3 bleed_2 bleed_3 vss       sky130_fd_pr__res_high_po  w=0.35 l=12.5
Xbleed_4 bleed_3 vss     vss       sky130_fd_pr__res_high_po  w=0.35 l=12.5

* -----------------------------------------------------------------------------
* Mid-gain branch
* -----------------------------------------------------------------------------
* The branch is kept resistive at 2.44 GHz, because a capacitive shunt detunes
* the tank and tilts the gain across the band instead of lowering it. It comes
* to about 205 - j43 ohm at tt against R_HG of 260 to 290 ohm, which gives near
* 7 dB of step with the core extracted. The schematic alone shows 1.4 to 1.7 dB
* less, because its tank is tuned for the extracted capacitance on rf.

* one unit, 1.5 pF, -j43 ohm at 2.44 GHz
Xcmid    rf       mid_cap          sky130_fd_pr__cap_mim_m3_1 w=27   l=27

* 175 ohm, most of the branch, so that the switch spread moves the step little
Xrmid    mid_cap  mid_drain vss    sky130_fd_pr__res_high_po  w=5.73 l=1.85

* R_on 30 ohm at tt, 55 ohm at ss_hot and 19 ohm at ff_cold
Xmid     mid_drain mid_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Bleed to vss, as for Msw. It holds the MIM's bottom plate through Xrmid, so
* no change to mid gain after enable pulls rf down.
Xbmid_1  mid_drain mbleed_1 vss    sky130_fd_pr__res_high_po  w=0.35 l=12.5
Xbmid_2  mbleed_1  mbleed_2 vss    sky130_fd_pr__res_high_po  w=0.35 l=12.5
Xbmid_3  mbleed_2  mbleed_3 vss    sky130_fd_pr__res_high_po  w=0.35 l=12.5
Xbmid_4  mbleed_3  vss      vss    sky130_fd_pr__res_high_po  w=0.35 l=12.5

* -----------------------------------------------------------------------------
* Gate drivers
* -----------------------------------------------------------------------------
* Msw follows low_gain through two inverters
Xin_n    mode_n low_gain vss vss   sky130_fd_pr__nfet_01v8    w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
Xin_p    mode_n low_gain vdd vdd   sky130_fd_pr__pfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xdrv_n   gate   mode_n   vss vss   sky130_fd_pr__nfet_01v8    w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
Xdrv_p   gate   mode_n   vdd vdd   sky130_fd_pr__pfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* The mid switch is on for mid_gain and not low_gain, so a low-gain pin keeps
* exactly the shunt that it had without the mid branch.
Xmi_n    mid_n    mid_gain vss vss sky130_fd_pr__nfet_01v8    w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
Xmi_p    mid_n    mid_gain vdd vdd sky130_fd_pr__pfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* NOR of low_gain and mid_n
Xnor_na  mid_gate low_gain vss vss sky130_fd_pr__nfet_01v8    w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
Xnor_nb  mid_gate mid_n    vss vss sky130_fd_pr__nfet_01v8    w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
Xnor_pa  nor_mid  low_gain vdd vdd sky130_fd_pr__pfet_01v8    w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xnor_pb  mid_gate mid_n    nor_mid vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

.ends gain_switch
