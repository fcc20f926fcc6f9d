* ----------------------------------------------------------------------------
* vref_dac.sp    behavioural stand-in, reference DAC
* ----------------------------------------------------------------------------
.subckt vref_dac c0 c1 c2 c3 c4 c5 vref vdd vss
Bset tap vss V={v(vdd)*(0.30+0.00635*(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5))/vdd)}
Rout tap vref 2k
Cout vref vss 2p
.ends vref_dac
