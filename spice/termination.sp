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
Nen2p   gate_n  en_n    vdd     vdd   pmos_lvt l=20n nfin=8          $ drives 1760 switch fins
Nen2n   gate_n  en_n    vss     vss   nmos_lvt l=20n nfin=8          $ drives 1760 switch fins
Nen3p   gate_p  gate_n  vdd     vdd   pmos_lvt l=20n nfin=8          $ drives 2640 switch fins
Nen3n   gate_p  gate_n  vss     vss   nmos_lvt l=20n nfin=8          $ drives 2640 switch fins

* ----------------------------------------------------------------------------
* Legs
* ----------------------------------------------------------------------------
* Each switch is about 3 ohm at tt. Its share of the leg is largest at ss,
* 0.665 V and 125 C with resistors at 0.85 of nominal, where the switches are
* sized to stay near 9 % of the leg.

Rup     pad     leg_up  {53.0*rscale}                                $ leg of 56 ohm with the switch
Nswp    leg_up  gate_p  vdd     vdd   pmos_lvt l=20n nfin=4 m=660    $ about 2.7 ohm at tt
Rdown   pad     leg_down {52.8*rscale}                               $ leg of 56 ohm with the switch
Nswn    leg_down gate_n vss     vss   nmos_lvt l=20n nfin=4 m=440    $ about 3.0 ohm at tt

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
