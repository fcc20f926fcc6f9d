* ----------------------------------------------------------------------------
* ctle.sp    behavioural stand-in, linear CTLE
* ----------------------------------------------------------------------------
* Zero at 1.5 GHz, pole at 3 GHz, output pole at 12 GHz, DC gain 1.
.subckt ctle inp inn outp outn en vdd vss
Ein   x vss inp inn 2
R1    x y 1k
C1    x y 106f
R2    y vss 1k
Rp    y z 100
Cp    z vss 133f
Eop   outp vss value={0.45*v(vdd)/0.7+v(z)/2}
Eon   outn vss value={0.45*v(vdd)/0.7-v(z)/2}
* input load of the transistor cell, roughly
Cin_inp inp vss 1f
Cin_inn inn vss 1f
.ends ctle
