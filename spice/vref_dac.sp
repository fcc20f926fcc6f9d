* ----------------------------------------------------------------------------
* vref_dac.sp    six-bit resistor-ladder reference with tree multiplexer
* ----------------------------------------------------------------------------

.subckt vref_dac c0 c1 c2 c3 c4 c5 vref vdd vss

* ----------------------------------------------------------------------------
* Code complements
* ----------------------------------------------------------------------------
* The code pins are static register outputs and drive the true select lines
* of the tree themselves, so only the complements need a gate.

Nc0p   c0_n  c0  vdd  vdd  pmos_lvt l=20n nfin=2   $ static select line
Nc0n   c0_n  c0  vss  vss  nmos_lvt l=20n nfin=2   $ static select line
Nc1p   c1_n  c1  vdd  vdd  pmos_lvt l=20n nfin=2   $ static select line
Nc1n   c1_n  c1  vss  vss  nmos_lvt l=20n nfin=2   $ static select line
Nc2p   c2_n  c2  vdd  vdd  pmos_lvt l=20n nfin=2   $ static select line
Nc2n   c2_n  c2  vss  vss  nmos_lvt l=20n nfin=2   $ static select line
Nc3p   c3_n  c3  vdd  vdd  pmos_lvt l=20n nfin=2   $ static select line
Nc3n   c3_n  c3  vss  vss  nmos_lvt l=20n nfin=2   $ static select line
Nc4p   c4_n  c4  vdd  vdd  pmos_lvt l=20n nfin=2   $ static select line
Nc4n   c4_n  c4  vss  vss  nmos_lvt l=20n nfin=2   $ static select line
Nc5p   c5_n  c5  vdd  vdd  pmos_lvt l=20n nfin=2   $ static select line
Nc5n   c5_n  c5  vss  vss  nmos_lvt l=20n nfin=2   $ static select line

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------
* Unit step of 150 ohm, 0.635 % of vdd. The end resistors of 47.25 units put
* tap 0 at 0.30 vdd and tap 63 at 0.70 vdd, and the ladder draws 30 uA at tt.

Rbottom  vss    tap0   {7087.5*rscale}   $ 0.30 vdd below tap 0
Rstep1   tap0   tap1   {150*rscale}   $ one step
Rstep2   tap1   tap2   {150*rscale}   $ one step
Rstep3   tap2   tap3   {150*rscale}   $ one step
Rstep4   tap3   tap4   {150*rscale}   $ one step
Rstep5   tap4   tap5   {150*rscale}   $ one step
Rstep6   tap5   tap6   {150*rscale}   $ one step
Rstep7   tap6   tap7   {150*rscale}   $ one step
Rstep8   tap7   tap8   {150*rscale}   $ one step
Rstep9   tap8   tap9   {150*rscale}   $ one step
Rstep10  tap9   tap10  {150*rscale}   $ one step
Rstep11  tap10  tap11  {150*rscale}   $ one step
Rstep12  tap11  tap12  {150*rscale}   $ one step
Rstep13  tap12  tap13  {150*rscale}   $ one step
Rstep14  tap13  tap14  {150*rscale}   $ one step
Rstep15  tap14  tap15  {150*rscale}   $ one step
Rstep16  tap15  tap16  {150*rscale}   $ one step
Rstep17  tap16  tap17  {150*rscale}   $ one step
Rstep18  tap17  tap18  {150*rscale}   $ one step
Rstep19  tap18  tap19  {150*rscale}   $ one step
Rstep20  tap19  tap20  {150*rscale}   $ one step
Rstep21  tap20  tap21  {150*rscale}   $ one step
Rstep22  tap21  tap22  {150*rscale}   $ one step
Rstep23  tap22  tap23  {150*rscale}   $ one step
Rstep24  tap23  tap24  {150*rscale}   $ one step
Rstep25  tap24  tap25  {150*rscale}   $ one step
Rstep26  tap25  tap26  {150*rscale}   $ one step
Rstep27  tap26  tap27  {150*rscale}   $ one step
Rstep28  tap27  tap28  {150*rscale}   $ one step
Rstep29  tap28  tap29  {150*rscale}   $ one step
Rstep30  tap29  tap30  {150*rscale}   $ one step
Rstep31  tap30  tap31  {150*rscale}   $ one step
Rstep32  tap31  tap32  {150*rscale}   $ one step
Rstep33  tap32  tap33  {150*rscale}   $ one step
Rstep34  tap33  tap34  {150*rscale}   $ one step
Rstep35  tap34  tap35  {150*rscale}   $ one step
Rstep36  tap35  tap36  {150*rscale}   $ one step
Rstep37  tap36  tap37  {150*rscale}   $ one step
Rstep38  tap37  tap38  {150*rscale}   $ one step
Rstep39  tap38  tap39  {150*rscale}   $ one step
Rstep40  tap39  tap40  {150*rscale}   $ one step
Rstep41  tap40  tap41  {150*rscale}   $ one step
Rstep42  tap41  tap42  {150*rscale}   $ one step
Rstep43  tap42  tap43  {150*rscale}   $ one step
Rstep44  tap43  tap44  {150*rscale}   $ one step
Rstep45  tap44  tap45  {150*rscale}   $ one step
Rstep46  tap45  tap46  {150*rscale}   $ one step
Rstep47  tap46  tap47  {150*rscale}   $ one step
Rstep48  tap47  tap48  {150*rscale}   $ one step
Rstep49  tap48  tap49  {150*rscale}   $ one step
Rstep50  tap49  tap50  {150*rscale}   $ one step
Rstep51  tap50  tap51  {150*rscale}   $ one step
Rstep52  tap51  tap52  {150*rscale}   $ one step
Rstep53  tap52  tap53  {150*rscale}   $ one step
Rstep54  tap53  tap54  {150*rscale}   $ one step
Rstep55  tap54  tap55  {150*rscale}   $ one step
Rstep56  tap55  tap56  {150*rscale}   $ one step
Rstep57  tap56  tap57  {150*rscale}   $ one step
Rstep58  tap57  tap58  {150*rscale}   $ one step
Rstep59  tap58  tap59  {150*rscale}   $ one step
Rstep60  tap59  tap60  {150*rscale}   $ one step
Rstep61  tap60  tap61  {150*rscale}   $ one step
Rstep62  tap61  tap62  {150*rscale}   $ one step
Rstep63  tap62  tap63  {150*rscale}   $ one step
Rtop     tap63  vdd    {7087.5*rscale}   $ 0.30 vdd above tap 63

* ----------------------------------------------------------------------------
* Tree multiplexer
* ----------------------------------------------------------------------------
* Taps 0 to 31 lie at or below 0.497 vdd and pass through NMOS switches,
* taps 32 to 63 at or above 0.503 vdd through PMOS switches, so every
* switch sees at least half the supply of gate drive and one device does
* the work of a transmission gate. c5 picks the half at the output.

* level 1, c0
Nt1_0a     tap0     c0_n  sel1_0   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_0b     tap1     c0    sel1_0   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_1a     tap2     c0_n  sel1_1   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_1b     tap3     c0    sel1_1   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_2a     tap4     c0_n  sel1_2   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_2b     tap5     c0    sel1_2   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_3a     tap6     c0_n  sel1_3   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_3b     tap7     c0    sel1_3   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_4a     tap8     c0_n  sel1_4   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_4b     tap9     c0    sel1_4   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_5a     tap10    c0_n  sel1_5   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_5b     tap11    c0    sel1_5   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_6a     tap12    c0_n  sel1_6   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_6b     tap13    c0    sel1_6   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_7a     tap14    c0_n  sel1_7   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_7b     tap15    c0    sel1_7   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_8a     tap16    c0_n  sel1_8   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_8b     tap17    c0    sel1_8   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_9a     tap18    c0_n  sel1_9   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_9b     tap19    c0    sel1_9   vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_10a    tap20    c0_n  sel1_10  vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_10b    tap21    c0    sel1_10  vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_11a    tap22    c0_n  sel1_11  vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_11b    tap23    c0    sel1_11  vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_12a    tap24    c0_n  sel1_12  vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_12b    tap25    c0    sel1_12  vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_13a    tap26    c0_n  sel1_13  vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_13b    tap27    c0    sel1_13  vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_14a    tap28    c0_n  sel1_14  vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_14b    tap29    c0    sel1_14  vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_15a    tap30    c0_n  sel1_15  vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_15b    tap31    c0    sel1_15  vss  nmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_16a    tap32    c0    sel1_16  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_16b    tap33    c0_n  sel1_16  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_17a    tap34    c0    sel1_17  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_17b    tap35    c0_n  sel1_17  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_18a    tap36    c0    sel1_18  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_18b    tap37    c0_n  sel1_18  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_19a    tap38    c0    sel1_19  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_19b    tap39    c0_n  sel1_19  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_20a    tap40    c0    sel1_20  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_20b    tap41    c0_n  sel1_20  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_21a    tap42    c0    sel1_21  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_21b    tap43    c0_n  sel1_21  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_22a    tap44    c0    sel1_22  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_22b    tap45    c0_n  sel1_22  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_23a    tap46    c0    sel1_23  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_23b    tap47    c0_n  sel1_23  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_24a    tap48    c0    sel1_24  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_24b    tap49    c0_n  sel1_24  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_25a    tap50    c0    sel1_25  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_25b    tap51    c0_n  sel1_25  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_26a    tap52    c0    sel1_26  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_26b    tap53    c0_n  sel1_26  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_27a    tap54    c0    sel1_27  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_27b    tap55    c0_n  sel1_27  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_28a    tap56    c0    sel1_28  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_28b    tap57    c0_n  sel1_28  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_29a    tap58    c0    sel1_29  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_29b    tap59    c0_n  sel1_29  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_30a    tap60    c0    sel1_30  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_30b    tap61    c0_n  sel1_30  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_31a    tap62    c0    sel1_31  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little
Nt1_31b    tap63    c0_n  sel1_31  vdd  pmos_lvt l=20n nfin=4   $ many copies, off ones leak little

* level 2, c1
Nt2_0a     sel1_0   c1_n  sel2_0   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_0b     sel1_1   c1    sel2_0   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_1a     sel1_2   c1_n  sel2_1   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_1b     sel1_3   c1    sel2_1   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_2a     sel1_4   c1_n  sel2_2   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_2b     sel1_5   c1    sel2_2   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_3a     sel1_6   c1_n  sel2_3   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_3b     sel1_7   c1    sel2_3   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_4a     sel1_8   c1_n  sel2_4   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_4b     sel1_9   c1    sel2_4   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_5a     sel1_10  c1_n  sel2_5   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_5b     sel1_11  c1    sel2_5   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_6a     sel1_12  c1_n  sel2_6   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_6b     sel1_13  c1    sel2_6   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_7a     sel1_14  c1_n  sel2_7   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_7b     sel1_15  c1    sel2_7   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_8a     sel1_16  c1    sel2_8   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_8b     sel1_17  c1_n  sel2_8   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_9a     sel1_18  c1    sel2_9   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_9b     sel1_19  c1_n  sel2_9   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_10a    sel1_20  c1    sel2_10  vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_10b    sel1_21  c1_n  sel2_10  vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_11a    sel1_22  c1    sel2_11  vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_11b    sel1_23  c1_n  sel2_11  vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_12a    sel1_24  c1    sel2_12  vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_12b    sel1_25  c1_n  sel2_12  vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_13a    sel1_26  c1    sel2_13  vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_13b    sel1_27  c1_n  sel2_13  vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_14a    sel1_28  c1    sel2_14  vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_14b    sel1_29  c1_n  sel2_14  vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_15a    sel1_30  c1    sel2_15  vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt2_15b    sel1_31  c1_n  sel2_15  vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path

* level 3, c2
Nt3_0a     sel2_0   c2_n  sel3_0   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt3_0b     sel2_1   c2    sel3_0   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt3_1a     sel2_2   c2_n  sel3_1   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt3_1b     sel2_3   c2    sel3_1   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt3_2a     sel2_4   c2_n  sel3_2   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt3_2b     sel2_5   c2    sel3_2   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt3_3a     sel2_6   c2_n  sel3_3   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt3_3b     sel2_7   c2    sel3_3   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt3_4a     sel2_8   c2    sel3_4   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt3_4b     sel2_9   c2_n  sel3_4   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt3_5a     sel2_10  c2    sel3_5   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt3_5b     sel2_11  c2_n  sel3_5   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt3_6a     sel2_12  c2    sel3_6   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt3_6b     sel2_13  c2_n  sel3_6   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt3_7a     sel2_14  c2    sel3_7   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt3_7b     sel2_15  c2_n  sel3_7   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path

* level 4, c3
Nt4_0a     sel3_0   c3_n  sel4_0   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt4_0b     sel3_1   c3    sel4_0   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt4_1a     sel3_2   c3_n  sel4_1   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt4_1b     sel3_3   c3    sel4_1   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt4_2a     sel3_4   c3    sel4_2   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt4_2b     sel3_5   c3_n  sel4_2   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt4_3a     sel3_6   c3    sel4_3   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt4_3b     sel3_7   c3_n  sel4_3   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path

* level 5, c4
Nt5_0a     sel4_0   c4_n  sel5_0   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt5_0b     sel4_1   c4    sel5_0   vss  nmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt5_1a     sel4_2   c4    sel5_1   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path
Nt5_1b     sel4_3   c4_n  sel5_1   vdd  pmos_lvt l=20n nfin=8   $ few copies carry the settling path

* level 6, c5
Nt6_0a     sel5_0   c5_n  vref     vss  nmos_lvt l=20n nfin=8   $ lower half, on while c5 is low
Nt6_0b     sel5_1   c5_n  vref     vdd  pmos_lvt l=20n nfin=8   $ upper half, on while c5 is high

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

Cdecouple vref vss {1p*cscale}   $ holds vref against gate kickback, settles in 300 ns

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cw_c0_n      c0_n      vss  {wire*0.15f}
Cw_c1_n      c1_n      vss  {wire*0.15f}
Cw_c2_n      c2_n      vss  {wire*0.15f}
Cw_c3_n      c3_n      vss  {wire*0.15f}
Cw_c4_n      c4_n      vss  {wire*0.15f}
Cw_c5_n      c5_n      vss  {wire*0.15f}
Cw_tap0      tap0      vss  {wire*0.15f}
Cw_tap1      tap1      vss  {wire*0.15f}
Cw_tap2      tap2      vss  {wire*0.15f}
Cw_tap3      tap3      vss  {wire*0.15f}
Cw_tap4      tap4      vss  {wire*0.15f}
Cw_tap5      tap5      vss  {wire*0.15f}
Cw_tap6      tap6      vss  {wire*0.15f}
Cw_tap7      tap7      vss  {wire*0.15f}
Cw_tap8      tap8      vss  {wire*0.15f}
Cw_tap9      tap9      vss  {wire*0.15f}
Cw_tap10     tap10     vss  {wire*0.15f}
Cw_tap11     tap11     vss  {wire*0.15f}
Cw_tap12     tap12     vss  {wire*0.15f}
Cw_tap13     tap13     vss  {wire*0.15f}
Cw_tap14     tap14     vss  {wire*0.15f}
Cw_tap15     tap15     vss  {wire*0.15f}
Cw_tap16     tap16     vss  {wire*0.15f}
Cw_tap17     tap17     vss  {wire*0.15f}
Cw_tap18     tap18     vss  {wire*0.15f}
Cw_tap19     tap19     vss  {wire*0.15f}
Cw_tap20     tap20     vss  {wire*0.15f}
Cw_tap21     tap21     vss  {wire*0.15f}
Cw_tap22     tap22     vss  {wire*0.15f}
Cw_tap23     tap23     vss  {wire*0.15f}
Cw_tap24     tap24     vss  {wire*0.15f}
Cw_tap25     tap25     vss  {wire*0.15f}
Cw_tap26     tap26     vss  {wire*0.15f}
Cw_tap27     tap27     vss  {wire*0.15f}
Cw_tap28     tap28     vss  {wire*0.15f}
Cw_tap29     tap29     vss  {wire*0.15f}
Cw_tap30     tap30     vss  {wire*0.15f}
Cw_tap31     tap31     vss  {wire*0.15f}
Cw_tap32     tap32     vss  {wire*0.15f}
Cw_tap33     tap33     vss  {wire*0.15f}
Cw_tap34     tap34     vss  {wire*0.15f}
Cw_tap35     tap35     vss  {wire*0.15f}
Cw_tap36     tap36     vss  {wire*0.15f}
Cw_tap37     tap37     vss  {wire*0.15f}
Cw_tap38     tap38     vss  {wire*0.15f}
Cw_tap39     tap39     vss  {wire*0.15f}
Cw_tap40     tap40     vss  {wire*0.15f}
Cw_tap41     tap41     vss  {wire*0.15f}
Cw_tap42     tap42     vss  {wire*0.15f}
Cw_tap43     tap43     vss  {wire*0.15f}
Cw_tap44     tap44     vss  {wire*0.15f}
Cw_tap45     tap45     vss  {wire*0.15f}
Cw_tap46     tap46     vss  {wire*0.15f}
Cw_tap47     tap47     vss  {wire*0.15f}
Cw_tap48     tap48     vss  {wire*0.15f}
Cw_tap49     tap49     vss  {wire*0.15f}
Cw_tap50     tap50     vss  {wire*0.15f}
Cw_tap51     tap51     vss  {wire*0.15f}
Cw_tap52     tap52     vss  {wire*0.15f}
Cw_tap53     tap53     vss  {wire*0.15f}
Cw_tap54     tap54     vss  {wire*0.15f}
Cw_tap55     tap55     vss  {wire*0.15f}
Cw_tap56     tap56     vss  {wire*0.15f}
Cw_tap57     tap57     vss  {wire*0.15f}
Cw_tap58     tap58     vss  {wire*0.15f}
Cw_tap59     tap59     vss  {wire*0.15f}
Cw_tap60     tap60     vss  {wire*0.15f}
Cw_tap61     tap61     vss  {wire*0.15f}
Cw_tap62     tap62     vss  {wire*0.15f}
Cw_tap63     tap63     vss  {wire*0.15f}
Cw_sel1_0    sel1_0    vss  {wire*0.15f}
Cw_sel1_1    sel1_1    vss  {wire*0.15f}
Cw_sel1_2    sel1_2    vss  {wire*0.15f}
Cw_sel1_3    sel1_3    vss  {wire*0.15f}
Cw_sel1_4    sel1_4    vss  {wire*0.15f}
Cw_sel1_5    sel1_5    vss  {wire*0.15f}
Cw_sel1_6    sel1_6    vss  {wire*0.15f}
Cw_sel1_7    sel1_7    vss  {wire*0.15f}
Cw_sel1_8    sel1_8    vss  {wire*0.15f}
Cw_sel1_9    sel1_9    vss  {wire*0.15f}
Cw_sel1_10   sel1_10   vss  {wire*0.15f}
Cw_sel1_11   sel1_11   vss  {wire*0.15f}
Cw_sel1_12   sel1_12   vss  {wire*0.15f}
Cw_sel1_13   sel1_13   vss  {wire*0.15f}
Cw_sel1_14   sel1_14   vss  {wire*0.15f}
Cw_sel1_15   sel1_15   vss  {wire*0.15f}
Cw_sel1_16   sel1_16   vss  {wire*0.15f}
Cw_sel1_17   sel1_17   vss  {wire*0.15f}
Cw_sel1_18   sel1_18   vss  {wire*0.15f}
Cw_sel1_19   sel1_19   vss  {wire*0.15f}
Cw_sel1_20   sel1_20   vss  {wire*0.15f}
Cw_sel1_21   sel1_21   vss  {wire*0.15f}
Cw_sel1_22   sel1_22   vss  {wire*0.15f}
Cw_sel1_23   sel1_23   vss  {wire*0.15f}
Cw_sel1_24   sel1_24   vss  {wire*0.15f}
Cw_sel1_25   sel1_25   vss  {wire*0.15f}
Cw_sel1_26   sel1_26   vss  {wire*0.15f}
Cw_sel1_27   sel1_27   vss  {wire*0.15f}
Cw_sel1_28   sel1_28   vss  {wire*0.15f}
Cw_sel1_29   sel1_29   vss  {wire*0.15f}
Cw_sel1_30   sel1_30   vss  {wire*0.15f}
Cw_sel1_31   sel1_31   vss  {wire*0.15f}
Cw_sel2_0    sel2_0    vss  {wire*0.15f}
Cw_sel2_1    sel2_1    vss  {wire*0.15f}
Cw_sel2_2    sel2_2    vss  {wire*0.15f}
Cw_sel2_3    sel2_3    vss  {wire*0.15f}
Cw_sel2_4    sel2_4    vss  {wire*0.15f}
Cw_sel2_5    sel2_5    vss  {wire*0.15f}
Cw_sel2_6    sel2_6    vss  {wire*0.15f}
Cw_sel2_7    sel2_7    vss  {wire*0.15f}
Cw_sel2_8    sel2_8    vss  {wire*0.15f}
Cw_sel2_9    sel2_9    vss  {wire*0.15f}
Cw_sel2_10   sel2_10   vss  {wire*0.15f}
Cw_sel2_11   sel2_11   vss  {wire*0.15f}
Cw_sel2_12   sel2_12   vss  {wire*0.15f}
Cw_sel2_13   sel2_13   vss  {wire*0.15f}
Cw_sel2_14   sel2_14   vss  {wire*0.15f}
Cw_sel2_15   sel2_15   vss  {wire*0.15f}
Cw_sel3_0    sel3_0    vss  {wire*0.15f}
Cw_sel3_1    sel3_1    vss  {wire*0.15f}
Cw_sel3_2    sel3_2    vss  {wire*0.15f}
Cw_sel3_3    sel3_3    vss  {wire*0.15f}
Cw_sel3_4    sel3_4    vss  {wire*0.15f}
Cw_sel3_5    sel3_5    vss  {wire*0.15f}
Cw_sel3_6    sel3_6    vss  {wire*0.15f}
Cw_sel3_7    sel3_7    vss  {wire*0.15f}
Cw_sel4_0    sel4_0    vss  {wire*0.15f}
Cw_sel4_1    sel4_1    vss  {wire*0.15f}
Cw_sel4_2    sel4_2    vss  {wire*0.15f}
Cw_sel4_3    sel4_3    vss  {wire*0.15f}
Cw_sel5_0    sel5_0    vss  {wire*0.15f}
Cw_sel5_1    sel5_1    vss  {wire*0.15f}
Cw_vref      vref      vss  {wire*0.15f}

.ends vref_dac
