* =============================================================================
* bias.spice          constant-gm bias with start-up and replicas
* =============================================================================

.subckt bias enable low_power iref_lna vbn vbn_mix vbp vrfb vlo vcm vcm_fast window window_b vdd vss

* -----------------------------------------------------------------------------
* Enable buffer
* -----------------------------------------------------------------------------
xmpinv1   disable    enable     vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmninv1   disable    enable     vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmpinv2   enable_int disable    vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmninv2   enable_int disable    vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* Low-power buffer and the switched legs' gate
* -----------------------------------------------------------------------------
xmplpinv1 full_power low_power  vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmnlpinv1 full_power low_power  vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmplpinv2 low_int    full_power vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmnlpinv2 low_int    full_power vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
* pgate_sw follows pgate in full power and sits at vdd in low power. A
* transmission gate, because pgate lies between 0.3 V (ss_cold) and 1 V.
* It carries no DC current, so minimum devices do.
xmnlppass pgate_sw   full_power pgate      vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmplppass pgate_sw   low_int    pgate      vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmplpoff  pgate_sw   full_power vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* Beta multiplier
* -----------------------------------------------------------------------------
* gm/ID 10, 1.24 uA/um. |VGS| reaches 1.30 V at ss_cold and leaves 0.25 V on xmnwide.
* Four 5 um fingers each, common-centroid with dummies
xmpmirror vbn        pgate      vdd        vdd  sky130_fd_pr__pfet_01v8    w=20    l=1     nf=4  ad=2.9     as=4.35    pd=21.16  ps=31.74
xmpdiode  pgate      pgate      vdd        vdd  sky130_fd_pr__pfet_01v8    w=20    l=1     nf=4  ad=2.9     as=4.35    pd=21.16  ps=31.74
* vbn reference, gm/ID 11.6, 6.2 uA/um
xmnref    vbn        vbn        vss        vss  sky130_fd_pr__nfet_01v8    w=4     l=0.5   nf=1  ad=1.16    as=1.16    pd=8.58   ps=8.58
* K = 4 as four fingers of the reference, gm/ID 18
xmnwide   pgate      vbn        loopsource vss  sky130_fd_pr__nfet_01v8    w=16    l=0.5   nf=4  ad=2.32    as=3.48    pd=17.16  ps=25.74
* 3.3 kohm sets 25 uA at tt. 1.41 um is the kit generator's width nearest 1 um,
* and 13.03 um keeps the loop current at tt within 0.2% of a 1 x 8.9 um unit.
xrdegen   loopsource vss        vss             sky130_fd_pr__res_high_po  w=1.41  l=13.03

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* Pulls pgate down while vbn is low. L = 0.5 keeps its leakage near 15 pA at ff, 105 C.
xmstart   pgate      kick       vss        vss  sky130_fd_pr__nfet_01v8    w=1     l=0.5   nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
* holds kick at 20 mV (tt) against the pull-up
xmsense   kick       vbn        vss        vss  sky130_fd_pr__nfet_01v8    w=1     l=1     nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
* 0.7 uA (tt) to 1.3 uA (ff_cold). L stays at 15 because the ss pfet bin at L = 20
* fails the BSIM4 parameter check (negative Pclm).
xmpull    kick       vss        pullup     vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=15    nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmpullen  pullup     disable    vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmkickoff kick       disable    vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* LNA reference current
* -----------------------------------------------------------------------------
* 18 uA at tt, 12.6 uA (ff_cold) to 26.7 uA (ss_hot). The mirror is 0.78 of the
* loop rather than 0.8, so the constant-gm spread stays within 40% of 20 uA.
* Two equal legs, the second off in low power, each two fingers interleaved
* with the other leg's. The kit's threshold moves with the finger width, so
* 3.67 um fingers are set from the operating point, and hold the LNA current
* at tt within 0.2% of its design value.
xmpiref   iref_lna   pgate      vdd        vdd  sky130_fd_pr__pfet_01v8    w=7.34  l=1     nf=2  ad=1.064   as=2.129   pd=7.92   ps=15.84
xmpirefsw iref_lna   pgate_sw   vdd        vdd  sky130_fd_pr__pfet_01v8    w=7.34  l=1     nf=2  ad=1.064   as=2.129   pd=7.92   ps=15.84

* -----------------------------------------------------------------------------
* Mixer tail reference
* -----------------------------------------------------------------------------
* A copy of the loop's vbn diode on its own net, so that the tails (16x)
* halve in low power while the loop stays at 25 uA. Two legs of about half
* the loop mirror, the second off in low power. Two 5 um fingers each, the
* loop mirror's finger, so the two legs carry the loop current exactly.
xmpmix    vbn_mix    pgate      vdd        vdd  sky130_fd_pr__pfet_01v8    w=10    l=1     nf=2  ad=1.45    as=2.9     pd=10.58  ps=21.16
xmpmixsw  vbn_mix    pgate_sw   vdd        vdd  sky130_fd_pr__pfet_01v8    w=10    l=1     nf=2  ad=1.45    as=2.9     pd=10.58  ps=21.16
xmnmix    vbn_mix    vbn_mix    vss        vss  sky130_fd_pr__nfet_01v8    w=4     l=0.5   nf=1  ad=1.16    as=1.16    pd=8.58   ps=8.58

* -----------------------------------------------------------------------------
* vbp reference
* -----------------------------------------------------------------------------
* 10 uA. 1.8 um rather than 1.6 um, because the narrow device carries less per um.
* On vbn_mix, so that each bleed stays a quarter of its tail in low power.
xmnvbp    vbp        vbn_mix    vss        vss  sky130_fd_pr__nfet_01v8    w=1.8   l=0.5   nf=1  ad=0.522   as=0.522   pd=4.18   ps=4.18
* bleed slice, gm/ID 8, 1.95 uA/um
xmpvbp    vbp        vbp        vdd        vdd  sky130_fd_pr__pfet_01v8    w=5     l=1     nf=1  ad=1.45    as=1.45    pd=10.58  ps=10.58

* -----------------------------------------------------------------------------
* vrfb replica
* -----------------------------------------------------------------------------
* 25 uA, the loop's current. vrfb is the slice's Vgs plus the current through
* the tail resistors, so every unit keeps 1.25 uA/um in the pfet, 4.2 uA/um in
* the slice and 12.5 uA a tail resistor, and vrfb keeps its level. 20.6 um in
* four fingers makes up for the replica's lower Vds than the diode's, and
* holds vrfb at tt within 1 mV of a single 20 um device on a 20 um diode.
xmprfb    vrfb       pgate      vdd        vdd  sky130_fd_pr__pfet_01v8    w=20.6  l=1     nf=4  ad=2.987   as=4.4805  pd=21.76  ps=32.64
* RF-pair slice, gm/ID 17, 4.2 uA/um
xmnrfb    vrfb       vrfb       tail       vss  sky130_fd_pr__nfet_01v8    w=6     l=0.15  nf=2  ad=0.87    as=1.74    pd=7.16   ps=14.32
* 2 x 21 kohm stand in for the tail slice. A saturated slice fed from a mirror has
* no defined drain voltage, while this drop tracks the tail overdrive under constant gm.
xrtail1   tail       vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=20
xrtail2   tail       vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=20

* -----------------------------------------------------------------------------
* vrfb boost during the settle window
* -----------------------------------------------------------------------------
* A second unit of 75 uA at the same density, joined to vrfb only while the
* window is open, slews the decoupling and the gain switch's MIMs at enable.
* At its own level it carries only the mismatch current through the join.
xmpboost  vrfb_boost boost_gate vdd        vdd  sky130_fd_pr__pfet_01v8    w=61.8  l=1     nf=12 ad=8.961   as=10.4545 pd=65.28  ps=76.16
xmnboost  vrfb_boost vrfb_boost boost_tail vss  sky130_fd_pr__nfet_01v8    w=18    l=0.15  nf=6  ad=2.61    as=3.48    pd=21.48  ps=28.64
xrboost1  boost_tail vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=20
xrboost2  boost_tail vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=20
xrboost3  boost_tail vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=20
xrboost4  boost_tail vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=20
xrboost5  boost_tail vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=20
xrboost6  boost_tail vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=20

* The join follows window, and the boost's gate follows source_on, which
* falls 5 to 13 ns later, so the join opens while both units still sit at
* their level. The nfet carries the slew from 0 V at enable. At the settled
* 0.92 to 1.08 V an nfet is off, and a standard pfet with its body on vdd
* gives 36 kohm at ss_cold, so the pfet is lvt (about 0.6 kohm there).
xmnjoin   vrfb_boost window     vrfb       vss  sky130_fd_pr__nfet_01v8    w=4     l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58   ps=8.58
xmpjoin   vrfb_boost window_b   vrfb       vdd  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.35  nf=4  ad=3.48    as=5.22    pd=26.32  ps=39.48

* The boost turns off by its gate, pulled to vdd after the window
xmnbstpg  boost_gate source_on  pgate      vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmpbstpg  boost_gate source_off pgate      vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmpbstoff boost_gate source_on  vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* vlo replica
* -----------------------------------------------------------------------------
* 50 uA, one whole quad device at balance. 41.2 um in the replica row's 5.15 um
* fingers holds vlo at tt within 1 mV of a single 40 um device on a 20 um diode.
xmplo     vlo        pgate      vdd        vdd  sky130_fd_pr__pfet_01v8    w=41.2  l=1     nf=8  ad=5.974   as=7.467   pd=43.52  ps=54.4
* switch replica, gm/ID 16, 6.2 uA/um
xmnlo     vlo        vlo        rfdrain    vss  sky130_fd_pr__nfet_01v8    w=8     l=0.15  nf=2  ad=1.16    as=2.32    pd=8.58   ps=17.16
* 4 x 36 kohm put the RF-pair drain near 0.45 V (tt)
xrdrain1  rfdrain    vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=35
xrdrain2  rfdrain    vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=35
xrdrain3  rfdrain    vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=35
xrdrain4  rfdrain    vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=35

* -----------------------------------------------------------------------------
* Power-down
* -----------------------------------------------------------------------------
xmoffpg   pgate      enable_int vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmoffbp   vbp        enable_int vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmoffbn   vbn        disable    vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmoffbnm  vbn_mix    disable    vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmoffrfb  vrfb       disable    vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmofflo   vlo        disable    vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmoffiref iref_lna   disable    vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* Common-mode divider
* -----------------------------------------------------------------------------
* 3 uA at tt, off at power-down. Each lvt switch sits between its resistor and
* vcm in its own isolated p-well with the body on its source, so both legs drop
* the same and vcm stays at the resistor ratio.
* Each leg is three chains of three 0.35 x 300 um units, the resistance of one
* unit over 945 um2. With the window source's 2 x 2 legs this puts the sigma
* of the two levels' difference at 1.28 mV (1.8 V, body mismatch 3.47%/sqrt(WL)
* with the kit's head term), and at 0.83 mV with the kit's own 2.06%/sqrt(WL).
* Each unit is two 150 um bars joined at one end, so that the legs interleave
* in one row of bars. The second head adds under 1% to a unit's sigma.
* top leg
xrcmt1a1 vdd        cmt1a_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt1a2 cmt1a_turn cmt1a      vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt1b1 cmt1a      cmt1b_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt1b2 cmt1b_turn cmt1b      vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt1c1 cmt1b      cmt1c_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt1c2 cmt1c_turn cm_top     vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt2a1 vdd        cmt2a_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt2a2 cmt2a_turn cmt2a      vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt2b1 cmt2a      cmt2b_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt2b2 cmt2b_turn cmt2b      vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt2c1 cmt2b      cmt2c_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt2c2 cmt2c_turn cm_top     vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt3a1 vdd        cmt3a_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt3a2 cmt3a_turn cmt3a      vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt3b1 cmt3a      cmt3b_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt3b2 cmt3b_turn cmt3b      vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt3c1 cmt3b      cmt3c_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmt3c2 cmt3c_turn cm_top     vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xmcmtop   cm_top     enable_int vcm        vcm  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58
xmcmbot   vcm        enable_int cm_bot  cm_bot  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58
* bottom leg
xrcmb1a1 cm_bot     cmb1a_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb1a2 cmb1a_turn cmb1a      vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb1b1 cmb1a      cmb1b_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb1b2 cmb1b_turn cmb1b      vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb1c1 cmb1b      cmb1c_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb1c2 cmb1c_turn vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb2a1 cm_bot     cmb2a_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb2a2 cmb2a_turn cmb2a      vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb2b1 cmb2a      cmb2b_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb2b2 cmb2b_turn cmb2b      vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb2c1 cmb2b      cmb2c_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb2c2 cmb2c_turn vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb3a1 cm_bot     cmb3a_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb3a2 cmb3a_turn cmb3a      vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb3b1 cmb3a      cmb3b_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb3b2 cmb3b_turn cmb3b      vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb3c1 cmb3b      cmb3c_turn vss             sky130_fd_pr__res_high_po  w=0.35  l=150
xrcmb3c2 cmb3c_turn vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=150
* 0.8 pF, 1.3 MHz with the 150 kohm source
xccm      vcm        vss                        sky130_fd_pr__cap_mim_m3_1 w=20    l=20

* power-down keeper, about 15 nA at tt and ss_hot, holds vcm near vdd/2
xmkeeptop vcm        vcm        vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=4     nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmkeepbot vss        vss        vcm        vcm  sky130_fd_pr__pfet_01v8    w=0.42  l=4     nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* Window source
* -----------------------------------------------------------------------------
* Copy of the divider at 1/232 of its resistance on its own net vcm_fast,
* 0.73 mA at tt, 610 ohm. The leg switches are wide enough (about 20 ohm at
* tt) that their uneven drops leave the level within about 1 mV of the
* divider's. Their channel charge lands on vcm_fast when they open, away
* from vcm and the pins. Each leg is two chains of two 5.73 x 20 um units
* (458 um2), for the mismatch given at the divider.
xrsrct1a  vdd        srct1      vss             sky130_fd_pr__res_high_po  w=5.73  l=20
xrsrct1b  srct1      src_top    vss             sky130_fd_pr__res_high_po  w=5.73  l=20
xrsrct2a  vdd        srct2      vss             sky130_fd_pr__res_high_po  w=5.73  l=20
xrsrct2b  srct2      src_top    vss             sky130_fd_pr__res_high_po  w=5.73  l=20
xmsrctop  src_top    source_on  vcm_fast   vcm_fast sky130_fd_pr__nfet_01v8_lvt w=207.36 l=0.15 nf=48 ad=30.067 as=31.32  pd=221.28 ps=230.5
xmsrcbot  vcm_fast   source_on  src_bot src_bot sky130_fd_pr__nfet_01v8_lvt w=207.36 l=0.15 nf=48 ad=30.067 as=31.32  pd=221.28 ps=230.5
xrsrcb1a  src_bot    srcb1      vss             sky130_fd_pr__res_high_po  w=5.73  l=20
xrsrcb1b  srcb1      vss        vss             sky130_fd_pr__res_high_po  w=5.73  l=20
xrsrcb2a  src_bot    srcb2      vss             sky130_fd_pr__res_high_po  w=5.73  l=20
xrsrcb2b  srcb2      vss        vss             sky130_fd_pr__res_high_po  w=5.73  l=20
* 3 pF limits the fall of vcm_fast when the source opens
xcfast1   vcm_fast   vss                        sky130_fd_pr__cap_mim_m3_1 w=27    l=27
xcfast2   vcm_fast   vss                        sky130_fd_pr__cap_mim_m3_1 w=27    l=27
* keeper as on vcm, so that vcm_fast rests near vdd/2 between windows
xmkeepft  vcm_fast   vcm_fast   vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=4     nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmkeepfb  vss        vss        vcm_fast vcm_fast sky130_fd_pr__pfet_01v8  w=0.42  l=4     nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* Fast-settle one-shot
* -----------------------------------------------------------------------------
* The ramp current is set by a resistor of the bias and crosses a threshold near
* an nfet threshold, so the window scales with R*C and shrinks at high supply.
* This tracks the settling of vrfb through the core's bleed, which is R*C too,
* where a loop-derived current spread the window by 1.8 times over the corners.
* 5 uA at tt, off at power-down. 220 um of resistor as two 110 um bars.
xmptref   tref       tref       vdd        vdd  sky130_fd_pr__pfet_01v8    w=5     l=1     nf=1  ad=1.45    as=1.45    pd=10.58  ps=10.58
xrtref1   tref       tref_turn  vss             sky130_fd_pr__res_high_po  w=0.35  l=110
xrtref2   tref_turn  tref_low   vss             sky130_fd_pr__res_high_po  w=0.35  l=110
xmntref   tref_low   enable_int vss        vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
* 1/5 of the reference into one 26 um MIM unit. With the bias extracted,
* 27 um closed the window at 1.04 us (ss_cold), past the enable bench's fit
* window, and 25 um cost the pins 0.5 mV at 2 us.
xmptimer  ramp       tref       vdd        vdd  sky130_fd_pr__pfet_01v8    w=1.5   l=1     nf=1  ad=0.435   as=0.435   pd=3.58   ps=3.58
xctimer   ramp       vss                        sky130_fd_pr__cap_mim_m3_1 w=26    l=26
xmreset   ramp       disable    vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* L = 0.5 limits the crossbar current while the ramp crosses
xmpramp   ramp_b     ramp       vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.5   nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmnramp   ramp_b     ramp       vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.5   nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmpexp    expired    ramp_b     vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmnexp    expired    ramp_b     vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* window = enable and not expired, 0.6 pF of switch gates in about 1 ns
xmpwin1   winpull    disable    vdd        vdd  sky130_fd_pr__pfet_01v8    w=8     l=0.15  nf=2  ad=1.16    as=2.32    pd=8.58   ps=17.16
xmpwin2   window     expired    winpull    vdd  sky130_fd_pr__pfet_01v8    w=8     l=0.15  nf=2  ad=1.16    as=2.32    pd=8.58   ps=17.16
xmnwin1   window     disable    vss        vss  sky130_fd_pr__nfet_01v8    w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58
xmnwin2   window     expired    vss        vss  sky130_fd_pr__nfet_01v8    w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58
* complement for the dummies of the settle switches
xmpwinb   window_b   window     vdd        vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58   ps=8.58
xmnwinb   window_b   window     vss        vss  sky130_fd_pr__nfet_01v8    w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58

* The source's gate crosses half the supply 5 to 13 ns after the settle
* switches' (ff_cold to ss_hot) and falls slowly, so that the switches open
* against a held vcm and the source's own channel charge leaves through its
* resistors.
xmpsrcd   source_off window     vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.42  l=2     nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmnsrcd   source_off window     vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmpsrc    source_on  source_off vdd        vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58   ps=8.58
xmnsrc    source_on  source_off vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.5   nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

.ends bias
