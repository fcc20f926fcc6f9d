* ----------------------------------------------------------------------------
* ctle.sp    pseudo-differential source-degenerated CTLE, pad against vref
* ----------------------------------------------------------------------------

.subckt ctle inp inn outp outn en vdd vss

* Each branch inverts, so the pad branch drives outn and the vref branch
* drives outp. outp - outn then follows inp - inn. The degeneration capacitors
* go straight to vss or across the sources, so the enable footer only carries
* the bias current and adds its on-resistance to the DC degeneration.

* ----------------------------------------------------------------------------
* Pad branch
* ----------------------------------------------------------------------------

Nmpad       outn        inp   source_pad  vss   nmos_lvt l=20n nfin=312  $ offset sigma 2.0 mV for the pair, subthreshold gm
Rloadpad    vdd         outn  {375*rscale}                               $ DC gain near 1, output common mode near 0.56 V
Rdegenpad   source_pad  foot_pad  {179*rscale}                           $ with the footer, 1 + gm*Rs near 3.5
Cdegenpad   source_pad  vss   {122f*cscale}                              $ with Cdegencross, 322 fF for the difference, zero near 2.8 GHz
Nmfootpad   foot_pad    en    vss         vss   nmos_lvt l=20n nfin=90   $ about 60 ohm on, cuts the bias at en low

* ----------------------------------------------------------------------------
* Vref branch
* ----------------------------------------------------------------------------

Nmref       outp        inn   source_ref  vss   nmos_lvt l=20n nfin=312  $ matches Nmpad
Rloadref    vdd         outp  {375*rscale}                               $ matches Rloadpad
Rdegenref   source_ref  foot_ref  {179*rscale}                           $ matches Rdegenpad
Cdegenref   source_ref  vss   {122f*cscale}                              $ matches Cdegenpad
Nmfootref   foot_ref    en    vss         vss   nmos_lvt l=20n nfin=90   $ matches Nmfootpad

* ----------------------------------------------------------------------------
* Degeneration across the branches
* ----------------------------------------------------------------------------
* Part of the degeneration capacitance sits across the two sources, where it
* acts on the difference only. The differential response is unchanged, but
* the common mode peaks less, so at 4 GHz outp carries part of the signal
* instead of outn carrying all of it. With slow passives at ff the slicers'
* residual kickback grew with the square of the swing that outn carries
* alone, and reached 14.2 mV against the 10 mV budget.

Cdegencross source_pad  source_ref  {100f*cscale}                        $ ff_slow_rc kickback 14.2 to 8.4 mV at -40 C, 13.0 to 9.8 mV at 125 C

* ----------------------------------------------------------------------------
* Output load
* ----------------------------------------------------------------------------
* The two slicers sample the outputs on opposite clock phases, and their
* neutralisation leaves a charge of a few ps at each clock edge. The low
* load resistors and 4 fF more on each output hold the step that this
* charge makes below 10 mV, and keep the output pole clear of 4 GHz.

Choldp      outp        vss   {4f*cscale}                                $ residual kickback below 10 mV at every corner
Choldn      outn        vss   {4f*cscale}                                $ matches Choldp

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
