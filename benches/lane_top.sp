* ----------------------------------------------------------------------------
* lane_top.sp    one DQ lane, its neighbours and the strobe pair
* ----------------------------------------------------------------------------
* Included by the lane deck after the cells and the channel. Supplies are
* split by block group so that the deck can sum energy from their currents:
*   vdd_tx    DQ serialiser and driver          vdd_nb    neighbour drivers
*   vdd_term  DQ termination                    vdd_nbt   neighbour terminations
*   vdd_rx    DQ ctle, deskew, slicers, demux   vdd_ref   vref_dac (eight bits share it)
*   vdd_stx   strobe serialisers and drivers    vdd_stt   strobe terminations
*   vdd_srx   strobe_rx and strobe tree
* Bench nets driven by the deck: ck0 ck90 ck180 ck270, d0..d3, the codes
* pu0..pu5 pd0..pd5 v0..v5 k0..k7, and en_tx en_term en_rx reset.

* ----------------------------------------------------------------------------
* DQ transmitter
* ----------------------------------------------------------------------------
Xser_dq   d0 d1 d2 d3 ck0 ck90 ck180 ck270 dq_pu_n dq_pd vdd_tx 0 serialiser
Xdrv_dq   dq_pu_n dq_pd pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+         en_tx tx_pad1 vdd_tx 0 driver

* quiet neighbours, one held high and one held low
Xdrv_nb0  0 0 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+         en_tx tx_pad0 vdd_nb 0 driver
Xdrv_nb2  vdd_nb vdd_nb pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+         en_tx tx_pad2 vdd_nb 0 driver

* ----------------------------------------------------------------------------
* Strobe transmitter
* ----------------------------------------------------------------------------
* The strobe pair is sent by serialiser copies fed 1010 and 0101, so its
* edges leave with the data edges.
Xser_sp   vdd_stx 0 vdd_stx 0 ck0 ck90 ck180 ck270 sp_pu_n sp_pd vdd_stx 0 serialiser
Xser_sn   0 vdd_stx 0 vdd_stx ck0 ck90 ck180 ck270 sn_pu_n sn_pd vdd_stx 0 serialiser
Xdrv_sp   sp_pu_n sp_pd pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+         en_tx tx_padp vdd_stx 0 driver
Xdrv_sn   sn_pu_n sn_pd pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+         en_tx tx_padn vdd_stx 0 driver

* ----------------------------------------------------------------------------
* Pads, stub resistors and channel
* ----------------------------------------------------------------------------
* Pad and ESD capacitance is on-die and spreads with cscale. The 20 ohm stub
* resistors are off-chip 1 % parts and keep their value at every corner.
Ctx_pad0  tx_pad0 0 {200f*cscale}
Ctx_pad1  tx_pad1 0 {200f*cscale}
Ctx_pad2  tx_pad2 0 {200f*cscale}
Ctx_padp  tx_padp 0 {200f*cscale}
Ctx_padn  tx_padn 0 {200f*cscale}
Rstub0    tx_pad0 line0 20
Rstub1    tx_pad1 line1 20
Rstub2    tx_pad2 line2 20
Rstubp    tx_padp linep 20
Rstubn    tx_padn linen 20

Xch_dq    line0 line1 line2 rx_pad0 rx_pad1 rx_pad2 0 channel_dq
Xch_dqs   linep linen rx_padp rx_padn 0 channel_dqs

Crx_pad0  rx_pad0 0 {200f*cscale}
Crx_pad1  rx_pad1 0 {200f*cscale}
Crx_pad2  rx_pad2 0 {200f*cscale}
Crx_padp  rx_padp 0 {200f*cscale}
Crx_padn  rx_padn 0 {200f*cscale}

* crosstalk compensation between adjacent DQ RX pads
* The bus couples more by inductance than by capacitance, so its far-end
* crosstalk is the inverted derivative of each neighbour's edge. 800 fF
* between RX pads adds the missing mutual capacitance at this end alone:
* the model's width with both neighbours switching rises from 0.44 to
* 0.74 UI at ss_cold for 5 mV of the quiet eye over 0.5 UI. The TX pads
* and the strobe pair carry none.
Crx_c01   rx_pad0 rx_pad1 {800f*cscale}
Crx_c12   rx_pad1 rx_pad2 {800f*cscale}

* ----------------------------------------------------------------------------
* Terminations
* ----------------------------------------------------------------------------
Xterm_dq  rx_pad1 en_term vdd_term 0 termination
Xterm_nb0 rx_pad0 en_term vdd_nbt 0 termination
Xterm_nb2 rx_pad2 en_term vdd_nbt 0 termination
Xterm_sp  rx_padp en_term vdd_stt 0 termination
Xterm_sn  rx_padn en_term vdd_stt 0 termination

* ----------------------------------------------------------------------------
* DQ receiver
* ----------------------------------------------------------------------------
Xvref     v0 v1 v2 v3 v4 v5 vref vdd_ref 0 vref_dac
Cw_vref   vref 0 {wire*10f}
Xctle     rx_pad1 vref eye_p eye_n en_rx vdd_rx 0 ctle

Xdsk      strobe_tree k0 k1 k2 k3 k4 k5 k6 k7 ck_even ck_odd vdd_rx 0 deskew
Xsl_even  eye_p eye_n ck_even q_even qb_even vdd_rx 0 slicer
Xsl_odd   eye_p eye_n ck_odd q_odd qb_odd vdd_rx 0 slicer
Xdmx      q_even q_odd ck_even reset q0 q1 q2 q3 rx_clk2 vdd_rx 0 demux

* RTL 4:8 stage inputs, one gate each
Xld_q0    q0 ld_q0 vdd_rx 0 bench_gate
Xld_q1    q1 ld_q1 vdd_rx 0 bench_gate
Xld_q2    q2 ld_q2 vdd_rx 0 bench_gate
Xld_q3    q3 ld_q3 vdd_rx 0 bench_gate
Xld_ck    rx_clk2 ld_ck vdd_rx 0 bench_gate

* ----------------------------------------------------------------------------
* Strobe receiver and tree
* ----------------------------------------------------------------------------
* The tree is 20 fF of wire, and the seven other deskew lines of the byte
* appear as their input capacitance.
Xsrx      rx_padp rx_padn en_rx strobe_tree vdd_srx 0 strobe_rx
Cw_tree   strobe_tree 0 {wire*20f}
Ctree_bits strobe_tree 0 {7*deskew_cin}
