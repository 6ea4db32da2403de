* biasgen_core: sg13_hv_nmos mirror 16:2:2:4:8, 2 rows, centroid
.subckt biasgen_core d0 d1 d2 d3 d4 g VSS
XD1 VSS VSS VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM1 d4 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2 d3 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM3 d4 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM4 d2 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM5 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM6 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM7 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM8 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM9 d4 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM10 d3 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM11 d4 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM12 d1 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM13 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM14 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM15 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM16 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XD2 VSS VSS VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XD3 VSS VSS VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM17 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM18 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM19 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM20 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM21 d1 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM22 d4 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM23 d3 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM24 d4 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM25 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM26 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM27 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM28 d0 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM29 d2 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM30 d4 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM31 d3 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM32 d4 g VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XD4 VSS VSS VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
.ends

* biasgen_pair: sg13_hv_pmos pair, 2 units each, ABBA
.subckt biasgen_pair da db ga gb s VDD
XD1 VDD VDD VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM1 da ga s VDD sg13_hv_pmos w=8u l=8u ng=1
XM2 db gb s VDD sg13_hv_pmos w=8u l=8u ng=1
XM3 db gb s VDD sg13_hv_pmos w=8u l=8u ng=1
XM4 da ga s VDD sg13_hv_pmos w=8u l=8u ng=1
XD2 VDD VDD VDD VDD sg13_hv_pmos w=8u l=8u ng=1
.ends

* biasgen_legs: sg13_hv_pmos mirror 2:4:2:1, 1 row, centroid
.subckt biasgen_legs d0 d1 d2 d3 gm g VDD
XD1 VDD VDD VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM1 d1 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM2 d2 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM3 d0 gm VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM4 d1 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM5 d3 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM6 d1 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM7 d0 gm VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM8 d2 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM9 d1 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XD2 VDD VDD VDD VDD sg13_hv_pmos w=8u l=8u ng=1
.ends

* biasgen_r: rppd string, 6 units of w=2u l=6.8u in series
.subckt biasgen_r a b VSS
XD1 VSS VSS VSS rppd w=2u l=6.8u b=0
XR1 a n1 VSS rppd w=2u l=6.8u b=0
XR2 n2 n1 VSS rppd w=2u l=6.8u b=0
XR3 n2 n3 VSS rppd w=2u l=6.8u b=0
XR4 n4 n3 VSS rppd w=2u l=6.8u b=0
XR5 n4 n5 VSS rppd w=2u l=6.8u b=0
XR6 b n5 VSS rppd w=2u l=6.8u b=0
XD2 VSS VSS VSS rppd w=2u l=6.8u b=0
.ends

* biasgen_rg: rppd string, 2 units of w=0.5u l=30u in series
.subckt biasgen_rg a b VSS
XD1 VSS VSS VSS rppd w=0.5u l=30u b=0
XR1 a n1 VSS rppd w=0.5u l=30u b=0
XR2 b n1 VSS rppd w=0.5u l=30u b=0
XD2 VSS VSS VSS rppd w=0.5u l=30u b=0
.ends

* biasgen_rc: rppd string, 4 units of w=0.5u l=30u in series
.subckt biasgen_rc a b VSS
XD1 VSS VSS VSS rppd w=0.5u l=30u b=0
XR1 a n1 VSS rppd w=0.5u l=30u b=0
XR2 n2 n1 VSS rppd w=0.5u l=30u b=0
XR3 n2 n3 VSS rppd w=0.5u l=30u b=0
XR4 b n3 VSS rppd w=0.5u l=30u b=0
XD2 VSS VSS VSS rppd w=0.5u l=30u b=0
.ends
* biasgen: beta-multiplier bias generator, legs mdac1, mdac2, mdac3, 3 trim bits, pd_mode cyclic
.subckt biasgen VDD VSS ibias_mdac1 ibias_mdac2 ibias_mdac3 pd_mdac1 pd_mdac2 pd_mdac3 cyclic trim0 trim1 trim2
Xcore m1d tg0d tg1d tg2d tg3d ng VSS biasgen_core
XM2_1 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_2 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_3 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_4 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_5 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_6 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_7 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_8 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_9 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_10 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_11 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_12 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_13 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_14 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_15 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_16 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_17 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_18 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_19 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_20 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_21 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_22 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_23 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_24 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_25 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_26 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_27 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_28 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_29 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_30 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_31 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_32 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_33 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_34 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_35 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_36 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_37 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_38 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_39 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_40 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_41 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_42 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_43 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_44 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_45 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_46 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_47 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_48 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_49 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_50 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_51 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_52 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_53 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_54 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_55 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_56 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_57 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_58 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_59 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_60 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_61 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_62 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_63 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
XM2_64 m2d ng m2s VSS sg13_hv_nmos w=2.4u l=5u ng=1
Xres m2s VSS VSS biasgen_r
XC1 ng vcn m1d VSS sg13_hv_nmos w=10u l=1u ng=1
XC2 pg vcn m2d VSS sg13_hv_nmos w=10u l=1u ng=1
Xpair pa pb pg pg VDD VDD biasgen_pair
XCPA_1 pg vcp pa VDD sg13_hv_pmos w=8u l=2u ng=1
XCPB_1 ng vcp pb VDD sg13_hv_pmos w=8u l=2u ng=1
XCPA_2 pg vcp pa VDD sg13_hv_pmos w=8u l=2u ng=1
XCPB_2 ng vcp pb VDD sg13_hv_pmos w=8u l=2u ng=1
XBNS vcn pg VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XBN vcn vcn VSS VSS sg13_hv_nmos w=2.1u l=8u ng=1
XBPS_1 vcp ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XBPS_2 vcp ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XBPS_3 vcp ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XBPS_4 vcp ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XBP vcp vcp VDD VDD sg13_hv_pmos w=1.41u l=8u ng=1
XSU ng sug VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XSUN vcn sug VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XSUC sug pg VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XSUS_1 sug VDD sus1 VSS sg13_hv_nmos w=0.3u l=8u ng=1
XSUS_2 sus1 VDD sus2 VSS sg13_hv_nmos w=0.3u l=8u ng=1
XSUS_3 sus2 VDD sus3 VSS sg13_hv_nmos w=0.3u l=8u ng=1
XSUS_4 sus3 VDD VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1
XHS sense pm VDD VDD sg13_hv_pmos w=2u l=8u ng=1
XHN sense ng VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1
XHD hs sense pm VDD sg13_hv_pmos w=1u l=0.4u ng=1
XHE hs sug hc VSS sg13_hv_nmos w=1u l=0.45u ng=1
XHC_1 hc ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XHC_2 hc ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XHC_3 hc ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XHC_4 hc ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XHC_5 hc ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XHC_6 hc ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XHC_7 hc ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XHC_8 hc ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XTC0 pm vcn tg0d VSS sg13_hv_nmos w=1.25u l=1u ng=1
XTC1 tg1c vcn tg1d VSS sg13_hv_nmos w=1.25u l=1u ng=1
XT0SP1 XT0S_p trim0 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT0SP2 trim0_n trim0 XT0S_p VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT0SPF VSS trim0_n XT0S_p VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT0SN1 XT0S_n trim0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT0SN2 trim0_n trim0 XT0S_n VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT0SNF VDD trim0_n XT0S_n VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT0IN trim0_i trim0_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT0IP trim0_i trim0_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT0AN1 trim0_onb trim0_i XT0A_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT0AN2 XT0A_mid trim0_dumpd VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT0AP1 trim0_onb trim0_i VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT0AP2 trim0_onb trim0_dumpd VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT0BN trim0_on trim0_onb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT0BP trim0_on trim0_onb VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT0ON1 trim0_dumpb trim0_i VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT0ON2 trim0_dumpb trim0_ond VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT0OP1 XT0O_mid trim0_i VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT0OP2 trim0_dumpb trim0_ond XT0O_mid VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT0DN trim0_dump trim0_dumpb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT0DP trim0_dump trim0_dumpb VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT0E1N XT0E_mid trim0_dump VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XT0E1P XT0E_mid trim0_dump VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XT0E2N trim0_dumpd XT0E_mid VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XT0E2P trim0_dumpd XT0E_mid VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XT0F1N XT0F_mid trim0_on VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XT0F1P XT0F_mid trim0_on VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XT0F2N trim0_ond XT0F_mid VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XT0F2P trim0_ond XT0F_mid VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XTS0N pm trim0_on tg1c VSS sg13_hv_nmos w=1u l=0.45u ng=1
XTS0P pm trim0_onb tg1c VDD sg13_hv_pmos w=1u l=0.4u ng=1
XTD0 tg1c trim0_dump VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XTC2 tg2c vcn tg2d VSS sg13_hv_nmos w=2.5u l=1u ng=1
XT1SP1 XT1S_p trim1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT1SP2 trim1_n trim1 XT1S_p VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT1SPF VSS trim1_n XT1S_p VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT1SN1 XT1S_n trim1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT1SN2 trim1_n trim1 XT1S_n VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT1SNF VDD trim1_n XT1S_n VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT1IN trim1_i trim1_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT1IP trim1_i trim1_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT1AN1 trim1_onb trim1_i XT1A_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT1AN2 XT1A_mid trim1_dumpd VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT1AP1 trim1_onb trim1_i VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT1AP2 trim1_onb trim1_dumpd VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT1BN trim1_on trim1_onb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT1BP trim1_on trim1_onb VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT1ON1 trim1_dumpb trim1_i VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT1ON2 trim1_dumpb trim1_ond VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT1OP1 XT1O_mid trim1_i VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT1OP2 trim1_dumpb trim1_ond XT1O_mid VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT1DN trim1_dump trim1_dumpb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT1DP trim1_dump trim1_dumpb VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT1E1N XT1E_mid trim1_dump VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XT1E1P XT1E_mid trim1_dump VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XT1E2N trim1_dumpd XT1E_mid VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XT1E2P trim1_dumpd XT1E_mid VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XT1F1N XT1F_mid trim1_on VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XT1F1P XT1F_mid trim1_on VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XT1F2N trim1_ond XT1F_mid VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XT1F2P trim1_ond XT1F_mid VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XTS1N pm trim1_on tg2c VSS sg13_hv_nmos w=1u l=0.45u ng=1
XTS1P pm trim1_onb tg2c VDD sg13_hv_pmos w=1u l=0.4u ng=1
XTD1 tg2c trim1_dump VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XTC3 tg3c vcn tg3d VSS sg13_hv_nmos w=5u l=1u ng=1
XT2SP1 XT2S_p trim2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT2SP2 trim2_n trim2 XT2S_p VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT2SPF VSS trim2_n XT2S_p VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT2SN1 XT2S_n trim2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT2SN2 trim2_n trim2 XT2S_n VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT2SNF VDD trim2_n XT2S_n VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT2IN trim2_i trim2_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT2IP trim2_i trim2_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT2AN1 trim2_onb trim2_i XT2A_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT2AN2 XT2A_mid trim2_dumpd VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT2AP1 trim2_onb trim2_i VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT2AP2 trim2_onb trim2_dumpd VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT2BN trim2_on trim2_onb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT2BP trim2_on trim2_onb VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT2ON1 trim2_dumpb trim2_i VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT2ON2 trim2_dumpb trim2_ond VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT2OP1 XT2O_mid trim2_i VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT2OP2 trim2_dumpb trim2_ond XT2O_mid VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT2DN trim2_dump trim2_dumpb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT2DP trim2_dump trim2_dumpb VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT2E1N XT2E_mid trim2_dump VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XT2E1P XT2E_mid trim2_dump VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XT2E2N trim2_dumpd XT2E_mid VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XT2E2P trim2_dumpd XT2E_mid VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XT2F1N XT2F_mid trim2_on VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XT2F1P XT2F_mid trim2_on VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XT2F2N trim2_ond XT2F_mid VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XT2F2P trim2_ond XT2F_mid VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XTS2N pm trim2_on tg3c VSS sg13_hv_nmos w=1u l=0.45u ng=1
XTS2P pm trim2_onb tg3c VDD sg13_hv_pmos w=1u l=0.4u ng=1
XTD2 tg3c trim2_dump VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
Xlegs md mdac1_d mdac2_d mdac3_d pm pl VDD biasgen_legs
XMC_1 pm vcl md VDD sg13_hv_pmos w=4u l=1u ng=1
XMC_2 pm vcl md VDD sg13_hv_pmos w=4u l=1u ng=1
XLC_mdac1_1 mdac1_c vcll mdac1_d VDD sg13_hv_pmos w=4u l=1u ng=1
XLC_mdac1_2 mdac1_c vcll mdac1_d VDD sg13_hv_pmos w=4u l=1u ng=1
XLC_mdac1_3 mdac1_c vcll mdac1_d VDD sg13_hv_pmos w=4u l=1u ng=1
XLC_mdac1_4 mdac1_c vcll mdac1_d VDD sg13_hv_pmos w=4u l=1u ng=1
XLC_mdac2_1 mdac2_c vcll mdac2_d VDD sg13_hv_pmos w=4u l=1u ng=1
XLC_mdac2_2 mdac2_c vcll mdac2_d VDD sg13_hv_pmos w=4u l=1u ng=1
XLC_mdac3_1 mdac3_c vcll mdac3_d VDD sg13_hv_pmos w=4u l=1u ng=1
Xrg pm pl VSS biasgen_rg
Xrc vcl vcll VSS biasgen_rc
XRC0 vcl vcn rg0d VSS sg13_hv_nmos w=0.62u l=1u ng=1
XRG0_1 rg0d ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XRC1 rg1c vcn rg1d VSS sg13_hv_nmos w=0.62u l=1u ng=1
XRG1_1 rg1d ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XRS0N vcl trim0_on rg1c VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRS0P vcl trim0_onb rg1c VDD sg13_hv_pmos w=1u l=0.4u ng=1
XRD0N vcld trim0_dumpb rg1c VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRD0P vcld trim0_dump rg1c VDD sg13_hv_pmos w=1u l=0.4u ng=1
XRC2 rg2c vcn rg2d VSS sg13_hv_nmos w=1.25u l=1u ng=1
XRG2_1 rg2d ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XRG2_2 rg2d ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XRS1N vcl trim1_on rg2c VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRS1P vcl trim1_onb rg2c VDD sg13_hv_pmos w=1u l=0.4u ng=1
XRD1N vcld trim1_dumpb rg2c VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRD1P vcld trim1_dump rg2c VDD sg13_hv_pmos w=1u l=0.4u ng=1
XRC3 rg3c vcn rg3d VSS sg13_hv_nmos w=2.5u l=1u ng=1
XRG3_1 rg3d ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XRG3_2 rg3d ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XRG3_3 rg3d ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XRG3_4 rg3d ng VSS VSS sg13_hv_nmos w=2.4u l=5u ng=1
XRS2N vcl trim2_on rg3c VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRS2P vcl trim2_onb rg3c VDD sg13_hv_pmos w=1u l=0.4u ng=1
XRD2N vcld trim2_dumpb rg3c VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRD2P vcld trim2_dump rg3c VDD sg13_hv_pmos w=1u l=0.4u ng=1
XBD vcl vcl VDD VDD sg13_hv_pmos w=2.4u l=8u ng=1
XBDD vcld vcld VDD VDD sg13_hv_pmos w=2.4u l=8u ng=1
XPN_mdac1N1 mdac1_en pd_mdac1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPN_mdac1N2 mdac1_en cyclic VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPN_mdac1P1 XPN_mdac1_mid pd_mdac1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XPN_mdac1P2 mdac1_en cyclic XPN_mdac1_mid VDD sg13_hv_pmos w=2u l=0.4u ng=1
XPB_mdac1N mdac1_enb mdac1_en VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPB_mdac1P mdac1_enb mdac1_en VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XPS_mdac1 ibias_mdac1 mdac1_enb mdac1_c mdac1_c sg13_hv_pmos w=4u l=0.4u ng=1
XPD_mdac1 mdac1_c mdac1_enb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPN_mdac2N1 mdac2_en pd_mdac2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPN_mdac2N2 mdac2_en cyclic VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPN_mdac2P1 XPN_mdac2_mid pd_mdac2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XPN_mdac2P2 mdac2_en cyclic XPN_mdac2_mid VDD sg13_hv_pmos w=2u l=0.4u ng=1
XPB_mdac2N mdac2_enb mdac2_en VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPB_mdac2P mdac2_enb mdac2_en VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XPS_mdac2 ibias_mdac2 mdac2_enb mdac2_c mdac2_c sg13_hv_pmos w=4u l=0.4u ng=1
XPD_mdac2 mdac2_c mdac2_enb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPI_mdac3N mdac3_en pd_mdac3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPI_mdac3P mdac3_en pd_mdac3 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XPB_mdac3N mdac3_enb mdac3_en VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPB_mdac3P mdac3_enb mdac3_en VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XPS_mdac3 ibias_mdac3 mdac3_enb mdac3_c mdac3_c sg13_hv_pmos w=4u l=0.4u ng=1
XPD_mdac3 mdac3_c mdac3_enb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends
