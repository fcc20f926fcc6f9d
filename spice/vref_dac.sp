* ----------------------------------------------------------------------------
* vref_dac.sp    six-bit resistor-ladder reference with tree multiplexer
* ----------------------------------------------------------------------------

.subckt vref_dac c0 c1 c2 c3 c4 c5 vref vdd vss

* ----------------------------------------------------------------------------
* Code buffers
* ----------------------------------------------------------------------------
* Each bit is inverted twice, so the code pins see one small gate and the
* select lines of the tree are driven as true and complement pairs.

Nb0np  c0_n  c0    vdd  vdd  pmos_lvt l=20n nfin=2   $ small load on c0
Nb0nn  c0_n  c0    vss  vss  nmos_lvt l=20n nfin=2   $ small load on c0
Nb0tp  c0_t  c0_n  vdd  vdd  pmos_lvt l=20n nfin=2   $ static select line
Nb0tn  c0_t  c0_n  vss  vss  nmos_lvt l=20n nfin=2   $ static select line

Nb1np  c1_n  c1    vdd  vdd  pmos_lvt l=20n nfin=2   $ small load on c1
Nb1nn  c1_n  c1    vss  vss  nmos_lvt l=20n nfin=2   $ small load on c1
Nb1tp  c1_t  c1_n  vdd  vdd  pmos_lvt l=20n nfin=2   $ static select line
Nb1tn  c1_t  c1_n  vss  vss  nmos_lvt l=20n nfin=2   $ static select line

Nb2np  c2_n  c2    vdd  vdd  pmos_lvt l=20n nfin=2   $ small load on c2
Nb2nn  c2_n  c2    vss  vss  nmos_lvt l=20n nfin=2   $ small load on c2
Nb2tp  c2_t  c2_n  vdd  vdd  pmos_lvt l=20n nfin=2   $ static select line
Nb2tn  c2_t  c2_n  vss  vss  nmos_lvt l=20n nfin=2   $ static select line

Nb3np  c3_n  c3    vdd  vdd  pmos_lvt l=20n nfin=2   $ small load on c3
Nb3nn  c3_n  c3    vss  vss  nmos_lvt l=20n nfin=2   $ small load on c3
Nb3tp  c3_t  c3_n  vdd  vdd  pmos_lvt l=20n nfin=2   $ static select line
Nb3tn  c3_t  c3_n  vss  vss  nmos_lvt l=20n nfin=2   $ static select line

Nb4np  c4_n  c4    vdd  vdd  pmos_lvt l=20n nfin=2   $ small load on c4
Nb4nn  c4_n  c4    vss  vss  nmos_lvt l=20n nfin=2   $ small load on c4
Nb4tp  c4_t  c4_n  vdd  vdd  pmos_lvt l=20n nfin=2   $ static select line
Nb4tn  c4_t  c4_n  vss  vss  nmos_lvt l=20n nfin=2   $ static select line

Nb5np  c5_n  c5    vdd  vdd  pmos_lvt l=20n nfin=2   $ small load on c5
Nb5nn  c5_n  c5    vss  vss  nmos_lvt l=20n nfin=2   $ small load on c5
Nb5tp  c5_t  c5_n  vdd  vdd  pmos_lvt l=20n nfin=2   $ static select line
Nb5tn  c5_t  c5_n  vss  vss  nmos_lvt l=20n nfin=2   $ static select line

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
* c0 selects between neighbouring taps, so the off gates of the widest level
* hold only one step. The last three levels are wider because few devices
* carry the whole settling path there.

* level 1, c0
Nt1_0an  tap0     c0_n  sel1_0   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_0ap  tap0     c0_t  sel1_0   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_0bn  tap1     c0_t  sel1_0   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_0bp  tap1     c0_n  sel1_0   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_1an  tap2     c0_n  sel1_1   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_1ap  tap2     c0_t  sel1_1   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_1bn  tap3     c0_t  sel1_1   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_1bp  tap3     c0_n  sel1_1   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_2an  tap4     c0_n  sel1_2   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_2ap  tap4     c0_t  sel1_2   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_2bn  tap5     c0_t  sel1_2   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_2bp  tap5     c0_n  sel1_2   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_3an  tap6     c0_n  sel1_3   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_3ap  tap6     c0_t  sel1_3   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_3bn  tap7     c0_t  sel1_3   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_3bp  tap7     c0_n  sel1_3   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_4an  tap8     c0_n  sel1_4   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_4ap  tap8     c0_t  sel1_4   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_4bn  tap9     c0_t  sel1_4   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_4bp  tap9     c0_n  sel1_4   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_5an  tap10    c0_n  sel1_5   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_5ap  tap10    c0_t  sel1_5   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_5bn  tap11    c0_t  sel1_5   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_5bp  tap11    c0_n  sel1_5   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_6an  tap12    c0_n  sel1_6   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_6ap  tap12    c0_t  sel1_6   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_6bn  tap13    c0_t  sel1_6   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_6bp  tap13    c0_n  sel1_6   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_7an  tap14    c0_n  sel1_7   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_7ap  tap14    c0_t  sel1_7   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_7bn  tap15    c0_t  sel1_7   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_7bp  tap15    c0_n  sel1_7   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_8an  tap16    c0_n  sel1_8   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_8ap  tap16    c0_t  sel1_8   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_8bn  tap17    c0_t  sel1_8   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_8bp  tap17    c0_n  sel1_8   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_9an  tap18    c0_n  sel1_9   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_9ap  tap18    c0_t  sel1_9   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_9bn  tap19    c0_t  sel1_9   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_9bp  tap19    c0_n  sel1_9   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_10an  tap20    c0_n  sel1_10  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_10ap  tap20    c0_t  sel1_10  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_10bn  tap21    c0_t  sel1_10  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_10bp  tap21    c0_n  sel1_10  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_11an  tap22    c0_n  sel1_11  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_11ap  tap22    c0_t  sel1_11  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_11bn  tap23    c0_t  sel1_11  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_11bp  tap23    c0_n  sel1_11  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_12an  tap24    c0_n  sel1_12  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_12ap  tap24    c0_t  sel1_12  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_12bn  tap25    c0_t  sel1_12  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_12bp  tap25    c0_n  sel1_12  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_13an  tap26    c0_n  sel1_13  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_13ap  tap26    c0_t  sel1_13  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_13bn  tap27    c0_t  sel1_13  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_13bp  tap27    c0_n  sel1_13  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_14an  tap28    c0_n  sel1_14  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_14ap  tap28    c0_t  sel1_14  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_14bn  tap29    c0_t  sel1_14  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_14bp  tap29    c0_n  sel1_14  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_15an  tap30    c0_n  sel1_15  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_15ap  tap30    c0_t  sel1_15  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_15bn  tap31    c0_t  sel1_15  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_15bp  tap31    c0_n  sel1_15  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_16an  tap32    c0_n  sel1_16  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_16ap  tap32    c0_t  sel1_16  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_16bn  tap33    c0_t  sel1_16  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_16bp  tap33    c0_n  sel1_16  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_17an  tap34    c0_n  sel1_17  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_17ap  tap34    c0_t  sel1_17  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_17bn  tap35    c0_t  sel1_17  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_17bp  tap35    c0_n  sel1_17  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_18an  tap36    c0_n  sel1_18  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_18ap  tap36    c0_t  sel1_18  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_18bn  tap37    c0_t  sel1_18  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_18bp  tap37    c0_n  sel1_18  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_19an  tap38    c0_n  sel1_19  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_19ap  tap38    c0_t  sel1_19  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_19bn  tap39    c0_t  sel1_19  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_19bp  tap39    c0_n  sel1_19  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_20an  tap40    c0_n  sel1_20  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_20ap  tap40    c0_t  sel1_20  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_20bn  tap41    c0_t  sel1_20  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_20bp  tap41    c0_n  sel1_20  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_21an  tap42    c0_n  sel1_21  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_21ap  tap42    c0_t  sel1_21  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_21bn  tap43    c0_t  sel1_21  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_21bp  tap43    c0_n  sel1_21  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_22an  tap44    c0_n  sel1_22  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_22ap  tap44    c0_t  sel1_22  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_22bn  tap45    c0_t  sel1_22  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_22bp  tap45    c0_n  sel1_22  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_23an  tap46    c0_n  sel1_23  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_23ap  tap46    c0_t  sel1_23  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_23bn  tap47    c0_t  sel1_23  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_23bp  tap47    c0_n  sel1_23  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_24an  tap48    c0_n  sel1_24  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_24ap  tap48    c0_t  sel1_24  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_24bn  tap49    c0_t  sel1_24  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_24bp  tap49    c0_n  sel1_24  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_25an  tap50    c0_n  sel1_25  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_25ap  tap50    c0_t  sel1_25  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_25bn  tap51    c0_t  sel1_25  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_25bp  tap51    c0_n  sel1_25  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_26an  tap52    c0_n  sel1_26  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_26ap  tap52    c0_t  sel1_26  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_26bn  tap53    c0_t  sel1_26  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_26bp  tap53    c0_n  sel1_26  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_27an  tap54    c0_n  sel1_27  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_27ap  tap54    c0_t  sel1_27  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_27bn  tap55    c0_t  sel1_27  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_27bp  tap55    c0_n  sel1_27  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_28an  tap56    c0_n  sel1_28  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_28ap  tap56    c0_t  sel1_28  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_28bn  tap57    c0_t  sel1_28  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_28bp  tap57    c0_n  sel1_28  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_29an  tap58    c0_n  sel1_29  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_29ap  tap58    c0_t  sel1_29  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_29bn  tap59    c0_t  sel1_29  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_29bp  tap59    c0_n  sel1_29  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_30an  tap60    c0_n  sel1_30  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_30ap  tap60    c0_t  sel1_30  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_30bn  tap61    c0_t  sel1_30  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_30bp  tap61    c0_n  sel1_30  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_31an  tap62    c0_n  sel1_31  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_31ap  tap62    c0_t  sel1_31  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_31bn  tap63    c0_t  sel1_31  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt1_31bp  tap63    c0_n  sel1_31  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies

* level 2, c1
Nt2_0an  sel1_0   c1_n  sel2_0   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_0ap  sel1_0   c1_t  sel2_0   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_0bn  sel1_1   c1_t  sel2_0   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_0bp  sel1_1   c1_n  sel2_0   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_1an  sel1_2   c1_n  sel2_1   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_1ap  sel1_2   c1_t  sel2_1   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_1bn  sel1_3   c1_t  sel2_1   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_1bp  sel1_3   c1_n  sel2_1   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_2an  sel1_4   c1_n  sel2_2   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_2ap  sel1_4   c1_t  sel2_2   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_2bn  sel1_5   c1_t  sel2_2   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_2bp  sel1_5   c1_n  sel2_2   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_3an  sel1_6   c1_n  sel2_3   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_3ap  sel1_6   c1_t  sel2_3   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_3bn  sel1_7   c1_t  sel2_3   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_3bp  sel1_7   c1_n  sel2_3   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_4an  sel1_8   c1_n  sel2_4   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_4ap  sel1_8   c1_t  sel2_4   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_4bn  sel1_9   c1_t  sel2_4   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_4bp  sel1_9   c1_n  sel2_4   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_5an  sel1_10  c1_n  sel2_5   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_5ap  sel1_10  c1_t  sel2_5   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_5bn  sel1_11  c1_t  sel2_5   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_5bp  sel1_11  c1_n  sel2_5   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_6an  sel1_12  c1_n  sel2_6   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_6ap  sel1_12  c1_t  sel2_6   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_6bn  sel1_13  c1_t  sel2_6   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_6bp  sel1_13  c1_n  sel2_6   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_7an  sel1_14  c1_n  sel2_7   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_7ap  sel1_14  c1_t  sel2_7   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_7bn  sel1_15  c1_t  sel2_7   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_7bp  sel1_15  c1_n  sel2_7   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_8an  sel1_16  c1_n  sel2_8   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_8ap  sel1_16  c1_t  sel2_8   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_8bn  sel1_17  c1_t  sel2_8   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_8bp  sel1_17  c1_n  sel2_8   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_9an  sel1_18  c1_n  sel2_9   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_9ap  sel1_18  c1_t  sel2_9   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_9bn  sel1_19  c1_t  sel2_9   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_9bp  sel1_19  c1_n  sel2_9   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_10an  sel1_20  c1_n  sel2_10  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_10ap  sel1_20  c1_t  sel2_10  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_10bn  sel1_21  c1_t  sel2_10  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_10bp  sel1_21  c1_n  sel2_10  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_11an  sel1_22  c1_n  sel2_11  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_11ap  sel1_22  c1_t  sel2_11  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_11bn  sel1_23  c1_t  sel2_11  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_11bp  sel1_23  c1_n  sel2_11  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_12an  sel1_24  c1_n  sel2_12  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_12ap  sel1_24  c1_t  sel2_12  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_12bn  sel1_25  c1_t  sel2_12  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_12bp  sel1_25  c1_n  sel2_12  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_13an  sel1_26  c1_n  sel2_13  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_13ap  sel1_26  c1_t  sel2_13  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_13bn  sel1_27  c1_t  sel2_13  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_13bp  sel1_27  c1_n  sel2_13  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_14an  sel1_28  c1_n  sel2_14  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_14ap  sel1_28  c1_t  sel2_14  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_14bn  sel1_29  c1_t  sel2_14  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_14bp  sel1_29  c1_n  sel2_14  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_15an  sel1_30  c1_n  sel2_15  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_15ap  sel1_30  c1_t  sel2_15  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_15bn  sel1_31  c1_t  sel2_15  vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt2_15bp  sel1_31  c1_n  sel2_15  vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies

* level 3, c2
Nt3_0an  sel2_0   c2_n  sel3_0   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_0ap  sel2_0   c2_t  sel3_0   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_0bn  sel2_1   c2_t  sel3_0   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_0bp  sel2_1   c2_n  sel3_0   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_1an  sel2_2   c2_n  sel3_1   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_1ap  sel2_2   c2_t  sel3_1   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_1bn  sel2_3   c2_t  sel3_1   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_1bp  sel2_3   c2_n  sel3_1   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_2an  sel2_4   c2_n  sel3_2   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_2ap  sel2_4   c2_t  sel3_2   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_2bn  sel2_5   c2_t  sel3_2   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_2bp  sel2_5   c2_n  sel3_2   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_3an  sel2_6   c2_n  sel3_3   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_3ap  sel2_6   c2_t  sel3_3   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_3bn  sel2_7   c2_t  sel3_3   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_3bp  sel2_7   c2_n  sel3_3   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_4an  sel2_8   c2_n  sel3_4   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_4ap  sel2_8   c2_t  sel3_4   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_4bn  sel2_9   c2_t  sel3_4   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_4bp  sel2_9   c2_n  sel3_4   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_5an  sel2_10  c2_n  sel3_5   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_5ap  sel2_10  c2_t  sel3_5   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_5bn  sel2_11  c2_t  sel3_5   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_5bp  sel2_11  c2_n  sel3_5   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_6an  sel2_12  c2_n  sel3_6   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_6ap  sel2_12  c2_t  sel3_6   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_6bn  sel2_13  c2_t  sel3_6   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_6bp  sel2_13  c2_n  sel3_6   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_7an  sel2_14  c2_n  sel3_7   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_7ap  sel2_14  c2_t  sel3_7   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_7bn  sel2_15  c2_t  sel3_7   vss  nmos_lvt l=20n nfin=2   $ settling path, many copies
Nt3_7bp  sel2_15  c2_n  sel3_7   vdd  pmos_lvt l=20n nfin=2   $ settling path, many copies

* level 4, c3
Nt4_0an  sel3_0   c3_n  sel4_0   vss  nmos_lvt l=20n nfin=4   $ settling path, few copies
Nt4_0ap  sel3_0   c3_t  sel4_0   vdd  pmos_lvt l=20n nfin=4   $ settling path, few copies
Nt4_0bn  sel3_1   c3_t  sel4_0   vss  nmos_lvt l=20n nfin=4   $ settling path, few copies
Nt4_0bp  sel3_1   c3_n  sel4_0   vdd  pmos_lvt l=20n nfin=4   $ settling path, few copies
Nt4_1an  sel3_2   c3_n  sel4_1   vss  nmos_lvt l=20n nfin=4   $ settling path, few copies
Nt4_1ap  sel3_2   c3_t  sel4_1   vdd  pmos_lvt l=20n nfin=4   $ settling path, few copies
Nt4_1bn  sel3_3   c3_t  sel4_1   vss  nmos_lvt l=20n nfin=4   $ settling path, few copies
Nt4_1bp  sel3_3   c3_n  sel4_1   vdd  pmos_lvt l=20n nfin=4   $ settling path, few copies
Nt4_2an  sel3_4   c3_n  sel4_2   vss  nmos_lvt l=20n nfin=4   $ settling path, few copies
Nt4_2ap  sel3_4   c3_t  sel4_2   vdd  pmos_lvt l=20n nfin=4   $ settling path, few copies
Nt4_2bn  sel3_5   c3_t  sel4_2   vss  nmos_lvt l=20n nfin=4   $ settling path, few copies
Nt4_2bp  sel3_5   c3_n  sel4_2   vdd  pmos_lvt l=20n nfin=4   $ settling path, few copies
Nt4_3an  sel3_6   c3_n  sel4_3   vss  nmos_lvt l=20n nfin=4   $ settling path, few copies
Nt4_3ap  sel3_6   c3_t  sel4_3   vdd  pmos_lvt l=20n nfin=4   $ settling path, few copies
Nt4_3bn  sel3_7   c3_t  sel4_3   vss  nmos_lvt l=20n nfin=4   $ settling path, few copies
Nt4_3bp  sel3_7   c3_n  sel4_3   vdd  pmos_lvt l=20n nfin=4   $ settling path, few copies

* level 5, c4
Nt5_0an  sel4_0   c4_n  sel5_0   vss  nmos_lvt l=20n nfin=4   $ settling path, few copies
Nt5_0ap  sel4_0   c4_t  sel5_0   vdd  pmos_lvt l=20n nfin=4   $ settling path, few copies
Nt5_0bn  sel4_1   c4_t  sel5_0   vss  nmos_lvt l=20n nfin=4   $ settling path, few copies
Nt5_0bp  sel4_1   c4_n  sel5_0   vdd  pmos_lvt l=20n nfin=4   $ settling path, few copies
Nt5_1an  sel4_2   c4_n  sel5_1   vss  nmos_lvt l=20n nfin=4   $ settling path, few copies
Nt5_1ap  sel4_2   c4_t  sel5_1   vdd  pmos_lvt l=20n nfin=4   $ settling path, few copies
Nt5_1bn  sel4_3   c4_t  sel5_1   vss  nmos_lvt l=20n nfin=4   $ settling path, few copies
Nt5_1bp  sel4_3   c4_n  sel5_1   vdd  pmos_lvt l=20n nfin=4   $ settling path, few copies

* level 6, c5
Nt6_0an  sel5_0   c5_n  vref     vss  nmos_lvt l=20n nfin=4   $ settling path, few copies
Nt6_0ap  sel5_0   c5_t  vref     vdd  pmos_lvt l=20n nfin=4   $ settling path, few copies
Nt6_0bn  sel5_1   c5_t  vref     vss  nmos_lvt l=20n nfin=4   $ settling path, few copies
Nt6_0bp  sel5_1   c5_n  vref     vdd  pmos_lvt l=20n nfin=4   $ settling path, few copies

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

Cdecouple vref vss {1p*cscale}   $ holds vref against gate kickback, settles in 300 ns

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cw_c0_n     c0_n     vss  {wire*0.15f}
Cw_c1_n     c1_n     vss  {wire*0.15f}
Cw_c2_n     c2_n     vss  {wire*0.15f}
Cw_c3_n     c3_n     vss  {wire*0.15f}
Cw_c4_n     c4_n     vss  {wire*0.15f}
Cw_c5_n     c5_n     vss  {wire*0.15f}
Cw_c0_t     c0_t     vss  {wire*0.15f}
Cw_c1_t     c1_t     vss  {wire*0.15f}
Cw_c2_t     c2_t     vss  {wire*0.15f}
Cw_c3_t     c3_t     vss  {wire*0.15f}
Cw_c4_t     c4_t     vss  {wire*0.15f}
Cw_c5_t     c5_t     vss  {wire*0.15f}
Cw_tap0     tap0     vss  {wire*0.15f}
Cw_tap1     tap1     vss  {wire*0.15f}
Cw_tap2     tap2     vss  {wire*0.15f}
Cw_tap3     tap3     vss  {wire*0.15f}
Cw_tap4     tap4     vss  {wire*0.15f}
Cw_tap5     tap5     vss  {wire*0.15f}
Cw_tap6     tap6     vss  {wire*0.15f}
Cw_tap7     tap7     vss  {wire*0.15f}
Cw_tap8     tap8     vss  {wire*0.15f}
Cw_tap9     tap9     vss  {wire*0.15f}
Cw_tap10    tap10    vss  {wire*0.15f}
Cw_tap11    tap11    vss  {wire*0.15f}
Cw_tap12    tap12    vss  {wire*0.15f}
Cw_tap13    tap13    vss  {wire*0.15f}
Cw_tap14    tap14    vss  {wire*0.15f}
Cw_tap15    tap15    vss  {wire*0.15f}
Cw_tap16    tap16    vss  {wire*0.15f}
Cw_tap17    tap17    vss  {wire*0.15f}
Cw_tap18    tap18    vss  {wire*0.15f}
Cw_tap19    tap19    vss  {wire*0.15f}
Cw_tap20    tap20    vss  {wire*0.15f}
Cw_tap21    tap21    vss  {wire*0.15f}
Cw_tap22    tap22    vss  {wire*0.15f}
Cw_tap23    tap23    vss  {wire*0.15f}
Cw_tap24    tap24    vss  {wire*0.15f}
Cw_tap25    tap25    vss  {wire*0.15f}
Cw_tap26    tap26    vss  {wire*0.15f}
Cw_tap27    tap27    vss  {wire*0.15f}
Cw_tap28    tap28    vss  {wire*0.15f}
Cw_tap29    tap29    vss  {wire*0.15f}
Cw_tap30    tap30    vss  {wire*0.15f}
Cw_tap31    tap31    vss  {wire*0.15f}
Cw_tap32    tap32    vss  {wire*0.15f}
Cw_tap33    tap33    vss  {wire*0.15f}
Cw_tap34    tap34    vss  {wire*0.15f}
Cw_tap35    tap35    vss  {wire*0.15f}
Cw_tap36    tap36    vss  {wire*0.15f}
Cw_tap37    tap37    vss  {wire*0.15f}
Cw_tap38    tap38    vss  {wire*0.15f}
Cw_tap39    tap39    vss  {wire*0.15f}
Cw_tap40    tap40    vss  {wire*0.15f}
Cw_tap41    tap41    vss  {wire*0.15f}
Cw_tap42    tap42    vss  {wire*0.15f}
Cw_tap43    tap43    vss  {wire*0.15f}
Cw_tap44    tap44    vss  {wire*0.15f}
Cw_tap45    tap45    vss  {wire*0.15f}
Cw_tap46    tap46    vss  {wire*0.15f}
Cw_tap47    tap47    vss  {wire*0.15f}
Cw_tap48    tap48    vss  {wire*0.15f}
Cw_tap49    tap49    vss  {wire*0.15f}
Cw_tap50    tap50    vss  {wire*0.15f}
Cw_tap51    tap51    vss  {wire*0.15f}
Cw_tap52    tap52    vss  {wire*0.15f}
Cw_tap53    tap53    vss  {wire*0.15f}
Cw_tap54    tap54    vss  {wire*0.15f}
Cw_tap55    tap55    vss  {wire*0.15f}
Cw_tap56    tap56    vss  {wire*0.15f}
Cw_tap57    tap57    vss  {wire*0.15f}
Cw_tap58    tap58    vss  {wire*0.15f}
Cw_tap59    tap59    vss  {wire*0.15f}
Cw_tap60    tap60    vss  {wire*0.15f}
Cw_tap61    tap61    vss  {wire*0.15f}
Cw_tap62    tap62    vss  {wire*0.15f}
Cw_tap63    tap63    vss  {wire*0.15f}
Cw_sel1_0   sel1_0   vss  {wire*0.15f}
Cw_sel1_1   sel1_1   vss  {wire*0.15f}
Cw_sel1_2   sel1_2   vss  {wire*0.15f}
Cw_sel1_3   sel1_3   vss  {wire*0.15f}
Cw_sel1_4   sel1_4   vss  {wire*0.15f}
Cw_sel1_5   sel1_5   vss  {wire*0.15f}
Cw_sel1_6   sel1_6   vss  {wire*0.15f}
Cw_sel1_7   sel1_7   vss  {wire*0.15f}
Cw_sel1_8   sel1_8   vss  {wire*0.15f}
Cw_sel1_9   sel1_9   vss  {wire*0.15f}
Cw_sel1_10  sel1_10  vss  {wire*0.15f}
Cw_sel1_11  sel1_11  vss  {wire*0.15f}
Cw_sel1_12  sel1_12  vss  {wire*0.15f}
Cw_sel1_13  sel1_13  vss  {wire*0.15f}
Cw_sel1_14  sel1_14  vss  {wire*0.15f}
Cw_sel1_15  sel1_15  vss  {wire*0.15f}
Cw_sel1_16  sel1_16  vss  {wire*0.15f}
Cw_sel1_17  sel1_17  vss  {wire*0.15f}
Cw_sel1_18  sel1_18  vss  {wire*0.15f}
Cw_sel1_19  sel1_19  vss  {wire*0.15f}
Cw_sel1_20  sel1_20  vss  {wire*0.15f}
Cw_sel1_21  sel1_21  vss  {wire*0.15f}
Cw_sel1_22  sel1_22  vss  {wire*0.15f}
Cw_sel1_23  sel1_23  vss  {wire*0.15f}
Cw_sel1_24  sel1_24  vss  {wire*0.15f}
Cw_sel1_25  sel1_25  vss  {wire*0.15f}
Cw_sel1_26  sel1_26  vss  {wire*0.15f}
Cw_sel1_27  sel1_27  vss  {wire*0.15f}
Cw_sel1_28  sel1_28  vss  {wire*0.15f}
Cw_sel1_29  sel1_29  vss  {wire*0.15f}
Cw_sel1_30  sel1_30  vss  {wire*0.15f}
Cw_sel1_31  sel1_31  vss  {wire*0.15f}
Cw_sel2_0   sel2_0   vss  {wire*0.15f}
Cw_sel2_1   sel2_1   vss  {wire*0.15f}
Cw_sel2_2   sel2_2   vss  {wire*0.15f}
Cw_sel2_3   sel2_3   vss  {wire*0.15f}
Cw_sel2_4   sel2_4   vss  {wire*0.15f}
Cw_sel2_5   sel2_5   vss  {wire*0.15f}
Cw_sel2_6   sel2_6   vss  {wire*0.15f}
Cw_sel2_7   sel2_7   vss  {wire*0.15f}
Cw_sel2_8   sel2_8   vss  {wire*0.15f}
Cw_sel2_9   sel2_9   vss  {wire*0.15f}
Cw_sel2_10  sel2_10  vss  {wire*0.15f}
Cw_sel2_11  sel2_11  vss  {wire*0.15f}
Cw_sel2_12  sel2_12  vss  {wire*0.15f}
Cw_sel2_13  sel2_13  vss  {wire*0.15f}
Cw_sel2_14  sel2_14  vss  {wire*0.15f}
Cw_sel2_15  sel2_15  vss  {wire*0.15f}
Cw_sel3_0   sel3_0   vss  {wire*0.15f}
Cw_sel3_1   sel3_1   vss  {wire*0.15f}
Cw_sel3_2   sel3_2   vss  {wire*0.15f}
Cw_sel3_3   sel3_3   vss  {wire*0.15f}
Cw_sel3_4   sel3_4   vss  {wire*0.15f}
Cw_sel3_5   sel3_5   vss  {wire*0.15f}
Cw_sel3_6   sel3_6   vss  {wire*0.15f}
Cw_sel3_7   sel3_7   vss  {wire*0.15f}
Cw_sel4_0   sel4_0   vss  {wire*0.15f}
Cw_sel4_1   sel4_1   vss  {wire*0.15f}
Cw_sel4_2   sel4_2   vss  {wire*0.15f}
Cw_sel4_3   sel4_3   vss  {wire*0.15f}
Cw_sel5_0   sel5_0   vss  {wire*0.15f}
Cw_sel5_1   sel5_1   vss  {wire*0.15f}
Cw_vref     vref     vss  {wire*0.15f}

.ends vref_dac
