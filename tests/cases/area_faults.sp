* ----------------------------------------------------------------------------
* area_faults.sp    cells that the estimate must refuse
* ----------------------------------------------------------------------------

.subckt no_fins a y vdd vss
Nmn     y       a       vss     vss   nmos_lvt l=20n
.ends no_fins

.subckt drawn_width a y vdd vss
Nmn     y       a       vss     vss   nmos_lvt l=20n nfin=4 w=100n
.ends drawn_width

.subckt long_gate a y vdd vss
Nmn     y       a       vss     vss   nmos_lvt l=40n nfin=4
.ends long_gate

.subckt unknown_parameter a y vdd vss
Nmn     y       a       vss     vss   nmos_lvt l=20n nfin={width}
.ends unknown_parameter

.subckt unscaled_capacitor a b
C1      a       b       10f
.ends unscaled_capacitor

.subckt nokit_model a y vdd vss
Nmn     y       a       vss     vss   nokit_nmos l=20n nfin=4
.ends nokit_model

.subckt missing_cell a y
Xcell   a       y       nowhere
.ends missing_cell
