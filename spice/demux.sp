* ----------------------------------------------------------------------------
* demux.sp    2:4 demultiplexer with divide-by-2 of the even clock
* ----------------------------------------------------------------------------

.subckt demux even odd ck reset q0 q1 q2 q3 rx_clk2 vdd vss

* ----------------------------------------------------------------------------
* Divide-by-2
* ----------------------------------------------------------------------------
* Two latches in a ring, each holding with a NAND. reset forces the master
* output low and the slave output high. Whatever level ck has during reset,
* the master output (phase m) then rises on the first falling edge of ck
* after reset falls and toggles on every falling edge after that, while the
* slave output (phase s) toggles on every rising edge.

* clock and reset buffers
Npckb       ckb          ck          vdd          vdd  pmos_lvt l=20n nfin=2   $ small load on the sampling clock
Nnckb       ckb          ck          vss          vss  nmos_lvt l=20n nfin=2   $ small load on the sampling clock
Npckd       ckd          ckb         vdd          vdd  pmos_lvt l=20n nfin=3   $ drives both latches' gates
Nnckd       ckd          ckb         vss          vss  nmos_lvt l=20n nfin=3   $ drives both latches' gates
Nprstb      resetb       reset       vdd          vdd  pmos_lvt l=20n nfin=1   $ static control
Nnrstb      resetb       reset       vss          vss  nmos_lvt l=20n nfin=1   $ static control

* master latch, open while ck is low
Nnmtg       mnode        ckb         snode        vss  nmos_lvt l=20n nfin=2   $ passes the slave state
Npmtg       mnode        ckd         snode        vdd  pmos_lvt l=20n nfin=2   $ pairs with Nnmtg
Npmnand1    mbar         mnode       vdd          vdd  pmos_lvt l=20n nfin=3   $ drives the m buffers and the slave gate
Npmnand2    mbar         resetb      vdd          vdd  pmos_lvt l=20n nfin=3   $ reset holds mbar high
Nnmnand1    mbar         mnode       mstack       vss  nmos_lvt l=20n nfin=4   $ stacked pair, as strong as one pull-up
Nnmnand2    mstack       resetb      vss          vss  nmos_lvt l=20n nfin=4   $ matches Nnmnand1
Npmfb1      mholdp       mbar        vdd          vdd  pmos_lvt l=20n nfin=1   $ keeper
Npmfb2      mnode        ckb         mholdp       vdd  pmos_lvt l=20n nfin=1   $ keeper clock gate, on while ck is high
Nnmfb2      mnode        ckd         mholdn       vss  nmos_lvt l=20n nfin=1   $ keeper clock gate, on while ck is high
Nnmfb1      mholdn       mbar        vss          vss  nmos_lvt l=20n nfin=1   $ keeper

* slave latch, open while ck is high
Nnstg       snode        ckd         mbar         vss  nmos_lvt l=20n nfin=2   $ passes mbar
Npstg       snode        ckb         mbar         vdd  pmos_lvt l=20n nfin=2   $ pairs with Nnstg
Npsnand1    sout         snode       vdd          vdd  pmos_lvt l=20n nfin=3   $ drives the s buffers
Npsnand2    sout         resetb      vdd          vdd  pmos_lvt l=20n nfin=3   $ reset holds sout high
Nnsnand1    sout         snode       sstack       vss  nmos_lvt l=20n nfin=4   $ stacked pair, as strong as one pull-up
Nnsnand2    sstack       resetb      vss          vss  nmos_lvt l=20n nfin=4   $ matches Nnsnand1
Npsfb1      sholdp       sout        vdd          vdd  pmos_lvt l=20n nfin=1   $ keeper
Npsfb2      snode        ckd         sholdp       vdd  pmos_lvt l=20n nfin=1   $ keeper clock gate, on while ck is low
Nnsfb2      snode        ckb         sholdn       vss  nmos_lvt l=20n nfin=1   $ keeper clock gate, on while ck is low
Nnsfb1      sholdn       sout        vss          vss  nmos_lvt l=20n nfin=1   $ keeper

* ----------------------------------------------------------------------------
* Phase clocks
* ----------------------------------------------------------------------------
* m_clk follows the master output and s_clk the slave output, each with its
* complement one inverter later. rx_clk2 rises when m falls, half a period
* after q0 to q3 change.

* phase m
Npmclk      m_clk        mbar        vdd          vdd  pmos_lvt l=20n nfin=6   $ five flops' clocks
Nnmclk      m_clk        mbar        vss          vss  nmos_lvt l=20n nfin=6   $ five flops' clocks
Npmclkb     m_clkb       m_clk       vdd          vdd  pmos_lvt l=20n nfin=6   $ five flops' clocks
Nnmclkb     m_clkb       m_clk       vss          vss  nmos_lvt l=20n nfin=6   $ five flops' clocks

* phase s
Npsclkb     s_clkb       sout        vdd          vdd  pmos_lvt l=20n nfin=3   $ two flops' clocks
Nnsclkb     s_clkb       sout        vss          vss  nmos_lvt l=20n nfin=3   $ two flops' clocks
Npsclk      s_clk        s_clkb      vdd          vdd  pmos_lvt l=20n nfin=3   $ two flops' clocks
Nnsclk      s_clk        s_clkb      vss          vss  nmos_lvt l=20n nfin=3   $ two flops' clocks

* rx_clk2 driver
Nprxpre     rx_pre       m_clkb      vdd          vdd  pmos_lvt l=20n nfin=3   $ taper into the driver
Nnrxpre     rx_pre       m_clkb      vss          vss  nmos_lvt l=20n nfin=3   $ taper into the driver
Nprxclk     rx_clk2      rx_pre      vdd          vdd  pmos_lvt l=20n nfin=10  $ rises as fast as it falls
Nnrxclk     rx_clk2      rx_pre      vss          vss  nmos_lvt l=20n nfin=8   $ drives the gearbox clock tree input

* ----------------------------------------------------------------------------
* First rank
* ----------------------------------------------------------------------------
* Each slicer output is split onto two flops that capture on alternate
* phase edges, half a ck period after the slicer's own clock edge, where
* its bit is near the middle of its window.

* flop p0
Nnp0mtg     p0_master    m_clkb      even         vss  nmos_lvt l=20n nfin=2   $ input gate, passes d while the clock is low
Npp0mtg     p0_master    m_clk       even         vdd  pmos_lvt l=20n nfin=2   $ pairs with the n gate for a full swing
Npp0minv    p0_masterb   p0_master   vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the slave gate
Nnp0minv    p0_masterb   p0_master   vss          vss  nmos_lvt l=20n nfin=2   $ drives the slave gate
Npp0mfb1    p0_mholdp    p0_masterb  vdd          vdd  pmos_lvt l=20n nfin=1   $ keeper, one fin is enough to hold
Npp0mfb2    p0_master    m_clkb      p0_mholdp    vdd  pmos_lvt l=20n nfin=1   $ keeper clock gate
Nnp0mfb2    p0_master    m_clk       p0_mholdn    vss  nmos_lvt l=20n nfin=1   $ keeper clock gate
Nnp0mfb1    p0_mholdn    p0_masterb  vss          vss  nmos_lvt l=20n nfin=1   $ keeper, one fin is enough to hold
Nnp0stg     p0_slave     m_clk       p0_masterb   vss  nmos_lvt l=20n nfin=2   $ slave gate, passes while the clock is high
Npp0stg     p0_slave     m_clkb      p0_masterb   vdd  pmos_lvt l=20n nfin=2   $ pairs with the n gate for a full swing
Npp0sinv    p0_slaveb    p0_slave    vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the keeper and the next stage
Nnp0sinv    p0_slaveb    p0_slave    vss          vss  nmos_lvt l=20n nfin=2   $ drives the keeper and the next stage
Npp0sfb1    p0_sholdp    p0_slaveb   vdd          vdd  pmos_lvt l=20n nfin=1   $ keeper, one fin is enough to hold
Npp0sfb2    p0_slave     m_clk       p0_sholdp    vdd  pmos_lvt l=20n nfin=1   $ keeper clock gate
Nnp0sfb2    p0_slave     m_clkb      p0_sholdn    vss  nmos_lvt l=20n nfin=1   $ keeper clock gate
Nnp0sfb1    p0_sholdn    p0_slaveb   vss          vss  nmos_lvt l=20n nfin=1   $ keeper, one fin is enough to hold

* flop p1
Nnp1mtg     p1_master    s_clkb      odd          vss  nmos_lvt l=20n nfin=2   $ matches Nnp0mtg
Npp1mtg     p1_master    s_clk       odd          vdd  pmos_lvt l=20n nfin=2   $ matches Npp0mtg
Npp1minv    p1_masterb   p1_master   vdd          vdd  pmos_lvt l=20n nfin=2   $ matches Npp0minv
Nnp1minv    p1_masterb   p1_master   vss          vss  nmos_lvt l=20n nfin=2   $ matches Nnp0minv
Npp1mfb1    p1_mholdp    p1_masterb  vdd          vdd  pmos_lvt l=20n nfin=1   $ matches Npp0mfb1
Npp1mfb2    p1_master    s_clkb      p1_mholdp    vdd  pmos_lvt l=20n nfin=1   $ matches Npp0mfb2
Nnp1mfb2    p1_master    s_clk       p1_mholdn    vss  nmos_lvt l=20n nfin=1   $ matches Nnp0mfb2
Nnp1mfb1    p1_mholdn    p1_masterb  vss          vss  nmos_lvt l=20n nfin=1   $ matches Nnp0mfb1
Nnp1stg     p1_slave     s_clk       p1_masterb   vss  nmos_lvt l=20n nfin=2   $ matches Nnp0stg
Npp1stg     p1_slave     s_clkb      p1_masterb   vdd  pmos_lvt l=20n nfin=2   $ matches Npp0stg
Npp1sinv    p1_slaveb    p1_slave    vdd          vdd  pmos_lvt l=20n nfin=2   $ matches Npp0sinv
Nnp1sinv    p1_slaveb    p1_slave    vss          vss  nmos_lvt l=20n nfin=2   $ matches Nnp0sinv
Npp1sfb1    p1_sholdp    p1_slaveb   vdd          vdd  pmos_lvt l=20n nfin=1   $ matches Npp0sfb1
Npp1sfb2    p1_slave     s_clk       p1_sholdp    vdd  pmos_lvt l=20n nfin=1   $ matches Npp0sfb2
Nnp1sfb2    p1_slave     s_clkb      p1_sholdn    vss  nmos_lvt l=20n nfin=1   $ matches Nnp0sfb2
Nnp1sfb1    p1_sholdn    p1_slaveb   vss          vss  nmos_lvt l=20n nfin=1   $ matches Nnp0sfb1

* flop p2
Nnp2mtg     p2_master    m_clk       even         vss  nmos_lvt l=20n nfin=2   $ matches Nnp0mtg
Npp2mtg     p2_master    m_clkb      even         vdd  pmos_lvt l=20n nfin=2   $ matches Npp0mtg
Npp2minv    p2_masterb   p2_master   vdd          vdd  pmos_lvt l=20n nfin=2   $ matches Npp0minv
Nnp2minv    p2_masterb   p2_master   vss          vss  nmos_lvt l=20n nfin=2   $ matches Nnp0minv
Npp2mfb1    p2_mholdp    p2_masterb  vdd          vdd  pmos_lvt l=20n nfin=1   $ matches Npp0mfb1
Npp2mfb2    p2_master    m_clk       p2_mholdp    vdd  pmos_lvt l=20n nfin=1   $ matches Npp0mfb2
Nnp2mfb2    p2_master    m_clkb      p2_mholdn    vss  nmos_lvt l=20n nfin=1   $ matches Nnp0mfb2
Nnp2mfb1    p2_mholdn    p2_masterb  vss          vss  nmos_lvt l=20n nfin=1   $ matches Nnp0mfb1
Nnp2stg     p2_slave     m_clkb      p2_masterb   vss  nmos_lvt l=20n nfin=2   $ matches Nnp0stg
Npp2stg     p2_slave     m_clk       p2_masterb   vdd  pmos_lvt l=20n nfin=2   $ matches Npp0stg
Npp2sinv    p2_slaveb    p2_slave    vdd          vdd  pmos_lvt l=20n nfin=2   $ matches Npp0sinv
Nnp2sinv    p2_slaveb    p2_slave    vss          vss  nmos_lvt l=20n nfin=2   $ matches Nnp0sinv
Npp2sfb1    p2_sholdp    p2_slaveb   vdd          vdd  pmos_lvt l=20n nfin=1   $ matches Npp0sfb1
Npp2sfb2    p2_slave     m_clkb      p2_sholdp    vdd  pmos_lvt l=20n nfin=1   $ matches Npp0sfb2
Nnp2sfb2    p2_slave     m_clk       p2_sholdn    vss  nmos_lvt l=20n nfin=1   $ matches Nnp0sfb2
Nnp2sfb1    p2_sholdn    p2_slaveb   vss          vss  nmos_lvt l=20n nfin=1   $ matches Nnp0sfb1

* flop p3
Nnp3mtg     p3_master    s_clk       odd          vss  nmos_lvt l=20n nfin=2   $ matches Nnp0mtg
Npp3mtg     p3_master    s_clkb      odd          vdd  pmos_lvt l=20n nfin=2   $ matches Npp0mtg
Npp3minv    p3_masterb   p3_master   vdd          vdd  pmos_lvt l=20n nfin=2   $ matches Npp0minv
Nnp3minv    p3_masterb   p3_master   vss          vss  nmos_lvt l=20n nfin=2   $ matches Nnp0minv
Npp3mfb1    p3_mholdp    p3_masterb  vdd          vdd  pmos_lvt l=20n nfin=1   $ matches Npp0mfb1
Npp3mfb2    p3_master    s_clk       p3_mholdp    vdd  pmos_lvt l=20n nfin=1   $ matches Npp0mfb2
Nnp3mfb2    p3_master    s_clkb      p3_mholdn    vss  nmos_lvt l=20n nfin=1   $ matches Nnp0mfb2
Nnp3mfb1    p3_mholdn    p3_masterb  vss          vss  nmos_lvt l=20n nfin=1   $ matches Nnp0mfb1
Nnp3stg     p3_slave     s_clkb      p3_masterb   vss  nmos_lvt l=20n nfin=2   $ matches Nnp0stg
Npp3stg     p3_slave     s_clk       p3_masterb   vdd  pmos_lvt l=20n nfin=2   $ matches Npp0stg
Npp3sinv    p3_slaveb    p3_slave    vdd          vdd  pmos_lvt l=20n nfin=2   $ matches Npp0sinv
Nnp3sinv    p3_slaveb    p3_slave    vss          vss  nmos_lvt l=20n nfin=2   $ matches Nnp0sinv
Npp3sfb1    p3_sholdp    p3_slaveb   vdd          vdd  pmos_lvt l=20n nfin=1   $ matches Npp0sfb1
Npp3sfb2    p3_slave     s_clkb      p3_sholdp    vdd  pmos_lvt l=20n nfin=1   $ matches Npp0sfb2
Nnp3sfb2    p3_slave     s_clk       p3_sholdn    vss  nmos_lvt l=20n nfin=1   $ matches Nnp0sfb2
Nnp3sfb1    p3_sholdn    p3_slaveb   vss          vss  nmos_lvt l=20n nfin=1   $ matches Nnp0sfb1

* ----------------------------------------------------------------------------
* Output rank
* ----------------------------------------------------------------------------
* All four outputs change together on the rising edge of m. p0 and f0 share
* that edge as a plain shift.

* flop f0
Nnf0mtg     f0_master    m_clkb      p0_slaveb    vss  nmos_lvt l=20n nfin=2   $ input gate, passes d while the clock is low
Npf0mtg     f0_master    m_clk       p0_slaveb    vdd  pmos_lvt l=20n nfin=2   $ pairs with the n gate for a full swing
Npf0minv    f0_masterb   f0_master   vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the slave gate
Nnf0minv    f0_masterb   f0_master   vss          vss  nmos_lvt l=20n nfin=2   $ drives the slave gate
Npf0mfb1    f0_mholdp    f0_masterb  vdd          vdd  pmos_lvt l=20n nfin=1   $ keeper, one fin is enough to hold
Npf0mfb2    f0_master    m_clkb      f0_mholdp    vdd  pmos_lvt l=20n nfin=1   $ keeper clock gate
Nnf0mfb2    f0_master    m_clk       f0_mholdn    vss  nmos_lvt l=20n nfin=1   $ keeper clock gate
Nnf0mfb1    f0_mholdn    f0_masterb  vss          vss  nmos_lvt l=20n nfin=1   $ keeper, one fin is enough to hold
Nnf0stg     f0_slave     m_clk       f0_masterb   vss  nmos_lvt l=20n nfin=2   $ slave gate, passes while the clock is high
Npf0stg     f0_slave     m_clkb      f0_masterb   vdd  pmos_lvt l=20n nfin=2   $ pairs with the n gate for a full swing
Npf0sinv    f0_slaveb    f0_slave    vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the keeper and the next stage
Nnf0sinv    f0_slaveb    f0_slave    vss          vss  nmos_lvt l=20n nfin=2   $ drives the keeper and the next stage
Npf0sfb1    f0_sholdp    f0_slaveb   vdd          vdd  pmos_lvt l=20n nfin=1   $ keeper, one fin is enough to hold
Npf0sfb2    f0_slave     m_clk       f0_sholdp    vdd  pmos_lvt l=20n nfin=1   $ keeper clock gate
Nnf0sfb2    f0_slave     m_clkb      f0_sholdn    vss  nmos_lvt l=20n nfin=1   $ keeper clock gate
Nnf0sfb1    f0_sholdn    f0_slaveb   vss          vss  nmos_lvt l=20n nfin=1   $ keeper, one fin is enough to hold
Npf0out     q0           f0_slave    vdd          vdd  pmos_lvt l=20n nfin=4   $ drives the gearbox input and its wire
Nnf0out     q0           f0_slave    vss          vss  nmos_lvt l=20n nfin=4   $ drives the gearbox input and its wire

* flop f1
Nnf1mtg     f1_master    m_clkb      p1_slaveb    vss  nmos_lvt l=20n nfin=2   $ matches Nnf0mtg
Npf1mtg     f1_master    m_clk       p1_slaveb    vdd  pmos_lvt l=20n nfin=2   $ matches Npf0mtg
Npf1minv    f1_masterb   f1_master   vdd          vdd  pmos_lvt l=20n nfin=2   $ matches Npf0minv
Nnf1minv    f1_masterb   f1_master   vss          vss  nmos_lvt l=20n nfin=2   $ matches Nnf0minv
Npf1mfb1    f1_mholdp    f1_masterb  vdd          vdd  pmos_lvt l=20n nfin=1   $ matches Npf0mfb1
Npf1mfb2    f1_master    m_clkb      f1_mholdp    vdd  pmos_lvt l=20n nfin=1   $ matches Npf0mfb2
Nnf1mfb2    f1_master    m_clk       f1_mholdn    vss  nmos_lvt l=20n nfin=1   $ matches Nnf0mfb2
Nnf1mfb1    f1_mholdn    f1_masterb  vss          vss  nmos_lvt l=20n nfin=1   $ matches Nnf0mfb1
Nnf1stg     f1_slave     m_clk       f1_masterb   vss  nmos_lvt l=20n nfin=2   $ matches Nnf0stg
Npf1stg     f1_slave     m_clkb      f1_masterb   vdd  pmos_lvt l=20n nfin=2   $ matches Npf0stg
Npf1sinv    f1_slaveb    f1_slave    vdd          vdd  pmos_lvt l=20n nfin=2   $ matches Npf0sinv
Nnf1sinv    f1_slaveb    f1_slave    vss          vss  nmos_lvt l=20n nfin=2   $ matches Nnf0sinv
Npf1sfb1    f1_sholdp    f1_slaveb   vdd          vdd  pmos_lvt l=20n nfin=1   $ matches Npf0sfb1
Npf1sfb2    f1_slave     m_clk       f1_sholdp    vdd  pmos_lvt l=20n nfin=1   $ matches Npf0sfb2
Nnf1sfb2    f1_slave     m_clkb      f1_sholdn    vss  nmos_lvt l=20n nfin=1   $ matches Nnf0sfb2
Nnf1sfb1    f1_sholdn    f1_slaveb   vss          vss  nmos_lvt l=20n nfin=1   $ matches Nnf0sfb1
Npf1out     q1           f1_slave    vdd          vdd  pmos_lvt l=20n nfin=4   $ matches Npf0out
Nnf1out     q1           f1_slave    vss          vss  nmos_lvt l=20n nfin=4   $ matches Nnf0out

* flop f2
Nnf2mtg     f2_master    m_clkb      p2_slaveb    vss  nmos_lvt l=20n nfin=2   $ matches Nnf0mtg
Npf2mtg     f2_master    m_clk       p2_slaveb    vdd  pmos_lvt l=20n nfin=2   $ matches Npf0mtg
Npf2minv    f2_masterb   f2_master   vdd          vdd  pmos_lvt l=20n nfin=2   $ matches Npf0minv
Nnf2minv    f2_masterb   f2_master   vss          vss  nmos_lvt l=20n nfin=2   $ matches Nnf0minv
Npf2mfb1    f2_mholdp    f2_masterb  vdd          vdd  pmos_lvt l=20n nfin=1   $ matches Npf0mfb1
Npf2mfb2    f2_master    m_clkb      f2_mholdp    vdd  pmos_lvt l=20n nfin=1   $ matches Npf0mfb2
Nnf2mfb2    f2_master    m_clk       f2_mholdn    vss  nmos_lvt l=20n nfin=1   $ matches Nnf0mfb2
Nnf2mfb1    f2_mholdn    f2_masterb  vss          vss  nmos_lvt l=20n nfin=1   $ matches Nnf0mfb1
Nnf2stg     f2_slave     m_clk       f2_masterb   vss  nmos_lvt l=20n nfin=2   $ matches Nnf0stg
Npf2stg     f2_slave     m_clkb      f2_masterb   vdd  pmos_lvt l=20n nfin=2   $ matches Npf0stg
Npf2sinv    f2_slaveb    f2_slave    vdd          vdd  pmos_lvt l=20n nfin=2   $ matches Npf0sinv
Nnf2sinv    f2_slaveb    f2_slave    vss          vss  nmos_lvt l=20n nfin=2   $ matches Nnf0sinv
Npf2sfb1    f2_sholdp    f2_slaveb   vdd          vdd  pmos_lvt l=20n nfin=1   $ matches Npf0sfb1
Npf2sfb2    f2_slave     m_clk       f2_sholdp    vdd  pmos_lvt l=20n nfin=1   $ matches Npf0sfb2
Nnf2sfb2    f2_slave     m_clkb      f2_sholdn    vss  nmos_lvt l=20n nfin=1   $ matches Nnf0sfb2
Nnf2sfb1    f2_sholdn    f2_slaveb   vss          vss  nmos_lvt l=20n nfin=1   $ matches Nnf0sfb1
Npf2out     q2           f2_slave    vdd          vdd  pmos_lvt l=20n nfin=4   $ matches Npf0out
Nnf2out     q2           f2_slave    vss          vss  nmos_lvt l=20n nfin=4   $ matches Nnf0out

* flop f3
Nnf3mtg     f3_master    m_clkb      p3_slaveb    vss  nmos_lvt l=20n nfin=2   $ matches Nnf0mtg
Npf3mtg     f3_master    m_clk       p3_slaveb    vdd  pmos_lvt l=20n nfin=2   $ matches Npf0mtg
Npf3minv    f3_masterb   f3_master   vdd          vdd  pmos_lvt l=20n nfin=2   $ matches Npf0minv
Nnf3minv    f3_masterb   f3_master   vss          vss  nmos_lvt l=20n nfin=2   $ matches Nnf0minv
Npf3mfb1    f3_mholdp    f3_masterb  vdd          vdd  pmos_lvt l=20n nfin=1   $ matches Npf0mfb1
Npf3mfb2    f3_master    m_clkb      f3_mholdp    vdd  pmos_lvt l=20n nfin=1   $ matches Npf0mfb2
Nnf3mfb2    f3_master    m_clk       f3_mholdn    vss  nmos_lvt l=20n nfin=1   $ matches Nnf0mfb2
Nnf3mfb1    f3_mholdn    f3_masterb  vss          vss  nmos_lvt l=20n nfin=1   $ matches Nnf0mfb1
Nnf3stg     f3_slave     m_clk       f3_masterb   vss  nmos_lvt l=20n nfin=2   $ matches Nnf0stg
Npf3stg     f3_slave     m_clkb      f3_masterb   vdd  pmos_lvt l=20n nfin=2   $ matches Npf0stg
Npf3sinv    f3_slaveb    f3_slave    vdd          vdd  pmos_lvt l=20n nfin=2   $ matches Npf0sinv
Nnf3sinv    f3_slaveb    f3_slave    vss          vss  nmos_lvt l=20n nfin=2   $ matches Nnf0sinv
Npf3sfb1    f3_sholdp    f3_slaveb   vdd          vdd  pmos_lvt l=20n nfin=1   $ matches Npf0sfb1
Npf3sfb2    f3_slave     m_clk       f3_sholdp    vdd  pmos_lvt l=20n nfin=1   $ matches Npf0sfb2
Nnf3sfb2    f3_slave     m_clkb      f3_sholdn    vss  nmos_lvt l=20n nfin=1   $ matches Nnf0sfb2
Nnf3sfb1    f3_sholdn    f3_slaveb   vss          vss  nmos_lvt l=20n nfin=1   $ matches Nnf0sfb1
Npf3out     q3           f3_slave    vdd          vdd  pmos_lvt l=20n nfin=4   $ matches Npf0out
Nnf3out     q3           f3_slave    vss          vss  nmos_lvt l=20n nfin=4   $ matches Nnf0out

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cw_ckb         ckb         vss  {wire*0.15f}
Cw_ckd         ckd         vss  {wire*0.15f}
Cw_resetb      resetb      vss  {wire*0.15f}
Cw_mnode       mnode       vss  {wire*0.15f}
Cw_snode       snode       vss  {wire*0.15f}
Cw_mbar        mbar        vss  {wire*0.15f}
Cw_mstack      mstack      vss  {wire*0.15f}
Cw_mholdp      mholdp      vss  {wire*0.15f}
Cw_mholdn      mholdn      vss  {wire*0.15f}
Cw_sout        sout        vss  {wire*0.15f}
Cw_sstack      sstack      vss  {wire*0.15f}
Cw_sholdp      sholdp      vss  {wire*0.15f}
Cw_sholdn      sholdn      vss  {wire*0.15f}
Cw_m_clk       m_clk       vss  {wire*0.15f}
Cw_m_clkb      m_clkb      vss  {wire*0.15f}
Cw_s_clkb      s_clkb      vss  {wire*0.15f}
Cw_s_clk       s_clk       vss  {wire*0.15f}
Cw_rx_pre      rx_pre      vss  {wire*0.15f}
Cw_rx_clk2     rx_clk2     vss  {wire*0.15f}
Cw_p0_master   p0_master   vss  {wire*0.15f}
Cw_p0_masterb  p0_masterb  vss  {wire*0.15f}
Cw_p0_mholdp   p0_mholdp   vss  {wire*0.15f}
Cw_p0_mholdn   p0_mholdn   vss  {wire*0.15f}
Cw_p0_slave    p0_slave    vss  {wire*0.15f}
Cw_p0_slaveb   p0_slaveb   vss  {wire*0.15f}
Cw_p0_sholdp   p0_sholdp   vss  {wire*0.15f}
Cw_p0_sholdn   p0_sholdn   vss  {wire*0.15f}
Cw_p1_master   p1_master   vss  {wire*0.15f}
Cw_p1_masterb  p1_masterb  vss  {wire*0.15f}
Cw_p1_mholdp   p1_mholdp   vss  {wire*0.15f}
Cw_p1_mholdn   p1_mholdn   vss  {wire*0.15f}
Cw_p1_slave    p1_slave    vss  {wire*0.15f}
Cw_p1_slaveb   p1_slaveb   vss  {wire*0.15f}
Cw_p1_sholdp   p1_sholdp   vss  {wire*0.15f}
Cw_p1_sholdn   p1_sholdn   vss  {wire*0.15f}
Cw_p2_master   p2_master   vss  {wire*0.15f}
Cw_p2_masterb  p2_masterb  vss  {wire*0.15f}
Cw_p2_mholdp   p2_mholdp   vss  {wire*0.15f}
Cw_p2_mholdn   p2_mholdn   vss  {wire*0.15f}
Cw_p2_slave    p2_slave    vss  {wire*0.15f}
Cw_p2_slaveb   p2_slaveb   vss  {wire*0.15f}
Cw_p2_sholdp   p2_sholdp   vss  {wire*0.15f}
Cw_p2_sholdn   p2_sholdn   vss  {wire*0.15f}
Cw_p3_master   p3_master   vss  {wire*0.15f}
Cw_p3_masterb  p3_masterb  vss  {wire*0.15f}
Cw_p3_mholdp   p3_mholdp   vss  {wire*0.15f}
Cw_p3_mholdn   p3_mholdn   vss  {wire*0.15f}
Cw_p3_slave    p3_slave    vss  {wire*0.15f}
Cw_p3_slaveb   p3_slaveb   vss  {wire*0.15f}
Cw_p3_sholdp   p3_sholdp   vss  {wire*0.15f}
Cw_p3_sholdn   p3_sholdn   vss  {wire*0.15f}
Cw_f0_master   f0_master   vss  {wire*0.15f}
Cw_f0_masterb  f0_masterb  vss  {wire*0.15f}
Cw_f0_mholdp   f0_mholdp   vss  {wire*0.15f}
Cw_f0_mholdn   f0_mholdn   vss  {wire*0.15f}
Cw_f0_slave    f0_slave    vss  {wire*0.15f}
Cw_f0_slaveb   f0_slaveb   vss  {wire*0.15f}
Cw_f0_sholdp   f0_sholdp   vss  {wire*0.15f}
Cw_f0_sholdn   f0_sholdn   vss  {wire*0.15f}
Cw_q0          q0          vss  {wire*0.15f}
Cw_f1_master   f1_master   vss  {wire*0.15f}
Cw_f1_masterb  f1_masterb  vss  {wire*0.15f}
Cw_f1_mholdp   f1_mholdp   vss  {wire*0.15f}
Cw_f1_mholdn   f1_mholdn   vss  {wire*0.15f}
Cw_f1_slave    f1_slave    vss  {wire*0.15f}
Cw_f1_slaveb   f1_slaveb   vss  {wire*0.15f}
Cw_f1_sholdp   f1_sholdp   vss  {wire*0.15f}
Cw_f1_sholdn   f1_sholdn   vss  {wire*0.15f}
Cw_q1          q1          vss  {wire*0.15f}
Cw_f2_master   f2_master   vss  {wire*0.15f}
Cw_f2_masterb  f2_masterb  vss  {wire*0.15f}
Cw_f2_mholdp   f2_mholdp   vss  {wire*0.15f}
Cw_f2_mholdn   f2_mholdn   vss  {wire*0.15f}
Cw_f2_slave    f2_slave    vss  {wire*0.15f}
Cw_f2_slaveb   f2_slaveb   vss  {wire*0.15f}
Cw_f2_sholdp   f2_sholdp   vss  {wire*0.15f}
Cw_f2_sholdn   f2_sholdn   vss  {wire*0.15f}
Cw_q2          q2          vss  {wire*0.15f}
Cw_f3_master   f3_master   vss  {wire*0.15f}
Cw_f3_masterb  f3_masterb  vss  {wire*0.15f}
Cw_f3_mholdp   f3_mholdp   vss  {wire*0.15f}
Cw_f3_mholdn   f3_mholdn   vss  {wire*0.15f}
Cw_f3_slave    f3_slave    vss  {wire*0.15f}
Cw_f3_slaveb   f3_slaveb   vss  {wire*0.15f}
Cw_f3_sholdp   f3_sholdp   vss  {wire*0.15f}
Cw_f3_sholdn   f3_sholdn   vss  {wire*0.15f}
Cw_q3          q3          vss  {wire*0.15f}

.ends demux
