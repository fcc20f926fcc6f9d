* ----------------------------------------------------------------------------
* strobe_rx.sp    DQS receiver, differential amplifier and CMOS restore
* ----------------------------------------------------------------------------

.subckt strobe_rx dqs_p dqs_n en clk vdd vss

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* The pair is one instance each side, so that its mismatch is drawn for the
* whole fin count. The tail is a triode switch on en, because a current
* source has no headroom under a 0.33 V input common mode.

Nin1p     a1n     dqs_p   tail1   vss   nmos_lvt l=20n nfin=384  $ offset sigma 1.8 mV for the pair
Nin1n     a1p     dqs_n   tail1   vss   nmos_lvt l=20n nfin=384  $ matches Nin1p
Ntail1    tail1   en      vss     vss   nmos_lvt l=20n nfin=192  $ 50 mV drop at full current, cuts bias when en = 0
R1p       vdd     a1p     {300*rscale}                            $ small-signal gain of 5 with the pair
R1n       vdd     a1n     {300*rscale}                            $ matches R1p

* Common-mode clamp of stage one
* At ff with resistors at 1.15 of nominal and vdd at 0.665 V, the pair current
* pulled the stage-one outputs down to about 0.25 V, which put the pair in
* triode and starved stage two. The PMOS pair is gated from the sensed common
* mode, so it is a current source to the signal and a diode to the common
* mode, and it conducts only once the common mode falls well below vdd.
Rcm1p     a1p     cm1     {4k*rscale}                             $ common-mode sense, light against R1p
Rcm1n     a1n     cm1     {4k*rscale}                             $ matches Rcm1p
Ncl1p     a1p     cm1     vdd     vdd   pmos_lvt l=20n nfin=32   $ lifts that common mode to about 0.31 V
Ncl1n     a1n     cm1     vdd     vdd   pmos_lvt l=20n nfin=32   $ matches Ncl1p

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------

Nin2p     a2n     a1p     tail2   vss   nmos_lvt l=20n nfin=96   $ referred offset 0.7 mV behind the first gain
Nin2n     a2p     a1n     tail2   vss   nmos_lvt l=20n nfin=96   $ matches Nin2p
Ntail2    tail2   en      vss     vss   nmos_lvt l=20n nfin=48   $ sets the output common mode near vdd/2
R2p       vdd     a2p     {800*rscale}                            $ swing of about 0.55 V into the restore
R2n       vdd     a2n     {800*rscale}                            $ matches R2p

* ----------------------------------------------------------------------------
* CMOS restore
* ----------------------------------------------------------------------------
* Each side is inverted and the two sides are tied by cross-coupled
* inverters. A common-mode error at the stage-two output delays one side and
* advances the other, and the tie averages the two, so it does not reach the
* duty cycle. With en low both sides of each level sit at one value, so
* the ties are switched off there to avoid a static fight.

Nr1pp     b1n     a2p     vdd     vdd   pmos_lvt l=20n nfin=20   $ first restore, pull-up 2.5 times the pull-down
Nr1pn     b1n     a2p     vss     vss   nmos_lvt l=20n nfin=8    $ trip raised to the stage-two common mode
Nr1np     b1p     a2n     vdd     vdd   pmos_lvt l=20n nfin=20   $ matches Nr1pp
Nr1nn     b1p     a2n     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nr1pn
Nx1ap     b1p     b1n     t1h     vdd   pmos_lvt l=20n nfin=6    $ tie at a third of the restore
Nx1an     b1p     b1n     t1l     vss   nmos_lvt l=20n nfin=4    $ tie
Nx1bp     b1n     b1p     t1h     vdd   pmos_lvt l=20n nfin=6    $ tie
Nx1bn     b1n     b1p     t1l     vss   nmos_lvt l=20n nfin=4    $ tie
Nt1h      t1h     en_b    vdd     vdd   pmos_lvt l=20n nfin=12   $ tie supply, twice one tie so it adds little resistance
Nt1l      t1l     en      vss     vss   nmos_lvt l=20n nfin=8    $ tie ground

Nr2pp     b2n     b1p     vdd     vdd   pmos_lvt l=20n nfin=32   $ second restore, fanout of three into the driver
Nr2pn     b2n     b1p     vss     vss   nmos_lvt l=20n nfin=24   $ balanced rise and fall
Nr2np     b2p     b1n     vdd     vdd   pmos_lvt l=20n nfin=32   $ matches Nr2pp
Nr2nn     b2p     b1n     vss     vss   nmos_lvt l=20n nfin=24   $ matches Nr2pn
Nx2ap     b2p     b2n     t2h     vdd   pmos_lvt l=20n nfin=12   $ tie at a third of the restore
Nx2an     b2p     b2n     t2l     vss   nmos_lvt l=20n nfin=8    $ tie
Nx2bp     b2n     b2p     t2h     vdd   pmos_lvt l=20n nfin=12   $ tie
Nx2bn     b2n     b2p     t2l     vss   nmos_lvt l=20n nfin=8    $ tie
Nt2h      t2h     en_b    vdd     vdd   pmos_lvt l=20n nfin=24   $ tie supply
Nt2l      t2l     en      vss     vss   nmos_lvt l=20n nfin=16   $ tie ground

Nenp      en_b    en      vdd     vdd   pmos_lvt l=20n nfin=2    $ static, drives only the tie supplies
Nenn      en_b    en      vss     vss   nmos_lvt l=20n nfin=2    $ static

* ----------------------------------------------------------------------------
* Tree driver
* ----------------------------------------------------------------------------
* With en low both stage-two outputs rest at vdd, so b2n is high and clk is
* held low without a gate in the clock path. The copy on b2p keeps the two
* restore sides equally loaded.

Ndrp      clk     b2n     vdd     vdd   pmos_lvt l=20n nfin=96   $ drives the 20 fF tree and eight deskew inputs
Ndrn      clk     b2n     vss     vss   nmos_lvt l=20n nfin=72   $ balanced against Ndrp
Ndmp      dummy   b2p     vdd     vdd   pmos_lvt l=20n nfin=96   $ copy of the driver, balances the load on b2p
Ndmn      dummy   b2p     vss     vss   nmos_lvt l=20n nfin=72   $ copy of the driver

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cw_tail1  tail1   vss  {wire*0.15f}
Cw_a1p    a1p     vss  {wire*0.15f}
Cw_a1n    a1n     vss  {wire*0.15f}
Cw_cm1    cm1     vss  {wire*0.15f}
Cw_tail2  tail2   vss  {wire*0.15f}
Cw_a2p    a2p     vss  {wire*0.15f}
Cw_a2n    a2n     vss  {wire*0.15f}
Cw_b1p    b1p     vss  {wire*0.15f}
Cw_b1n    b1n     vss  {wire*0.15f}
Cw_b2p    b2p     vss  {wire*0.15f}
Cw_b2n    b2n     vss  {wire*0.15f}
Cw_dummy  dummy   vss  {wire*0.15f}
Cw_clk    clk     vss  {wire*0.15f}
Cw_t1h    t1h     vss  {wire*0.15f}
Cw_t1l    t1l     vss  {wire*0.15f}
Cw_t2h    t2h     vss  {wire*0.15f}
Cw_t2l    t2l     vss  {wire*0.15f}
Cw_en_b   en_b    vss  {wire*0.15f}

.ends strobe_rx
