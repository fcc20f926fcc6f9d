* ----------------------------------------------------------------------------
* slicer.sp    StrongARM comparator with NOR SR latch
* ----------------------------------------------------------------------------

.subckt slicer inp inn clk q qb vdd vss

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------
* clk high evaluates, clk low precharges every internal node to vdd. The
* output node on the inp side (outp_n) falls when inp > inn.

* tail and input pair
Nmtail    tail    clk     vss     vss   nmos_lvt l=20n nfin=48   $ smaller than the pair, sets the integration current
Nminp     drainp  inp     tail    vss   nmos_lvt l=20n nfin=80   $ offset sigma 3.95 mV for the pair
Nminn     drainn  inn     tail    vss   nmos_lvt l=20n nfin=80   $ matches Nminp

* cross-coupled latch
Nmlatp    outp_n  outn_n  drainp  vss   nmos_lvt l=20n nfin=16   $ regeneration gain against its own load
Nmlatn    outn_n  outp_n  drainn  vss   nmos_lvt l=20n nfin=16   $ matches Nmlatp
Nplatp    outp_n  outn_n  vdd     vdd   pmos_lvt l=20n nfin=12   $ restores the winning side to vdd
Nplatn    outn_n  outp_n  vdd     vdd   pmos_lvt l=20n nfin=12   $ matches Nplatp

* precharge
Nprep     outp_n  clk     vdd     vdd   pmos_lvt l=20n nfin=8    $ resets the output within a quarter of clk low
Npren     outn_n  clk     vdd     vdd   pmos_lvt l=20n nfin=8    $ matches Nprep
Nprdp     drainp  clk     vdd     vdd   pmos_lvt l=20n nfin=6    $ clears the pair's drain, no memory of the last bit
Nprdn     drainn  clk     vdd     vdd   pmos_lvt l=20n nfin=6    $ matches Nprdp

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

Cw_tail    tail    vss  {wire*0.15f}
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
