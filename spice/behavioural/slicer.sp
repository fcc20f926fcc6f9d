* ----------------------------------------------------------------------------
* slicer.sp    behavioural stand-in, clocked comparator
* ----------------------------------------------------------------------------
.subckt slicer inp inn clk q qb vdd vss
Bcmp  sign vss V={v(vdd)*(0.5+0.5*tanh(5000*(v(inp)-v(inn))))}
Ain   [sign clk] [s c] bhv_adc
Aff   s c null null o ob bhv_dff
Aout  [o ob] [q qb] bhv_dac
.model bhv_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bhv_dff d_dff(clk_delay=20p set_delay=2p reset_delay=2p rise_delay=1p fall_delay=1p)
.model bhv_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
* input load of the transistor cell, roughly
Cin_inp inp vss 1f
Cin_inn inn vss 1f
Cin_clk clk vss 1f
.ends slicer
