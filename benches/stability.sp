Kanrix LNA port resistance from 0.1 to 20 GHz
* =============================================================================
* stability.sp       LNA port resistance and supply currents
* =============================================================================

.include frontend.spice

.param lg = 0
.param lp = 0

* -----------------------------------------------------------------------------
* Supply, pins and the held LO
* -----------------------------------------------------------------------------
vsup    vdd      0        {vdd}
venable enraw    0        {vdd}
renable enraw    enable   1k
vlg     lgraw    0        {lg*vdd}
rlg     lgraw    low_gain 1k
vmg     mgraw    0        0
rmg     mgraw    mid_gain 1k
vlp     lpraw    0        {lp*vdd}
rlp     lpraw    low_power 1k
vloip   loipraw  0        0
vloin   loinraw  0        0
vloqp   loqpraw  0        0
vloqn   loqnraw  0        0
rloip   loipraw  lo_ip    50
rloin   loinraw  lo_in    50
rloqp   loqpraw  lo_qp    50
rloqn   loqnraw  lo_qn    50

* -----------------------------------------------------------------------------
* Probes
* -----------------------------------------------------------------------------
* The port is seen through its 50 ohm source, the LNA output through a current
* into lna_out, split from its load by vlna_out.
vrf     rfraw    0        dc 0 ac 1
rrf     rfraw    rfin     50
iout    0        lna_out  dc 0 ac 0

.control
set num_threads=1
save v(rfin) v(lna_out) i(vlna_out) i(vsup)

* LNA and supply currents at the operating point, LO held
op
let lna_ma    = 1e3*i(vlna_out)
let supply_ma = -1e3*i(vsup)
set lna_ma    = "$&lna_ma"
set supply_ma = "$&supply_ma"

* high-gain mode
ac dec 50 0.1G 20G
let rin = real(50*v(rfin)/(1 - v(rfin)))
let least = vecmin(rin)
set rin_hg = "$&least"
alter @vrf[acmag] = 0
alter @iout[acmag] = 1
ac dec 50 0.1G 20G
let rout = real(v(lna_out)/i(vlna_out))
let least = vecmin(rout)
set rout_hg = "$&least"

* low-gain mode
alterparam lg=1
reset
ac dec 50 0.1G 20G
let rin = real(50*v(rfin)/(1 - v(rfin)))
let least = vecmin(rin)
set rin_lg = "$&least"
alter @vrf[acmag] = 0
alter @iout[acmag] = 1
ac dec 50 0.1G 20G
let rout = real(v(lna_out)/i(vlna_out))
let rout_lg = vecmin(rout)

let rin_hg  = $rin_hg
let rout_hg = $rout_hg
let rin_lg  = $rin_lg
let worst   = rout_lg
if rin_hg < worst
  let worst = rin_hg
end
if rout_hg < worst
  let worst = rout_hg
end
if rin_lg < worst
  let worst = rin_lg
end
echo "rin_hg_ohm = $&rin_hg"
echo "rout_hg_ohm = $&rout_hg"
echo "rin_lg_ohm = $&rin_lg"
echo "rout_lg_ohm = $&rout_lg"
echo "re_min_ohm = $&worst"

* currents in low power
alterparam lg=0
alterparam lp=1
reset
op
let lp_lna_ma    = 1e3*i(vlna_out)
let lp_supply_ma = -1e3*i(vsup)
echo "lna_ma = $lna_ma"
echo "supply_ma = $supply_ma"
echo "lp_lna_ma = $&lp_lna_ma"
echo "lp_supply_ma = $&lp_supply_ma"
.endc
.end
