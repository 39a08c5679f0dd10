* =============================================================================
* coil.spice         lumped coil, Q of 8 at 2.45 GHz
* =============================================================================

.subckt coil a b l=1n
Lcoil   a      inner  {l}
Rloss   inner  b      {2*3.14159265*2.45e9*l/8}
.ends coil
