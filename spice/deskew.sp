* ----------------------------------------------------------------------------
* deskew.sp    switched-load sampling-clock delay line, 128 codes
* ----------------------------------------------------------------------------

.subckt deskew in c0 c1 c2 c3 c4 c5 c6 ck_even ck_odd vdd vss

* ----------------------------------------------------------------------------
* Inverter line
* ----------------------------------------------------------------------------
* Fourteen loaded nodes carry about nine units each at code 127, so that a
* lone 125 ps pulse still reaches full swing at the slow corner. The last
* inverter is unloaded and gives the output split a sharp edge at every code.

Ninp      n0      in      vdd     vdd   pmos_lvt l=20n nfin=4    $ input, one of eight loads on the strobe tree
Ninn      n0      in      vss     vss   nmos_lvt l=20n nfin=4    $ input
Nl1p      n1      n0      vdd     vdd   pmos_lvt l=20n nfin=10   $ line driver, unit step of 1.2 ps at ff_cold
Nl1n      n1      n0      vss     vss   nmos_lvt l=20n nfin=8    $ rise and fall balanced at tt
Nl2p      n2      n1      vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl2n      n2      n1      vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl3p      n3      n2      vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl3n      n3      n2      vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl4p      n4      n3      vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl4n      n4      n3      vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl5p      n5      n4      vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl5n      n5      n4      vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl6p      n6      n5      vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl6n      n6      n5      vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl7p      n7      n6      vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl7n      n7      n6      vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl8p      n8      n7      vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl8n      n8      n7      vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl9p      n9      n8      vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl9n      n9      n8      vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl10p     n10     n9      vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl10n     n10     n9      vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl11p     n11     n10     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl11n     n11     n10     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl12p     n12     n11     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl12n     n12     n11     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl13p     n13     n12     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl13n     n13     n12     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl14p     n14     n13     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl14n     n14     n13     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl15p     n15     n14     vdd     vdd   pmos_lvt l=20n nfin=10   $ sharpens the edge into the split
Nl15n     n15     n14     vss     vss   nmos_lvt l=20n nfin=8    $ sharpens the edge into the split

* ----------------------------------------------------------------------------
* Switched loads
* ----------------------------------------------------------------------------
* Each load is a capacitor from a line node to a bottom plate, which an NMOS
* grounds when the load is on. The seven coarse segments of 16 units are
* spread evenly over all fourteen nodes. A segment then loads every node
* alike, and the step at a segment boundary matches the steps inside a
* segment. Loads grouped on a few nodes gave a boundary step three times the
* others. The fine bits use fourteen plates in all, one per node and as
* many as a segment, so that a doubled wire load moves both sides of a
* segment boundary alike.

* segment 1
Cs1_01    n1      bs1_01  {1.509f*cscale}                         $ 1.143 units
Ns1_01    bs1_01  gt1     vss     vss   nmos_lvt l=20n nfin=8    $ RC of 1 ps with its plate, full load at any edge speed
Cs1_02    n2      bs1_02  {1.509f*cscale}
Ns1_02    bs1_02  gt1     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs1_03    n3      bs1_03  {1.509f*cscale}
Ns1_03    bs1_03  gt1     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs1_04    n4      bs1_04  {1.509f*cscale}
Ns1_04    bs1_04  gt1     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs1_05    n5      bs1_05  {1.509f*cscale}
Ns1_05    bs1_05  gt1     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs1_06    n6      bs1_06  {1.509f*cscale}
Ns1_06    bs1_06  gt1     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs1_07    n7      bs1_07  {1.509f*cscale}
Ns1_07    bs1_07  gt1     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs1_08    n8      bs1_08  {1.509f*cscale}
Ns1_08    bs1_08  gt1     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs1_09    n9      bs1_09  {1.509f*cscale}
Ns1_09    bs1_09  gt1     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs1_10    n10     bs1_10  {1.509f*cscale}
Ns1_10    bs1_10  gt1     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs1_11    n11     bs1_11  {1.509f*cscale}
Ns1_11    bs1_11  gt1     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs1_12    n12     bs1_12  {1.509f*cscale}
Ns1_12    bs1_12  gt1     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs1_13    n13     bs1_13  {1.509f*cscale}
Ns1_13    bs1_13  gt1     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs1_14    n14     bs1_14  {1.509f*cscale}
Ns1_14    bs1_14  gt1     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01

* segment 2
Cs2_01    n1      bs2_01  {1.509f*cscale}                         $ 1.143 units
Ns2_01    bs2_01  gt2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs2_02    n2      bs2_02  {1.509f*cscale}
Ns2_02    bs2_02  gt2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs2_03    n3      bs2_03  {1.509f*cscale}
Ns2_03    bs2_03  gt2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs2_04    n4      bs2_04  {1.509f*cscale}
Ns2_04    bs2_04  gt2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs2_05    n5      bs2_05  {1.509f*cscale}
Ns2_05    bs2_05  gt2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs2_06    n6      bs2_06  {1.509f*cscale}
Ns2_06    bs2_06  gt2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs2_07    n7      bs2_07  {1.509f*cscale}
Ns2_07    bs2_07  gt2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs2_08    n8      bs2_08  {1.509f*cscale}
Ns2_08    bs2_08  gt2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs2_09    n9      bs2_09  {1.509f*cscale}
Ns2_09    bs2_09  gt2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs2_10    n10     bs2_10  {1.509f*cscale}
Ns2_10    bs2_10  gt2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs2_11    n11     bs2_11  {1.509f*cscale}
Ns2_11    bs2_11  gt2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs2_12    n12     bs2_12  {1.509f*cscale}
Ns2_12    bs2_12  gt2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs2_13    n13     bs2_13  {1.509f*cscale}
Ns2_13    bs2_13  gt2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs2_14    n14     bs2_14  {1.509f*cscale}
Ns2_14    bs2_14  gt2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01

* segment 3
Cs3_01    n1      bs3_01  {1.509f*cscale}                         $ 1.143 units
Ns3_01    bs3_01  gt3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs3_02    n2      bs3_02  {1.509f*cscale}
Ns3_02    bs3_02  gt3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs3_03    n3      bs3_03  {1.509f*cscale}
Ns3_03    bs3_03  gt3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs3_04    n4      bs3_04  {1.509f*cscale}
Ns3_04    bs3_04  gt3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs3_05    n5      bs3_05  {1.509f*cscale}
Ns3_05    bs3_05  gt3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs3_06    n6      bs3_06  {1.509f*cscale}
Ns3_06    bs3_06  gt3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs3_07    n7      bs3_07  {1.509f*cscale}
Ns3_07    bs3_07  gt3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs3_08    n8      bs3_08  {1.509f*cscale}
Ns3_08    bs3_08  gt3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs3_09    n9      bs3_09  {1.509f*cscale}
Ns3_09    bs3_09  gt3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs3_10    n10     bs3_10  {1.509f*cscale}
Ns3_10    bs3_10  gt3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs3_11    n11     bs3_11  {1.509f*cscale}
Ns3_11    bs3_11  gt3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs3_12    n12     bs3_12  {1.509f*cscale}
Ns3_12    bs3_12  gt3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs3_13    n13     bs3_13  {1.509f*cscale}
Ns3_13    bs3_13  gt3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs3_14    n14     bs3_14  {1.509f*cscale}
Ns3_14    bs3_14  gt3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01

* segment 4
Cs4_01    n1      bs4_01  {1.509f*cscale}                         $ 1.143 units
Ns4_01    bs4_01  gt4     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs4_02    n2      bs4_02  {1.509f*cscale}
Ns4_02    bs4_02  gt4     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs4_03    n3      bs4_03  {1.509f*cscale}
Ns4_03    bs4_03  gt4     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs4_04    n4      bs4_04  {1.509f*cscale}
Ns4_04    bs4_04  gt4     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs4_05    n5      bs4_05  {1.509f*cscale}
Ns4_05    bs4_05  gt4     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs4_06    n6      bs4_06  {1.509f*cscale}
Ns4_06    bs4_06  gt4     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs4_07    n7      bs4_07  {1.509f*cscale}
Ns4_07    bs4_07  gt4     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs4_08    n8      bs4_08  {1.509f*cscale}
Ns4_08    bs4_08  gt4     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs4_09    n9      bs4_09  {1.509f*cscale}
Ns4_09    bs4_09  gt4     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs4_10    n10     bs4_10  {1.509f*cscale}
Ns4_10    bs4_10  gt4     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs4_11    n11     bs4_11  {1.509f*cscale}
Ns4_11    bs4_11  gt4     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs4_12    n12     bs4_12  {1.509f*cscale}
Ns4_12    bs4_12  gt4     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs4_13    n13     bs4_13  {1.509f*cscale}
Ns4_13    bs4_13  gt4     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs4_14    n14     bs4_14  {1.509f*cscale}
Ns4_14    bs4_14  gt4     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01

* segment 5
Cs5_01    n1      bs5_01  {1.509f*cscale}                         $ 1.143 units
Ns5_01    bs5_01  gt5     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs5_02    n2      bs5_02  {1.509f*cscale}
Ns5_02    bs5_02  gt5     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs5_03    n3      bs5_03  {1.509f*cscale}
Ns5_03    bs5_03  gt5     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs5_04    n4      bs5_04  {1.509f*cscale}
Ns5_04    bs5_04  gt5     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs5_05    n5      bs5_05  {1.509f*cscale}
Ns5_05    bs5_05  gt5     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs5_06    n6      bs5_06  {1.509f*cscale}
Ns5_06    bs5_06  gt5     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs5_07    n7      bs5_07  {1.509f*cscale}
Ns5_07    bs5_07  gt5     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs5_08    n8      bs5_08  {1.509f*cscale}
Ns5_08    bs5_08  gt5     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs5_09    n9      bs5_09  {1.509f*cscale}
Ns5_09    bs5_09  gt5     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs5_10    n10     bs5_10  {1.509f*cscale}
Ns5_10    bs5_10  gt5     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs5_11    n11     bs5_11  {1.509f*cscale}
Ns5_11    bs5_11  gt5     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs5_12    n12     bs5_12  {1.509f*cscale}
Ns5_12    bs5_12  gt5     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs5_13    n13     bs5_13  {1.509f*cscale}
Ns5_13    bs5_13  gt5     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs5_14    n14     bs5_14  {1.509f*cscale}
Ns5_14    bs5_14  gt5     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01

* segment 6
Cs6_01    n1      bs6_01  {1.509f*cscale}                         $ 1.143 units
Ns6_01    bs6_01  gt6     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs6_02    n2      bs6_02  {1.509f*cscale}
Ns6_02    bs6_02  gt6     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs6_03    n3      bs6_03  {1.509f*cscale}
Ns6_03    bs6_03  gt6     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs6_04    n4      bs6_04  {1.509f*cscale}
Ns6_04    bs6_04  gt6     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs6_05    n5      bs6_05  {1.509f*cscale}
Ns6_05    bs6_05  gt6     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs6_06    n6      bs6_06  {1.509f*cscale}
Ns6_06    bs6_06  gt6     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs6_07    n7      bs6_07  {1.509f*cscale}
Ns6_07    bs6_07  gt6     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs6_08    n8      bs6_08  {1.509f*cscale}
Ns6_08    bs6_08  gt6     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs6_09    n9      bs6_09  {1.509f*cscale}
Ns6_09    bs6_09  gt6     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs6_10    n10     bs6_10  {1.509f*cscale}
Ns6_10    bs6_10  gt6     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs6_11    n11     bs6_11  {1.509f*cscale}
Ns6_11    bs6_11  gt6     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs6_12    n12     bs6_12  {1.509f*cscale}
Ns6_12    bs6_12  gt6     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs6_13    n13     bs6_13  {1.509f*cscale}
Ns6_13    bs6_13  gt6     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs6_14    n14     bs6_14  {1.509f*cscale}
Ns6_14    bs6_14  gt6     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01

* segment 7
Cs7_01    n1      bs7_01  {1.509f*cscale}                         $ 1.143 units
Ns7_01    bs7_01  gt7     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs7_02    n2      bs7_02  {1.509f*cscale}
Ns7_02    bs7_02  gt7     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs7_03    n3      bs7_03  {1.509f*cscale}
Ns7_03    bs7_03  gt7     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs7_04    n4      bs7_04  {1.509f*cscale}
Ns7_04    bs7_04  gt7     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs7_05    n5      bs7_05  {1.509f*cscale}
Ns7_05    bs7_05  gt7     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs7_06    n6      bs7_06  {1.509f*cscale}
Ns7_06    bs7_06  gt7     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs7_07    n7      bs7_07  {1.509f*cscale}
Ns7_07    bs7_07  gt7     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs7_08    n8      bs7_08  {1.509f*cscale}
Ns7_08    bs7_08  gt7     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs7_09    n9      bs7_09  {1.509f*cscale}
Ns7_09    bs7_09  gt7     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs7_10    n10     bs7_10  {1.509f*cscale}
Ns7_10    bs7_10  gt7     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs7_11    n11     bs7_11  {1.509f*cscale}
Ns7_11    bs7_11  gt7     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs7_12    n12     bs7_12  {1.509f*cscale}
Ns7_12    bs7_12  gt7     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs7_13    n13     bs7_13  {1.509f*cscale}
Ns7_13    bs7_13  gt7     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cs7_14    n14     bs7_14  {1.509f*cscale}
Ns7_14    bs7_14  gt7     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01

* fine bit 3
Cf3_01    n1      bf3_01  {1.509f*cscale}                         $ 1.143 units
Nf3_01    bf3_01  gf3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cf3_03    n3      bf3_03  {1.509f*cscale}
Nf3_03    bf3_03  gf3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cf3_05    n5      bf3_05  {1.509f*cscale}
Nf3_05    bf3_05  gf3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cf3_08    n8      bf3_08  {1.509f*cscale}
Nf3_08    bf3_08  gf3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cf3_10    n10     bf3_10  {1.509f*cscale}
Nf3_10    bf3_10  gf3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cf3_12    n12     bf3_12  {1.509f*cscale}
Nf3_12    bf3_12  gf3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cf3_14    n14     bf3_14  {1.509f*cscale}
Nf3_14    bf3_14  gf3     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01

* fine bit 2
Cf2_02    n2      bf2_02  {1.320f*cscale}                         $ 1.000 units
Nf2_02    bf2_02  gf2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cf2_06    n6      bf2_06  {1.320f*cscale}
Nf2_06    bf2_06  gf2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cf2_09    n9      bf2_09  {1.320f*cscale}
Nf2_09    bf2_09  gf2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cf2_13    n13     bf2_13  {1.320f*cscale}
Nf2_13    bf2_13  gf2     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01

* fine bit 1
Cf1_04    n4      bf1_04  {1.320f*cscale}                         $ 1.000 units
Nf1_04    bf1_04  gf1     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01
Cf1_11    n11     bf1_11  {1.320f*cscale}
Nf1_11    bf1_11  gf1     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01

* fine bit 0
Cf0_07    n7      bf0_07  {1.320f*cscale}                         $ 1.000 units
Nf0_07    bf0_07  gf0     vss     vss   nmos_lvt l=20n nfin=8    $ matches Ns1_01

* ----------------------------------------------------------------------------
* Code decoder
* ----------------------------------------------------------------------------
* c6..c4 select how many segments are on (thermometer), c3..c0 drive the
* fine loads directly. Each control reaches its switch gates through 4 kohm,
* which with the gates forms a 30 ps filter. The filter shrinks a decoder
* hazard of a few ps to a small dip, and it turns a switch on slowly enough
* that a plate left at the wrong potential shares its charge with a node
* that the line is holding.

* input inverters
Ni6p      c6b     c6      vdd     vdd   pmos_lvt l=20n nfin=2    $ static, drives seven gates
Ni6n      c6b     c6      vss     vss   nmos_lvt l=20n nfin=2    $ static
Ni5p      c5b     c5      vdd     vdd   pmos_lvt l=20n nfin=1    $ static
Ni5n      c5b     c5      vss     vss   nmos_lvt l=20n nfin=1    $ static

* o54b = not (c5 or c4), a54b = not (c5 and c4)
No54p1    o54s    c5      vdd     vdd   pmos_lvt l=20n nfin=2    $ stacked pull-up, twice the pull-down
No54p2    o54b    c4      o54s    vdd   pmos_lvt l=20n nfin=2    $ stacked with No54p1
No54n1    o54b    c5      vss     vss   nmos_lvt l=20n nfin=1    $ minimum
No54n2    o54b    c4      vss     vss   nmos_lvt l=20n nfin=1    $ minimum
Na54p1    a54b    c5      vdd     vdd   pmos_lvt l=20n nfin=1    $ minimum
Na54p2    a54b    c4      vdd     vdd   pmos_lvt l=20n nfin=1    $ minimum
Na54n1    a54b    c5      a54s    vss   nmos_lvt l=20n nfin=2    $ stacked pull-down
Na54n2    a54s    c4      vss     vss   nmos_lvt l=20n nfin=2    $ stacked with Na54n1

* segments: t1..t3 = nand(c6b, x), t4 = c6, t5..t7 = nor(c6b, x)
Nt1p1     dt1     c6b     vdd     vdd   pmos_lvt l=20n nfin=2    $ drives the filter resistor
Nt1p2     dt1     o54b    vdd     vdd   pmos_lvt l=20n nfin=2    $ matches Nt1p1
Nt1n1     dt1     c6b     ts1     vss   nmos_lvt l=20n nfin=2    $ stacked pull-down
Nt1n2     ts1     o54b    vss     vss   nmos_lvt l=20n nfin=2    $ stacked with the one above
Nt2p1     dt2     c6b     vdd     vdd   pmos_lvt l=20n nfin=2    $ matches Nt1p1
Nt2p2     dt2     c5b     vdd     vdd   pmos_lvt l=20n nfin=2    $ matches Nt1p1
Nt2n1     dt2     c6b     ts2     vss   nmos_lvt l=20n nfin=2    $ stacked pull-down
Nt2n2     ts2     c5b     vss     vss   nmos_lvt l=20n nfin=2    $ stacked with the one above
Nt3p1     dt3     c6b     vdd     vdd   pmos_lvt l=20n nfin=2    $ matches Nt1p1
Nt3p2     dt3     a54b    vdd     vdd   pmos_lvt l=20n nfin=2    $ matches Nt1p1
Nt3n1     dt3     c6b     ts3     vss   nmos_lvt l=20n nfin=2    $ stacked pull-down
Nt3n2     ts3     a54b    vss     vss   nmos_lvt l=20n nfin=2    $ stacked with the one above
Nt4p      dt4     c6b     vdd     vdd   pmos_lvt l=20n nfin=2    $ matches Nt1p1
Nt4n      dt4     c6b     vss     vss   nmos_lvt l=20n nfin=2    $ matches Nt1p1
Nt5p1     ts5     c6b     vdd     vdd   pmos_lvt l=20n nfin=4    $ stacked pull-up
Nt5p2     dt5     o54b    ts5     vdd   pmos_lvt l=20n nfin=4    $ stacked with the one above
Nt5n1     dt5     c6b     vss     vss   nmos_lvt l=20n nfin=2    $ matches Nt1p1
Nt5n2     dt5     o54b    vss     vss   nmos_lvt l=20n nfin=2    $ matches Nt1p1
Nt6p1     ts6     c6b     vdd     vdd   pmos_lvt l=20n nfin=4    $ stacked pull-up
Nt6p2     dt6     c5b     ts6     vdd   pmos_lvt l=20n nfin=4    $ stacked with the one above
Nt6n1     dt6     c6b     vss     vss   nmos_lvt l=20n nfin=2    $ matches Nt1p1
Nt6n2     dt6     c5b     vss     vss   nmos_lvt l=20n nfin=2    $ matches Nt1p1
Nt7p1     ts7     c6b     vdd     vdd   pmos_lvt l=20n nfin=4    $ stacked pull-up
Nt7p2     dt7     a54b    ts7     vdd   pmos_lvt l=20n nfin=4    $ stacked with the one above
Nt7n1     dt7     c6b     vss     vss   nmos_lvt l=20n nfin=2    $ matches Nt1p1
Nt7n2     dt7     a54b    vss     vss   nmos_lvt l=20n nfin=2    $ matches Nt1p1

* fine bits, buffered
Nb3p1     c3b     c3      vdd     vdd   pmos_lvt l=20n nfin=1    $ minimum input load
Nb3n1     c3b     c3      vss     vss   nmos_lvt l=20n nfin=1    $ minimum input load
Nb3p2     df3     c3b     vdd     vdd   pmos_lvt l=20n nfin=2    $ matches Nt1p1
Nb3n2     df3     c3b     vss     vss   nmos_lvt l=20n nfin=2    $ matches Nt1p1
Nb2p1     c2b     c2      vdd     vdd   pmos_lvt l=20n nfin=1    $ minimum input load
Nb2n1     c2b     c2      vss     vss   nmos_lvt l=20n nfin=1    $ minimum input load
Nb2p2     df2     c2b     vdd     vdd   pmos_lvt l=20n nfin=2    $ matches Nt1p1
Nb2n2     df2     c2b     vss     vss   nmos_lvt l=20n nfin=2    $ matches Nt1p1
Nb1p1     c1b     c1      vdd     vdd   pmos_lvt l=20n nfin=1    $ minimum input load
Nb1n1     c1b     c1      vss     vss   nmos_lvt l=20n nfin=1    $ minimum input load
Nb1p2     df1     c1b     vdd     vdd   pmos_lvt l=20n nfin=2    $ matches Nt1p1
Nb1n2     df1     c1b     vss     vss   nmos_lvt l=20n nfin=2    $ matches Nt1p1
Nb0p1     c0b     c0      vdd     vdd   pmos_lvt l=20n nfin=1    $ minimum input load
Nb0n1     c0b     c0      vss     vss   nmos_lvt l=20n nfin=1    $ minimum input load
Nb0p2     df0     c0b     vdd     vdd   pmos_lvt l=20n nfin=2    $ matches Nt1p1
Nb0n2     df0     c0b     vss     vss   nmos_lvt l=20n nfin=2    $ matches Nt1p1

* switch gate filters
Rgt1      dt1     gt1     {4k*rscale}                             $ with Cgt and the switch gates, 30 ps
Cgt1      gt1     vss     {1f*cscale}
Rgt2      dt2     gt2     {4k*rscale}
Cgt2      gt2     vss     {1f*cscale}
Rgt3      dt3     gt3     {4k*rscale}
Cgt3      gt3     vss     {1f*cscale}
Rgt4      dt4     gt4     {4k*rscale}
Cgt4      gt4     vss     {1f*cscale}
Rgt5      dt5     gt5     {4k*rscale}
Cgt5      gt5     vss     {1f*cscale}
Rgt6      dt6     gt6     {4k*rscale}
Cgt6      gt6     vss     {1f*cscale}
Rgt7      dt7     gt7     {4k*rscale}
Cgt7      gt7     vss     {1f*cscale}
Rgf3      df3     gf3     {4k*rscale}
Cgf3      gf3     vss     {1f*cscale}
Rgf2      df2     gf2     {4k*rscale}
Cgf2      gf2     vss     {1f*cscale}
Rgf1      df1     gf1     {4k*rscale}
Cgf1      gf1     vss     {1f*cscale}
Rgf0      df0     gf0     {4k*rscale}
Cgf0      gf0     vss     {1f*cscale}

* ----------------------------------------------------------------------------
* Output split
* ----------------------------------------------------------------------------
* ck_even follows in through a pass gate and two inverters, ck_odd through
* three inverters. The pass gate stands in for the third inverter's delay,
* and weak cross-coupled inverters pull the two paths into step.

Npgn      e0      vdd     n15     vss   nmos_lvt l=20n nfin=4    $ pass gate, delay of one line inverter
Npgp      e0      vss     n15     vdd   pmos_lvt l=20n nfin=4    $ pass gate
Ne1p      e1      e0      vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Ne1n      e1      e0      vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Ne2p      ck_even e1      vdd     vdd   pmos_lvt l=20n nfin=20   $ drives the slicer clock, 4 fF and wire
Ne2n      ck_even e1      vss     vss   nmos_lvt l=20n nfin=16   $ balanced against Ne2p
No1p      o1      n15     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
No1n      o1      n15     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
No2p      o2      o1      vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
No2n      o2      o1      vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
No3p      ck_odd  o2      vdd     vdd   pmos_lvt l=20n nfin=20   $ matches Ne2p
No3n      ck_odd  o2      vss     vss   nmos_lvt l=20n nfin=16   $ matches Ne2n
Nxap      e1      o2      vdd     vdd   pmos_lvt l=20n nfin=2    $ tie, a fifth of the path
Nxan      e1      o2      vss     vss   nmos_lvt l=20n nfin=2    $ tie
Nxbp      o2      e1      vdd     vdd   pmos_lvt l=20n nfin=2    $ tie
Nxbn      o2      e1      vss     vss   nmos_lvt l=20n nfin=2    $ tie

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cw_n0     n0      vss     {wire*0.15f}
Cw_n1     n1      vss     {wire*0.15f}
Cw_n2     n2      vss     {wire*0.15f}
Cw_n3     n3      vss     {wire*0.15f}
Cw_n4     n4      vss     {wire*0.15f}
Cw_n5     n5      vss     {wire*0.15f}
Cw_n6     n6      vss     {wire*0.15f}
Cw_n7     n7      vss     {wire*0.15f}
Cw_n8     n8      vss     {wire*0.15f}
Cw_n9     n9      vss     {wire*0.15f}
Cw_n10    n10     vss     {wire*0.15f}
Cw_n11    n11     vss     {wire*0.15f}
Cw_n12    n12     vss     {wire*0.15f}
Cw_n13    n13     vss     {wire*0.15f}
Cw_n14    n14     vss     {wire*0.15f}
Cw_n15    n15     vss     {wire*0.15f}
Cw_e0     e0      vss     {wire*0.15f}
Cw_e1     e1      vss     {wire*0.15f}
Cw_o1     o1      vss     {wire*0.15f}
Cw_o2     o2      vss     {wire*0.15f}
Cw_ck_evenck_even vss     {wire*0.15f}
Cw_ck_odd ck_odd  vss     {wire*0.15f}
Cw_c6b    c6b     vss     {wire*0.15f}
Cw_c5b    c5b     vss     {wire*0.15f}
Cw_o54s   o54s    vss     {wire*0.15f}
Cw_o54b   o54b    vss     {wire*0.15f}
Cw_a54s   a54s    vss     {wire*0.15f}
Cw_a54b   a54b    vss     {wire*0.15f}
Cw_ts1    ts1     vss     {wire*0.15f}
Cw_ts2    ts2     vss     {wire*0.15f}
Cw_ts3    ts3     vss     {wire*0.15f}
Cw_ts5    ts5     vss     {wire*0.15f}
Cw_ts6    ts6     vss     {wire*0.15f}
Cw_ts7    ts7     vss     {wire*0.15f}
Cw_dt1    dt1     vss     {wire*0.15f}
Cw_dt2    dt2     vss     {wire*0.15f}
Cw_dt3    dt3     vss     {wire*0.15f}
Cw_dt4    dt4     vss     {wire*0.15f}
Cw_dt5    dt5     vss     {wire*0.15f}
Cw_dt6    dt6     vss     {wire*0.15f}
Cw_dt7    dt7     vss     {wire*0.15f}
Cw_gt1    gt1     vss     {wire*0.15f}
Cw_gt2    gt2     vss     {wire*0.15f}
Cw_gt3    gt3     vss     {wire*0.15f}
Cw_gt4    gt4     vss     {wire*0.15f}
Cw_gt5    gt5     vss     {wire*0.15f}
Cw_gt6    gt6     vss     {wire*0.15f}
Cw_gt7    gt7     vss     {wire*0.15f}
Cw_c3b    c3b     vss     {wire*0.15f}
Cw_c2b    c2b     vss     {wire*0.15f}
Cw_c1b    c1b     vss     {wire*0.15f}
Cw_c0b    c0b     vss     {wire*0.15f}
Cw_df3    df3     vss     {wire*0.15f}
Cw_df2    df2     vss     {wire*0.15f}
Cw_df1    df1     vss     {wire*0.15f}
Cw_df0    df0     vss     {wire*0.15f}
Cw_gf3    gf3     vss     {wire*0.15f}
Cw_gf2    gf2     vss     {wire*0.15f}
Cw_gf1    gf1     vss     {wire*0.15f}
Cw_gf0    gf0     vss     {wire*0.15f}
Cw_bs1_01 bs1_01  vss     {wire*0.15f}
Cw_bs1_02 bs1_02  vss     {wire*0.15f}
Cw_bs1_03 bs1_03  vss     {wire*0.15f}
Cw_bs1_04 bs1_04  vss     {wire*0.15f}
Cw_bs1_05 bs1_05  vss     {wire*0.15f}
Cw_bs1_06 bs1_06  vss     {wire*0.15f}
Cw_bs1_07 bs1_07  vss     {wire*0.15f}
Cw_bs1_08 bs1_08  vss     {wire*0.15f}
Cw_bs1_09 bs1_09  vss     {wire*0.15f}
Cw_bs1_10 bs1_10  vss     {wire*0.15f}
Cw_bs1_11 bs1_11  vss     {wire*0.15f}
Cw_bs1_12 bs1_12  vss     {wire*0.15f}
Cw_bs1_13 bs1_13  vss     {wire*0.15f}
Cw_bs1_14 bs1_14  vss     {wire*0.15f}
Cw_bs2_01 bs2_01  vss     {wire*0.15f}
Cw_bs2_02 bs2_02  vss     {wire*0.15f}
Cw_bs2_03 bs2_03  vss     {wire*0.15f}
Cw_bs2_04 bs2_04  vss     {wire*0.15f}
Cw_bs2_05 bs2_05  vss     {wire*0.15f}
Cw_bs2_06 bs2_06  vss     {wire*0.15f}
Cw_bs2_07 bs2_07  vss     {wire*0.15f}
Cw_bs2_08 bs2_08  vss     {wire*0.15f}
Cw_bs2_09 bs2_09  vss     {wire*0.15f}
Cw_bs2_10 bs2_10  vss     {wire*0.15f}
Cw_bs2_11 bs2_11  vss     {wire*0.15f}
Cw_bs2_12 bs2_12  vss     {wire*0.15f}
Cw_bs2_13 bs2_13  vss     {wire*0.15f}
Cw_bs2_14 bs2_14  vss     {wire*0.15f}
Cw_bs3_01 bs3_01  vss     {wire*0.15f}
Cw_bs3_02 bs3_02  vss     {wire*0.15f}
Cw_bs3_03 bs3_03  vss     {wire*0.15f}
Cw_bs3_04 bs3_04  vss     {wire*0.15f}
Cw_bs3_05 bs3_05  vss     {wire*0.15f}
Cw_bs3_06 bs3_06  vss     {wire*0.15f}
Cw_bs3_07 bs3_07  vss     {wire*0.15f}
Cw_bs3_08 bs3_08  vss     {wire*0.15f}
Cw_bs3_09 bs3_09  vss     {wire*0.15f}
Cw_bs3_10 bs3_10  vss     {wire*0.15f}
Cw_bs3_11 bs3_11  vss     {wire*0.15f}
Cw_bs3_12 bs3_12  vss     {wire*0.15f}
Cw_bs3_13 bs3_13  vss     {wire*0.15f}
Cw_bs3_14 bs3_14  vss     {wire*0.15f}
Cw_bs4_01 bs4_01  vss     {wire*0.15f}
Cw_bs4_02 bs4_02  vss     {wire*0.15f}
Cw_bs4_03 bs4_03  vss     {wire*0.15f}
Cw_bs4_04 bs4_04  vss     {wire*0.15f}
Cw_bs4_05 bs4_05  vss     {wire*0.15f}
Cw_bs4_06 bs4_06  vss     {wire*0.15f}
Cw_bs4_07 bs4_07  vss     {wire*0.15f}
Cw_bs4_08 bs4_08  vss     {wire*0.15f}
Cw_bs4_09 bs4_09  vss     {wire*0.15f}
Cw_bs4_10 bs4_10  vss     {wire*0.15f}
Cw_bs4_11 bs4_11  vss     {wire*0.15f}
Cw_bs4_12 bs4_12  vss     {wire*0.15f}
Cw_bs4_13 bs4_13  vss     {wire*0.15f}
Cw_bs4_14 bs4_14  vss     {wire*0.15f}
Cw_bs5_01 bs5_01  vss     {wire*0.15f}
Cw_bs5_02 bs5_02  vss     {wire*0.15f}
Cw_bs5_03 bs5_03  vss     {wire*0.15f}
Cw_bs5_04 bs5_04  vss     {wire*0.15f}
Cw_bs5_05 bs5_05  vss     {wire*0.15f}
Cw_bs5_06 bs5_06  vss     {wire*0.15f}
Cw_bs5_07 bs5_07  vss     {wire*0.15f}
Cw_bs5_08 bs5_08  vss     {wire*0.15f}
Cw_bs5_09 bs5_09  vss     {wire*0.15f}
Cw_bs5_10 bs5_10  vss     {wire*0.15f}
Cw_bs5_11 bs5_11  vss     {wire*0.15f}
Cw_bs5_12 bs5_12  vss     {wire*0.15f}
Cw_bs5_13 bs5_13  vss     {wire*0.15f}
Cw_bs5_14 bs5_14  vss     {wire*0.15f}
Cw_bs6_01 bs6_01  vss     {wire*0.15f}
Cw_bs6_02 bs6_02  vss     {wire*0.15f}
Cw_bs6_03 bs6_03  vss     {wire*0.15f}
Cw_bs6_04 bs6_04  vss     {wire*0.15f}
Cw_bs6_05 bs6_05  vss     {wire*0.15f}
Cw_bs6_06 bs6_06  vss     {wire*0.15f}
Cw_bs6_07 bs6_07  vss     {wire*0.15f}
Cw_bs6_08 bs6_08  vss     {wire*0.15f}
Cw_bs6_09 bs6_09  vss     {wire*0.15f}
Cw_bs6_10 bs6_10  vss     {wire*0.15f}
Cw_bs6_11 bs6_11  vss     {wire*0.15f}
Cw_bs6_12 bs6_12  vss     {wire*0.15f}
Cw_bs6_13 bs6_13  vss     {wire*0.15f}
Cw_bs6_14 bs6_14  vss     {wire*0.15f}
Cw_bs7_01 bs7_01  vss     {wire*0.15f}
Cw_bs7_02 bs7_02  vss     {wire*0.15f}
Cw_bs7_03 bs7_03  vss     {wire*0.15f}
Cw_bs7_04 bs7_04  vss     {wire*0.15f}
Cw_bs7_05 bs7_05  vss     {wire*0.15f}
Cw_bs7_06 bs7_06  vss     {wire*0.15f}
Cw_bs7_07 bs7_07  vss     {wire*0.15f}
Cw_bs7_08 bs7_08  vss     {wire*0.15f}
Cw_bs7_09 bs7_09  vss     {wire*0.15f}
Cw_bs7_10 bs7_10  vss     {wire*0.15f}
Cw_bs7_11 bs7_11  vss     {wire*0.15f}
Cw_bs7_12 bs7_12  vss     {wire*0.15f}
Cw_bs7_13 bs7_13  vss     {wire*0.15f}
Cw_bs7_14 bs7_14  vss     {wire*0.15f}
Cw_bf3_01 bf3_01  vss     {wire*0.15f}
Cw_bf3_03 bf3_03  vss     {wire*0.15f}
Cw_bf3_05 bf3_05  vss     {wire*0.15f}
Cw_bf3_08 bf3_08  vss     {wire*0.15f}
Cw_bf3_10 bf3_10  vss     {wire*0.15f}
Cw_bf3_12 bf3_12  vss     {wire*0.15f}
Cw_bf3_14 bf3_14  vss     {wire*0.15f}
Cw_bf2_02 bf2_02  vss     {wire*0.15f}
Cw_bf2_06 bf2_06  vss     {wire*0.15f}
Cw_bf2_09 bf2_09  vss     {wire*0.15f}
Cw_bf2_13 bf2_13  vss     {wire*0.15f}
Cw_bf1_04 bf1_04  vss     {wire*0.15f}
Cw_bf1_11 bf1_11  vss     {wire*0.15f}
Cw_bf0_07 bf0_07  vss     {wire*0.15f}

.ends deskew
