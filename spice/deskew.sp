* ----------------------------------------------------------------------------
* deskew.sp    switched-load sampling-clock delay line, 256 codes
* ----------------------------------------------------------------------------

.subckt deskew in c0 c1 c2 c3 c4 c5 c6 c7 ck_even ck_odd vdd vss

* ----------------------------------------------------------------------------
* Inverter line
* ----------------------------------------------------------------------------
* Thirty-two loaded nodes carry eight units each at code 255, so that the
* delay of an edge hardly depends on the width of the pulse before it and a
* lone 125 ps pulse still reaches full swing at the slow corners. The last
* inverter is unloaded and gives the output split a sharp edge at every code.

Ninp      n0      in      vdd     vdd   pmos_lvt l=20n nfin=4    $ input, one of eight loads on the strobe tree
Ninn      n0      in      vss     vss   nmos_lvt l=20n nfin=4    $ input
Nl1p      n1      n0      vdd     vdd   pmos_lvt l=20n nfin=10   $ line driver, a unit adds about 1.1 ps at ff_cold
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
Nl15p     n15     n14     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl15n     n15     n14     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl16p     n16     n15     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl16n     n16     n15     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl17p     n17     n16     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl17n     n17     n16     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl18p     n18     n17     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl18n     n18     n17     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl19p     n19     n18     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl19n     n19     n18     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl20p     n20     n19     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl20n     n20     n19     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl21p     n21     n20     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl21n     n21     n20     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl22p     n22     n21     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl22n     n22     n21     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl23p     n23     n22     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl23n     n23     n22     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl24p     n24     n23     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl24n     n24     n23     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl25p     n25     n24     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl25n     n25     n24     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl26p     n26     n25     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl26n     n26     n25     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl27p     n27     n26     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl27n     n27     n26     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl28p     n28     n27     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl28n     n28     n27     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl29p     n29     n28     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl29n     n29     n28     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl30p     n30     n29     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl30n     n30     n29     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl31p     n31     n30     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl31n     n31     n30     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl32p     n32     n31     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Nl32n     n32     n31     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Nl33p     n33     n32     vdd     vdd   pmos_lvt l=20n nfin=10   $ sharpens the edge into the split
Nl33n     n33     n32     vss     vss   nmos_lvt l=20n nfin=8    $ sharpens the edge into the split

* ----------------------------------------------------------------------------
* Switched loads
* ----------------------------------------------------------------------------
* Each load is a capacitor from a line node to a bottom plate, which an NMOS
* grounds when its code bit is set. The code is binary, and bits 3 to 7 use
* plates of four units, one a node for bit 7. Every plate carries 0.2 fF
* above its units, about what its off switch and plate wire take from it. A
* carry turns off at most two plates more than it turns on, and the
* allowance sets that step to one unit for a wire load between 1 and 2.
*
* Bit 7 loads every node. Bit 6 loads sixteen nodes, bit 5 four pairs of
* adjacent nodes and bits 4 to 0 four more pairs, with bit 6 between the
* pairs. The low bits then never border bit 5, and at its carry bit 5
* replaces them by loads with the same neighbours. Half of the pairs start
* at an odd node, because pairs that all start on one parity skew the even
* and odd outputs at the slow corners. Bit 2 is split over an even and an
* odd node, which it shares with bits 1 and 0, so that no carry below bit 3
* moves more than three units from one parity to the other.
*
* Bit 6 has one pair of adjacent loads fewer than bits 5 to 0 together, and
* its carry came out about one unit short, so its plates carry 0.051 fF
* more. The carry into bit 7 came out short by a similar amount at wire 1,
* and its plates carry 0.024 fF more.

* bit 7
Cp7_01    n1      p7_01   {4.544f*cscale}                        $ four units, the allowance and 0.024 fF
Np7_01    p7_01   g7      vss     vss   nmos_lvt l=20n nfin=16   $ RC of 1.8 ps at ss_cold, full load at any edge speed
Cp7_02    n2      p7_02   {4.544f*cscale}
Np7_02    p7_02   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_03    n3      p7_03   {4.544f*cscale}
Np7_03    p7_03   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_04    n4      p7_04   {4.544f*cscale}
Np7_04    p7_04   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_05    n5      p7_05   {4.544f*cscale}
Np7_05    p7_05   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_06    n6      p7_06   {4.544f*cscale}
Np7_06    p7_06   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_07    n7      p7_07   {4.544f*cscale}
Np7_07    p7_07   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_08    n8      p7_08   {4.544f*cscale}
Np7_08    p7_08   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_09    n9      p7_09   {4.544f*cscale}
Np7_09    p7_09   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_10    n10     p7_10   {4.544f*cscale}
Np7_10    p7_10   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_11    n11     p7_11   {4.544f*cscale}
Np7_11    p7_11   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_12    n12     p7_12   {4.544f*cscale}
Np7_12    p7_12   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_13    n13     p7_13   {4.544f*cscale}
Np7_13    p7_13   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_14    n14     p7_14   {4.544f*cscale}
Np7_14    p7_14   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_15    n15     p7_15   {4.544f*cscale}
Np7_15    p7_15   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_16    n16     p7_16   {4.544f*cscale}
Np7_16    p7_16   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_17    n17     p7_17   {4.544f*cscale}
Np7_17    p7_17   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_18    n18     p7_18   {4.544f*cscale}
Np7_18    p7_18   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_19    n19     p7_19   {4.544f*cscale}
Np7_19    p7_19   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_20    n20     p7_20   {4.544f*cscale}
Np7_20    p7_20   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_21    n21     p7_21   {4.544f*cscale}
Np7_21    p7_21   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_22    n22     p7_22   {4.544f*cscale}
Np7_22    p7_22   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_23    n23     p7_23   {4.544f*cscale}
Np7_23    p7_23   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_24    n24     p7_24   {4.544f*cscale}
Np7_24    p7_24   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_25    n25     p7_25   {4.544f*cscale}
Np7_25    p7_25   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_26    n26     p7_26   {4.544f*cscale}
Np7_26    p7_26   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_27    n27     p7_27   {4.544f*cscale}
Np7_27    p7_27   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_28    n28     p7_28   {4.544f*cscale}
Np7_28    p7_28   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_29    n29     p7_29   {4.544f*cscale}
Np7_29    p7_29   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_30    n30     p7_30   {4.544f*cscale}
Np7_30    p7_30   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_31    n31     p7_31   {4.544f*cscale}
Np7_31    p7_31   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp7_32    n32     p7_32   {4.544f*cscale}
Np7_32    p7_32   g7      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01

* bit 6
Cp6_01    n1      p6_01   {4.571f*cscale}                        $ four units, the allowance and 0.051 fF
Np6_01    p6_01   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp6_04    n4      p6_04   {4.571f*cscale}
Np6_04    p6_04   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp6_05    n5      p6_05   {4.571f*cscale}
Np6_05    p6_05   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp6_08    n8      p6_08   {4.571f*cscale}
Np6_08    p6_08   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp6_09    n9      p6_09   {4.571f*cscale}
Np6_09    p6_09   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp6_12    n12     p6_12   {4.571f*cscale}
Np6_12    p6_12   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp6_13    n13     p6_13   {4.571f*cscale}
Np6_13    p6_13   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp6_16    n16     p6_16   {4.571f*cscale}
Np6_16    p6_16   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp6_19    n19     p6_19   {4.571f*cscale}
Np6_19    p6_19   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp6_20    n20     p6_20   {4.571f*cscale}
Np6_20    p6_20   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp6_23    n23     p6_23   {4.571f*cscale}
Np6_23    p6_23   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp6_24    n24     p6_24   {4.571f*cscale}
Np6_24    p6_24   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp6_27    n27     p6_27   {4.571f*cscale}
Np6_27    p6_27   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp6_28    n28     p6_28   {4.571f*cscale}
Np6_28    p6_28   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp6_31    n31     p6_31   {4.571f*cscale}
Np6_31    p6_31   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp6_32    n32     p6_32   {4.571f*cscale}
Np6_32    p6_32   g6      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01

* bit 5
Cp5_06    n6      p5_06   {4.520f*cscale}                        $ four units and the plate allowance
Np5_06    p5_06   g5      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp5_07    n7      p5_07   {4.520f*cscale}
Np5_07    p5_07   g5      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp5_14    n14     p5_14   {4.520f*cscale}
Np5_14    p5_14   g5      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp5_15    n15     p5_15   {4.520f*cscale}
Np5_15    p5_15   g5      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp5_21    n21     p5_21   {4.520f*cscale}
Np5_21    p5_21   g5      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp5_22    n22     p5_22   {4.520f*cscale}
Np5_22    p5_22   g5      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp5_29    n29     p5_29   {4.520f*cscale}
Np5_29    p5_29   g5      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp5_30    n30     p5_30   {4.520f*cscale}
Np5_30    p5_30   g5      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01

* bit 4
Cp4_02    n2      p4_02   {4.520f*cscale}                        $ four units and the plate allowance
Np4_02    p4_02   g4      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp4_11    n11     p4_11   {4.520f*cscale}
Np4_11    p4_11   g4      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp4_17    n17     p4_17   {4.520f*cscale}
Np4_17    p4_17   g4      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp4_26    n26     p4_26   {4.520f*cscale}
Np4_26    p4_26   g4      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01

* bit 3
Cp3_03    n3      p3_03   {4.520f*cscale}                        $ four units and the plate allowance
Np3_03    p3_03   g3      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01
Cp3_18    n18     p3_18   {4.520f*cscale}
Np3_18    p3_18   g3      vss     vss   nmos_lvt l=20n nfin=16   $ matches Np7_01

* bit 2
Cp2_10    n10     p2_10   {2.360f*cscale}                        $ two units and the plate allowance
Np2_10    p2_10   g2      vss     vss   nmos_lvt l=20n nfin=8    $ fins in proportion to the plate, same RC
Cp2_25    n25     p2_25   {2.360f*cscale}
Np2_25    p2_25   g2      vss     vss   nmos_lvt l=20n nfin=8    $ matches Np2_10

* bit 1
Cp1_10    n10     p1_10   {2.360f*cscale}                        $ two units and the plate allowance
Np1_10    p1_10   g1      vss     vss   nmos_lvt l=20n nfin=8    $ matches Np2_10

* bit 0
Cp0_25    n25     p0_25   {1.280f*cscale}                        $ one unit and the plate allowance
Np0_25    p0_25   g0      vss     vss   nmos_lvt l=20n nfin=4    $ fins in proportion to the plate, same RC

* ----------------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------------
* Each bit reaches its switch gates through a driver and a resistor scaled
* to its number of switch fins, and the small bits carry a capacitor in
* place of the gates they lack. Every gate then crosses vdd/2 about 60 to 80
* ps after its code edge. The slow gate lets a plate that was left floating
* share its charge with a node that the line is holding.

Nc7p      c7b     c7      vdd     vdd   pmos_lvt l=20n nfin=1    $ minimum input load
Nc7n      c7b     c7      vss     vss   nmos_lvt l=20n nfin=1    $ minimum input load
Nd7p      d7      c7b     vdd     vdd   pmos_lvt l=20n nfin=8    $ drives 512 switch fins, scaled with them
Nd7n      d7      c7b     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nd7p
Rg7       d7      g7      {1k*rscale}                            $ with the 512 switch fins, the time constant of bit 5

Nc6p      c6b     c6      vdd     vdd   pmos_lvt l=20n nfin=1    $ matches Nc7p
Nc6n      c6b     c6      vss     vss   nmos_lvt l=20n nfin=1    $ matches Nc7n
Nd6p      d6      c6b     vdd     vdd   pmos_lvt l=20n nfin=4    $ half of Nd7p
Nd6n      d6      c6b     vss     vss   nmos_lvt l=20n nfin=4    $ matches Nd6p
Rg6       d6      g6      {2k*rscale}                            $ half the fins of bit 7, twice the resistor

Nc5p      c5b     c5      vdd     vdd   pmos_lvt l=20n nfin=1    $ matches Nc7p
Nc5n      c5b     c5      vss     vss   nmos_lvt l=20n nfin=1    $ matches Nc7n
Nd5p      d5      c5b     vdd     vdd   pmos_lvt l=20n nfin=2    $ a quarter of Nd7p
Nd5n      d5      c5b     vss     vss   nmos_lvt l=20n nfin=2    $ matches Nd5p
Rg5       d5      g5      {4k*rscale}                            $ with the 128 switch fins, a time constant of about 35 ps

Nc4p      c4b     c4      vdd     vdd   pmos_lvt l=20n nfin=1    $ matches Nc7p
Nc4n      c4b     c4      vss     vss   nmos_lvt l=20n nfin=1    $ matches Nc7n
Nd4p      d4      c4b     vdd     vdd   pmos_lvt l=20n nfin=2    $ matches Nd5p
Nd4n      d4      c4b     vss     vss   nmos_lvt l=20n nfin=2    $ matches Nd4p
Rg4       d4      g4      {4k*rscale}                            $ matches Rg5
Cg4       g4      vss     {3.6f*cscale}                          $ stands in for the 64 fins that bit 4 lacks against bit 5

Nc3p      c3b     c3      vdd     vdd   pmos_lvt l=20n nfin=1    $ matches Nc7p
Nc3n      c3b     c3      vss     vss   nmos_lvt l=20n nfin=1    $ matches Nc7n
Nd3p      d3      c3b     vdd     vdd   pmos_lvt l=20n nfin=2    $ matches Nd5p
Nd3n      d3      c3b     vss     vss   nmos_lvt l=20n nfin=2    $ matches Nd3p
Rg3       d3      g3      {4k*rscale}                            $ matches Rg5
Cg3       g3      vss     {5.4f*cscale}                          $ as Cg4, for 96 fins

Nc2p      c2b     c2      vdd     vdd   pmos_lvt l=20n nfin=1    $ matches Nc7p
Nc2n      c2b     c2      vss     vss   nmos_lvt l=20n nfin=1    $ matches Nc7n
Nd2p      d2      c2b     vdd     vdd   pmos_lvt l=20n nfin=2    $ matches Nd5p
Nd2n      d2      c2b     vss     vss   nmos_lvt l=20n nfin=2    $ matches Nd2p
Rg2       d2      g2      {4k*rscale}                            $ matches Rg5
Cg2       g2      vss     {6.3f*cscale}                          $ as Cg4, for 112 fins

Nc1p      c1b     c1      vdd     vdd   pmos_lvt l=20n nfin=1    $ matches Nc7p
Nc1n      c1b     c1      vss     vss   nmos_lvt l=20n nfin=1    $ matches Nc7n
Nd1p      d1      c1b     vdd     vdd   pmos_lvt l=20n nfin=2    $ matches Nd5p
Nd1n      d1      c1b     vss     vss   nmos_lvt l=20n nfin=2    $ matches Nd1p
Rg1       d1      g1      {4k*rscale}                            $ matches Rg5
Cg1       g1      vss     {6.8f*cscale}                          $ as Cg4, for 120 fins

Nc0p      c0b     c0      vdd     vdd   pmos_lvt l=20n nfin=1    $ matches Nc7p
Nc0n      c0b     c0      vss     vss   nmos_lvt l=20n nfin=1    $ matches Nc7n
Nd0p      d0      c0b     vdd     vdd   pmos_lvt l=20n nfin=2    $ matches Nd5p
Nd0n      d0      c0b     vss     vss   nmos_lvt l=20n nfin=2    $ matches Nd0p
Rg0       d0      g0      {4k*rscale}                            $ matches Rg5
Cg0       g0      vss     {7.0f*cscale}                          $ as Cg4, for 124 fins

* ----------------------------------------------------------------------------
* Output split
* ----------------------------------------------------------------------------
* ck_even follows in through a pass gate and two inverters, ck_odd through
* three inverters. The pass gate stands in for the third inverter's delay,
* and weak cross-coupled inverters pull the two paths into step.

Npgn      e0      vdd     n33     vss   nmos_lvt l=20n nfin=4    $ pass gate, delay of one line inverter
Npgp      e0      vss     n33     vdd   pmos_lvt l=20n nfin=4    $ pass gate
Ne1p      e1      e0      vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
Ne1n      e1      e0      vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
Ne2p      ck_even e1      vdd     vdd   pmos_lvt l=20n nfin=20   $ drives the slicer clock, 4 fF and wire
Ne2n      ck_even e1      vss     vss   nmos_lvt l=20n nfin=16   $ balanced against Ne2p
No1p      o1      n33     vdd     vdd   pmos_lvt l=20n nfin=10   $ matches Nl1p
No1n      o1      n33     vss     vss   nmos_lvt l=20n nfin=8    $ matches Nl1n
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
Cw_n16    n16     vss     {wire*0.15f}
Cw_n17    n17     vss     {wire*0.15f}
Cw_n18    n18     vss     {wire*0.15f}
Cw_n19    n19     vss     {wire*0.15f}
Cw_n20    n20     vss     {wire*0.15f}
Cw_n21    n21     vss     {wire*0.15f}
Cw_n22    n22     vss     {wire*0.15f}
Cw_n23    n23     vss     {wire*0.15f}
Cw_n24    n24     vss     {wire*0.15f}
Cw_n25    n25     vss     {wire*0.15f}
Cw_n26    n26     vss     {wire*0.15f}
Cw_n27    n27     vss     {wire*0.15f}
Cw_n28    n28     vss     {wire*0.15f}
Cw_n29    n29     vss     {wire*0.15f}
Cw_n30    n30     vss     {wire*0.15f}
Cw_n31    n31     vss     {wire*0.15f}
Cw_n32    n32     vss     {wire*0.15f}
Cw_n33    n33     vss     {wire*0.15f}
Cw_e0     e0      vss     {wire*0.15f}
Cw_e1     e1      vss     {wire*0.15f}
Cw_o1     o1      vss     {wire*0.15f}
Cw_o2     o2      vss     {wire*0.15f}
Cw_ck_even ck_even vss     {wire*0.15f}
Cw_ck_odd ck_odd  vss     {wire*0.15f}
Cw_c7b    c7b     vss     {wire*0.15f}
Cw_d7     d7      vss     {wire*0.15f}
Cw_g7     g7      vss     {wire*0.15f}
Cw_c6b    c6b     vss     {wire*0.15f}
Cw_d6     d6      vss     {wire*0.15f}
Cw_g6     g6      vss     {wire*0.15f}
Cw_c5b    c5b     vss     {wire*0.15f}
Cw_d5     d5      vss     {wire*0.15f}
Cw_g5     g5      vss     {wire*0.15f}
Cw_c4b    c4b     vss     {wire*0.15f}
Cw_d4     d4      vss     {wire*0.15f}
Cw_g4     g4      vss     {wire*0.15f}
Cw_c3b    c3b     vss     {wire*0.15f}
Cw_d3     d3      vss     {wire*0.15f}
Cw_g3     g3      vss     {wire*0.15f}
Cw_c2b    c2b     vss     {wire*0.15f}
Cw_d2     d2      vss     {wire*0.15f}
Cw_g2     g2      vss     {wire*0.15f}
Cw_c1b    c1b     vss     {wire*0.15f}
Cw_d1     d1      vss     {wire*0.15f}
Cw_g1     g1      vss     {wire*0.15f}
Cw_c0b    c0b     vss     {wire*0.15f}
Cw_d0     d0      vss     {wire*0.15f}
Cw_g0     g0      vss     {wire*0.15f}
Cw_p7_01  p7_01   vss     {wire*0.15f}
Cw_p7_02  p7_02   vss     {wire*0.15f}
Cw_p7_03  p7_03   vss     {wire*0.15f}
Cw_p7_04  p7_04   vss     {wire*0.15f}
Cw_p7_05  p7_05   vss     {wire*0.15f}
Cw_p7_06  p7_06   vss     {wire*0.15f}
Cw_p7_07  p7_07   vss     {wire*0.15f}
Cw_p7_08  p7_08   vss     {wire*0.15f}
Cw_p7_09  p7_09   vss     {wire*0.15f}
Cw_p7_10  p7_10   vss     {wire*0.15f}
Cw_p7_11  p7_11   vss     {wire*0.15f}
Cw_p7_12  p7_12   vss     {wire*0.15f}
Cw_p7_13  p7_13   vss     {wire*0.15f}
Cw_p7_14  p7_14   vss     {wire*0.15f}
Cw_p7_15  p7_15   vss     {wire*0.15f}
Cw_p7_16  p7_16   vss     {wire*0.15f}
Cw_p7_17  p7_17   vss     {wire*0.15f}
Cw_p7_18  p7_18   vss     {wire*0.15f}
Cw_p7_19  p7_19   vss     {wire*0.15f}
Cw_p7_20  p7_20   vss     {wire*0.15f}
Cw_p7_21  p7_21   vss     {wire*0.15f}
Cw_p7_22  p7_22   vss     {wire*0.15f}
Cw_p7_23  p7_23   vss     {wire*0.15f}
Cw_p7_24  p7_24   vss     {wire*0.15f}
Cw_p7_25  p7_25   vss     {wire*0.15f}
Cw_p7_26  p7_26   vss     {wire*0.15f}
Cw_p7_27  p7_27   vss     {wire*0.15f}
Cw_p7_28  p7_28   vss     {wire*0.15f}
Cw_p7_29  p7_29   vss     {wire*0.15f}
Cw_p7_30  p7_30   vss     {wire*0.15f}
Cw_p7_31  p7_31   vss     {wire*0.15f}
Cw_p7_32  p7_32   vss     {wire*0.15f}
Cw_p6_01  p6_01   vss     {wire*0.15f}
Cw_p6_04  p6_04   vss     {wire*0.15f}
Cw_p6_05  p6_05   vss     {wire*0.15f}
Cw_p6_08  p6_08   vss     {wire*0.15f}
Cw_p6_09  p6_09   vss     {wire*0.15f}
Cw_p6_12  p6_12   vss     {wire*0.15f}
Cw_p6_13  p6_13   vss     {wire*0.15f}
Cw_p6_16  p6_16   vss     {wire*0.15f}
Cw_p6_19  p6_19   vss     {wire*0.15f}
Cw_p6_20  p6_20   vss     {wire*0.15f}
Cw_p6_23  p6_23   vss     {wire*0.15f}
Cw_p6_24  p6_24   vss     {wire*0.15f}
Cw_p6_27  p6_27   vss     {wire*0.15f}
Cw_p6_28  p6_28   vss     {wire*0.15f}
Cw_p6_31  p6_31   vss     {wire*0.15f}
Cw_p6_32  p6_32   vss     {wire*0.15f}
Cw_p5_06  p5_06   vss     {wire*0.15f}
Cw_p5_07  p5_07   vss     {wire*0.15f}
Cw_p5_14  p5_14   vss     {wire*0.15f}
Cw_p5_15  p5_15   vss     {wire*0.15f}
Cw_p5_21  p5_21   vss     {wire*0.15f}
Cw_p5_22  p5_22   vss     {wire*0.15f}
Cw_p5_29  p5_29   vss     {wire*0.15f}
Cw_p5_30  p5_30   vss     {wire*0.15f}
Cw_p4_02  p4_02   vss     {wire*0.15f}
Cw_p4_11  p4_11   vss     {wire*0.15f}
Cw_p4_17  p4_17   vss     {wire*0.15f}
Cw_p4_26  p4_26   vss     {wire*0.15f}
Cw_p3_03  p3_03   vss     {wire*0.15f}
Cw_p3_18  p3_18   vss     {wire*0.15f}
Cw_p2_10  p2_10   vss     {wire*0.15f}
Cw_p2_25  p2_25   vss     {wire*0.15f}
Cw_p1_10  p1_10   vss     {wire*0.15f}
Cw_p0_25  p0_25   vss     {wire*0.15f}

.ends deskew
