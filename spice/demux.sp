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
* slave output (phase s) toggles on every rising edge. The divider keeps its
* keepers, because it must hold its state while DQS is static.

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
Npmclk      m_clk        mbar         vdd          vdd  pmos_lvt l=20n nfin=6   $ eleven latches' gates
Nnmclk      m_clk        mbar         vss          vss  nmos_lvt l=20n nfin=6   $ eleven latches' gates
Npmclkb     m_clkb       m_clk        vdd          vdd  pmos_lvt l=20n nfin=6   $ eleven latches' gates
Nnmclkb     m_clkb       m_clk        vss          vss  nmos_lvt l=20n nfin=6   $ eleven latches' gates

* phase s
Npsclkb     s_clkb       sout         vdd          vdd  pmos_lvt l=20n nfin=3   $ three latches' gates
Nnsclkb     s_clkb       sout         vss          vss  nmos_lvt l=20n nfin=3   $ three latches' gates
Npsclk      s_clk        s_clkb       vdd          vdd  pmos_lvt l=20n nfin=3   $ three latches' gates
Nnsclk      s_clk        s_clkb       vss          vss  nmos_lvt l=20n nfin=3   $ three latches' gates

* rx_clk2 driver
Nprxpre     rx_pre       m_clkb       vdd          vdd  pmos_lvt l=20n nfin=3   $ taper into the driver
Nnrxpre     rx_pre       m_clkb       vss          vss  nmos_lvt l=20n nfin=3   $ taper into the driver
Nprxclk     rx_clk2      rx_pre       vdd          vdd  pmos_lvt l=20n nfin=10  $ rises as fast as it falls
Nnrxclk     rx_clk2      rx_pre       vss          vss  nmos_lvt l=20n nfin=8   $ drives the gearbox clock tree input

* ----------------------------------------------------------------------------
* Bit chains
* ----------------------------------------------------------------------------
* Every latch is a transmission gate into an inverter, with no keeper. The
* longest hold is half an m period, 250 ps, in which the leakage at ff_hot
* moves a held node by a few tens of mV. While DQS is static the nodes drift,
* and the first nibble after the clocks restart is not valid.
*
* Each chain takes its bit from a slicer half a ck period after the slicer's
* own clock edge, near the middle of the bit, and shifts it to a last latch
* that opens on the rising edge of m, so all four outputs change together.
* q0 and q1 need two latches more than one m period, q2 and q3 one.

* q0, even bit, taken on m rising
Nna0        a0_in        m_clkb       even         vss  nmos_lvt l=20n nfin=2   $ input gate, open while m is low
Npa0        a0_in        m_clk        even         vdd  pmos_lvt l=20n nfin=2   $ pairs with Nna0 for a full swing
Npa0i       a0_out       a0_in        vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the next gate
Nna0i       a0_out       a0_in        vss          vss  nmos_lvt l=20n nfin=2   $ drives the next gate
Nnb0        b0_in        m_clk        a0_out       vss  nmos_lvt l=20n nfin=2   $ open while m is high
Npb0        b0_in        m_clkb       a0_out       vdd  pmos_lvt l=20n nfin=2   $ pairs with Nnb0
Npb0i       b0_out       b0_in        vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the next gate
Nnb0i       b0_out       b0_in        vss          vss  nmos_lvt l=20n nfin=2   $ drives the next gate
Nnc0        c0_in        m_clkb       b0_out       vss  nmos_lvt l=20n nfin=2   $ open while m is low
Npc0        c0_in        m_clk        b0_out       vdd  pmos_lvt l=20n nfin=2   $ pairs with Nnc0
Npc0i       c0_out       c0_in        vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the next gate
Nnc0i       c0_out       c0_in        vss          vss  nmos_lvt l=20n nfin=2   $ drives the next gate
Nnd0        d0_in        m_clk        c0_out       vss  nmos_lvt l=20n nfin=2   $ last latch, open while m is high
Npd0        d0_in        m_clkb       c0_out       vdd  pmos_lvt l=20n nfin=2   $ pairs with Nnd0
Npq0        q0           d0_in        vdd          vdd  pmos_lvt l=20n nfin=4   $ drives the gearbox input and its wire
Nnq0        q0           d0_in        vss          vss  nmos_lvt l=20n nfin=4   $ drives the gearbox input and its wire

* q1, odd bit, taken on s rising
Nna1        a1_in        s_clkb       odd          vss  nmos_lvt l=20n nfin=2   $ input gate, open while s is low
Npa1        a1_in        s_clk        odd          vdd  pmos_lvt l=20n nfin=2   $ pairs with Nna1 for a full swing
Npa1i       a1_out       a1_in        vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the next gate
Nna1i       a1_out       a1_in        vss          vss  nmos_lvt l=20n nfin=2   $ drives the next gate
Nnb1        b1_in        s_clk        a1_out       vss  nmos_lvt l=20n nfin=2   $ open while s is high
Npb1        b1_in        s_clkb       a1_out       vdd  pmos_lvt l=20n nfin=2   $ pairs with Nnb1
Npb1i       b1_out       b1_in        vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the next gate
Nnb1i       b1_out       b1_in        vss          vss  nmos_lvt l=20n nfin=2   $ drives the next gate
Nnc1        c1_in        m_clkb       b1_out       vss  nmos_lvt l=20n nfin=2   $ open while m is low
Npc1        c1_in        m_clk        b1_out       vdd  pmos_lvt l=20n nfin=2   $ pairs with Nnc1
Npc1i       c1_out       c1_in        vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the next gate
Nnc1i       c1_out       c1_in        vss          vss  nmos_lvt l=20n nfin=2   $ drives the next gate
Nnd1        d1_in        m_clk        c1_out       vss  nmos_lvt l=20n nfin=2   $ last latch, open while m is high
Npd1        d1_in        m_clkb       c1_out       vdd  pmos_lvt l=20n nfin=2   $ pairs with Nnd1
Npq1        q1           d1_in        vdd          vdd  pmos_lvt l=20n nfin=4   $ drives the gearbox input and its wire
Nnq1        q1           d1_in        vss          vss  nmos_lvt l=20n nfin=4   $ drives the gearbox input and its wire

* q2, even bit, taken on m falling
Nna2        a2_in        m_clk        even         vss  nmos_lvt l=20n nfin=2   $ input gate, open while m is high
Npa2        a2_in        m_clkb       even         vdd  pmos_lvt l=20n nfin=2   $ pairs with Nna2 for a full swing
Npa2i       a2_out       a2_in        vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the next gate
Nna2i       a2_out       a2_in        vss          vss  nmos_lvt l=20n nfin=2   $ drives the next gate
Nnc2        c2_in        m_clkb       a2_out       vss  nmos_lvt l=20n nfin=2   $ open while m is low
Npc2        c2_in        m_clk        a2_out       vdd  pmos_lvt l=20n nfin=2   $ pairs with Nnc2
Npc2i       c2_out       c2_in        vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the next gate
Nnc2i       c2_out       c2_in        vss          vss  nmos_lvt l=20n nfin=2   $ drives the next gate
Nnd2        d2_in        m_clk        c2_out       vss  nmos_lvt l=20n nfin=2   $ last latch, open while m is high
Npd2        d2_in        m_clkb       c2_out       vdd  pmos_lvt l=20n nfin=2   $ pairs with Nnd2
Npd2i       d2_out       d2_in        vdd          vdd  pmos_lvt l=20n nfin=2   $ restores the bit's polarity
Nnd2i       d2_out       d2_in        vss          vss  nmos_lvt l=20n nfin=2   $ restores the bit's polarity
Npq2        q2           d2_out       vdd          vdd  pmos_lvt l=20n nfin=4   $ drives the gearbox input and its wire
Nnq2        q2           d2_out       vss          vss  nmos_lvt l=20n nfin=4   $ drives the gearbox input and its wire

* q3, odd bit, taken on s falling
Nna3        a3_in        s_clk        odd          vss  nmos_lvt l=20n nfin=2   $ input gate, open while s is high
Npa3        a3_in        s_clkb       odd          vdd  pmos_lvt l=20n nfin=2   $ pairs with Nna3 for a full swing
Npa3i       a3_out       a3_in        vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the next gate
Nna3i       a3_out       a3_in        vss          vss  nmos_lvt l=20n nfin=2   $ drives the next gate
Nnc3        c3_in        m_clkb       a3_out       vss  nmos_lvt l=20n nfin=2   $ open while m is low
Npc3        c3_in        m_clk        a3_out       vdd  pmos_lvt l=20n nfin=2   $ pairs with Nnc3
Npc3i       c3_out       c3_in        vdd          vdd  pmos_lvt l=20n nfin=2   $ drives the next gate
Nnc3i       c3_out       c3_in        vss          vss  nmos_lvt l=20n nfin=2   $ drives the next gate
Nnd3        d3_in        m_clk        c3_out       vss  nmos_lvt l=20n nfin=2   $ last latch, open while m is high
Npd3        d3_in        m_clkb       c3_out       vdd  pmos_lvt l=20n nfin=2   $ pairs with Nnd3
Npd3i       d3_out       d3_in        vdd          vdd  pmos_lvt l=20n nfin=2   $ restores the bit's polarity
Nnd3i       d3_out       d3_in        vss          vss  nmos_lvt l=20n nfin=2   $ restores the bit's polarity
Npq3        q3           d3_out       vdd          vdd  pmos_lvt l=20n nfin=4   $ drives the gearbox input and its wire
Nnq3        q3           d3_out       vss          vss  nmos_lvt l=20n nfin=4   $ drives the gearbox input and its wire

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
Cw_a0_in       a0_in       vss  {wire*0.15f}
Cw_a0_out      a0_out      vss  {wire*0.15f}
Cw_b0_in       b0_in       vss  {wire*0.15f}
Cw_b0_out      b0_out      vss  {wire*0.15f}
Cw_c0_in       c0_in       vss  {wire*0.15f}
Cw_c0_out      c0_out      vss  {wire*0.15f}
Cw_d0_in       d0_in       vss  {wire*0.15f}
Cw_q0          q0          vss  {wire*0.15f}
Cw_a1_in       a1_in       vss  {wire*0.15f}
Cw_a1_out      a1_out      vss  {wire*0.15f}
Cw_b1_in       b1_in       vss  {wire*0.15f}
Cw_b1_out      b1_out      vss  {wire*0.15f}
Cw_c1_in       c1_in       vss  {wire*0.15f}
Cw_c1_out      c1_out      vss  {wire*0.15f}
Cw_d1_in       d1_in       vss  {wire*0.15f}
Cw_q1          q1          vss  {wire*0.15f}
Cw_a2_in       a2_in       vss  {wire*0.15f}
Cw_a2_out      a2_out      vss  {wire*0.15f}
Cw_c2_in       c2_in       vss  {wire*0.15f}
Cw_c2_out      c2_out      vss  {wire*0.15f}
Cw_d2_in       d2_in       vss  {wire*0.15f}
Cw_d2_out      d2_out      vss  {wire*0.15f}
Cw_q2          q2          vss  {wire*0.15f}
Cw_a3_in       a3_in       vss  {wire*0.15f}
Cw_a3_out      a3_out      vss  {wire*0.15f}
Cw_c3_in       c3_in       vss  {wire*0.15f}
Cw_c3_out      c3_out      vss  {wire*0.15f}
Cw_d3_in       d3_in       vss  {wire*0.15f}
Cw_d3_out      d3_out      vss  {wire*0.15f}
Cw_q3          q3          vss  {wire*0.15f}

.ends demux
