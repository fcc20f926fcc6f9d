* ----------------------------------------------------------------------------
* serialiser.sp    four-to-one quarter-rate serialiser
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* Input a sits next to the output in every stack.

.subckt serialiser_inv a y vdd vss nn=1 np=1
Nmn     y       a       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmp     y       a       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Cw_y    y       vss     {wire*0.15f}
.ends serialiser_inv

.subckt serialiser_nand2 a b y vdd vss nn=1 np=1
Nmna    y       a       sa      vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmnb    sa      b       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmpa    y       a       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmpb    y       b       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Cw_y    y       vss     {wire*0.15f}
Cw_sa   sa      vss     {wire*0.15f}
.ends serialiser_nand2

.subckt serialiser_nor2 a b y vdd vss nn=1 np=1
Nmpa    y       a       sa      vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmpb    sa      b       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmna    y       a       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmnb    y       b       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Cw_y    y       vss     {wire*0.15f}
Cw_sa   sa      vss     {wire*0.15f}
.ends serialiser_nor2

* The two orders of stack share the gate, so that inputs a and b see the
* same delay. nn and np are the fins of one stack.

.subckt serialiser_nand2_twin a b y vdd vss nn=1 np=1
Nmna1   y       a       sa      vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmnb1   sa      b       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmnb2   y       b       sb      vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmna2   sb      a       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmpa    y       a       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmpb    y       b       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Cw_y    y       vss     {wire*0.15f}
Cw_sa   sa      vss     {wire*0.15f}
Cw_sb   sb      vss     {wire*0.15f}
.ends serialiser_nand2_twin

.subckt serialiser_nor2_twin a b y vdd vss nn=1 np=1
Nmpa1   y       a       sa      vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmpb1   sa      b       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmpb2   y       b       sb      vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmpa2   sb      a       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmna    y       a       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmnb    y       b       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Cw_y    y       vss     {wire*0.15f}
Cw_sa   sa      vss     {wire*0.15f}
Cw_sb   sb      vss     {wire*0.15f}
.ends serialiser_nor2_twin

.subckt serialiser_nand3 a b c y vdd vss nn=1 np=1
Nmna    y       a       sa      vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmnb    sa      b       sb      vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmnc    sb      c       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmpa    y       a       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmpb    y       b       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmpc    y       c       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Cw_y    y       vss     {wire*0.15f}
Cw_sa   sa      vss     {wire*0.15f}
Cw_sb   sb      vss     {wire*0.15f}
.ends serialiser_nand3

.subckt serialiser_nor3 a b c y vdd vss nn=1 np=1
Nmpa    y       a       sa      vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmpb    sa      b       sb      vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmpc    sb      c       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Nmna    y       a       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmnb    y       b       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nmnc    y       c       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Cw_y    y       vss     {wire*0.15f}
Cw_sa   sa      vss     {wire*0.15f}
Cw_sb   sb      vss     {wire*0.15f}
.ends serialiser_nor3

* ----------------------------------------------------------------------------
* Flip-flop, rising edge
* ----------------------------------------------------------------------------
* Transmission-gate master and slave with clocked keepers. ck and ckb come
* from the phase's own clock buffer.

.subckt serialiser_dff d ck ckb q vdd vss

* master, open while ck is low
Ntmn    d       ckb     m       vss   nmos_lvt l=20n nfin=1           $ minimum
Ntmp    d       ck      m       vdd   pmos_lvt l=20n nfin=1           $ minimum
Nmin    mb      m       vss     vss   nmos_lvt l=20n nfin=1           $ drives one gate pair
Nmip    mb      m       vdd     vdd   pmos_lvt l=20n nfin=1           $ drives one gate pair
Nkmp1   km_p    mb      vdd     vdd   pmos_lvt l=20n nfin=1           $ keeper, minimum
Nkmp2   m       ckb     km_p    vdd   pmos_lvt l=20n nfin=1           $ keeper, minimum
Nkmn2   m       ck      km_n    vss   nmos_lvt l=20n nfin=1           $ keeper, minimum
Nkmn1   km_n    mb      vss     vss   nmos_lvt l=20n nfin=1           $ keeper, minimum

* slave, open while ck is high
Ntsn    mb      ck      s       vss   nmos_lvt l=20n nfin=1           $ minimum
Ntsp    mb      ckb     s       vdd   pmos_lvt l=20n nfin=1           $ minimum
Nqn     q       s       vss     vss   nmos_lvt l=20n nfin=2           $ drives two window gates
Nqp     q       s       vdd     vdd   pmos_lvt l=20n nfin=3           $ drives two window gates
Nksp1   ks_p    q       vdd     vdd   pmos_lvt l=20n nfin=1           $ keeper, minimum
Nksp2   s       ck      ks_p    vdd   pmos_lvt l=20n nfin=1           $ keeper, minimum
Nksn2   s       ckb     ks_n    vss   nmos_lvt l=20n nfin=1           $ keeper, minimum
Nksn1   ks_n    q       vss     vss   nmos_lvt l=20n nfin=1           $ keeper, minimum

* wire load
Cw_m    m       vss     {wire*0.15f}
Cw_mb   mb      vss     {wire*0.15f}
Cw_s    s       vss     {wire*0.15f}
Cw_q    q       vss     {wire*0.15f}
Cw_km_p km_p    vss     {wire*0.15f}
Cw_km_n km_n    vss     {wire*0.15f}
Cw_ks_p ks_p    vss     {wire*0.15f}
Cw_ks_n ks_n    vss     {wire*0.15f}
.ends serialiser_dff

* ----------------------------------------------------------------------------
* Serialiser
* ----------------------------------------------------------------------------
* Bit k of the word captured on ck0 is sent in window k, which opens on phase
* 180 + 90k. Each bit is retimed on the phase before its window opens. A
* window closes on a copy of the next phase delayed by four inverters, so
* neighbouring windows overlap and a run of equal bits holds its output
* without a gap. The output gates turn the overlap into dead time, leaving
* both pu_n and pd off while a one window and a zero window overlap.

.subckt serialiser d0 d1 d2 d3 ck0 ck90 ck180 ck270 pu_n pd vdd vss

* flip-flop clocks
Xfb0    ck0                     fckb0   vdd vss  serialiser_inv   nn=3  np=4   $ five flip-flops
Xft0    fckb0                   fck0    vdd vss  serialiser_inv   nn=3  np=4   $ five flip-flops
Xfb90   ck90                    fckb90  vdd vss  serialiser_inv   nn=3  np=4   $ same pin load as ck0
Xft90   fckb90                  fck90   vdd vss  serialiser_inv   nn=1  np=2   $ one flip-flop
Xfb180  ck180                   fckb180 vdd vss  serialiser_inv   nn=3  np=4   $ same pin load as ck0
Xft180  fckb180                 fck180  vdd vss  serialiser_inv   nn=1  np=2   $ one flip-flop
Xfb270  ck270                   fckb270 vdd vss  serialiser_inv   nn=3  np=4   $ same pin load as ck0
Xft270  fckb270                 fck270  vdd vss  serialiser_inv   nn=1  np=2   $ one flip-flop

* window opening clocks
Xsb0    ck0                     csb0    vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xst0    csb0                    cs0     vdd vss  serialiser_inv   nn=3  np=4   $ drives 22 fins
Xsb90   ck90                    csb90   vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xst90   csb90                   cs90    vdd vss  serialiser_inv   nn=3  np=4   $ drives 22 fins
Xsb180  ck180                   csb180  vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xst180  csb180                  cs180   vdd vss  serialiser_inv   nn=3  np=4   $ drives 22 fins
Xsb270  ck270                   csb270  vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xst270  csb270                  cs270   vdd vss  serialiser_inv   nn=3  np=4   $ drives 22 fins

* window closing clocks, four inverters later
Xea0    cs0                     cea0    vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xeb0    cea0                    ceb0    vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xec0    ceb0                    cec0    vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xet0    cec0                    ce0     vdd vss  serialiser_inv   nn=3  np=4   $ drives 15 fins
Xea90   cs90                    cea90   vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xeb90   cea90                   ceb90   vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xec90   ceb90                   cec90   vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xet90   cec90                   ce90    vdd vss  serialiser_inv   nn=3  np=4   $ drives 15 fins
Xea180  cs180                   cea180  vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xeb180  cea180                  ceb180  vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xec180  ceb180                  cec180  vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xet180  cec180                  ce180   vdd vss  serialiser_inv   nn=3  np=4   $ drives 15 fins
Xea270  cs270                   cea270  vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xeb270  cea270                  ceb270  vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xec270  ceb270                  cec270  vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xet270  cec270                  ce270   vdd vss  serialiser_inv   nn=3  np=4   $ drives 15 fins

* capture on ck0
Xcap0   d0      fck0    fckb0   word0   vdd vss  serialiser_dff
Xcap1   d1      fck0    fckb0   word1   vdd vss  serialiser_dff
Xcap2   d2      fck0    fckb0   word2   vdd vss  serialiser_dff
Xcap3   d3      fck0    fckb0   word3   vdd vss  serialiser_dff

* retime one phase before each window
Xret0   word0   fck90   fckb90  bit0    vdd vss  serialiser_dff
Xret1   word1   fck180  fckb180 bit1    vdd vss  serialiser_dff
Xret2   word2   fck270  fckb270 bit2    vdd vss  serialiser_dff
Xret3   word3   fck0    fckb0   bit3    vdd vss  serialiser_dff

* one windows
Xone0   cs180   ce90    bit0    one0    vdd vss  serialiser_nand3 nn=3  np=4   $ drives 7 fins
Xone1   cs270   ce180   bit1    one1    vdd vss  serialiser_nand3 nn=3  np=4   $ drives 7 fins
Xone2   cs0     ce270   bit2    one2    vdd vss  serialiser_nand3 nn=3  np=4   $ drives 7 fins
Xone3   cs90    ce0     bit3    one3    vdd vss  serialiser_nand3 nn=3  np=4   $ drives 7 fins

* zero windows
Xzero0  cs0     ce270   bit0    zero0   vdd vss  serialiser_nor3  nn=4  np=4   $ dual of the one gate
Xzero1  cs90    ce0     bit1    zero1   vdd vss  serialiser_nor3  nn=4  np=4   $ dual of the one gate
Xzero2  cs180   ce90    bit2    zero2   vdd vss  serialiser_nor3  nn=4  np=4   $ dual of the one gate
Xzero3  cs270   ce180   bit3    zero3   vdd vss  serialiser_nor3  nn=4  np=4   $ dual of the one gate

* merge the windows
* Two-input trees of twin gates in place of four-stacks give every bit
* position the same delay.
Xonea   one0    one1            one01   vdd vss  serialiser_nand2_twin nn=2 np=3  $ matched to the zero tree
Xoneb   one2    one3            one23   vdd vss  serialiser_nand2_twin nn=2 np=3  $ matched to the zero tree
Xonec   one01   one23           one_b   vdd vss  serialiser_nor2_twin  nn=3 np=3  $ matched to the zero tree
Xoned   one_b                   one_buf vdd vss  serialiser_inv   nn=4  np=5   $ drives 36 fins
Xzeroa  zero0   zero1           zero01  vdd vss  serialiser_nor2_twin  nn=3 np=3  $ dual of the one tree
Xzerob  zero2   zero3           zero23  vdd vss  serialiser_nor2_twin  nn=3 np=3  $ dual of the one tree
Xzeroc  zero01  zero23          zero    vdd vss  serialiser_nand2_twin nn=2 np=3  $ dual of the one tree
Xzerod  zero                    zero_nb vdd vss  serialiser_inv   nn=4  np=5   $ drives 36 fins

* outputs, both off while a one and a zero window overlap
Xpu     zero_nb one_buf         pu_n    vdd vss  serialiser_nand2 nn=13 np=7   $ drives 88 fins of the driver
Xpd     one_buf zero_nb         pd      vdd vss  serialiser_nor2  nn=5  np=14  $ dual of pu_n

.ends serialiser
