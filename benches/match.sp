Kanrix input match in the three gain modes, full and low power
* =============================================================================
* match.sp           S11 and RF gain steps, six operating points
* =============================================================================

.include ../circuits/kanrix.spice
.include stimulus.spice

.control
set num_threads=1
save v(rfin) v(rf_emf) v(xdut.xcore.rf)

* Each figure is carried as a variable, because reset leaves its plot. The RF
* gain is taken from the source's EMF to rf, which stays the same in every
* mode, so the port's own match does not enter the steps.

* high-gain mode
ac lin 201 2.35G 2.55G
let s11db = db(2*v(rfin) - 1)
let rfdb  = db(v(xdut.xcore.rf)/v(rf_emf))
wrdata s11_hg.txt s11db
meas ac s11_hg_db max s11db from=2.400G to=2.4835G
meas ac rf_hg_db find rfdb at=2.441G
set s11_hg = "$&s11_hg_db"
set rf_hg = "$&rf_hg_db"

* low-gain mode
alterparam lg=1
reset
ac lin 201 2.35G 2.55G
let s11db = db(2*v(rfin) - 1)
let rfdb  = db(v(xdut.xcore.rf)/v(rf_emf))
wrdata s11_lg.txt s11db
meas ac s11_lg_db max s11db from=2.400G to=2.4835G
meas ac rf_lg_db find rfdb at=2.441G
set s11_lg = "$&s11_lg_db"
set rf_lg = "$&rf_lg_db"

* mid-gain mode
alterparam lg=0
alterparam mg=1
reset
ac lin 201 2.35G 2.55G
let s11db = db(2*v(rfin) - 1)
let rfdb  = db(v(xdut.xcore.rf)/v(rf_emf))
wrdata s11_mg.txt s11db
meas ac s11_mg_db max s11db from=2.400G to=2.4835G
meas ac rf_mg_db find rfdb at=2.441G

* worst match over the three modes
let s11_worst = s11_mg_db
if $s11_hg > s11_worst
  let s11_worst = $s11_hg
end
if $s11_lg > s11_worst
  let s11_worst = $s11_lg
end
echo "s11_db = $&s11_worst"

* gain steps from the port to rf
let mg_step = $rf_hg - rf_mg_db
let lg_step = $rf_hg - $rf_lg
echo "mg_step_ac_db = $&mg_step"
echo "step_ac_db = $&lg_step"

* -----------------------------------------------------------------------------
* Low power
* -----------------------------------------------------------------------------
* Each measure starts from a value that fails its row, because a failed meas
* keeps the old value.

* high-gain mode
alterparam mg=0
alterparam lp=1
reset
ac lin 201 2.35G 2.55G
let s11db = db(2*v(rfin) - 1)
let rfdb  = db(v(xdut.xcore.rf)/v(rf_emf))
wrdata s11_lp_hg.txt s11db
let lp_s11_hg_db = 100
let lp_rf_hg_db  = -100
meas ac lp_s11_hg_db max s11db from=2.400G to=2.4835G
meas ac lp_rf_hg_db find rfdb at=2.441G
set lp_s11_hg = "$&lp_s11_hg_db"
set lp_rf_hg = "$&lp_rf_hg_db"

* low-gain mode
alterparam lg=1
reset
ac lin 201 2.35G 2.55G
let s11db = db(2*v(rfin) - 1)
let rfdb  = db(v(xdut.xcore.rf)/v(rf_emf))
wrdata s11_lp_lg.txt s11db
let lp_s11_lg_db = 100
let lp_rf_lg_db  = 100
meas ac lp_s11_lg_db max s11db from=2.400G to=2.4835G
meas ac lp_rf_lg_db find rfdb at=2.441G
set lp_s11_lg = "$&lp_s11_lg_db"
set lp_rf_lg = "$&lp_rf_lg_db"

* mid-gain mode
alterparam lg=0
alterparam mg=1
reset
ac lin 201 2.35G 2.55G
let s11db = db(2*v(rfin) - 1)
let rfdb  = db(v(xdut.xcore.rf)/v(rf_emf))
wrdata s11_lp_mg.txt s11db
let lp_s11_mg_db = 100
let lp_rf_mg_db  = 100
meas ac lp_s11_mg_db max s11db from=2.400G to=2.4835G
meas ac lp_rf_mg_db find rfdb at=2.441G

* worst match and gain steps
let lp_s11_worst = lp_s11_mg_db
if $lp_s11_hg > lp_s11_worst
  let lp_s11_worst = $lp_s11_hg
end
if $lp_s11_lg > lp_s11_worst
  let lp_s11_worst = $lp_s11_lg
end
let lp_mg_step = $lp_rf_hg - lp_rf_mg_db
let lp_lg_step = $lp_rf_hg - $lp_rf_lg
echo "lp_s11_db = $&lp_s11_worst"
echo "lp_mg_step_ac_db = $&lp_mg_step"
echo "lp_step_ac_db = $&lp_lg_step"
.endc
.end
