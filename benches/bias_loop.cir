* CML_BIAS loop gain with 1, 16, 64 CML_BUF_1 loads
* Written by python -m swingport.loop --write-deck; every load is its own instance line
.param dv=0.5 iref=6e-05

* Supply, input levels and the test signal
VDD vdd 0 {vdd}
VHIGH high 0 {vdd}
VLOW low 0 {vdd-dv}
VINJ inj 0 dc 0 ac 1

* Bias with 1 load
IREF1 vdd iref1 {iref}
XBIAS1 iref1 vbn1 vbp1 vdd 0 inj CML_BIAS_OPEN
XL1_1 high low y1_1 yn1_1 vbn1 vbp1 vdd 0 CML_BUF_1
EN1 vbnt1 0 vbn1 0 1
EP1 vbpt1 0 vbp1 0 1
XT1 y1_1 yn1_1 yt1 ynt1 vbnt1 vbpt1 vdd 0 CML_BUF_1

* Bias with 16 loads
IREF16 vdd iref16 {iref}
XBIAS16 iref16 vbn16 vbp16 vdd 0 inj CML_BIAS_OPEN
XL16_1 high low y16_1 yn16_1 vbn16 vbp16 vdd 0 CML_BUF_1
XL16_2 y16_1 yn16_1 y16_2 yn16_2 vbn16 vbp16 vdd 0 CML_BUF_1
XL16_3 y16_2 yn16_2 y16_3 yn16_3 vbn16 vbp16 vdd 0 CML_BUF_1
XL16_4 y16_3 yn16_3 y16_4 yn16_4 vbn16 vbp16 vdd 0 CML_BUF_1
XL16_5 y16_4 yn16_4 y16_5 yn16_5 vbn16 vbp16 vdd 0 CML_BUF_1
XL16_6 y16_5 yn16_5 y16_6 yn16_6 vbn16 vbp16 vdd 0 CML_BUF_1
XL16_7 y16_6 yn16_6 y16_7 yn16_7 vbn16 vbp16 vdd 0 CML_BUF_1
XL16_8 y16_7 yn16_7 y16_8 yn16_8 vbn16 vbp16 vdd 0 CML_BUF_1
XL16_9 y16_8 yn16_8 y16_9 yn16_9 vbn16 vbp16 vdd 0 CML_BUF_1
XL16_10 y16_9 yn16_9 y16_10 yn16_10 vbn16 vbp16 vdd 0 CML_BUF_1
XL16_11 y16_10 yn16_10 y16_11 yn16_11 vbn16 vbp16 vdd 0 CML_BUF_1
XL16_12 y16_11 yn16_11 y16_12 yn16_12 vbn16 vbp16 vdd 0 CML_BUF_1
XL16_13 y16_12 yn16_12 y16_13 yn16_13 vbn16 vbp16 vdd 0 CML_BUF_1
XL16_14 y16_13 yn16_13 y16_14 yn16_14 vbn16 vbp16 vdd 0 CML_BUF_1
XL16_15 y16_14 yn16_14 y16_15 yn16_15 vbn16 vbp16 vdd 0 CML_BUF_1
XL16_16 y16_15 yn16_15 y16_16 yn16_16 vbn16 vbp16 vdd 0 CML_BUF_1
EN16 vbnt16 0 vbn16 0 1
EP16 vbpt16 0 vbp16 0 1
XT16 y16_16 yn16_16 yt16 ynt16 vbnt16 vbpt16 vdd 0 CML_BUF_1

* Bias with 64 loads
IREF64 vdd iref64 {iref}
XBIAS64 iref64 vbn64 vbp64 vdd 0 inj CML_BIAS_OPEN
XL64_1 high low y64_1 yn64_1 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_2 y64_1 yn64_1 y64_2 yn64_2 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_3 y64_2 yn64_2 y64_3 yn64_3 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_4 y64_3 yn64_3 y64_4 yn64_4 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_5 y64_4 yn64_4 y64_5 yn64_5 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_6 y64_5 yn64_5 y64_6 yn64_6 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_7 y64_6 yn64_6 y64_7 yn64_7 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_8 y64_7 yn64_7 y64_8 yn64_8 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_9 y64_8 yn64_8 y64_9 yn64_9 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_10 y64_9 yn64_9 y64_10 yn64_10 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_11 y64_10 yn64_10 y64_11 yn64_11 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_12 y64_11 yn64_11 y64_12 yn64_12 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_13 y64_12 yn64_12 y64_13 yn64_13 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_14 y64_13 yn64_13 y64_14 yn64_14 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_15 y64_14 yn64_14 y64_15 yn64_15 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_16 y64_15 yn64_15 y64_16 yn64_16 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_17 y64_16 yn64_16 y64_17 yn64_17 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_18 y64_17 yn64_17 y64_18 yn64_18 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_19 y64_18 yn64_18 y64_19 yn64_19 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_20 y64_19 yn64_19 y64_20 yn64_20 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_21 y64_20 yn64_20 y64_21 yn64_21 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_22 y64_21 yn64_21 y64_22 yn64_22 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_23 y64_22 yn64_22 y64_23 yn64_23 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_24 y64_23 yn64_23 y64_24 yn64_24 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_25 y64_24 yn64_24 y64_25 yn64_25 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_26 y64_25 yn64_25 y64_26 yn64_26 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_27 y64_26 yn64_26 y64_27 yn64_27 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_28 y64_27 yn64_27 y64_28 yn64_28 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_29 y64_28 yn64_28 y64_29 yn64_29 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_30 y64_29 yn64_29 y64_30 yn64_30 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_31 y64_30 yn64_30 y64_31 yn64_31 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_32 y64_31 yn64_31 y64_32 yn64_32 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_33 y64_32 yn64_32 y64_33 yn64_33 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_34 y64_33 yn64_33 y64_34 yn64_34 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_35 y64_34 yn64_34 y64_35 yn64_35 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_36 y64_35 yn64_35 y64_36 yn64_36 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_37 y64_36 yn64_36 y64_37 yn64_37 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_38 y64_37 yn64_37 y64_38 yn64_38 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_39 y64_38 yn64_38 y64_39 yn64_39 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_40 y64_39 yn64_39 y64_40 yn64_40 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_41 y64_40 yn64_40 y64_41 yn64_41 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_42 y64_41 yn64_41 y64_42 yn64_42 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_43 y64_42 yn64_42 y64_43 yn64_43 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_44 y64_43 yn64_43 y64_44 yn64_44 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_45 y64_44 yn64_44 y64_45 yn64_45 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_46 y64_45 yn64_45 y64_46 yn64_46 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_47 y64_46 yn64_46 y64_47 yn64_47 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_48 y64_47 yn64_47 y64_48 yn64_48 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_49 y64_48 yn64_48 y64_49 yn64_49 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_50 y64_49 yn64_49 y64_50 yn64_50 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_51 y64_50 yn64_50 y64_51 yn64_51 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_52 y64_51 yn64_51 y64_52 yn64_52 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_53 y64_52 yn64_52 y64_53 yn64_53 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_54 y64_53 yn64_53 y64_54 yn64_54 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_55 y64_54 yn64_54 y64_55 yn64_55 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_56 y64_55 yn64_55 y64_56 yn64_56 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_57 y64_56 yn64_56 y64_57 yn64_57 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_58 y64_57 yn64_57 y64_58 yn64_58 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_59 y64_58 yn64_58 y64_59 yn64_59 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_60 y64_59 yn64_59 y64_60 yn64_60 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_61 y64_60 yn64_60 y64_61 yn64_61 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_62 y64_61 yn64_61 y64_62 yn64_62 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_63 y64_62 yn64_62 y64_63 yn64_63 vbn64 vbp64 vdd 0 CML_BUF_1
XL64_64 y64_63 yn64_63 y64_64 yn64_64 vbn64 vbp64 vdd 0 CML_BUF_1
EN64 vbnt64 0 vbn64 0 1
EP64 vbpt64 0 vbp64 0 1
XT64 y64_64 yn64_64 yt64 ynt64 vbnt64 vbpt64 vdd 0 CML_BUF_1

.control
op
ac dec 40 1k 10g
let loop1 = -v(xbias1.driven)/v(xbias1.opened)
let loop_db1 = db(loop1)
let loop_deg1 = 180 * cph(loop1) / pi
meas ac gain_db_1 find loop_db1 at=1k
meas ac unity_hz_1 when loop_db1=0
meas ac phase_deg_1 find loop_deg1 when loop_db1=0
let margin_deg_1 = 180 + phase_deg_1
let loop16 = -v(xbias16.driven)/v(xbias16.opened)
let loop_db16 = db(loop16)
let loop_deg16 = 180 * cph(loop16) / pi
meas ac gain_db_16 find loop_db16 at=1k
meas ac unity_hz_16 when loop_db16=0
meas ac phase_deg_16 find loop_deg16 when loop_db16=0
let margin_deg_16 = 180 + phase_deg_16
let loop64 = -v(xbias64.driven)/v(xbias64.opened)
let loop_db64 = db(loop64)
let loop_deg64 = 180 * cph(loop64) / pi
meas ac gain_db_64 find loop_db64 at=1k
meas ac unity_hz_64 when loop_db64=0
meas ac phase_deg_64 find loop_deg64 when loop_db64=0
let margin_deg_64 = 180 + phase_deg_64
wrdata loop_ac.txt loop1 loop16 loop64
echo @@measurements
print gain_db_1 unity_hz_1 margin_deg_1 gain_db_16 unity_hz_16 margin_deg_16 gain_db_64 unity_hz_64 margin_deg_64
echo @@end
.endc
.end
