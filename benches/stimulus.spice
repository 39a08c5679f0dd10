* =============================================================================
* stimulus.spice     shared sources and loads of the Kanrix benches
* =============================================================================

* -----------------------------------------------------------------------------
* Bench settings
* -----------------------------------------------------------------------------
* rf_dbm    available power of the RF tone at the port
* rf_on     1 runs the RF tone, 0 holds the source at 0 V
* lo_on     1 runs the LO, 0 holds the sources at 0 V
* lg        1 selects the low-gain mode
* mg        1 selects the mid-gain mode (with lg = 0)
* lp        1 selects the low-power mode
* en_start  enable level at the operating point, 1 or 0
* t_enable  time of the enable edge when en_start = 0
* mg_step   1 raises mid_gain at t_mid
* lg_step   1 raises low_gain at t_low
* t_signal  start of the RF tone and the LO, both held at their t = 0 level before it
.param rf_dbm   = -60
.param rf_on    = 1
.param lo_on    = 1
.param lg       = 0
.param mg       = 0
.param lp       = 0
.param en_start = 1
.param t_enable = 20n
.param mg_step  = 0
.param lg_step  = 0
.param t_mid    = 1.52u
.param t_low    = 2.27u
.param t_signal = 0

.param f_rf     = 2.441e9
.param f_lo     = 2.421e9
.param lo_peak  = 0.2
.param rf_emf   = {rf_on*2*sqrt(2*50*1e-3*pwr(10, rf_dbm/10))}

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------
Vdd      vdd     0  {vdd}

* -----------------------------------------------------------------------------
* RF port
* -----------------------------------------------------------------------------
* The source resistor is noiseless. The noise bench adds its noise at 290 K,
* because ngspice does not hold an instance temperature for resistor noise.
Vrf      rf_emf  0       sin(0 {rf_emf} {f_rf} {t_signal} 0 0) ac 1
Rrf      rf_emf  rfin    50  noisy=0

* -----------------------------------------------------------------------------
* LO, quadrature, Q lagging I by 90 degrees
* -----------------------------------------------------------------------------
Vlo_ip   lo_ip_s  0      sin(0 {lo_on*lo_peak} {f_lo} {t_signal} 0 0)
Vlo_in   lo_in_s  0      sin(0 {lo_on*lo_peak} {f_lo} {t_signal} 0 180)
Vlo_qp   lo_qp_s  0      sin(0 {lo_on*lo_peak} {f_lo} {t_signal} 0 -90)
Vlo_qn   lo_qn_s  0      sin(0 {lo_on*lo_peak} {f_lo} {t_signal} 0 90)
Rlo_ip   lo_ip_s  lo_ip  50
Rlo_in   lo_in_s  lo_in  50
Rlo_qp   lo_qp_s  lo_qp  50
Rlo_qn   lo_qn_s  lo_qn  50

* -----------------------------------------------------------------------------
* Mode pins, 1 kohm drive and 1 ns edges
* -----------------------------------------------------------------------------
Vlg      lg_s  0         pwl(0 {lg*vdd} {t_low} {lg*vdd} {t_low+1n} {max(lg, lg_step)*vdd})
Rlg      lg_s  low_gain  1k
Vmg      mg_s  0         pwl(0 {mg*vdd} {t_mid} {mg*vdd} {t_mid+1n} {max(mg, mg_step)*vdd})
Rmg      mg_s  mid_gain  1k
Vlp      lp_s  0         {lp*vdd}
Rlp      lp_s  low_power 1k
Ven      en_s  0         pwl(0 {en_start*vdd} {t_enable} {en_start*vdd} {t_enable+1n} {vdd})
Ren      en_s  enable    1k

* -----------------------------------------------------------------------------
* Front end and IF loads
* -----------------------------------------------------------------------------
Xdut     rfin lo_ip lo_in lo_qp lo_qn low_gain mid_gain low_power enable if_ip if_in if_qp if_qn vdd 0  kanrix
Cif_ip   if_ip  0  1p
Cif_in   if_in  0  1p
Cif_qp   if_qp  0  1p
Cif_qn   if_qn  0  1p
