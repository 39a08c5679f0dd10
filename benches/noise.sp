Kanrix LNA noise figure into the mixer load
* =============================================================================
* noise.sp           LNA noise figure at 2.44 GHz, six operating points
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

.control
set num_threads=1

* The source resistor is noiseless in the stimulus, so its 290 K noise is
* added here: F = 1 + inoise^2/(4 k T0 Rs).
let source_density = 4*1.380649e-23*290*50

* high-gain mode
noise v(xdut.xcore.rf) vrf lin 2 2.44G 2.45G
setplot previous
let nf_hg = 10*log10(1 + inoise_spectrum[0]^2/source_density)
echo "nf_db = $&nf_hg"

* low-gain mode
alterparam lg=1
reset
noise v(xdut.xcore.rf) vrf lin 2 2.44G 2.45G
setplot previous
let nf_lg = 10*log10(1 + inoise_spectrum[0]^2/source_density)
echo "nf_lg_db = $&nf_lg"

* mid-gain mode
alterparam lg=0
alterparam mg=1
reset
noise v(xdut.xcore.rf) vrf lin 2 2.44G 2.45G
setplot previous
let nf_mg = 10*log10(1 + inoise_spectrum[0]^2/source_density)
echo "nf_mg_db = $&nf_mg"

* low power, high-gain mode
alterparam mg=0
alterparam lp=1
reset
noise v(xdut.xcore.rf) vrf lin 2 2.44G 2.45G
setplot previous
let lp_nf_hg = 10*log10(1 + inoise_spectrum[0]^2/source_density)
echo "lp_nf_db = $&lp_nf_hg"

* low power, low-gain mode
alterparam lg=1
reset
noise v(xdut.xcore.rf) vrf lin 2 2.44G 2.45G
setplot previous
let lp_nf_lg = 10*log10(1 + inoise_spectrum[0]^2/source_density)
echo "lp_nf_lg_db = $&lp_nf_lg"

* low power, mid-gain mode
alterparam lg=0
alterparam mg=1
reset
noise v(xdut.xcore.rf) vrf lin 2 2.44G 2.45G
setplot previous
let lp_nf_mg = 10*log10(1 + inoise_spectrum[0]^2/source_density)
echo "lp_nf_mg_db = $&lp_nf_mg"
.endc
.end
