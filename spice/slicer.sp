* ----------------------------------------------------------------------------
* slicer.sp    StrongARM comparator with NOR SR latch
* ----------------------------------------------------------------------------

.subckt slicer inp inn clk q qb vdd vss

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
* The dummy pair below is charged from the clock, so the slicer buffers its
* own clock and its clk pin keeps the load of one small inverter.

Ncb1p     clkb    clk     vdd     vdd   pmos_lvt l=20n nfin=10   $ under 1 fF on the clk pin
Ncb1n     clkb    clk     vss     vss   nmos_lvt l=20n nfin=8    $ rise and fall balanced
Ncb2p     clki    clkb    vdd     vdd   pmos_lvt l=20n nfin=24   $ drives about 30 fF of gates and dummy channels
Ncb2n     clki    clkb    vss     vss   nmos_lvt l=20n nfin=20   $ rise and fall balanced

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------
* clki high evaluates, clki low precharges every internal node to vdd. The
* output node on the inp side (outp_n) falls when inp > inn.

* tail and input pair
Nmtail    tail    clki    vss     vss   nmos_lvt l=20n nfin=48   $ smaller than the pair, sets the integration current
Nminp     drainp  inp     tail    vss   nmos_lvt l=20n nfin=160  $ slicer offset sigma 4.3 mV at tt, 6.0 mV with 80 fins
Nminn     drainn  inn     tail    vss   nmos_lvt l=20n nfin=160  $ matches Nminp

* kickback neutralisation
* The pair's channel forms at each evaluation and draws a charge from the
* CTLE output in proportion to its input level, about 6 fF times the input.
* Each dummy has the pair's size with its channel on clki, so it is on in
* precharge and off in evaluation, and returns the same charge as the pair
* takes. The cross capacitors cancel the charge that the drains' split
* couples through the pair's gate to drain capacitance.
Ndmp      dmpd    inp     dmps    vss   nmos_lvt l=20n nfin=160  $ matches Nminp, channel on in precharge
Ndmn      dmnd    inn     dmns    vss   nmos_lvt l=20n nfin=160  $ matches Nminn
Cnp       inp     drainn  {2.2f*cscale}                          $ 80-fin value between the ss_cold and ff_cold optima, scaled with the pair
Cnn       inn     drainp  {2.2f*cscale}                          $ matches Cnp

* Each dummy terminal reaches clki through its own contact. With drain and
* source on one node, operating points of the slicer met a singular matrix
* inside the dummy.
Rdmpd     dmpd    clki    {20*rscale}                            $ contact, 0.1 ps with the dummy
Rdmps     dmps    clki    {20*rscale}                            $ matches Rdmpd
Rdmnd     dmnd    clki    {20*rscale}                            $ matches Rdmpd
Rdmns     dmns    clki    {20*rscale}                            $ matches Rdmpd

* cross-coupled latch
Nmlatp    outp_n  outn_n  drainp  vss   nmos_lvt l=20n nfin=16   $ regeneration gain against its own load
Nmlatn    outn_n  outp_n  drainn  vss   nmos_lvt l=20n nfin=16   $ matches Nmlatp
Nplatp    outp_n  outn_n  vdd     vdd   pmos_lvt l=20n nfin=12   $ restores the winning side to vdd
Nplatn    outn_n  outp_n  vdd     vdd   pmos_lvt l=20n nfin=12   $ matches Nplatp

* precharge
Nprep     outp_n  clki    vdd     vdd   pmos_lvt l=20n nfin=8    $ resets the output within a quarter of clk low
Npren     outn_n  clki    vdd     vdd   pmos_lvt l=20n nfin=8    $ matches Nprep
Nprdp     drainp  clki    vdd     vdd   pmos_lvt l=20n nfin=6    $ clears the pair's drain, no memory of the last bit
Nprdn     drainn  clki    vdd     vdd   pmos_lvt l=20n nfin=6    $ matches Nprdp
Nprt      tail    clki    vdd     vdd   pmos_lvt l=20n nfin=8    $ turns the pair off as fast as the dummies turn on

* ----------------------------------------------------------------------------
* Output buffers and SR latch
* ----------------------------------------------------------------------------
* The core outputs see only inverters, whose input load does not depend on
* the latch state. A latch input straight on the core gives a state-dependent
* load there and a hysteresis of more than 2 mV.

* set and reset buffers
Npbufp    setp    outp_n  vdd     vdd   pmos_lvt l=20n nfin=6    $ trips early on the falling core output
Nnbufp    setp    outp_n  vss     vss   nmos_lvt l=20n nfin=3    $ holds set low through precharge
Npbufn    setn    outn_n  vdd     vdd   pmos_lvt l=20n nfin=6    $ matches Npbufp
Nnbufn    setn    outn_n  vss     vss   nmos_lvt l=20n nfin=3    $ matches Nnbufp

* qb = nor(setp, q)
Npqb1     qbs     setp    vdd     vdd   pmos_lvt l=20n nfin=8    $ stacked pull-up, drives qb and its wire
Npqb2     qb      q       qbs     vdd   pmos_lvt l=20n nfin=8    $ matches Npqb1
Nnqb1     qb      setp    vss     vss   nmos_lvt l=20n nfin=4    $ fast set, overrides the held state
Nnqb2     qb      q       vss     vss   nmos_lvt l=20n nfin=2    $ weak hold

* q = nor(setn, qb)
Npq1      qs      setn    vdd     vdd   pmos_lvt l=20n nfin=8    $ matches Npqb1
Npq2      q       qb      qs      vdd   pmos_lvt l=20n nfin=8    $ matches Npqb1
Nnq1      q       setn    vss     vss   nmos_lvt l=20n nfin=4    $ matches Nnqb1
Nnq2      q       qb      vss     vss   nmos_lvt l=20n nfin=2    $ matches Nnqb2

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cw_clkb    clkb    vss  {wire*0.15f}
Cw_clki    clki    vss  {wire*0.15f}
Cw_tail    tail    vss  {wire*0.15f}
Cw_dmpd    dmpd    vss  {wire*0.15f}
Cw_dmps    dmps    vss  {wire*0.15f}
Cw_dmnd    dmnd    vss  {wire*0.15f}
Cw_dmns    dmns    vss  {wire*0.15f}
Cw_drainp  drainp  vss  {wire*0.15f}
Cw_drainn  drainn  vss  {wire*0.15f}
Cw_outp_n  outp_n  vss  {wire*0.15f}
Cw_outn_n  outn_n  vss  {wire*0.15f}
Cw_setp    setp    vss  {wire*0.15f}
Cw_setn    setn    vss  {wire*0.15f}
Cw_qs      qs      vss  {wire*0.15f}
Cw_qbs     qbs     vss  {wire*0.15f}
Cw_q       q       vss  {wire*0.15f}
Cw_qb      qb      vss  {wire*0.15f}

.ends slicer
