* ----------------------------------------------------------------------------
* strobe_rx.sp    behavioural stand-in, strobe receiver
* ----------------------------------------------------------------------------
.subckt strobe_rx dqs_p dqs_n en clk vdd vss
Bamp  x vss V={v(vdd)*(0.5+0.5*tanh(40*(v(dqs_p)-v(dqs_n))))*v(en)/vdd}
Rout  x clk 100
Cout  clk vss 50f
* input load of the transistor cell, roughly
Cin_dqs_p dqs_p vss 1f
Cin_dqs_n dqs_n vss 1f
.ends strobe_rx
