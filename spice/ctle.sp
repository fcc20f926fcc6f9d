* ----------------------------------------------------------------------------
* ctle.sp    pseudo-differential source-degenerated CTLE, pad against vref
* ----------------------------------------------------------------------------

.subckt ctle inp inn outp outn en vdd vss

* Each branch inverts, so the pad branch drives outn and the vref branch
* drives outp. outp - outn then follows inp - inn. The degeneration capacitor
* goes straight to vss, so the enable footer only carries the bias current
* and adds its on-resistance to the DC degeneration.

* ----------------------------------------------------------------------------
* Pad branch
* ----------------------------------------------------------------------------

Nmpad       outn        inp   source_pad  vss   nmos_lvt l=20n nfin=112  $ offset sigma 3.3 mV for the pair, subthreshold gm
Rloadpad    vdd         outn  {1050*rscale}                              $ DC gain near 1, output common mode near 0.56 V
Rdegenpad   source_pad  foot_pad  {500*rscale}                           $ with the footer, 1 + gm*Rs near 3.5
Cdegenpad   source_pad  vss   {115f*cscale}                              $ zero near 2.8 GHz, 5 dB of peaking at 4 GHz
Nmfootpad   foot_pad    en    vss         vss   nmos_lvt l=20n nfin=32   $ about 170 ohm on, cuts the bias at en low

* ----------------------------------------------------------------------------
* Vref branch
* ----------------------------------------------------------------------------

Nmref       outp        inn   source_ref  vss   nmos_lvt l=20n nfin=112  $ matches Nmpad
Rloadref    vdd         outp  {1050*rscale}                              $ matches Rloadpad
Rdegenref   source_ref  foot_ref  {500*rscale}                           $ matches Rdegenpad
Cdegenref   source_ref  vss   {115f*cscale}                              $ matches Cdegenpad
Nmfootref   foot_ref    en    vss         vss   nmos_lvt l=20n nfin=32   $ matches Nmfootpad

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cw_outp        outp        vss  {wire*0.15f}
Cw_outn        outn        vss  {wire*0.15f}
Cw_source_pad  source_pad  vss  {wire*0.15f}
Cw_source_ref  source_ref  vss  {wire*0.15f}
Cw_foot_pad    foot_pad    vss  {wire*0.15f}
Cw_foot_ref    foot_ref    vss  {wire*0.15f}

.ends ctle
