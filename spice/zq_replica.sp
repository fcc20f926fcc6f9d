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
+         driver_slice
Xpull_mid vss vss pu0 pu1 pu2 pu3 pu4 pu5 vss vss vss vss vss vss phase_t mid vdd vss
+         driver_slice
Xpush_mid vdd vdd vss vss vss vss vss vss pd0 pd1 pd2 pd3 pd4 pd5 phase_t mid vdd vss
+         driver_slice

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

Xcompare inp inn clk_b q qb vdd vss slicer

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
