* ----------------------------------------------------------------------------
* driver.sp    segmented push-pull pad driver, four slices
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Pre-driver gates
* ----------------------------------------------------------------------------
* Input a of the two-input gates sits next to the output, so the data input
* goes there and the static code input goes to the far end of the stack.

.subckt driver_inv a y vdd vss nn=1 np=1 n=1
Nmn     y       a       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmp     y       a       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Cw_y    y       vss     {wire*0.15f*n}
.ends driver_inv

.subckt driver_nand2 a b y vdd vss nn=1 np=1 n=1
Nmna    y       a       stack   vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmnb    stack   b       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmpa    y       a       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmpb    y       b       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Cw_y    y       vss     {wire*0.15f*n}
Cw_st   stack   vss     {wire*0.15f*n}
.ends driver_nand2

.subckt driver_nor2 a b y vdd vss nn=1 np=1 n=1
Nmpa    y       a       stack   vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmpb    stack   b       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmna    y       a       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmnb    y       b       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Cw_y    y       vss     {wire*0.15f*n}
Cw_st   stack   vss     {wire*0.15f*n}
.ends driver_nor2

* ----------------------------------------------------------------------------
* One slice, 208 ohm at code 32
* ----------------------------------------------------------------------------
* Legs are weighted 32 (fixed), 32, 16, 8, 4, 2, 1 in conductance, with the
* least significant leg at 13.3 kohm. Each transistor carries 8 to 11 % of its
* leg at tt, and its resistor the rest.
* n scales every device and wire load of the slice, so that one instance
* with n = 4 stands exactly for four slices driven together.

.subckt driver_slice pu_n pd pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 en pad vdd vss n=1

* data inputs, gated by the enable
Xenb    en              en_b    vdd vss  driver_inv    nn={1*n}   np={1*n} n={n}   $ static
Xup     pu_n    en_b    up      vdd vss  driver_nor2   nn={8*n}   np={20*n} n={n}  $ drives 115 fins, PMOS sets the rising pad crossing
Xdnb    pd      en      dnb     vdd vss  driver_nand2  nn={12*n}  np={12*n} n={n}  $ drives 102 fins

* pull-down code complements
Xpdc0   pd0             pd_b0   vdd vss  driver_inv    nn={1*n}   np={1*n} n={n}   $ static
Xpdc1   pd1             pd_b1   vdd vss  driver_inv    nn={1*n}   np={1*n} n={n}   $ static
Xpdc2   pd2             pd_b2   vdd vss  driver_inv    nn={1*n}   np={1*n} n={n}   $ static
Xpdc3   pd3             pd_b3   vdd vss  driver_inv    nn={1*n}   np={1*n} n={n}   $ static
Xpdc4   pd4             pd_b4   vdd vss  driver_inv    nn={1*n}   np={1*n} n={n}   $ static
Xpdc5   pd5             pd_b5   vdd vss  driver_inv    nn={1*n}   np={1*n} n={n}   $ static

* pull-up gate drive
* The fixed legs keep a two-input gate with one input tied, so that their
* edges match those of the binary legs.
Xgpf    up      vdd     gp_fix  vdd vss  driver_nand2  nn={16*n}  np={22*n} n={n}  $ drives 176 fins in about 15 ps
Xgp5    up      pu5     gp5     vdd vss  driver_nand2  nn={16*n}  np={22*n} n={n}  $ drives 176 fins in about 15 ps
Xgp4    up      pu4     gp4     vdd vss  driver_nand2  nn={8*n}   np={11*n} n={n}  $ scaled with its leg
Xgp3    up      pu3     gp3     vdd vss  driver_nand2  nn={4*n}   np={6*n} n={n}   $ scaled with its leg
Xgp2    up      pu2     gp2     vdd vss  driver_nand2  nn={3*n}   np={3*n} n={n}   $ scaled with its leg
Xgp1    up      pu1     gp1     vdd vss  driver_nand2  nn={1*n}   np={1*n} n={n}   $ minimum
Xgp0    up      pu0     gp0     vdd vss  driver_nand2  nn={1*n}   np={1*n} n={n}   $ minimum

* pull-down gate drive
Xgnf    dnb     vss     gn_fix  vdd vss  driver_nor2   nn={17*n}  np={17*n} n={n}  $ drives 112 fins in about 15 ps
Xgn5    dnb     pd_b5   gn5     vdd vss  driver_nor2   nn={17*n}  np={17*n} n={n}  $ drives 112 fins in about 15 ps
Xgn4    dnb     pd_b4   gn4     vdd vss  driver_nor2   nn={8*n}   np={8*n} n={n}   $ scaled with its leg
Xgn3    dnb     pd_b3   gn3     vdd vss  driver_nor2   nn={4*n}   np={4*n} n={n}   $ scaled with its leg
Xgn2    dnb     pd_b2   gn2     vdd vss  driver_nor2   nn={3*n}   np={3*n} n={n}   $ scaled with its leg
Xgn1    dnb     pd_b1   gn1     vdd vss  driver_nor2   nn={1*n}   np={1*n} n={n}   $ minimum
Xgn0    dnb     pd_b0   gn0     vdd vss  driver_nor2   nn={1*n}   np={1*n} n={n}   $ minimum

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

.ends driver_slice

* ----------------------------------------------------------------------------
* Driver, four slices
* ----------------------------------------------------------------------------

.subckt driver pu_n pd pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 en pad vdd vss
* The four slices are identical and driven together, so they are simulated
* as one instance scaled by four (n), which is exact without mismatch and
* costs a quarter of the device evaluations in the lane.
Xslices pu_n pd pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 en pad vdd vss driver_slice n=4

* pad route
Cw_route    pad      vss  {wire*10f}
.ends driver
