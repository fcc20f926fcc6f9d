* ----------------------------------------------------------------------------
* area_unparsed.sp    cell with an element the estimate does not know
* ----------------------------------------------------------------------------

.subckt coil a y vdd vss
Nmn     y       a       vss     vss   nmos_lvt l=20n nfin=4
L1      a       y       1n
.ends coil
