* Skorvi analog top level

.subckt skorvi_analog vinp vinn vref ibias
+ trk1 b15 b14 b13 b12 b11 b10 dmy amp rst clk1
+ trk2 b26 b25 b24 b23 b22 b21 b20 clk2
+ cmp1 cmp1_b cmp2 cmp2_b vdda vssa

* Stage 1
xarray xp xn pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf vssa cdac1_array
xswitch vinp vinn vref vcm_in xp xn voutp voutn
+ pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf
+ trk1 b15 b14 b13 b12 b11 b10 dmy amp vdda vssa cdac1_switch

* The summing node falls as the input rises above the DAC level, so the
* comparator and the OTA take xn on their positive inputs.
xcomp1 xn xp clk1 cmp1 cmp1_b vdda vssa comp1
xota xn xp voutp voutn vref ibias vcm_in rst vdda vssa ota

* Stage 2
xdac2 voutp voutn vref vcm_in topp topn trk2 b26 b25 b24 b23 b22 b21 b20 vdda vssa cdac2
xcomp2 topn topp clk2 cmp2 cmp2_b vdda vssa comp2
.ends skorvi_analog
