* ----------------------------------------------------------------------------
* zq_replica.sp    behavioural stand-in, calibration replica
* ----------------------------------------------------------------------------
* Phase 0 compares zq with vdd/2; phase 1 the divider of a pull-up and a
* pull-down replica slice. out = 1 when the node is above vdd/2.
.subckt zq_replica zq pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 phase swap clk out vdd vss
.param gfix={1/(416*rscale)} glsb={1/(416*31.6*rscale)}
Bcode_u cu vss V={(v(pu0)+2*v(pu1)+4*v(pu2)+8*v(pu3)+16*v(pu4)+32*v(pu5))/vdd}
Bcode_d cd vss V={(v(pd0)+2*v(pd1)+4*v(pd2)+8*v(pd3)+16*v(pd4)+32*v(pd5))/vdd}
Bslice vdd zq I={(v(vdd)-v(zq))*(gfix+glsb*v(cu))}
Bnode node vss V={v(vdd)*(gfix+glsb*v(cu))/(2*gfix+glsb*(v(cu)+v(cd)))}
Bout out vss V={v(vdd)*(0.5+0.5*tanh(2000*((v(phase)>v(vdd)/2) ? v(node)-v(vdd)/2 : v(zq)-v(vdd)/2)))}
.ends zq_replica
