* ----------------------------------------------------------------------------
* serialiser.sp    four-to-one quarter-rate serialiser
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* Input a sits next to the output in the two-input stacks.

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

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* Transmission gate into an inverter, open while ck is high, with no keeper.
* The quarter-rate phases never stop, and the longest hold is 250 ps. q is
* the complement of d.

.subckt serialiser_latch d ck ckb q vdd vss nn=1 np=1
Ntn     d       ck      s       vss   nmos_lvt l=20n nfin=1           $ minimum
Ntp     d       ckb     s       vdd   pmos_lvt l=20n nfin=1           $ minimum
Nqn     q       s       vss     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nqp     q       s       vdd     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Cw_s    s       vss     {wire*0.15f}
Cw_q    q       vss     {wire*0.15f}
.ends serialiser_latch

* ----------------------------------------------------------------------------
* Window
* ----------------------------------------------------------------------------
* Two transmission gates in series pass the bit to the shared node y from the
* rising edge of the opening phase to the falling edge of the closing phase.
* open_n and close_n are the true phases, open_p and close_p their
* complements. The gate on y opens last, when the node between the gates
* already holds the bit, so no node with an old level meets y at an edge.

.subckt serialiser_window bit open_n close_n open_p close_p y vdd vss nn=1 np=1
Non     y       open_n  x       vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Nop     y       open_p  x       vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Ncn     x       close_n bit     vss   nmos_lvt l=20n nfin={nn}        $ set per instance
Ncp     x       close_p bit     vdd   pmos_lvt l=20n nfin={np}        $ set per instance
Cw_x    x       vss     {wire*0.15f}
.ends serialiser_window

* ----------------------------------------------------------------------------
* Serialiser
* ----------------------------------------------------------------------------
* Bit k of the word captured on ck0 is sent in window k, which opens on phase
* 180 + 90k and closes one UI later. The four windows drive one node in
* turn. An early copy of that node and a late copy two inverters on feed
* both output gates, so the side that turns off follows the early copy and
* the side that turns on the late one, and pu_n and pd are never on
* together.

.subckt serialiser d0 d1 d2 d3 ck0 ck90 ck180 ck270 pu_n pd vdd vss

* flip-flop clocks
* Each inverted phase also serves as the true copy of the opposite phase.
Xf0     ck0                     fb0     vdd vss  serialiser_inv   nn=3  np=4   $ five flip-flops
Xf180   ck180                   fb180   vdd vss  serialiser_inv   nn=3  np=4   $ five flip-flops
Xf90    ck90                    fb90    vdd vss  serialiser_inv   nn=3  np=4   $ same pin load as ck0
Xf270   ck270                   fb270   vdd vss  serialiser_inv   nn=3  np=4   $ same pin load as ck0

* window clocks
Xsb0    ck0                     csb0    vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xst0    csb0                    cs0     vdd vss  serialiser_inv   nn=3  np=4   $ drives four window gates
Xsb90   ck90                    csb90   vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xst90   csb90                   cs90    vdd vss  serialiser_inv   nn=3  np=4   $ drives four window gates
Xsb180  ck180                   csb180  vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xst180  csb180                  cs180   vdd vss  serialiser_inv   nn=3  np=4   $ drives four window gates
Xsb270  ck270                   csb270  vdd vss  serialiser_inv   nn=3  np=4   $ balanced rise and fall
Xst270  csb270                  cs270   vdd vss  serialiser_inv   nn=3  np=4   $ drives four window gates

* capture on ck0
Xcm0    d0      fb0     fb180   cm0     vdd vss  serialiser_latch nn=1  np=1   $ one gate pair
Xcs0    cm0     fb180   fb0     bit0    vdd vss  serialiser_latch nn=3  np=4   $ drives the shared node through its window
Xcm1    d1      fb0     fb180   cm1     vdd vss  serialiser_latch nn=1  np=1   $ one gate pair
Xcs1    cm1     fb180   fb0     word1   vdd vss  serialiser_latch nn=1  np=1   $ one gate pair
Xcm2    d2      fb0     fb180   cm2     vdd vss  serialiser_latch nn=1  np=1   $ one gate pair
Xcs2    cm2     fb180   fb0     word2   vdd vss  serialiser_latch nn=1  np=1   $ one gate pair
Xcm3    d3      fb0     fb180   cm3     vdd vss  serialiser_latch nn=1  np=1   $ one gate pair
Xcs3    cm3     fb180   fb0     word3   vdd vss  serialiser_latch nn=1  np=1   $ one gate pair

* hold bits 1 to 3 past the next capture
* Bit 0 is sent from the capture flip-flop, whose output is steady from two
* UI before its window to one UI after it. Bit 1 is held by a latch that
* closes on ck90 falling, bit 2 by a flip-flop on ck270 and bit 3 by one on
* ck0.
Xr1     word1   fb270   fb90    bit1_n  vdd vss  serialiser_latch nn=1  np=1   $ one gate pair
Xr1b    bit1_n                  bit1    vdd vss  serialiser_inv   nn=3  np=4   $ drives the shared node through its window
Xr2m    word2   fb270   fb90    r2m     vdd vss  serialiser_latch nn=1  np=1   $ one gate pair
Xr2s    r2m     fb90    fb270   bit2    vdd vss  serialiser_latch nn=3  np=4   $ drives the shared node through its window
Xr3m    word3   fb0     fb180   r3m     vdd vss  serialiser_latch nn=1  np=1   $ one gate pair
Xr3s    r3m     fb180   fb0     bit3    vdd vss  serialiser_latch nn=3  np=4   $ drives the shared node through its window

* windows
Xw0     bit0    cs180   cs90    cs0     cs270   data    vdd vss  serialiser_window nn=4 np=4   $ drives the shared node
Xw1     bit1    cs270   cs180   cs90    cs0     data    vdd vss  serialiser_window nn=4 np=4   $ drives the shared node
Xw2     bit2    cs0     cs270   cs180   cs90    data    vdd vss  serialiser_window nn=4 np=4   $ drives the shared node
Xw3     bit3    cs90    cs0     cs270   cs180   data    vdd vss  serialiser_window nn=4 np=4   $ drives the shared node
Cw_data data    vss     {wire*0.15f}

* early and late copies of the data
Xearly1 data                    early_n vdd vss  serialiser_inv   nn=2  np=3   $ small load on the shared node
Xearly2 early_n                 early   vdd vss  serialiser_inv   nn=4  np=5   $ drives both output gates and the delay
Xlate1  early                   late_n  vdd vss  serialiser_inv   nn=3  np=2   $ sets the dead time, falls fast to balance the pad edges
Xlate2  late_n                  late    vdd vss  serialiser_inv   nn=4  np=5   $ drives both output gates

* outputs, the late copy next to the output in both gates
Xpu     late    early           pu_n    vdd vss  serialiser_nand2 nn=13 np=7   $ drives 88 fins of the driver
Xpd     late    early           pd      vdd vss  serialiser_nor2  nn=5  np=14  $ dual of pu_n

.ends serialiser
