* ----------------------------------------------------------------------------
* deskew.sp    behavioural stand-in, code-selected delay line
* ----------------------------------------------------------------------------
* Seven sections, each an ideal 5 ps delay or 5 ps plus 1.1 ps times 2^k as
* its code bit selects.
.subckt deskew in c0 c1 c2 c3 c4 c5 c6 ck_even ck_odd vdd vss
Ein   s0 vss in vss 1
Cin   in vss 2f
Eb0  s0a vss s0 vss 2
Rs0  s0a s0b 50
Ts0  s0b vss s0c vss z0=50 td=6.1p rel=10
Rl0  s0c vss 50
Rt0  s0a s0d 50
Tt0  s0d vss s0e vss z0=50 td=5p rel=10
Rm0  s0e vss 50
B0   s1 vss V={v(s0e)+(v(s0c)-v(s0e))*(0.5+0.5*tanh(40*(v(c0)-v(vdd)/2)))}
Eb1  s1a vss s1 vss 2
Rs1  s1a s1b 50
Ts1  s1b vss s1c vss z0=50 td=7.2p rel=10
Rl1  s1c vss 50
Rt1  s1a s1d 50
Tt1  s1d vss s1e vss z0=50 td=5p rel=10
Rm1  s1e vss 50
B1   s2 vss V={v(s1e)+(v(s1c)-v(s1e))*(0.5+0.5*tanh(40*(v(c1)-v(vdd)/2)))}
Eb2  s2a vss s2 vss 2
Rs2  s2a s2b 50
Ts2  s2b vss s2c vss z0=50 td=9.4p rel=10
Rl2  s2c vss 50
Rt2  s2a s2d 50
Tt2  s2d vss s2e vss z0=50 td=5p rel=10
Rm2  s2e vss 50
B2   s3 vss V={v(s2e)+(v(s2c)-v(s2e))*(0.5+0.5*tanh(40*(v(c2)-v(vdd)/2)))}
Eb3  s3a vss s3 vss 2
Rs3  s3a s3b 50
Ts3  s3b vss s3c vss z0=50 td=13.8p rel=10
Rl3  s3c vss 50
Rt3  s3a s3d 50
Tt3  s3d vss s3e vss z0=50 td=5p rel=10
Rm3  s3e vss 50
B3   s4 vss V={v(s3e)+(v(s3c)-v(s3e))*(0.5+0.5*tanh(40*(v(c3)-v(vdd)/2)))}
Eb4  s4a vss s4 vss 2
Rs4  s4a s4b 50
Ts4  s4b vss s4c vss z0=50 td=22.6p rel=10
Rl4  s4c vss 50
Rt4  s4a s4d 50
Tt4  s4d vss s4e vss z0=50 td=5p rel=10
Rm4  s4e vss 50
B4   s5 vss V={v(s4e)+(v(s4c)-v(s4e))*(0.5+0.5*tanh(40*(v(c4)-v(vdd)/2)))}
Eb5  s5a vss s5 vss 2
Rs5  s5a s5b 50
Ts5  s5b vss s5c vss z0=50 td=40.2p rel=10
Rl5  s5c vss 50
Rt5  s5a s5d 50
Tt5  s5d vss s5e vss z0=50 td=5p rel=10
Rm5  s5e vss 50
B5   s6 vss V={v(s5e)+(v(s5c)-v(s5e))*(0.5+0.5*tanh(40*(v(c5)-v(vdd)/2)))}
Eb6  s6a vss s6 vss 2
Rs6  s6a s6b 50
Ts6  s6b vss s6c vss z0=50 td=75.4p rel=10
Rl6  s6c vss 50
Rt6  s6a s6d 50
Tt6  s6d vss s6e vss z0=50 td=5p rel=10
Rm6  s6e vss 50
B6   s7 vss V={v(s6e)+(v(s6c)-v(s6e))*(0.5+0.5*tanh(40*(v(c6)-v(vdd)/2)))}
Rev   s7 ck_even 10
Ceve  ck_even vss 20f
Bodd  x vss V={v(vdd)-v(s7)}
Rodd  x ck_odd 10
Codd  ck_odd vss 20f
.ends deskew
