* =============================================================================
* wolra_top.spice  WOLRA read path: array and bias
* =============================================================================

.subckt wolra_top VDDA VDDD VDDS VSS EN QUIET PRE ARM WL_EN0 WL_EN1 WL_EN2
+ WL_EN3 WL_EN4 WL_EN5 WL_EN6 WL_EN7 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11
+ D12 D13 D14 D15 VALID FL0_0 FL0_1 FL0_2 FL0_3 FL0_4 FL0_5 FL0_6 FL0_7
+ FL1_0 FL1_1 FL1_2 FL1_3 FL1_4 FL1_5 FL1_6 FL1_7 FL2_0 FL2_1 FL2_2 FL2_3
+ FL2_4 FL2_5 FL2_6 FL2_7 FL3_0 FL3_1 FL3_2 FL3_3 FL3_4 FL3_5 FL3_6 FL3_7
+ FL4_0 FL4_1 FL4_2 FL4_3 FL4_4 FL4_5 FL4_6 FL4_7 FL5_0 FL5_1 FL5_2 FL5_3
+ FL5_4 FL5_5 FL5_6 FL5_7 FL6_0 FL6_1 FL6_2 FL6_3 FL6_4 FL6_5 FL6_6 FL6_7
+ FL7_0 FL7_1 FL7_2 FL7_3 FL7_4 FL7_5 FL7_6 FL7_7 FL8_0 FL8_1 FL8_2 FL8_3
+ FL8_4 FL8_5 FL8_6 FL8_7 FL9_0 FL9_1 FL9_2 FL9_3 FL9_4 FL9_5 FL9_6 FL9_7
+ FL10_0 FL10_1 FL10_2 FL10_3 FL10_4 FL10_5 FL10_6 FL10_7 FL11_0 FL11_1
+ FL11_2 FL11_3 FL11_4 FL11_5 FL11_6 FL11_7 FL12_0 FL12_1 FL12_2 FL12_3
+ FL12_4 FL12_5 FL12_6 FL12_7 FL13_0 FL13_1 FL13_2 FL13_3 FL13_4 FL13_5
+ FL13_6 FL13_7 FL14_0 FL14_1 FL14_2 FL14_3 FL14_4 FL14_5 FL14_6 FL14_7
+ FL15_0 FL15_1 FL15_2 FL15_3 FL15_4 FL15_5 FL15_6 FL15_7 SL0 SL1 SL2 SL3
+ SL4 SL5 SL6 SL7

xbias VDDA VSS EN VBN VBP wolra_bias

* The drivers' supply is damped on the die, so that no edge rings the package
xdamp VDDD VSS wolra_damp

* Latches and strobe run from VDDSF, so their spikes close on the die
xdecaps VDDS VDDSF VSS wolra_decap

xarray VDDD VDDSF VSS EN QUIET PRE ARM WL_EN0 WL_EN1 WL_EN2 WL_EN3 WL_EN4
+ WL_EN5 WL_EN6 WL_EN7 VBN VBP D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13
+ D14 D15 VALID FL0_0 FL0_1 FL0_2 FL0_3 FL0_4 FL0_5 FL0_6 FL0_7 FL1_0 FL1_1
+ FL1_2 FL1_3 FL1_4 FL1_5 FL1_6 FL1_7 FL2_0 FL2_1 FL2_2 FL2_3 FL2_4 FL2_5
+ FL2_6 FL2_7 FL3_0 FL3_1 FL3_2 FL3_3 FL3_4 FL3_5 FL3_6 FL3_7 FL4_0 FL4_1
+ FL4_2 FL4_3 FL4_4 FL4_5 FL4_6 FL4_7 FL5_0 FL5_1 FL5_2 FL5_3 FL5_4 FL5_5
+ FL5_6 FL5_7 FL6_0 FL6_1 FL6_2 FL6_3 FL6_4 FL6_5 FL6_6 FL6_7 FL7_0 FL7_1
+ FL7_2 FL7_3 FL7_4 FL7_5 FL7_6 FL7_7 FL8_0 FL8_1 FL8_2 FL8_3 FL8_4 FL8_5
+ FL8_6 FL8_7 FL9_0 FL9_1 FL9_2 FL9_3 FL9_4 FL9_5 FL9_6 FL9_7 FL10_0 FL10_1
+ FL10_2 FL10_3 FL10_4 FL10_5 FL10_6 FL10_7 FL11_0 FL11_1 FL11_2 FL11_3
+ FL11_4 FL11_5 FL11_6 FL11_7 FL12_0 FL12_1 FL12_2 FL12_3 FL12_4 FL12_5
+ FL12_6 FL12_7 FL13_0 FL13_1 FL13_2 FL13_3 FL13_4 FL13_5 FL13_6 FL13_7
+ FL14_0 FL14_1 FL14_2 FL14_3 FL14_4 FL14_5 FL14_6 FL14_7 FL15_0 FL15_1
+ FL15_2 FL15_3 FL15_4 FL15_5 FL15_6 FL15_7 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7
+ wolra_array

* Bias lines run the length of the driver row
cvbn VBN VSS 150f
cvbp VBP VDDA 150f

.ends wolra_top
