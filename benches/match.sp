Kanrix input match in both gain modes
* =============================================================================
* match.sp           S11 over the band, both modes
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

.control
set num_threads=1
save v(rfin)

* high-gain mode
ac lin 201 2.35G 2.55G
let s11db = db(2*v(rfin) - 1)
wrdata s11_hg.txt s11db
meas ac s11_hg_db max s11db from=2.400G to=2.4835G
set s11_hg = "$&s11_hg_db"

* low-gain mode
alterparam lg=1
reset
ac lin 201 2.35G 2.55G
let s11db = db(2*v(rfin) - 1)
wrdata s11_lg.txt s11db
meas ac s11_lg_db max s11db from=2.400G to=2.4835G

* the high-gain figure is carried as a variable because reset leaves its plot
let s11_worst = s11_lg_db
if s11_lg_db < $s11_hg
  let s11_worst = $s11_hg
end
echo "s11_db = $&s11_worst"
.endc
.end
