* ----------------------------------------------------------------------------
* zq_replica.sp    impedance-calibration replica with chopped comparator
* ----------------------------------------------------------------------------

.subckt zq_replica zq pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+                  phase swap clk out vdd vss

* ----------------------------------------------------------------------------
* Control buffers
* ----------------------------------------------------------------------------

Nphnp   phase_n   phase     vdd  vdd  pmos_lvt l=20n nfin=2   $ small load on phase
Nphnn   phase_n   phase     vss  vss  nmos_lvt l=20n nfin=2   $ small load on phase
Nphtp   phase_t   phase_n   vdd  vdd  pmos_lvt l=20n nfin=2   $ static select line
Nphtn   phase_t   phase_n   vss  vss  nmos_lvt l=20n nfin=2   $ static select line

Nswnp   swap_n    swap      vdd  vdd  pmos_lvt l=20n nfin=2   $ small load on swap
Nswnn   swap_n    swap      vss  vss  nmos_lvt l=20n nfin=2   $ small load on swap
Nswtp   swap_t    swap_n    vdd  vdd  pmos_lvt l=20n nfin=2   $ static select line
Nswtn   swap_t    swap_n    vss  vss  nmos_lvt l=20n nfin=2   $ static select line

* clk buffer, about 5 fF of slicer clock load behind it
Nckbp   clk_n     clk       vdd  vdd  pmos_lvt l=20n nfin=3   $ small load on clk
Nckbn   clk_n     clk       vss  vss  nmos_lvt l=20n nfin=2   $ small load on clk
Nckdp   clk_b     clk_n     vdd  vdd  pmos_lvt l=20n nfin=12  $ slicer clock edge near 15 ps
Nckdn   clk_b     clk_n     vss  vss  nmos_lvt l=20n nfin=8   $ slicer clock edge near 15 ps

* ----------------------------------------------------------------------------
* Replica slices
* ----------------------------------------------------------------------------
* Phase 0 drives zq against the reference resistor with the pull-up alone.
* Phase 1 balances the pull-down against a second pull-up at the same code on
* the internal node mid, so the reference resistor takes no part. The slices
* of the idle phase are disabled.

Xpull_zq  vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss phase_n zq  vdd vss
+         zq_driver_slice
Xpull_mid vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss phase_t mid vdd vss
+         zq_driver_slice
Xpush_mid vdd vdd vss vss vss vss vss vss pd0 pd1 pd2 pd3 pd4 pd5 phase_t mid vdd vss
+         zq_driver_slice

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

Rref_top    vdd   ref   {1k*rscale}          $ 500 ohm at ref, 350 uA
Rref_bottom ref   vss   {1k*rscale}          $ equal halves give vdd/2
Cref        ref   vss   {100f*cscale}        $ local decoupling, 50 ps time constant

* ----------------------------------------------------------------------------
* Sense select and chop switch
* ----------------------------------------------------------------------------
* With swap = 1 the comparator inputs are exchanged here and its outputs are
* exchanged again below, so out = 1 always means the sense node is above ref.

Nsz_n   zq    phase_n  sense  vss  nmos_lvt l=20n nfin=8   $ 1 to 1.6 kohm into Chold_sense
Nsz_p   zq    phase_t  sense  vdd  pmos_lvt l=20n nfin=8   $ 1 to 1.6 kohm into Chold_sense
Nsm_n   mid   phase_t  sense  vss  nmos_lvt l=20n nfin=8   $ matches Nsz_n
Nsm_p   mid   phase_n  sense  vdd  pmos_lvt l=20n nfin=8   $ matches Nsz_p

* The reference passes an always-on gate of the same size, so that both
* comparator inputs meet the same network when the slicer kicks back. Chopping
* cancels the comparator's offset, but not an error tied to one of the nodes.
Nsr_n   ref   vdd      ref_s  vss  nmos_lvt l=20n nfin=8   $ matches Nsz_n
Nsr_p   ref   vss      ref_s  vdd  pmos_lvt l=20n nfin=8   $ matches Nsz_p

* The slicer kicks back about 1 fC on each input and resolves over some
* 40 ps. Equal hold capacitors behind the pass gates supply nearly all of
* it, so the unequal impedances of zq, mid and ref barely reach the inputs.
Chold_sense sense vss  {100f*cscale}         $ 8 mV dip from the kickback at tt
Chold_ref   ref_s vss  {100f*cscale}         $ matches Chold_sense

Nchsp_n sense swap_n   inp    vss  nmos_lvt l=20n nfin=4   $ all four chop gates equal
Nchsp_p sense swap_t   inp    vdd  pmos_lvt l=20n nfin=4   $ all four chop gates equal
Nchrn_n ref_s swap_n   inn    vss  nmos_lvt l=20n nfin=4   $ all four chop gates equal
Nchrn_p ref_s swap_t   inn    vdd  pmos_lvt l=20n nfin=4   $ all four chop gates equal
Nchrp_n ref_s swap_t   inp    vss  nmos_lvt l=20n nfin=4   $ all four chop gates equal
Nchrp_p ref_s swap_n   inp    vdd  pmos_lvt l=20n nfin=4   $ all four chop gates equal
Nchsn_n sense swap_t   inn    vss  nmos_lvt l=20n nfin=4   $ all four chop gates equal
Nchsn_p sense swap_n   inn    vdd  pmos_lvt l=20n nfin=4   $ all four chop gates equal

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
* The slicer's SR latch holds q from the end of one evaluation to the end of
* the next.

Xcompare inp inn clk_b q qb vdd vss zq_slicer

Nunq_n  q     swap_n   unchop vss  nmos_lvt l=20n nfin=2   $ drives one inverter gate
Nunq_p  q     swap_t   unchop vdd  pmos_lvt l=20n nfin=2   $ drives one inverter gate
Nunb_n  qb    swap_t   unchop vss  nmos_lvt l=20n nfin=2   $ drives one inverter gate
Nunb_p  qb    swap_n   unchop vdd  pmos_lvt l=20n nfin=2   $ drives one inverter gate

Nobp    out_n unchop   vdd  vdd  pmos_lvt l=20n nfin=2   $ restores the pass-gate level
Nobn    out_n unchop   vss  vss  nmos_lvt l=20n nfin=2   $ restores the pass-gate level
Nodp    out   out_n    vdd  vdd  pmos_lvt l=20n nfin=4   $ drives the route to the calibration logic
Nodn    out   out_n    vss  vss  nmos_lvt l=20n nfin=4   $ drives the route to the calibration logic

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cw_phase_n  phase_n  vss  {wire*0.15f}
Cw_phase_t  phase_t  vss  {wire*0.15f}
Cw_swap_n   swap_n   vss  {wire*0.15f}
Cw_swap_t   swap_t   vss  {wire*0.15f}
Cw_clk_n    clk_n    vss  {wire*0.15f}
Cw_clk_b    clk_b    vss  {wire*0.15f}
Cw_zq       zq       vss  {wire*0.15f}
Cw_mid      mid      vss  {wire*0.15f}
Cw_ref      ref      vss  {wire*0.15f}
Cw_sense    sense    vss  {wire*0.15f}
Cw_ref_s    ref_s    vss  {wire*0.15f}
Cw_inp      inp      vss  {wire*0.15f}
Cw_inn      inn      vss  {wire*0.15f}
Cw_unchop   unchop   vss  {wire*0.15f}
Cw_out_n    out_n    vss  {wire*0.15f}
Cw_out      out      vss  {wire*0.15f}

.ends zq_replica

* ----------------------------------------------------------------------------
* Driver slice and slicer
* ----------------------------------------------------------------------------
* Exact copies of the driver's slice and of the slicer, so that the replica
* is the driver's own slice and the comparator the data slicer.

* >>> copies written by python3 -m benches.replica_copies, do not edit

.subckt zq_driver_inv a y vdd vss nn=1 np=1 n=1
Nmn     y       a       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmp     y       a       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Cw_y    y       vss     {wire*0.15f*n}
.ends zq_driver_inv


.subckt zq_driver_nand2 a b y vdd vss nn=1 np=1 n=1
Nmna    y       a       stack   vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmnb    stack   b       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmpa    y       a       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmpb    y       b       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Cw_y    y       vss     {wire*0.15f*n}
Cw_st   stack   vss     {wire*0.15f*n}
.ends zq_driver_nand2


.subckt zq_driver_nor2 a b y vdd vss nn=1 np=1 n=1
Nmpa    y       a       stack   vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmpb    stack   b       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmna    y       a       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmnb    y       b       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Cw_y    y       vss     {wire*0.15f*n}
Cw_st   stack   vss     {wire*0.15f*n}
.ends zq_driver_nor2


.subckt zq_driver_slice pu_n pd pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 en pad vdd vss n=1

* data inputs, gated by the enable
Xenb    en              en_b    vdd vss  zq_driver_inv    nn={1*n}   np={1*n} n={n}   $ static
Xup     pu_n    en_b    up      vdd vss  zq_driver_nor2   nn={8*n}   np={20*n} n={n}  $ drives 115 fins, PMOS sets the rising pad crossing
Xdnb    pd      en      dnb     vdd vss  zq_driver_nand2  nn={12*n}  np={12*n} n={n}  $ drives 102 fins

* pull-down code complements
Xpdc0   pd0             pd_b0   vdd vss  zq_driver_inv    nn={1*n}   np={1*n} n={n}   $ static
Xpdc1   pd1             pd_b1   vdd vss  zq_driver_inv    nn={1*n}   np={1*n} n={n}   $ static
Xpdc2   pd2             pd_b2   vdd vss  zq_driver_inv    nn={1*n}   np={1*n} n={n}   $ static
Xpdc3   pd3             pd_b3   vdd vss  zq_driver_inv    nn={1*n}   np={1*n} n={n}   $ static
Xpdc4   pd4             pd_b4   vdd vss  zq_driver_inv    nn={1*n}   np={1*n} n={n}   $ static
Xpdc5   pd5             pd_b5   vdd vss  zq_driver_inv    nn={1*n}   np={1*n} n={n}   $ static

* pull-up gate drive
* The fixed legs keep a two-input gate with one input tied, so that their
* edges match those of the binary legs.
Xgpf    up      vdd     gp_fix  vdd vss  zq_driver_nand2  nn={16*n}  np={22*n} n={n}  $ drives 176 fins in about 15 ps
Xgp5    up      pu5     gp5     vdd vss  zq_driver_nand2  nn={16*n}  np={22*n} n={n}  $ drives 176 fins in about 15 ps
Xgp4    up      pu4     gp4     vdd vss  zq_driver_nand2  nn={8*n}   np={11*n} n={n}  $ scaled with its leg
Xgp3    up      pu3     gp3     vdd vss  zq_driver_nand2  nn={4*n}   np={6*n} n={n}   $ scaled with its leg
Xgp2    up      pu2     gp2     vdd vss  zq_driver_nand2  nn={3*n}   np={3*n} n={n}   $ scaled with its leg
Xgp1    up      pu1     gp1     vdd vss  zq_driver_nand2  nn={1*n}   np={1*n} n={n}   $ minimum
Xgp0    up      pu0     gp0     vdd vss  zq_driver_nand2  nn={1*n}   np={1*n} n={n}   $ minimum

* pull-down gate drive
Xgnf    dnb     vss     gn_fix  vdd vss  zq_driver_nor2   nn={17*n}  np={17*n} n={n}  $ drives 112 fins in about 15 ps
Xgn5    dnb     pd_b5   gn5     vdd vss  zq_driver_nor2   nn={17*n}  np={17*n} n={n}  $ drives 112 fins in about 15 ps
Xgn4    dnb     pd_b4   gn4     vdd vss  zq_driver_nor2   nn={8*n}   np={8*n} n={n}   $ scaled with its leg
Xgn3    dnb     pd_b3   gn3     vdd vss  zq_driver_nor2   nn={4*n}   np={4*n} n={n}   $ scaled with its leg
Xgn2    dnb     pd_b2   gn2     vdd vss  zq_driver_nor2   nn={3*n}   np={3*n} n={n}   $ scaled with its leg
Xgn1    dnb     pd_b1   gn1     vdd vss  zq_driver_nor2   nn={1*n}   np={1*n} n={n}   $ minimum
Xgn0    dnb     pd_b0   gn0     vdd vss  zq_driver_nor2   nn={1*n}   np={1*n} n={n}   $ minimum

* pull-up legs
* The weakest transistor meets the smallest resistor at ss, 0.665 V and 125 C
* with resistors at 0.85 of nominal. The fins are sized so that every
* resistor keeps at least 80 % of its leg there.
Nmpf    xp_fix  gp_fix  vdd     vdd   pmos_lvt l=20n nfin={176*n}        $ 10 % of 416 ohm
Nmp5    xp5     gp5     vdd     vdd   pmos_lvt l=20n nfin={176*n}        $ 10 % of 416 ohm
Nmp4    xp4     gp4     vdd     vdd   pmos_lvt l=20n nfin={88*n}         $ 10 % of 832 ohm
Nmp3    xp3     gp3     vdd     vdd   pmos_lvt l=20n nfin={44*n}         $ 10 % of 1.66 kohm
Nmp2    xp2     gp2     vdd     vdd   pmos_lvt l=20n nfin={22*n}         $ 10 % of 3.33 kohm
Nmp1    xp1     gp1     vdd     vdd   pmos_lvt l=20n nfin={11*n}         $ 10 % of 6.66 kohm
Nmp0    xp0     gp0     vdd     vdd   pmos_lvt l=20n nfin={7*n}          $ 8 % of 13.3 kohm
Rpf     xp_fix  pad     {375*rscale/n}                                  $ 416 ohm leg less its transistor
Rp5     xp5     pad     {375*rscale/n}                                  $ 416 ohm leg less its transistor
Rp4     xp4     pad     {750*rscale/n}                                  $ 832 ohm leg less its transistor
Rp3     xp3     pad     {1499*rscale/n}                                 $ 1.66 kohm leg less its transistor
Rp2     xp2     pad     {2999*rscale/n}                                 $ 3.33 kohm leg less its transistor
Rp1     xp1     pad     {5999*rscale/n}                                 $ 6.66 kohm leg less its transistor
Rp0     xp0     pad     {12278*rscale/n}                                $ 13.3 kohm leg less its transistor

* pull-down legs
* Sized for the same 80 % share as the pull-up legs.
Nmnf    xn_fix  gn_fix  vss     vss   nmos_lvt l=20n nfin={112*n}         $ 11 % of 416 ohm
Nmn5    xn5     gn5     vss     vss   nmos_lvt l=20n nfin={112*n}         $ 11 % of 416 ohm
Nmn4    xn4     gn4     vss     vss   nmos_lvt l=20n nfin={56*n}          $ 11 % of 832 ohm
Nmn3    xn3     gn3     vss     vss   nmos_lvt l=20n nfin={28*n}          $ 11 % of 1.66 kohm
Nmn2    xn2     gn2     vss     vss   nmos_lvt l=20n nfin={14*n}          $ 11 % of 3.33 kohm
Nmn1    xn1     gn1     vss     vss   nmos_lvt l=20n nfin={7*n}           $ 11 % of 6.66 kohm
Nmn0    xn0     gn0     vss     vss   nmos_lvt l=20n nfin={4*n}           $ 10 % of 13.3 kohm
Rnf     xn_fix  pad     {368*rscale/n}                                  $ 416 ohm leg less its transistor
Rn5     xn5     pad     {368*rscale/n}                                  $ 416 ohm leg less its transistor
Rn4     xn4     pad     {737*rscale/n}                                  $ 832 ohm leg less its transistor
Rn3     xn3     pad     {1473*rscale/n}                                 $ 1.66 kohm leg less its transistor
Rn2     xn2     pad     {2947*rscale/n}                                 $ 3.33 kohm leg less its transistor
Rn1     xn1     pad     {5894*rscale/n}                                 $ 6.66 kohm leg less its transistor
Rn0     xn0     pad     {11977*rscale/n}                                $ 13.3 kohm leg less its transistor

* wire load
Cw_pad      pad      vss  {wire*0.15f*n}
Cw_xp_fix   xp_fix   vss  {wire*0.15f*n}
Cw_xp5      xp5      vss  {wire*0.15f*n}
Cw_xp4      xp4      vss  {wire*0.15f*n}
Cw_xp3      xp3      vss  {wire*0.15f*n}
Cw_xp2      xp2      vss  {wire*0.15f*n}
Cw_xp1      xp1      vss  {wire*0.15f*n}
Cw_xp0      xp0      vss  {wire*0.15f*n}
Cw_xn_fix   xn_fix   vss  {wire*0.15f*n}
Cw_xn5      xn5      vss  {wire*0.15f*n}
Cw_xn4      xn4      vss  {wire*0.15f*n}
Cw_xn3      xn3      vss  {wire*0.15f*n}
Cw_xn2      xn2      vss  {wire*0.15f*n}
Cw_xn1      xn1      vss  {wire*0.15f*n}
Cw_xn0      xn0      vss  {wire*0.15f*n}

.ends zq_driver_slice


.subckt zq_slicer inp inn clk q qb vdd vss

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
* The dummy pair below is charged from the clock, so the zq_slicer buffers its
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
Nminp     drainp  inp     tail    vss   nmos_lvt l=20n nfin=160  $ zq_slicer offset sigma 4.3 mV at tt, 6.0 mV with 80 fins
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
* source on one node, operating points of the zq_slicer met a singular matrix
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

.ends zq_slicer


* <<< end of copies
