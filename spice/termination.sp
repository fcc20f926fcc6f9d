* ----------------------------------------------------------------------------
* termination.sp    switchable centre-tap line termination
* ----------------------------------------------------------------------------

.subckt termination pad en vdd vss

* ----------------------------------------------------------------------------
* Enable buffer
* ----------------------------------------------------------------------------
* en sees one small gate. The stages that follow only drive the static switch
* gates, so their edges are slow and need no sizing for speed.

Nen1p   en_n    en      vdd     vdd   pmos_lvt l=20n nfin=2          $ small load on en
Nen1n   en_n    en      vss     vss   nmos_lvt l=20n nfin=2          $ small load on en
Nen2p   gate_n  en_n    vdd     vdd   pmos_lvt l=20n nfin=8          $ drives 1600 switch fins
Nen2n   gate_n  en_n    vss     vss   nmos_lvt l=20n nfin=8          $ drives 1600 switch fins
Nen3p   gate_p  gate_n  vdd     vdd   pmos_lvt l=20n nfin=8          $ drives 2240 switch fins
Nen3n   gate_p  gate_n  vss     vss   nmos_lvt l=20n nfin=8          $ drives 2240 switch fins

* ----------------------------------------------------------------------------
* Legs
* ----------------------------------------------------------------------------
* Each switch is about 3.3 ohm at tt and 5 ohm at ss_hot, under 10 % of its leg.

Rup     pad     leg_up  {52.5*rscale}                                $ leg of 56 ohm with the switch
Nswp    leg_up  gate_p  vdd     vdd   pmos_lvt l=20n nfin=4 m=560    $ about 3.2 ohm at tt
Rdown   pad     leg_down {52.5*rscale}                               $ leg of 56 ohm with the switch
Nswn    leg_down gate_n vss     vss   nmos_lvt l=20n nfin=4 m=400    $ about 3.3 ohm at tt

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cw_pad      pad       vss  {wire*0.15f}
Cw_en_n     en_n      vss  {wire*0.15f}
Cw_gate_n   gate_n    vss  {wire*0.15f}
Cw_gate_p   gate_p    vss  {wire*0.15f}
Cw_leg_up   leg_up    vss  {wire*0.15f}
Cw_leg_down leg_down  vss  {wire*0.15f}

.ends termination
