* ----------------------------------------------------------------------------
* area_cells.sp    small cells with hand-counted area
* ----------------------------------------------------------------------------

.subckt one_device a y vdd vss
Nmn     y       a       vss     vss   nmos_lvt l=20n nfin=4
Cw_y    y       vss     {wire*0.15f}
.ends one_device

.subckt two_fingers a y vdd vss
Nmn     y       a       vss     vss   nmos_lvt l=20n nfin=4 nf=2
.ends two_fingers

.subckt inverter a y vdd vss nn=1 np=1
Nmn     y       a       vss     vss   nmos_lvt l=20n nfin={nn}
Nmp     y       a       vdd     vdd   pmos_lvt l=20n nfin={np}
.ends inverter

.subckt buffer a y vdd vss
Xfirst  a       mid     vdd vss  inverter  nn=2  np=3
Xsecond mid     y       vdd vss  inverter  nn=2  np=3
.ends buffer

.subckt resistor a b
R1      a       b       {1k*rscale}
.ends resistor

.subckt capacitor a b
C1      a       b       {10f*cscale}
Cw_a    a       b       {wire*0.15f}
.ends capacitor

.subckt driver_slice a b n=1
Nmp     a       b       vdd     vdd   pmos_lvt l=20n nfin={4*n}
R1      a       b       {1k*rscale/n}
.ends driver_slice

.subckt four_slices a b
Xslices a       b       driver_slice n=4
.ends four_slices

.subckt one_slice a b
Xslices a       b       driver_slice
.ends one_slice

.subckt multiplied a y vdd vss
Nmn     y       a       vss     vss   nmos_lvt l=20n nfin=4 m=3
.ends multiplied
