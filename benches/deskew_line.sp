deskew line under a running 4 GHz clock
* ----------------------------------------------------------------------------
* deskew_line.sp    deskew line with its slicer load, running clock
* ----------------------------------------------------------------------------
* benches/deskew_line.py fills in the names between @ signs.

@HEADER@
@NETLIST@

* ----------------------------------------------------------------------------
* Solver
* ----------------------------------------------------------------------------
* rshunt gives the bottom plates behind off switches a DC path, without
* which the operating point overflows. reltol 3e-3 saves 3 % of the Newton
* iterations and moved no delay by more than 6 fs.
.option klu rshunt=1e9 vntol=1e-5 abstol=1e-10 reltol=3e-3

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
Vsup      sup       0         pwl(0 0 50p {vdd})

* The clock is a B source of time, a trapezoid with 20 ps edges, because a
* pulse source sets four breakpoints a period. It rises through the middle
* at the first rise and every 250 ps after, and falls 125 ps later.
Bck       ck_src    0         v = time < @FIRST_RISE@ - 10p ? 0 : {vdd} * max(0, min(1,
+         min((time - @FIRST_RISE@ + 62.5p - 250p * floor((time - @FIRST_RISE@ + 62.5p) / 250p)
+         - 52.5p) / 20p, (197.5p - time + @FIRST_RISE@ - 62.5p + 250p
+         * floor((time - @FIRST_RISE@ + 62.5p) / 250p)) / 20p)))
Rck       ck_src    ck_g      200
Nckbn     ck_b      ck_g      0         0     nmos_lvt l=20n nfin=12   $ a sixth of the driver
Nckbp     ck_b      ck_g      sup       sup   pmos_lvt l=20n nfin=16   $ a sixth of the driver
Nckdn     in        ck_b      0         0     nmos_lvt l=20n nfin=72   $ the strobe_rx output driver
Nckdp     in        ck_b      sup       sup   pmos_lvt l=20n nfin=96   $ the strobe_rx output driver
Cw_ck_g   ck_g      0         {wire*0.15f}
Cw_ck_b   ck_b      0         {wire*0.15f}

* strobe tree and the seven other lines of the byte, as in the lane
.param deskew_cin=2f
Cw_tree   in        0         {wire*20f}
Ctree     in        0         {7*deskew_cin}

* ----------------------------------------------------------------------------
* Code bits
* ----------------------------------------------------------------------------
@CODES@

* ----------------------------------------------------------------------------
* Line and load
* ----------------------------------------------------------------------------
Xdsk      in c0 c1 c2 c3 c4 c5 c6 c7 ck_even ck_odd sup 0 deskew

* slicer inputs held apart, so that every decision resolves
Vinp      dp        0         {vdd/2 + 0.02}
Vinn      dn        0         {vdd/2}
Xsl_even  dp dn ck_even q_even qb_even sup 0 slicer
Xsl_odd   dp dn ck_odd q_odd qb_odd sup 0 slicer

* the demux clock input on ck_even, its 2-fin inverter
Ndmxn     dmx       ck_even   0         0     nmos_lvt l=20n nfin=2
Ndmxp     dmx       ck_even   sup       sup   pmos_lvt l=20n nfin=2
Cw_dmx    dmx       0         {wire*0.15f}

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
@MEASURES@

.save @PROBES@
.tran 1p @STOP@ 0 @CEILING@ uic
.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata @DATA@ @PROBES@
echo deck_finished_ok
* batch mode would run a deck that holds .meas lines a second time
quit
.endc
.end
