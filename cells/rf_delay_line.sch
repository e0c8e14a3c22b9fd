v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay stages
tap 0 is clk itself, tap k follows k stages
stages 4 and 8 run only for the codes that use them} -60 -300 0 0 0.3 0.3 {}
T {xdum loads t15 like the other taps} 3850 -60 0 0 0.3 0.3 {}
T {select decoders
NOR gives the select, NAND its complement,
from the same code wires so both move together} -60 700 0 0 0.3 0.3 {}
T {tap select tree
four one-hot 4:1 gates, a buffer each,
then one one-hot 4:1 gate onto sel} 800 700 0 0 0.3 0.3 {}
T {sae = sel and clk
2/2 for saeb with 17 inverters and its wire} 3600 700 0 0 0.3 0.3 {}
T {local sae inverters
one per sense amplifier, xmi feeds sae} 4200 700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 1 {name=p1 lab=vpwr}
C {devices/iopin.sym} -400 40 0 1 {name=p2 lab=vgnd}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=c0}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=c0b}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=c1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=c1b}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=c2}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=c2b}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=c3}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=c3b}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=vbp}
C {devices/opin.sym} 3400 480 0 0 {name=p13 lab=sae}
C {devices/opin.sym} 3400 520 0 0 {name=p14 lab=saeb}
C {devices/opin.sym} 3400 560 0 0 {name=p15 lab=sl0}
C {devices/opin.sym} 3400 600 0 0 {name=p16 lab=sl1}
C {devices/opin.sym} 3400 640 0 0 {name=p17 lab=sl2}
C {devices/opin.sym} 3400 680 0 0 {name=p18 lab=sl3}
C {devices/opin.sym} 3400 720 0 0 {name=p19 lab=sl4}
C {devices/opin.sym} 3400 760 0 0 {name=p20 lab=sl5}
C {devices/opin.sym} 3400 800 0 0 {name=p21 lab=sl6}
C {devices/opin.sym} 3400 840 0 0 {name=p22 lab=sl7}
C {devices/opin.sym} 3400 880 0 0 {name=p23 lab=sl8}
C {devices/opin.sym} 3400 920 0 0 {name=p24 lab=sl9}
C {devices/opin.sym} 3400 960 0 0 {name=p25 lab=sl10}
C {devices/opin.sym} 3400 1000 0 0 {name=p26 lab=sl11}
C {devices/opin.sym} 3400 1040 0 0 {name=p27 lab=sl12}
C {devices/opin.sym} 3400 1080 0 0 {name=p28 lab=sl13}
C {devices/opin.sym} 3400 1120 0 0 {name=p29 lab=sl14}
C {devices/opin.sym} 3400 1160 0 0 {name=p30 lab=sl15}
C {rf_invtap.sym} 100 -200 0 0 {name=xb0}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l1 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 100 -240 0 1 {name=l3 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l4 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 100 0 0 0 {name=xs1}
C {devices/lab_pin.sym} 20 40 0 0 {name=l5 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 60 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 180 40 0 1 {name=l7 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l8 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 100 0 1 {name=l9 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 100 400 0 0 {name=xb1}
C {devices/lab_pin.sym} 140 400 0 1 {name=l10 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 60 400 0 0 {name=l11 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 100 360 0 1 {name=l12 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 440 0 1 {name=l13 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 350 0 0 0 {name=xs2}
C {devices/lab_pin.sym} 270 40 0 0 {name=l14 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 270 60 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 430 40 0 1 {name=l16 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 350 -20 0 1 {name=l17 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 350 100 0 1 {name=l18 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 350 400 0 0 {name=xb2}
C {devices/lab_pin.sym} 390 400 0 1 {name=l19 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 310 400 0 0 {name=l20 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 350 360 0 1 {name=l21 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 350 440 0 1 {name=l22 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 600 0 0 0 {name=xs3}
C {devices/lab_pin.sym} 520 40 0 0 {name=l23 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 520 60 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 680 40 0 1 {name=l25 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l26 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 600 100 0 1 {name=l27 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 600 400 0 0 {name=xb3}
C {devices/lab_pin.sym} 640 400 0 1 {name=l28 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 560 400 0 0 {name=l29 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 600 360 0 1 {name=l30 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 600 440 0 1 {name=l31 sig_type=std_logic lab=vgnd}
C {rf_csinv_ng.sym} 850 0 0 0 {name=xg4}
C {devices/lab_pin.sym} 770 40 0 0 {name=l32 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 770 60 0 0 {name=l33 sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} 930 40 0 1 {name=l34 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 850 -20 0 1 {name=l35 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 850 100 0 1 {name=l36 sig_type=std_logic lab=vgnd}
C {rf_csinv_p.sym} 850 200 0 0 {name=xp4}
C {devices/lab_pin.sym} 770 240 0 0 {name=l37 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 770 260 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 930 240 0 1 {name=l39 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 850 180 0 1 {name=l40 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 850 300 0 1 {name=l41 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 850 400 0 0 {name=xb4}
C {devices/lab_pin.sym} 890 400 0 1 {name=l42 sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 810 400 0 0 {name=l43 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 850 360 0 1 {name=l44 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 850 440 0 1 {name=l45 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 1100 0 0 0 {name=xs5}
C {devices/lab_pin.sym} 1020 40 0 0 {name=l46 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 40 0 1 {name=l48 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1100 -20 0 1 {name=l49 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l50 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 1100 400 0 0 {name=xb5}
C {devices/lab_pin.sym} 1140 400 0 1 {name=l51 sig_type=std_logic lab=tb5}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l52 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1100 360 0 1 {name=l53 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1100 440 0 1 {name=l54 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 1350 0 0 0 {name=xs6}
C {devices/lab_pin.sym} 1270 40 0 0 {name=l55 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1270 60 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1430 40 0 1 {name=l57 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 1350 -20 0 1 {name=l58 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1350 100 0 1 {name=l59 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 1350 400 0 0 {name=xb6}
C {devices/lab_pin.sym} 1390 400 0 1 {name=l60 sig_type=std_logic lab=tb6}
C {devices/lab_pin.sym} 1310 400 0 0 {name=l61 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 1350 360 0 1 {name=l62 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1350 440 0 1 {name=l63 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 1600 0 0 0 {name=xs7}
C {devices/lab_pin.sym} 1520 40 0 0 {name=l64 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l65 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1680 40 0 1 {name=l66 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1600 -20 0 1 {name=l67 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1600 100 0 1 {name=l68 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 1600 400 0 0 {name=xb7}
C {devices/lab_pin.sym} 1640 400 0 1 {name=l69 sig_type=std_logic lab=tb7}
C {devices/lab_pin.sym} 1560 400 0 0 {name=l70 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1600 360 0 1 {name=l71 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1600 440 0 1 {name=l72 sig_type=std_logic lab=vgnd}
C {rf_csinv_ng.sym} 1850 0 0 0 {name=xg8}
C {devices/lab_pin.sym} 1770 40 0 0 {name=l73 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1770 60 0 0 {name=l74 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 1930 40 0 1 {name=l75 sig_type=std_logic lab=m8}
C {devices/lab_pin.sym} 1850 -20 0 1 {name=l76 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1850 100 0 1 {name=l77 sig_type=std_logic lab=vgnd}
C {rf_csinv_p.sym} 1850 200 0 0 {name=xp8}
C {devices/lab_pin.sym} 1770 240 0 0 {name=l78 sig_type=std_logic lab=m8}
C {devices/lab_pin.sym} 1770 260 0 0 {name=l79 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1930 240 0 1 {name=l80 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 1850 180 0 1 {name=l81 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1850 300 0 1 {name=l82 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 1850 400 0 0 {name=xb8}
C {devices/lab_pin.sym} 1890 400 0 1 {name=l83 sig_type=std_logic lab=tb8}
C {devices/lab_pin.sym} 1810 400 0 0 {name=l84 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 1850 360 0 1 {name=l85 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1850 440 0 1 {name=l86 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 2100 0 0 0 {name=xs9}
C {devices/lab_pin.sym} 2020 40 0 0 {name=l87 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 2020 60 0 0 {name=l88 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2180 40 0 1 {name=l89 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 2100 -20 0 1 {name=l90 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2100 100 0 1 {name=l91 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 2100 400 0 0 {name=xb9}
C {devices/lab_pin.sym} 2140 400 0 1 {name=l92 sig_type=std_logic lab=tb9}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l93 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 2100 360 0 1 {name=l94 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2100 440 0 1 {name=l95 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 2350 0 0 0 {name=xs10}
C {devices/lab_pin.sym} 2270 40 0 0 {name=l96 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 2270 60 0 0 {name=l97 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2430 40 0 1 {name=l98 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 2350 -20 0 1 {name=l99 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2350 100 0 1 {name=l100 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 2350 400 0 0 {name=xb10}
C {devices/lab_pin.sym} 2390 400 0 1 {name=l101 sig_type=std_logic lab=tb10}
C {devices/lab_pin.sym} 2310 400 0 0 {name=l102 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 2350 360 0 1 {name=l103 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2350 440 0 1 {name=l104 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 2600 0 0 0 {name=xs11}
C {devices/lab_pin.sym} 2520 40 0 0 {name=l105 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 2520 60 0 0 {name=l106 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2680 40 0 1 {name=l107 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 2600 -20 0 1 {name=l108 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2600 100 0 1 {name=l109 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 2600 400 0 0 {name=xb11}
C {devices/lab_pin.sym} 2640 400 0 1 {name=l110 sig_type=std_logic lab=tb11}
C {devices/lab_pin.sym} 2560 400 0 0 {name=l111 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 2600 360 0 1 {name=l112 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2600 440 0 1 {name=l113 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 2850 0 0 0 {name=xs12}
C {devices/lab_pin.sym} 2770 40 0 0 {name=l114 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 2770 60 0 0 {name=l115 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2930 40 0 1 {name=l116 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 2850 -20 0 1 {name=l117 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2850 100 0 1 {name=l118 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 2850 400 0 0 {name=xb12}
C {devices/lab_pin.sym} 2890 400 0 1 {name=l119 sig_type=std_logic lab=tb12}
C {devices/lab_pin.sym} 2810 400 0 0 {name=l120 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 2850 360 0 1 {name=l121 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2850 440 0 1 {name=l122 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 3100 0 0 0 {name=xs13}
C {devices/lab_pin.sym} 3020 40 0 0 {name=l123 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 3020 60 0 0 {name=l124 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3180 40 0 1 {name=l125 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 3100 -20 0 1 {name=l126 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 3100 100 0 1 {name=l127 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 3100 400 0 0 {name=xb13}
C {devices/lab_pin.sym} 3140 400 0 1 {name=l128 sig_type=std_logic lab=tb13}
C {devices/lab_pin.sym} 3060 400 0 0 {name=l129 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 3100 360 0 1 {name=l130 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 3100 440 0 1 {name=l131 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 3350 0 0 0 {name=xs14}
C {devices/lab_pin.sym} 3270 40 0 0 {name=l132 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 3270 60 0 0 {name=l133 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3430 40 0 1 {name=l134 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 3350 -20 0 1 {name=l135 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 3350 100 0 1 {name=l136 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 3350 400 0 0 {name=xb14}
C {devices/lab_pin.sym} 3390 400 0 1 {name=l137 sig_type=std_logic lab=tb14}
C {devices/lab_pin.sym} 3310 400 0 0 {name=l138 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 3350 360 0 1 {name=l139 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 3350 440 0 1 {name=l140 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 3600 0 0 0 {name=xs15}
C {devices/lab_pin.sym} 3520 40 0 0 {name=l141 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 3520 60 0 0 {name=l142 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3680 40 0 1 {name=l143 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 3600 -20 0 1 {name=l144 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 3600 100 0 1 {name=l145 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 3600 400 0 0 {name=xb15}
C {devices/lab_pin.sym} 3640 400 0 1 {name=l146 sig_type=std_logic lab=tb15}
C {devices/lab_pin.sym} 3560 400 0 0 {name=l147 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 3600 360 0 1 {name=l148 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 3600 440 0 1 {name=l149 sig_type=std_logic lab=vgnd}
C {rf_csinv_n.sym} 3850 0 0 0 {name=xdum}
C {devices/lab_pin.sym} 3770 40 0 0 {name=l150 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 3930 40 0 1 {name=l151 sig_type=std_logic lab=tdum}
C {devices/lab_pin.sym} 3850 -20 0 1 {name=l152 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 3850 80 0 1 {name=l153 sig_type=std_logic lab=vgnd}
C {rf_nand2.sym} 3850 400 0 0 {name=xe4}
C {devices/lab_pin.sym} 3770 420 0 0 {name=l154 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 3770 440 0 0 {name=l155 sig_type=std_logic lab=c3b}
C {devices/lab_pin.sym} 3930 420 0 1 {name=l156 sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} 3850 380 0 1 {name=l157 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 3850 500 0 1 {name=l158 sig_type=std_logic lab=vgnd}
C {rf_nor2.sym} 100 900 0 0 {name=xd00}
C {devices/lab_pin.sym} 20 940 0 0 {name=l159 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 20 960 0 0 {name=l160 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 180 940 0 1 {name=l161 sig_type=std_logic lab=s00}
C {devices/lab_pin.sym} 100 880 0 1 {name=l162 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 1000 0 1 {name=l163 sig_type=std_logic lab=vgnd}
C {rf_nand2.sym} 400 900 0 0 {name=xdb00}
C {devices/lab_pin.sym} 320 920 0 0 {name=l164 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 320 940 0 0 {name=l165 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 480 920 0 1 {name=l166 sig_type=std_logic lab=sb00}
C {devices/lab_pin.sym} 400 880 0 1 {name=l167 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 400 1000 0 1 {name=l168 sig_type=std_logic lab=vgnd}
C {rf_nor2.sym} 100 1100 0 0 {name=xd01}
C {devices/lab_pin.sym} 20 1140 0 0 {name=l169 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l170 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 180 1140 0 1 {name=l171 sig_type=std_logic lab=s01}
C {devices/lab_pin.sym} 100 1080 0 1 {name=l172 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 1200 0 1 {name=l173 sig_type=std_logic lab=vgnd}
C {rf_nand2.sym} 400 1100 0 0 {name=xdb01}
C {devices/lab_pin.sym} 320 1120 0 0 {name=l174 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 320 1140 0 0 {name=l175 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 480 1120 0 1 {name=l176 sig_type=std_logic lab=sb01}
C {devices/lab_pin.sym} 400 1080 0 1 {name=l177 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 400 1200 0 1 {name=l178 sig_type=std_logic lab=vgnd}
C {rf_nor2.sym} 100 1300 0 0 {name=xd02}
C {devices/lab_pin.sym} 20 1340 0 0 {name=l179 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l180 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 180 1340 0 1 {name=l181 sig_type=std_logic lab=s02}
C {devices/lab_pin.sym} 100 1280 0 1 {name=l182 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 1400 0 1 {name=l183 sig_type=std_logic lab=vgnd}
C {rf_nand2.sym} 400 1300 0 0 {name=xdb02}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l184 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 320 1340 0 0 {name=l185 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 480 1320 0 1 {name=l186 sig_type=std_logic lab=sb02}
C {devices/lab_pin.sym} 400 1280 0 1 {name=l187 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 400 1400 0 1 {name=l188 sig_type=std_logic lab=vgnd}
C {rf_nor2.sym} 100 1500 0 0 {name=xd03}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l189 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l190 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 180 1540 0 1 {name=l191 sig_type=std_logic lab=s03}
C {devices/lab_pin.sym} 100 1480 0 1 {name=l192 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 1600 0 1 {name=l193 sig_type=std_logic lab=vgnd}
C {rf_nand2.sym} 400 1500 0 0 {name=xdb03}
C {devices/lab_pin.sym} 320 1520 0 0 {name=l194 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 320 1540 0 0 {name=l195 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 480 1520 0 1 {name=l196 sig_type=std_logic lab=sb03}
C {devices/lab_pin.sym} 400 1480 0 1 {name=l197 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 400 1600 0 1 {name=l198 sig_type=std_logic lab=vgnd}
C {rf_nor2.sym} 100 1800 0 0 {name=xd10}
C {devices/lab_pin.sym} 20 1840 0 0 {name=l199 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 20 1860 0 0 {name=l200 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 180 1840 0 1 {name=l201 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 100 1780 0 1 {name=l202 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 1900 0 1 {name=l203 sig_type=std_logic lab=vgnd}
C {rf_nand2.sym} 400 1800 0 0 {name=xdb10}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l204 sig_type=std_logic lab=c3b}
C {devices/lab_pin.sym} 320 1840 0 0 {name=l205 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 480 1820 0 1 {name=l206 sig_type=std_logic lab=sb10}
C {devices/lab_pin.sym} 400 1780 0 1 {name=l207 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 400 1900 0 1 {name=l208 sig_type=std_logic lab=vgnd}
C {rf_nor2.sym} 100 2000 0 0 {name=xd11}
C {devices/lab_pin.sym} 20 2040 0 0 {name=l209 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 20 2060 0 0 {name=l210 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 180 2040 0 1 {name=l211 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 100 1980 0 1 {name=l212 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 2100 0 1 {name=l213 sig_type=std_logic lab=vgnd}
C {rf_nand2.sym} 400 2000 0 0 {name=xdb11}
C {devices/lab_pin.sym} 320 2020 0 0 {name=l214 sig_type=std_logic lab=c3b}
C {devices/lab_pin.sym} 320 2040 0 0 {name=l215 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 480 2020 0 1 {name=l216 sig_type=std_logic lab=sb11}
C {devices/lab_pin.sym} 400 1980 0 1 {name=l217 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 400 2100 0 1 {name=l218 sig_type=std_logic lab=vgnd}
C {rf_nor2.sym} 100 2200 0 0 {name=xd12}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l219 sig_type=std_logic lab=c3b}
C {devices/lab_pin.sym} 20 2260 0 0 {name=l220 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 180 2240 0 1 {name=l221 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} 100 2180 0 1 {name=l222 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 2300 0 1 {name=l223 sig_type=std_logic lab=vgnd}
C {rf_nand2.sym} 400 2200 0 0 {name=xdb12}
C {devices/lab_pin.sym} 320 2220 0 0 {name=l224 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 320 2240 0 0 {name=l225 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 480 2220 0 1 {name=l226 sig_type=std_logic lab=sb12}
C {devices/lab_pin.sym} 400 2180 0 1 {name=l227 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 400 2300 0 1 {name=l228 sig_type=std_logic lab=vgnd}
C {rf_nor2.sym} 100 2400 0 0 {name=xd13}
C {devices/lab_pin.sym} 20 2440 0 0 {name=l229 sig_type=std_logic lab=c3b}
C {devices/lab_pin.sym} 20 2460 0 0 {name=l230 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 180 2440 0 1 {name=l231 sig_type=std_logic lab=s13}
C {devices/lab_pin.sym} 100 2380 0 1 {name=l232 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 2500 0 1 {name=l233 sig_type=std_logic lab=vgnd}
C {rf_nand2.sym} 400 2400 0 0 {name=xdb13}
C {devices/lab_pin.sym} 320 2420 0 0 {name=l234 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 320 2440 0 0 {name=l235 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 480 2420 0 1 {name=l236 sig_type=std_logic lab=sb13}
C {devices/lab_pin.sym} 400 2380 0 1 {name=l237 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 400 2500 0 1 {name=l238 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 800 900 0 0 {name=xm00}
C {devices/lab_pin.sym} 720 940 0 0 {name=l239 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 720 960 0 0 {name=l240 sig_type=std_logic lab=s00}
C {devices/lab_pin.sym} 720 980 0 0 {name=l241 sig_type=std_logic lab=sb00}
C {devices/lab_pin.sym} 880 940 0 1 {name=l242 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 800 880 0 1 {name=l243 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 800 1020 0 1 {name=l244 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 800 1100 0 0 {name=xm01}
C {devices/lab_pin.sym} 720 1140 0 0 {name=l245 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 720 1160 0 0 {name=l246 sig_type=std_logic lab=s01}
C {devices/lab_pin.sym} 720 1180 0 0 {name=l247 sig_type=std_logic lab=sb01}
C {devices/lab_pin.sym} 880 1140 0 1 {name=l248 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 800 1080 0 1 {name=l249 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 800 1220 0 1 {name=l250 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 800 1300 0 0 {name=xm02}
C {devices/lab_pin.sym} 720 1340 0 0 {name=l251 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 720 1360 0 0 {name=l252 sig_type=std_logic lab=s02}
C {devices/lab_pin.sym} 720 1380 0 0 {name=l253 sig_type=std_logic lab=sb02}
C {devices/lab_pin.sym} 880 1340 0 1 {name=l254 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 800 1280 0 1 {name=l255 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 800 1420 0 1 {name=l256 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 800 1500 0 0 {name=xm03}
C {devices/lab_pin.sym} 720 1540 0 0 {name=l257 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 720 1560 0 0 {name=l258 sig_type=std_logic lab=s03}
C {devices/lab_pin.sym} 720 1580 0 0 {name=l259 sig_type=std_logic lab=sb03}
C {devices/lab_pin.sym} 880 1540 0 1 {name=l260 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 800 1480 0 1 {name=l261 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 800 1620 0 1 {name=l262 sig_type=std_logic lab=vgnd}
C {rf_invm.sym} 1100 900 0 0 {name=xi0}
C {devices/lab_pin.sym} 1140 900 0 1 {name=l263 sig_type=std_logic lab=v0}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l264 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 1100 860 0 1 {name=l265 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1100 940 0 1 {name=l266 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 1100 1200 0 0 {name=xn0}
C {devices/lab_pin.sym} 1020 1240 0 0 {name=l267 sig_type=std_logic lab=v0}
C {devices/lab_pin.sym} 1020 1260 0 0 {name=l268 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l269 sig_type=std_logic lab=sb10}
C {devices/lab_pin.sym} 1180 1240 0 1 {name=l270 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1100 1180 0 1 {name=l271 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1100 1320 0 1 {name=l272 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 1500 900 0 0 {name=xm10}
C {devices/lab_pin.sym} 1420 940 0 0 {name=l273 sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l274 sig_type=std_logic lab=s00}
C {devices/lab_pin.sym} 1420 980 0 0 {name=l275 sig_type=std_logic lab=sb00}
C {devices/lab_pin.sym} 1580 940 0 1 {name=l276 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1500 880 0 1 {name=l277 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1500 1020 0 1 {name=l278 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 1500 1100 0 0 {name=xm11}
C {devices/lab_pin.sym} 1420 1140 0 0 {name=l279 sig_type=std_logic lab=tb5}
C {devices/lab_pin.sym} 1420 1160 0 0 {name=l280 sig_type=std_logic lab=s01}
C {devices/lab_pin.sym} 1420 1180 0 0 {name=l281 sig_type=std_logic lab=sb01}
C {devices/lab_pin.sym} 1580 1140 0 1 {name=l282 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1500 1080 0 1 {name=l283 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1500 1220 0 1 {name=l284 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 1500 1300 0 0 {name=xm12}
C {devices/lab_pin.sym} 1420 1340 0 0 {name=l285 sig_type=std_logic lab=tb6}
C {devices/lab_pin.sym} 1420 1360 0 0 {name=l286 sig_type=std_logic lab=s02}
C {devices/lab_pin.sym} 1420 1380 0 0 {name=l287 sig_type=std_logic lab=sb02}
C {devices/lab_pin.sym} 1580 1340 0 1 {name=l288 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1500 1280 0 1 {name=l289 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1500 1420 0 1 {name=l290 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 1500 1500 0 0 {name=xm13}
C {devices/lab_pin.sym} 1420 1540 0 0 {name=l291 sig_type=std_logic lab=tb7}
C {devices/lab_pin.sym} 1420 1560 0 0 {name=l292 sig_type=std_logic lab=s03}
C {devices/lab_pin.sym} 1420 1580 0 0 {name=l293 sig_type=std_logic lab=sb03}
C {devices/lab_pin.sym} 1580 1540 0 1 {name=l294 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1500 1480 0 1 {name=l295 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1500 1620 0 1 {name=l296 sig_type=std_logic lab=vgnd}
C {rf_invm.sym} 1800 900 0 0 {name=xi1}
C {devices/lab_pin.sym} 1840 900 0 1 {name=l297 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1760 900 0 0 {name=l298 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1800 860 0 1 {name=l299 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1800 940 0 1 {name=l300 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 1800 1200 0 0 {name=xn1}
C {devices/lab_pin.sym} 1720 1240 0 0 {name=l301 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1720 1260 0 0 {name=l302 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 1720 1280 0 0 {name=l303 sig_type=std_logic lab=sb11}
C {devices/lab_pin.sym} 1880 1240 0 1 {name=l304 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1800 1180 0 1 {name=l305 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1800 1320 0 1 {name=l306 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 2200 900 0 0 {name=xm20}
C {devices/lab_pin.sym} 2120 940 0 0 {name=l307 sig_type=std_logic lab=tb8}
C {devices/lab_pin.sym} 2120 960 0 0 {name=l308 sig_type=std_logic lab=s00}
C {devices/lab_pin.sym} 2120 980 0 0 {name=l309 sig_type=std_logic lab=sb00}
C {devices/lab_pin.sym} 2280 940 0 1 {name=l310 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 2200 880 0 1 {name=l311 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2200 1020 0 1 {name=l312 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 2200 1100 0 0 {name=xm21}
C {devices/lab_pin.sym} 2120 1140 0 0 {name=l313 sig_type=std_logic lab=tb9}
C {devices/lab_pin.sym} 2120 1160 0 0 {name=l314 sig_type=std_logic lab=s01}
C {devices/lab_pin.sym} 2120 1180 0 0 {name=l315 sig_type=std_logic lab=sb01}
C {devices/lab_pin.sym} 2280 1140 0 1 {name=l316 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 2200 1080 0 1 {name=l317 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2200 1220 0 1 {name=l318 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 2200 1300 0 0 {name=xm22}
C {devices/lab_pin.sym} 2120 1340 0 0 {name=l319 sig_type=std_logic lab=tb10}
C {devices/lab_pin.sym} 2120 1360 0 0 {name=l320 sig_type=std_logic lab=s02}
C {devices/lab_pin.sym} 2120 1380 0 0 {name=l321 sig_type=std_logic lab=sb02}
C {devices/lab_pin.sym} 2280 1340 0 1 {name=l322 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 2200 1280 0 1 {name=l323 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2200 1420 0 1 {name=l324 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 2200 1500 0 0 {name=xm23}
C {devices/lab_pin.sym} 2120 1540 0 0 {name=l325 sig_type=std_logic lab=tb11}
C {devices/lab_pin.sym} 2120 1560 0 0 {name=l326 sig_type=std_logic lab=s03}
C {devices/lab_pin.sym} 2120 1580 0 0 {name=l327 sig_type=std_logic lab=sb03}
C {devices/lab_pin.sym} 2280 1540 0 1 {name=l328 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 2200 1480 0 1 {name=l329 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2200 1620 0 1 {name=l330 sig_type=std_logic lab=vgnd}
C {rf_invm.sym} 2500 900 0 0 {name=xi2}
C {devices/lab_pin.sym} 2540 900 0 1 {name=l331 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 2460 900 0 0 {name=l332 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 2500 860 0 1 {name=l333 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2500 940 0 1 {name=l334 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 2500 1200 0 0 {name=xn2}
C {devices/lab_pin.sym} 2420 1240 0 0 {name=l335 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 2420 1260 0 0 {name=l336 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} 2420 1280 0 0 {name=l337 sig_type=std_logic lab=sb12}
C {devices/lab_pin.sym} 2580 1240 0 1 {name=l338 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 2500 1180 0 1 {name=l339 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2500 1320 0 1 {name=l340 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 2900 900 0 0 {name=xm30}
C {devices/lab_pin.sym} 2820 940 0 0 {name=l341 sig_type=std_logic lab=tb12}
C {devices/lab_pin.sym} 2820 960 0 0 {name=l342 sig_type=std_logic lab=s00}
C {devices/lab_pin.sym} 2820 980 0 0 {name=l343 sig_type=std_logic lab=sb00}
C {devices/lab_pin.sym} 2980 940 0 1 {name=l344 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 2900 880 0 1 {name=l345 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2900 1020 0 1 {name=l346 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 2900 1100 0 0 {name=xm31}
C {devices/lab_pin.sym} 2820 1140 0 0 {name=l347 sig_type=std_logic lab=tb13}
C {devices/lab_pin.sym} 2820 1160 0 0 {name=l348 sig_type=std_logic lab=s01}
C {devices/lab_pin.sym} 2820 1180 0 0 {name=l349 sig_type=std_logic lab=sb01}
C {devices/lab_pin.sym} 2980 1140 0 1 {name=l350 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 2900 1080 0 1 {name=l351 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2900 1220 0 1 {name=l352 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 2900 1300 0 0 {name=xm32}
C {devices/lab_pin.sym} 2820 1340 0 0 {name=l353 sig_type=std_logic lab=tb14}
C {devices/lab_pin.sym} 2820 1360 0 0 {name=l354 sig_type=std_logic lab=s02}
C {devices/lab_pin.sym} 2820 1380 0 0 {name=l355 sig_type=std_logic lab=sb02}
C {devices/lab_pin.sym} 2980 1340 0 1 {name=l356 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 2900 1280 0 1 {name=l357 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2900 1420 0 1 {name=l358 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 2900 1500 0 0 {name=xm33}
C {devices/lab_pin.sym} 2820 1540 0 0 {name=l359 sig_type=std_logic lab=tb15}
C {devices/lab_pin.sym} 2820 1560 0 0 {name=l360 sig_type=std_logic lab=s03}
C {devices/lab_pin.sym} 2820 1580 0 0 {name=l361 sig_type=std_logic lab=sb03}
C {devices/lab_pin.sym} 2980 1540 0 1 {name=l362 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 2900 1480 0 1 {name=l363 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2900 1620 0 1 {name=l364 sig_type=std_logic lab=vgnd}
C {rf_invm.sym} 3200 900 0 0 {name=xi3}
C {devices/lab_pin.sym} 3240 900 0 1 {name=l365 sig_type=std_logic lab=v3}
C {devices/lab_pin.sym} 3160 900 0 0 {name=l366 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 3200 860 0 1 {name=l367 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 3200 940 0 1 {name=l368 sig_type=std_logic lab=vgnd}
C {rf_tg.sym} 3200 1200 0 0 {name=xn3}
C {devices/lab_pin.sym} 3120 1240 0 0 {name=l369 sig_type=std_logic lab=v3}
C {devices/lab_pin.sym} 3120 1260 0 0 {name=l370 sig_type=std_logic lab=s13}
C {devices/lab_pin.sym} 3120 1280 0 0 {name=l371 sig_type=std_logic lab=sb13}
C {devices/lab_pin.sym} 3280 1240 0 1 {name=l372 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 3200 1180 0 1 {name=l373 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 3200 1320 0 1 {name=l374 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/pfet_01v8.sym} 3700 900 0 0 {name=np1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 900 0 0 {name=l375 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 3720 870 0 1 {name=l376 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 3720 930 0 1 {name=l377 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 3720 900 0 1 {name=l378 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/pfet_01v8.sym} 3900 900 0 0 {name=np2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 900 0 0 {name=l379 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3920 870 0 1 {name=l380 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 3920 930 0 1 {name=l381 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 3920 900 0 1 {name=l382 sig_type=std_logic lab=vpwr}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1100 0 0 {name=nn1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 1100 0 0 {name=l383 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 3720 1070 0 1 {name=l384 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 3720 1130 0 1 {name=l385 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 3720 1100 0 1 {name=l386 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1300 0 0 {name=nn2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 1300 0 0 {name=l387 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3720 1270 0 1 {name=l388 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 3720 1330 0 1 {name=l389 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 3720 1300 0 1 {name=l390 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4300 900 0 0 {name=xmi}
C {devices/lab_pin.sym} 4340 900 0 1 {name=l391 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 4260 900 0 0 {name=l392 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4300 860 0 1 {name=l393 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4300 940 0 1 {name=l394 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4600 900 0 0 {name=xl0}
C {devices/lab_pin.sym} 4640 900 0 1 {name=l395 sig_type=std_logic lab=sl0}
C {devices/lab_pin.sym} 4560 900 0 0 {name=l396 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4600 860 0 1 {name=l397 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4600 940 0 1 {name=l398 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4600 1050 0 0 {name=xl1}
C {devices/lab_pin.sym} 4640 1050 0 1 {name=l399 sig_type=std_logic lab=sl1}
C {devices/lab_pin.sym} 4560 1050 0 0 {name=l400 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4600 1010 0 1 {name=l401 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4600 1090 0 1 {name=l402 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4600 1200 0 0 {name=xl2}
C {devices/lab_pin.sym} 4640 1200 0 1 {name=l403 sig_type=std_logic lab=sl2}
C {devices/lab_pin.sym} 4560 1200 0 0 {name=l404 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4600 1160 0 1 {name=l405 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4600 1240 0 1 {name=l406 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4600 1350 0 0 {name=xl3}
C {devices/lab_pin.sym} 4640 1350 0 1 {name=l407 sig_type=std_logic lab=sl3}
C {devices/lab_pin.sym} 4560 1350 0 0 {name=l408 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4600 1310 0 1 {name=l409 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4600 1390 0 1 {name=l410 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4600 1500 0 0 {name=xl4}
C {devices/lab_pin.sym} 4640 1500 0 1 {name=l411 sig_type=std_logic lab=sl4}
C {devices/lab_pin.sym} 4560 1500 0 0 {name=l412 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4600 1460 0 1 {name=l413 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4600 1540 0 1 {name=l414 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4600 1650 0 0 {name=xl5}
C {devices/lab_pin.sym} 4640 1650 0 1 {name=l415 sig_type=std_logic lab=sl5}
C {devices/lab_pin.sym} 4560 1650 0 0 {name=l416 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4600 1610 0 1 {name=l417 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4600 1690 0 1 {name=l418 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4600 1800 0 0 {name=xl6}
C {devices/lab_pin.sym} 4640 1800 0 1 {name=l419 sig_type=std_logic lab=sl6}
C {devices/lab_pin.sym} 4560 1800 0 0 {name=l420 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4600 1760 0 1 {name=l421 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4600 1840 0 1 {name=l422 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4600 1950 0 0 {name=xl7}
C {devices/lab_pin.sym} 4640 1950 0 1 {name=l423 sig_type=std_logic lab=sl7}
C {devices/lab_pin.sym} 4560 1950 0 0 {name=l424 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4600 1910 0 1 {name=l425 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4600 1990 0 1 {name=l426 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4900 900 0 0 {name=xl8}
C {devices/lab_pin.sym} 4940 900 0 1 {name=l427 sig_type=std_logic lab=sl8}
C {devices/lab_pin.sym} 4860 900 0 0 {name=l428 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4900 860 0 1 {name=l429 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4900 940 0 1 {name=l430 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4900 1050 0 0 {name=xl9}
C {devices/lab_pin.sym} 4940 1050 0 1 {name=l431 sig_type=std_logic lab=sl9}
C {devices/lab_pin.sym} 4860 1050 0 0 {name=l432 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4900 1010 0 1 {name=l433 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4900 1090 0 1 {name=l434 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4900 1200 0 0 {name=xl10}
C {devices/lab_pin.sym} 4940 1200 0 1 {name=l435 sig_type=std_logic lab=sl10}
C {devices/lab_pin.sym} 4860 1200 0 0 {name=l436 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4900 1160 0 1 {name=l437 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4900 1240 0 1 {name=l438 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4900 1350 0 0 {name=xl11}
C {devices/lab_pin.sym} 4940 1350 0 1 {name=l439 sig_type=std_logic lab=sl11}
C {devices/lab_pin.sym} 4860 1350 0 0 {name=l440 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4900 1310 0 1 {name=l441 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4900 1390 0 1 {name=l442 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4900 1500 0 0 {name=xl12}
C {devices/lab_pin.sym} 4940 1500 0 1 {name=l443 sig_type=std_logic lab=sl12}
C {devices/lab_pin.sym} 4860 1500 0 0 {name=l444 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4900 1460 0 1 {name=l445 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4900 1540 0 1 {name=l446 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4900 1650 0 0 {name=xl13}
C {devices/lab_pin.sym} 4940 1650 0 1 {name=l447 sig_type=std_logic lab=sl13}
C {devices/lab_pin.sym} 4860 1650 0 0 {name=l448 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4900 1610 0 1 {name=l449 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4900 1690 0 1 {name=l450 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4900 1800 0 0 {name=xl14}
C {devices/lab_pin.sym} 4940 1800 0 1 {name=l451 sig_type=std_logic lab=sl14}
C {devices/lab_pin.sym} 4860 1800 0 0 {name=l452 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4900 1760 0 1 {name=l453 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4900 1840 0 1 {name=l454 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 4900 1950 0 0 {name=xl15}
C {devices/lab_pin.sym} 4940 1950 0 1 {name=l455 sig_type=std_logic lab=sl15}
C {devices/lab_pin.sym} 4860 1950 0 0 {name=l456 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 4900 1910 0 1 {name=l457 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 4900 1990 0 1 {name=l458 sig_type=std_logic lab=vgnd}
