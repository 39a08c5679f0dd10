* =============================================================================
* bias.spice          constant-gm bias with start-up and replicas
* =============================================================================

.subckt bias enable iref_lna vbn vbp vrfb vlo vcm vdd vss

* -----------------------------------------------------------------------------
* Enable buffer
* -----------------------------------------------------------------------------
xmpinv1   disable    enable     vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmninv1   disable    enable     vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmpinv2   enable_int disable    vdd        vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15  nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xmninv2   enable_int disable    vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* Beta multiplier
* -----------------------------------------------------------------------------
* gm/ID 10, 1.24 uA/um. |VGS| reaches 1.30 V at ss_cold and leaves 0.25 V on xmnwide.
xmpmirror vbn        pgate      vdd        vdd  sky130_fd_pr__pfet_01v8    w=20    l=1     nf=1  ad=5.8     as=5.8     pd=40.58  ps=40.58
xmpdiode  pgate      pgate      vdd        vdd  sky130_fd_pr__pfet_01v8    w=20    l=1     nf=1  ad=5.8     as=5.8     pd=40.58  ps=40.58
* vbn reference, gm/ID 11.6, 6.2 uA/um
xmnref    vbn        vbn        vss        vss  sky130_fd_pr__nfet_01v8    w=4     l=0.5   nf=1  ad=1.16    as=1.16    pd=8.58   ps=8.58
* K = 4 as four fingers of the reference, gm/ID 18
xmnwide   pgate      vbn        loopsource vss  sky130_fd_pr__nfet_01v8    w=16    l=0.5   nf=4  ad=2.32    as=3.48    pd=17.16  ps=25.74
* 3.3 kohm sets 25 uA at tt
xrdegen   loopsource vss        vss             sky130_fd_pr__res_high_po  w=1     l=8.9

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
xmpiref   iref_lna   pgate      vdd        vdd  sky130_fd_pr__pfet_01v8    w=15.5  l=1     nf=1  ad=4.495   as=4.495   pd=31.58  ps=31.58

* -----------------------------------------------------------------------------
* vbp reference
* -----------------------------------------------------------------------------
* 10 uA. 1.8 um rather than 1.6 um, because the narrow device carries less per um.
xmnvbp    vbp        vbn        vss        vss  sky130_fd_pr__nfet_01v8    w=1.8   l=0.5   nf=1  ad=0.522   as=0.522   pd=4.18   ps=4.18
* bleed slice, gm/ID 8, 1.95 uA/um
xmpvbp    vbp        vbp        vdd        vdd  sky130_fd_pr__pfet_01v8    w=5     l=1     nf=1  ad=1.45    as=1.45    pd=10.58  ps=10.58

* -----------------------------------------------------------------------------
* vrfb replica
* -----------------------------------------------------------------------------
* 50 uA, twice the loop. The replica must slew the 10 pF vrfb decoupling in the
* core within 0.2 us of enable, and a 12.6 uA source took over 1 us.
xmprfb    vrfb       pgate      vdd        vdd  sky130_fd_pr__pfet_01v8    w=40    l=1     nf=4  ad=5.8     as=7.25    pd=43.16  ps=53.95
* RF-pair slice (1/4), gm/ID 17, 4.2 uA/um
xmnrfb    vrfb       vrfb       tail       vss  sky130_fd_pr__nfet_01v8    w=12    l=0.15  nf=4  ad=1.74    as=2.61    pd=14.32  ps=21.48
* 4 x 21 kohm stand in for the tail slice. A saturated slice fed from a mirror has
* no defined drain voltage, while this drop tracks the tail overdrive under constant gm.
xrtail1   tail       vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=20
xrtail2   tail       vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=20
xrtail3   tail       vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=20
xrtail4   tail       vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=20

* -----------------------------------------------------------------------------
* vlo replica
* -----------------------------------------------------------------------------
* 50 uA, one whole quad device at balance
xmplo     vlo        pgate      vdd        vdd  sky130_fd_pr__pfet_01v8    w=40    l=1     nf=4  ad=5.8     as=7.25    pd=43.16  ps=53.95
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
xmoffrfb  vrfb       disable    vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmofflo   vlo        disable    vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xmoffiref iref_lna   disable    vss        vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* Common-mode divider
* -----------------------------------------------------------------------------
* 3 uA, never switched off
xrcmtop   vdd        vcm        vss             sky130_fd_pr__res_high_po  w=0.35  l=300
xrcmbot   vcm        vss        vss             sky130_fd_pr__res_high_po  w=0.35  l=300
* 0.8 pF, 1.3 MHz with the 150 kohm source
xccm      vcm        vss                        sky130_fd_pr__cap_mim_m3_1 w=20    l=20

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* 0.1 fF per um of route plus 5 fF a via stack
Cw_enable     enable     vss  11f
Cw_disable    disable    vss  39f
Cw_enable_int enable_int vss  17f
Cw_pgate      pgate      vss  26f
Cw_vbn        vbn        vss  20f
Cw_loopsource loopsource vss  11f
Cw_kick       kick       vss  11f
Cw_iref_lna   iref_lna   vss  12f
Cw_vbp        vbp        vss  12f
Cw_vrfb       vrfb       vss  12f
Cw_tail       tail       vss  11f
Cw_vlo        vlo        vss  12f
Cw_rfdrain    rfdrain    vss  11f
Cw_vcm        vcm        vss  13f

.ends bias
