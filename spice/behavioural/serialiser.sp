* ----------------------------------------------------------------------------
* serialiser.sp    behavioural stand-in, 4:1 serialiser
* ----------------------------------------------------------------------------
* Bench plumbing only: XSPICE gates. Capture on ck0, bits 2 and 3 again on
* ck180, windows from phase overlaps.
.subckt serialiser d0 d1 d2 d3 ck0 ck90 ck180 ck270 pu_n pd vdd vss
Ain   [d0 d1 d2 d3 ck0 ck90 ck180 ck270] [e0 e1 e2 e3 p0 p90 p180 p270] bhv_adc
Af0   e0 p0 null null a0 null bhv_dff
Af1   e1 p0 null null a1 null bhv_dff
Af2   e2 p0 null null a2 null bhv_dff
Af3   e3 p0 null null a3 null bhv_dff
Ag2   a2 p180 null null b2 null bhv_dff
Ag3   a3 p180 null null b3 null bhv_dff
Aw0   [p180 p90]  w0 bhv_and
Aw1   [p180 p270] w1 bhv_and
Aw2   [p0 p270]   w2 bhv_and
Aw3   [p0 p90]    w3 bhv_and
As0   [w0 a0] s0 bhv_and
As1   [w1 a1] s1 bhv_and
As2   [w2 b2] s2 bhv_and
As3   [w3 b3] s3 bhv_and
Aor   [s0 s1 s2 s3] bit bhv_or
Anot  bit bitn bhv_inv
Aout  [bitn bitn] [pu_n pd] bhv_dac
.model bhv_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bhv_dff d_dff(clk_delay=2p set_delay=2p reset_delay=2p rise_delay=1p fall_delay=1p)
.model bhv_and d_and(rise_delay=1p fall_delay=1p)
.model bhv_or  d_or(rise_delay=1p fall_delay=1p)
.model bhv_inv d_inverter(rise_delay=1p fall_delay=1p)
.model bhv_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
* input load of the transistor cell, roughly
Cin_d0 d0 vss 1f
Cin_d1 d1 vss 1f
Cin_d2 d2 vss 1f
Cin_d3 d3 vss 1f
Cin_ck0 ck0 vss 1f
Cin_ck90 ck90 vss 1f
Cin_ck180 ck180 vss 1f
Cin_ck270 ck270 vss 1f
.ends serialiser
