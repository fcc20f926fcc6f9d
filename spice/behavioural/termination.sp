* ----------------------------------------------------------------------------
* termination.sp    behavioural stand-in, centre-tap termination
* ----------------------------------------------------------------------------
.subckt termination pad en vdd vss
Rup vdd pad {56*rscale}
Rdn pad vss {56*rscale}
.ends termination
