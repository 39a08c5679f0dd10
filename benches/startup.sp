Kanrix bias start-up
* =============================================================================
* startup.sp          bias start-up after a cold supply ramp
* =============================================================================

.include frontend.spice

* -----------------------------------------------------------------------------
* Supply, pins and the held LO and RF
* -----------------------------------------------------------------------------
vsup    vdd      0        pwl(0 0 1u {vdd})
venable enraw    0        pulse(0 {vdd} 2u 1n 1n 20u 40u)
renable enraw    enable   1k
vlg     lgraw    0        0
rlg     lgraw    low_gain 1k
vmg     mgraw    0        0
rmg     mgraw    mid_gain 1k
vlp     lpraw    0        0
rlp     lpraw    low_power 1k
vrf     rfraw    0        0
rrf     rfraw    rfin     50
vloip   loipraw  0        0
vloin   loinraw  0        0
vloqp   loqpraw  0        0
vloqn   loqnraw  0        0
rloip   loipraw  lo_ip    50
rloin   loinraw  lo_in    50
rloqp   loqpraw  lo_qp    50
rloqn   loqnraw  lo_qn    50

* Forced start. Held at zero in the natural run and raised to 10 uA for the second.
ikick   0        vbn      pulse(0 0 2u 1n 1n 1u 40u)

* -----------------------------------------------------------------------------
* Start-up branch
* -----------------------------------------------------------------------------
* A kit device the size of xmstart, outside the IP, has its gate and drain
* driven to the bias nodes kick and pgate, and vstart reads its current. It
* stands in for xmstart, whose probe the extracted bias renumbers.
estart_g  start_g   0  xbias.kick   0  1
estart_d  start_d   0  xbias.pgate  0  1
vstart    start_d   start_dd  0
xmshadow  start_dd  start_g  0  0  sky130_fd_pr__nfet_01v8  w=1  l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Runs and figure
* -----------------------------------------------------------------------------
* Gear integration, because trapezoidal steps ring on i(viref) while vrfb charges.
.option method=gear

.control
set num_threads=1
save i(viref) i(vstart)

* Readings are taken on a 10 ns grid: index 700 is 7 us, 5 us after enable.
* Each starts from a failing value, so a probe that cannot be read gives no figure.

* natural start
tran 10n 10u 0 20n
linearize
let natural_iref  = 0
let natural_end   = 0
let natural_start = 1e3
let natural_iref  = i(viref)[700]*1e6
let natural_end   = i(viref)[1000]*1e6
let natural_start = i(vstart)[1000]*1e6
set natural_iref  = "$&natural_iref"
set natural_end   = "$&natural_end"
set natural_start = "$&natural_start"

* forced start
alter @ikick[pulse] = [ 0 10u 2u 1n 1n 1u 40u ]
tran 10n 10u 0 20n
linearize
let iref   = 0
let iend   = 0
let istart = 1e3
let iref   = i(viref)[700]*1e6
let iend   = i(viref)[1000]*1e6
let istart = i(vstart)[1000]*1e6

let natural_iref  = $natural_iref
let natural_end   = $natural_end
let natural_start = $natural_start
echo "iref_natural_ua = $&natural_iref"
echo "iref_ua = $&iref"
echo "startup_natural_ua = $&natural_start"
echo "startup_forced_ua = $&istart"

* checks
let forced_ok  = 0
let natural_ok = 0
let release_ok = 0
let forced_ok  = abs(iref - 20) le 8
let natural_ok = abs(natural_start) lt 0.01*abs(natural_end)
let release_ok = abs(istart) lt 0.01*abs(iend)
let all_ok     = forced_ok*natural_ok*release_ok
if forced_ok = 0
  echo "no figure: forced-start current $&iref uA lies outside 12 to 28 uA"
end
let unread    = (natural_start ge 1e3) | (istart ge 1e3)
if unread = 1
  echo "no figure: the start-up device current could not be read"
else
  if natural_ok = 0
    echo "no figure: start-up branch holds $&natural_start uA against $&natural_end uA after the natural start"
  end
  if release_ok = 0
    echo "no figure: start-up branch holds $&istart uA against $&iend uA after the forced start"
  end
end
if all_ok = 1
  let ratio = natural_iref/iref
  echo "current_ratio = $&ratio"
end
.endc

.end
