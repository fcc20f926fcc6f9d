* ----------------------------------------------------------------------------
* driver.sp    behavioural stand-in, calibrated push-pull driver
* ----------------------------------------------------------------------------
* Slice conductance: fixed leg of 1/416 S and binary legs of 1/(416*31.6) S
* scaled by rscale, four slices.
.subckt driver pu_n pd pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 en pad vdd vss
.param gfix={4/(416*rscale)} glsb={4/(416*31.6*rscale)}
Bcode_u cu vss V={(v(pu0)+2*v(pu1)+4*v(pu2)+8*v(pu3)+16*v(pu4)+32*v(pu5))/vdd}
Bcode_d cd vss V={(v(pd0)+2*v(pd1)+4*v(pd2)+8*v(pd3)+16*v(pd4)+32*v(pd5))/vdd}
Bup vdd pad I={(v(vdd)-v(pad))*(gfix+glsb*v(cu))*(1-v(pu_n)/vdd)*v(en)/vdd}
Bdn pad vss I={(v(pad)-v(vss))*(gfix+glsb*v(cd))*(v(pd)/vdd)*v(en)/vdd}
* input load of the transistor cell, roughly
Cin_pu_n pu_n vss 1f
Cin_pd pd vss 1f
.ends driver
