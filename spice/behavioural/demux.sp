* ----------------------------------------------------------------------------
* demux.sp    behavioural stand-in, 2:4 demux and divider
* ----------------------------------------------------------------------------
* Pairs are taken on ck rising; outputs load when rx_clk2 falls, so they are
* a whole ck period old at the rx_clk2 rising edge.
.subckt demux even odd ck reset q0 q1 q2 q3 rx_clk2 vdd vss
Ain   [even odd ck reset] [e o c r] bhv_adc
Ae1   e c null null ae null bhv_dff
Ao1   o c null null ao null bhv_dff
Ae2   ae c null null be null bhv_dff
Ao2   ao c null null bo null bhv_dff
Adiv  dn c null r dq dn bhv_dff
Aq0   be ~dq null null o0 null bhv_dff
Aq1   bo ~dq null null o1 null bhv_dff
Aq2   ae ~dq null null o2 null bhv_dff
Aq3   ao ~dq null null o3 null bhv_dff
Aout  [o0 o1 o2 o3 dq] [q0 q1 q2 q3 rx_clk2] bhv_dac
.model bhv_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bhv_dff d_dff(clk_delay=10p set_delay=2p reset_delay=2p rise_delay=1p fall_delay=1p)
.model bhv_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
* input load of the transistor cell, roughly
Cin_even even vss 1f
Cin_odd odd vss 1f
Cin_ck ck vss 1f
Cin_reset reset vss 1f
.ends demux
