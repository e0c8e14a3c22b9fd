v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay stages
xdum loads t15 like the other taps} -60 -160 0 0 0.3 0.3 {}
T {tap buffers
isolate the line from the tree} -60 520 0 0 0.3 0.3 {}
T {tap select tree
buffered after the second level,
upper levels at 2x} -60 1030 0 0 0.3 0.3 {}
T {sae = sel and clk
wide, saeb drives 17 inverters} 1800 1030 0 0 0.3 0.3 {}
T {local sae inverters
one per sense amplifier,
xmi feeds sae} 2550 1030 0 0 0.3 0.3 {}
N 1920 1100 1920 1120 {lab=vpwr}
N 1920 1180 1920 1220 {lab=saeb}
N 1920 1220 1920 1260 {lab=saeb}
N 1920 1220 1960 1220 {lab=saeb}
N 1920 1320 1920 1360 {lab=nn}
N 1920 1360 1920 1400 {lab=nn}
N 1920 1360 1960 1360 {lab=nn}
N 1920 1460 1920 1480 {lab=vgnd}
N 1920 1150 1990 1150 {lab=vpwr}
N 1920 1290 1990 1290 {lab=vgnd}
N 1920 1430 1990 1430 {lab=vgnd}
N 1860 1150 1880 1150 {lab=sel}
N 1860 1290 1880 1290 {lab=sel}
N 1860 1150 1860 1220 {lab=sel}
N 1860 1220 1860 1290 {lab=sel}
N 1840 1220 1860 1220 {lab=sel}
N 1840 1430 1880 1430 {lab=clk}
N 2220 1100 2220 1120 {lab=vpwr}
N 2220 1180 2220 1200 {lab=saeb}
N 2220 1150 2290 1150 {lab=vpwr}
N 2140 1150 2180 1150 {lab=clk}
C {devices/iopin.sym} -120 0 0 1 {name=p369 lab=vpwr}
C {devices/iopin.sym} -120 40 0 1 {name=p370 lab=vgnd}
C {devices/ipin.sym} -120 120 0 0 {name=p371 lab=clk}
C {devices/ipin.sym} -120 160 0 0 {name=p372 lab=c0}
C {devices/ipin.sym} -120 200 0 0 {name=p373 lab=c0b}
C {devices/ipin.sym} -120 240 0 0 {name=p374 lab=c1}
C {devices/ipin.sym} -120 280 0 0 {name=p375 lab=c1b}
C {devices/ipin.sym} -120 320 0 0 {name=p376 lab=c2}
C {devices/ipin.sym} -120 360 0 0 {name=p377 lab=c2b}
C {devices/ipin.sym} -120 400 0 0 {name=p378 lab=c3}
C {devices/ipin.sym} -120 440 0 0 {name=p379 lab=c3b}
C {devices/ipin.sym} -120 480 0 0 {name=p380 lab=vbp}
C {devices/ipin.sym} -120 520 0 0 {name=p381 lab=vbn}
C {devices/opin.sym} 3030 120 0 0 {name=p382 lab=sae}
C {devices/opin.sym} 3030 160 0 0 {name=p383 lab=saeb}
C {devices/opin.sym} 3030 200 0 0 {name=p384 lab=sl0}
C {devices/opin.sym} 3030 240 0 0 {name=p385 lab=sl1}
C {devices/opin.sym} 3030 280 0 0 {name=p386 lab=sl2}
C {devices/opin.sym} 3030 320 0 0 {name=p387 lab=sl3}
C {devices/opin.sym} 3030 360 0 0 {name=p388 lab=sl4}
C {devices/opin.sym} 3030 400 0 0 {name=p389 lab=sl5}
C {devices/opin.sym} 3030 440 0 0 {name=p390 lab=sl6}
C {devices/opin.sym} 3030 480 0 0 {name=p391 lab=sl7}
C {devices/opin.sym} 3030 520 0 0 {name=p392 lab=sl8}
C {devices/opin.sym} 3030 560 0 0 {name=p393 lab=sl9}
C {devices/opin.sym} 3030 600 0 0 {name=p394 lab=sl10}
C {devices/opin.sym} 3030 640 0 0 {name=p395 lab=sl11}
C {devices/opin.sym} 3030 680 0 0 {name=p396 lab=sl12}
C {devices/opin.sym} 3030 720 0 0 {name=p397 lab=sl13}
C {devices/opin.sym} 3030 760 0 0 {name=p398 lab=sl14}
C {devices/opin.sym} 3030 800 0 0 {name=p399 lab=sl15}
C {rf_csstage.sym} 100 0 0 0 {name=xs0}
C {devices/lab_pin.sym} 20 40 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 180 40 0 1 {name=l2 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 20 60 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 80 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l5 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 140 0 1 {name=l6 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 420 0 0 0 {name=xs1}
C {devices/lab_pin.sym} 340 40 0 0 {name=l7 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 500 40 0 1 {name=l8 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 340 60 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 340 80 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l11 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 420 140 0 1 {name=l12 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 740 0 0 0 {name=xs2}
C {devices/lab_pin.sym} 660 40 0 0 {name=l13 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 820 40 0 1 {name=l14 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 660 60 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 660 80 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 740 -20 0 1 {name=l17 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 740 140 0 1 {name=l18 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 1060 0 0 0 {name=xs3}
C {devices/lab_pin.sym} 980 40 0 0 {name=l19 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1140 40 0 1 {name=l20 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 980 60 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 980 80 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1060 -20 0 1 {name=l23 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1060 140 0 1 {name=l24 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 1380 0 0 0 {name=xs4}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l25 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1460 40 0 1 {name=l26 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1300 80 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1380 -20 0 1 {name=l29 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1380 140 0 1 {name=l30 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 1700 0 0 0 {name=xs5}
C {devices/lab_pin.sym} 1620 40 0 0 {name=l31 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1780 40 0 1 {name=l32 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1620 60 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 80 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 -20 0 1 {name=l35 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l36 sig_type=std_logic lab=vgnd}
C {rf_csinv_ng.sym} 2020 0 0 0 {name=xg6}
C {devices/lab_pin.sym} 1940 40 0 0 {name=l37 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 2100 40 0 1 {name=l38 sig_type=std_logic lab=m6}
C {devices/lab_pin.sym} 1940 100 0 0 {name=lh1 sig_type=std_logic lab=en6}
C {rf_csinv_p.sym} -600 0 0 0 {name=xp6}
C {devices/lab_pin.sym} -680 40 0 0 {name=lh2 sig_type=std_logic lab=m6}
C {devices/lab_pin.sym} -520 40 0 1 {name=lh3 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} -680 60 0 0 {name=lh4 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -680 80 0 0 {name=lh5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -600 -20 0 1 {name=lh6 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} -600 140 0 1 {name=lh7 sig_type=std_logic lab=vgnd}
T {stage 6 runs for codes 6 and up, stage 8 for 8 and up} -700 -380 0 0 0.3 0.3 {}
C {rf_nand2.sym} -600 -300 0 0 {name=xe1}
C {devices/lab_pin.sym} -680 -280 0 0 {name=lh8 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} -680 -260 0 0 {name=lh9 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -520 -280 0 1 {name=lh10 sig_type=std_logic lab=c12b}
C {devices/lab_pin.sym} -600 -320 0 1 {name=lh11 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} -600 -200 0 1 {name=lh12 sig_type=std_logic lab=vgnd}
C {rf_nand2.sym} -300 -300 0 0 {name=xe2}
C {devices/lab_pin.sym} -380 -280 0 0 {name=lh13 sig_type=std_logic lab=c3b}
C {devices/lab_pin.sym} -380 -260 0 0 {name=lh14 sig_type=std_logic lab=c12b}
C {devices/lab_pin.sym} -220 -280 0 1 {name=lh15 sig_type=std_logic lab=en6}
C {devices/lab_pin.sym} -300 -320 0 1 {name=lh16 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} -300 -200 0 1 {name=lh17 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1940 60 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1940 80 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2020 -20 0 1 {name=l41 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2020 140 0 1 {name=l42 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 2340 0 0 0 {name=xs7}
C {devices/lab_pin.sym} 2260 40 0 0 {name=l43 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 2420 40 0 1 {name=l44 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 2260 60 0 0 {name=l45 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2260 80 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2340 -20 0 1 {name=l47 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2340 140 0 1 {name=l48 sig_type=std_logic lab=vgnd}
C {rf_csinv_ng.sym} 100 260 0 0 {name=xg8}
C {devices/lab_pin.sym} 20 300 0 0 {name=l49 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 180 300 0 1 {name=l50 sig_type=std_logic lab=m8}
C {devices/lab_pin.sym} 20 360 0 0 {name=lg1 sig_type=std_logic lab=c3}
C {rf_csinv_p.sym} -600 260 0 0 {name=xp8}
C {devices/lab_pin.sym} -680 300 0 0 {name=lg2 sig_type=std_logic lab=m8}
C {devices/lab_pin.sym} -520 300 0 1 {name=lg3 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} -680 320 0 0 {name=lg4 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -680 340 0 0 {name=lg5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -600 240 0 1 {name=lg6 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} -600 400 0 1 {name=lg7 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 20 320 0 0 {name=l51 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 340 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 100 240 0 1 {name=l53 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 400 0 1 {name=l54 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 420 260 0 0 {name=xs9}
C {devices/lab_pin.sym} 340 300 0 0 {name=l55 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 500 300 0 1 {name=l56 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 340 320 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 340 340 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 240 0 1 {name=l59 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 420 400 0 1 {name=l60 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 740 260 0 0 {name=xs10}
C {devices/lab_pin.sym} 660 300 0 0 {name=l61 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 820 300 0 1 {name=l62 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 660 320 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 660 340 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 740 240 0 1 {name=l65 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 740 400 0 1 {name=l66 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 1060 260 0 0 {name=xs11}
C {devices/lab_pin.sym} 980 300 0 0 {name=l67 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 1140 300 0 1 {name=l68 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 980 320 0 0 {name=l69 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 980 340 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l71 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l72 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 1380 260 0 0 {name=xs12}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l73 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 1460 300 0 1 {name=l74 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 1300 320 0 0 {name=l75 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1300 340 0 0 {name=l76 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1380 240 0 1 {name=l77 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l78 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 1700 260 0 0 {name=xs13}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l79 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 1780 300 0 1 {name=l80 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l81 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 340 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l83 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l84 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 2020 260 0 0 {name=xs14}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l85 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 2100 300 0 1 {name=l86 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 1940 320 0 0 {name=l87 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1940 340 0 0 {name=l88 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2020 240 0 1 {name=l89 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l90 sig_type=std_logic lab=vgnd}
C {rf_csstage.sym} 2340 260 0 0 {name=xs15}
C {devices/lab_pin.sym} 2260 300 0 0 {name=l91 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l92 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 2260 320 0 0 {name=l93 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2260 340 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2340 240 0 1 {name=l95 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2340 400 0 1 {name=l96 sig_type=std_logic lab=vgnd}
C {rf_csinv_n.sym} 2660 260 0 0 {name=xdum}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l97 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 2740 300 0 1 {name=l98 sig_type=std_logic lab=tdum}
C {devices/lab_pin.sym} 2580 320 0 0 {name=l99 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2580 340 0 0 {name=l100 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2660 240 0 1 {name=l101 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2660 400 0 1 {name=l102 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 100 650 0 0 {name=xb0}
C {devices/lab_pin.sym} 140 650 0 1 {name=l103 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 60 650 0 0 {name=l104 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 100 610 0 1 {name=l105 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 690 0 1 {name=l106 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 420 650 0 0 {name=xb1}
C {devices/lab_pin.sym} 460 650 0 1 {name=l107 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 380 650 0 0 {name=l108 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 420 610 0 1 {name=l109 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 420 690 0 1 {name=l110 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 740 650 0 0 {name=xb2}
C {devices/lab_pin.sym} 780 650 0 1 {name=l111 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 700 650 0 0 {name=l112 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 740 610 0 1 {name=l113 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 740 690 0 1 {name=l114 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 1060 650 0 0 {name=xb3}
C {devices/lab_pin.sym} 1100 650 0 1 {name=l115 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l116 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l117 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l118 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 1380 650 0 0 {name=xb4}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l119 sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 1340 650 0 0 {name=l120 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1380 610 0 1 {name=l121 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1380 690 0 1 {name=l122 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 1700 650 0 0 {name=xb5}
C {devices/lab_pin.sym} 1740 650 0 1 {name=l123 sig_type=std_logic lab=tb5}
C {devices/lab_pin.sym} 1660 650 0 0 {name=l124 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l125 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l126 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 2020 650 0 0 {name=xb6}
C {devices/lab_pin.sym} 2060 650 0 1 {name=l127 sig_type=std_logic lab=tb6}
C {devices/lab_pin.sym} 1980 650 0 0 {name=l128 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 2020 610 0 1 {name=l129 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l130 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 2340 650 0 0 {name=xb7}
C {devices/lab_pin.sym} 2380 650 0 1 {name=l131 sig_type=std_logic lab=tb7}
C {devices/lab_pin.sym} 2300 650 0 0 {name=l132 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 2340 610 0 1 {name=l133 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2340 690 0 1 {name=l134 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 100 810 0 0 {name=xb8}
C {devices/lab_pin.sym} 140 810 0 1 {name=l135 sig_type=std_logic lab=tb8}
C {devices/lab_pin.sym} 60 810 0 0 {name=l136 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 100 770 0 1 {name=l137 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 850 0 1 {name=l138 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 420 810 0 0 {name=xb9}
C {devices/lab_pin.sym} 460 810 0 1 {name=l139 sig_type=std_logic lab=tb9}
C {devices/lab_pin.sym} 380 810 0 0 {name=l140 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 420 770 0 1 {name=l141 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 420 850 0 1 {name=l142 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 740 810 0 0 {name=xb10}
C {devices/lab_pin.sym} 780 810 0 1 {name=l143 sig_type=std_logic lab=tb10}
C {devices/lab_pin.sym} 700 810 0 0 {name=l144 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 740 770 0 1 {name=l145 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 740 850 0 1 {name=l146 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 1060 810 0 0 {name=xb11}
C {devices/lab_pin.sym} 1100 810 0 1 {name=l147 sig_type=std_logic lab=tb11}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l148 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l149 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1060 850 0 1 {name=l150 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 1380 810 0 0 {name=xb12}
C {devices/lab_pin.sym} 1420 810 0 1 {name=l151 sig_type=std_logic lab=tb12}
C {devices/lab_pin.sym} 1340 810 0 0 {name=l152 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 1380 770 0 1 {name=l153 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1380 850 0 1 {name=l154 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 1700 810 0 0 {name=xb13}
C {devices/lab_pin.sym} 1740 810 0 1 {name=l155 sig_type=std_logic lab=tb13}
C {devices/lab_pin.sym} 1660 810 0 0 {name=l156 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l157 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l158 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 2020 810 0 0 {name=xb14}
C {devices/lab_pin.sym} 2060 810 0 1 {name=l159 sig_type=std_logic lab=tb14}
C {devices/lab_pin.sym} 1980 810 0 0 {name=l160 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l161 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l162 sig_type=std_logic lab=vgnd}
C {rf_invtap.sym} 2340 810 0 0 {name=xb15}
C {devices/lab_pin.sym} 2380 810 0 1 {name=l163 sig_type=std_logic lab=tb15}
C {devices/lab_pin.sym} 2300 810 0 0 {name=l164 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 2340 770 0 1 {name=l165 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2340 850 0 1 {name=l166 sig_type=std_logic lab=vgnd}
C {rf_tgmux.sym} 100 1150 0 0 {name=xm10}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l167 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l168 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l169 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l170 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 180 1190 0 1 {name=l171 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 100 1130 0 1 {name=l172 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 1310 0 1 {name=l173 sig_type=std_logic lab=vgnd}
C {rf_tgmux.sym} 100 1350 0 0 {name=xm11}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l174 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l175 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l176 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l177 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 180 1390 0 1 {name=l178 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 100 1330 0 1 {name=l179 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 1510 0 1 {name=l180 sig_type=std_logic lab=vgnd}
C {rf_tgmux.sym} 100 1550 0 0 {name=xm12}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l181 sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l182 sig_type=std_logic lab=tb5}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l183 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l184 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 180 1590 0 1 {name=l185 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 100 1530 0 1 {name=l186 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 1710 0 1 {name=l187 sig_type=std_logic lab=vgnd}
C {rf_tgmux.sym} 100 1750 0 0 {name=xm13}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l188 sig_type=std_logic lab=tb6}
C {devices/lab_pin.sym} 20 1810 0 0 {name=l189 sig_type=std_logic lab=tb7}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l190 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l191 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 180 1790 0 1 {name=l192 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 100 1730 0 1 {name=l193 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 1910 0 1 {name=l194 sig_type=std_logic lab=vgnd}
C {rf_tgmux.sym} 100 1950 0 0 {name=xm14}
C {devices/lab_pin.sym} 20 1990 0 0 {name=l195 sig_type=std_logic lab=tb8}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l196 sig_type=std_logic lab=tb9}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l197 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l198 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 180 1990 0 1 {name=l199 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 100 1930 0 1 {name=l200 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 2110 0 1 {name=l201 sig_type=std_logic lab=vgnd}
C {rf_tgmux.sym} 100 2150 0 0 {name=xm15}
C {devices/lab_pin.sym} 20 2190 0 0 {name=l202 sig_type=std_logic lab=tb10}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l203 sig_type=std_logic lab=tb11}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l204 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 20 2250 0 0 {name=l205 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 180 2190 0 1 {name=l206 sig_type=std_logic lab=u5}
C {devices/lab_pin.sym} 100 2130 0 1 {name=l207 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 2310 0 1 {name=l208 sig_type=std_logic lab=vgnd}
C {rf_tgmux.sym} 100 2350 0 0 {name=xm16}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l209 sig_type=std_logic lab=tb12}
C {devices/lab_pin.sym} 20 2410 0 0 {name=l210 sig_type=std_logic lab=tb13}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l211 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l212 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 180 2390 0 1 {name=l213 sig_type=std_logic lab=u6}
C {devices/lab_pin.sym} 100 2330 0 1 {name=l214 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 2510 0 1 {name=l215 sig_type=std_logic lab=vgnd}
C {rf_tgmux.sym} 100 2550 0 0 {name=xm17}
C {devices/lab_pin.sym} 20 2590 0 0 {name=l216 sig_type=std_logic lab=tb14}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l217 sig_type=std_logic lab=tb15}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l218 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 20 2650 0 0 {name=l219 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 180 2590 0 1 {name=l220 sig_type=std_logic lab=u7}
C {devices/lab_pin.sym} 100 2530 0 1 {name=l221 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 100 2710 0 1 {name=l222 sig_type=std_logic lab=vgnd}
C {rf_tgmux.sym} 450 1250 0 0 {name=xm20}
C {devices/lab_pin.sym} 370 1290 0 0 {name=l223 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 370 1310 0 0 {name=l224 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 370 1330 0 0 {name=l225 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 370 1350 0 0 {name=l226 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 530 1290 0 1 {name=l227 sig_type=std_logic lab=v0}
C {devices/lab_pin.sym} 450 1230 0 1 {name=l228 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 450 1410 0 1 {name=l229 sig_type=std_logic lab=vgnd}
C {rf_tgmux.sym} 450 1650 0 0 {name=xm21}
C {devices/lab_pin.sym} 370 1690 0 0 {name=l230 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 370 1710 0 0 {name=l231 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 370 1730 0 0 {name=l232 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 370 1750 0 0 {name=l233 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 530 1690 0 1 {name=l234 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 450 1630 0 1 {name=l235 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 450 1810 0 1 {name=l236 sig_type=std_logic lab=vgnd}
C {rf_tgmux.sym} 450 2050 0 0 {name=xm22}
C {devices/lab_pin.sym} 370 2090 0 0 {name=l237 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 370 2110 0 0 {name=l238 sig_type=std_logic lab=u5}
C {devices/lab_pin.sym} 370 2130 0 0 {name=l239 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 370 2150 0 0 {name=l240 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 530 2090 0 1 {name=l241 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 450 2030 0 1 {name=l242 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 450 2210 0 1 {name=l243 sig_type=std_logic lab=vgnd}
C {rf_tgmux.sym} 450 2450 0 0 {name=xm23}
C {devices/lab_pin.sym} 370 2490 0 0 {name=l244 sig_type=std_logic lab=u6}
C {devices/lab_pin.sym} 370 2510 0 0 {name=l245 sig_type=std_logic lab=u7}
C {devices/lab_pin.sym} 370 2530 0 0 {name=l246 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 370 2550 0 0 {name=l247 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 530 2490 0 1 {name=l248 sig_type=std_logic lab=v3}
C {devices/lab_pin.sym} 450 2430 0 1 {name=l249 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 450 2610 0 1 {name=l250 sig_type=std_logic lab=vgnd}
C {rf_invm.sym} 780 1280 0 0 {name=xi0}
C {devices/lab_pin.sym} 820 1280 0 1 {name=l251 sig_type=std_logic lab=vb0}
C {devices/lab_pin.sym} 740 1280 0 0 {name=l252 sig_type=std_logic lab=v0}
C {devices/lab_pin.sym} 780 1240 0 1 {name=l253 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 780 1320 0 1 {name=l254 sig_type=std_logic lab=vgnd}
C {rf_invm.sym} 780 1680 0 0 {name=xi1}
C {devices/lab_pin.sym} 820 1680 0 1 {name=l255 sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 740 1680 0 0 {name=l256 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 780 1640 0 1 {name=l257 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 780 1720 0 1 {name=l258 sig_type=std_logic lab=vgnd}
C {rf_invm.sym} 780 2080 0 0 {name=xi2}
C {devices/lab_pin.sym} 820 2080 0 1 {name=l259 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 740 2080 0 0 {name=l260 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 780 2040 0 1 {name=l261 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 780 2120 0 1 {name=l262 sig_type=std_logic lab=vgnd}
C {rf_invm.sym} 780 2480 0 0 {name=xi3}
C {devices/lab_pin.sym} 820 2480 0 1 {name=l263 sig_type=std_logic lab=vb3}
C {devices/lab_pin.sym} 740 2480 0 0 {name=l264 sig_type=std_logic lab=v3}
C {devices/lab_pin.sym} 780 2440 0 1 {name=l265 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 780 2520 0 1 {name=l266 sig_type=std_logic lab=vgnd}
C {rf_tgmux.sym} 1080 1450 0 0 {name=xm30}
C {devices/lab_pin.sym} 1000 1490 0 0 {name=l267 sig_type=std_logic lab=vb0}
C {devices/lab_pin.sym} 1000 1510 0 0 {name=l268 sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l269 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1000 1550 0 0 {name=l270 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 1160 1490 0 1 {name=l271 sig_type=std_logic lab=w0}
C {devices/lab_pin.sym} 1080 1430 0 1 {name=l272 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1080 1610 0 1 {name=l273 sig_type=std_logic lab=vgnd}
C {rf_tgmux.sym} 1080 2250 0 0 {name=xm31}
C {devices/lab_pin.sym} 1000 2290 0 0 {name=l274 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 1000 2310 0 0 {name=l275 sig_type=std_logic lab=vb3}
C {devices/lab_pin.sym} 1000 2330 0 0 {name=l276 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1000 2350 0 0 {name=l277 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 1160 2290 0 1 {name=l278 sig_type=std_logic lab=w1}
C {devices/lab_pin.sym} 1080 2230 0 1 {name=l279 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1080 2410 0 1 {name=l280 sig_type=std_logic lab=vgnd}
C {rf_tgmux.sym} 1430 1850 0 0 {name=xm40}
C {devices/lab_pin.sym} 1350 1890 0 0 {name=l281 sig_type=std_logic lab=w0}
C {devices/lab_pin.sym} 1350 1910 0 0 {name=l282 sig_type=std_logic lab=w1}
C {devices/lab_pin.sym} 1350 1930 0 0 {name=l283 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 1350 1950 0 0 {name=l284 sig_type=std_logic lab=c3b}
C {devices/lab_pin.sym} 1510 1890 0 1 {name=l285 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1430 1830 0 1 {name=l286 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1430 2010 0 1 {name=l287 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1920 1100 0 1 {name=l288 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1960 1220 0 1 {name=l289 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 1960 1360 0 1 {name=l290 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 1920 1480 0 1 {name=l291 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1990 1150 0 1 {name=l292 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 1990 1290 0 1 {name=l293 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1990 1430 0 1 {name=l294 sig_type=std_logic lab=vgnd}
C {devices/lab_pin.sym} 1840 1220 0 0 {name=l295 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1840 1430 0 0 {name=l296 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2220 1100 0 1 {name=l297 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l298 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2290 1150 0 1 {name=l299 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2140 1150 0 0 {name=l300 sig_type=std_logic lab=clk}
C {rf_invl2.sym} 2650 1150 0 0 {name=xmi}
C {devices/lab_pin.sym} 2690 1150 0 1 {name=l301 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 2610 1150 0 0 {name=l302 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2650 1110 0 1 {name=l303 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2650 1190 0 1 {name=l304 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2650 1300 0 0 {name=xl0}
C {devices/lab_pin.sym} 2690 1300 0 1 {name=l305 sig_type=std_logic lab=sl0}
C {devices/lab_pin.sym} 2610 1300 0 0 {name=l306 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2650 1260 0 1 {name=l307 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2650 1340 0 1 {name=l308 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2650 1450 0 0 {name=xl1}
C {devices/lab_pin.sym} 2690 1450 0 1 {name=l309 sig_type=std_logic lab=sl1}
C {devices/lab_pin.sym} 2610 1450 0 0 {name=l310 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2650 1410 0 1 {name=l311 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2650 1490 0 1 {name=l312 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2650 1600 0 0 {name=xl2}
C {devices/lab_pin.sym} 2690 1600 0 1 {name=l313 sig_type=std_logic lab=sl2}
C {devices/lab_pin.sym} 2610 1600 0 0 {name=l314 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2650 1560 0 1 {name=l315 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2650 1640 0 1 {name=l316 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2650 1750 0 0 {name=xl3}
C {devices/lab_pin.sym} 2690 1750 0 1 {name=l317 sig_type=std_logic lab=sl3}
C {devices/lab_pin.sym} 2610 1750 0 0 {name=l318 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2650 1710 0 1 {name=l319 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2650 1790 0 1 {name=l320 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2650 1900 0 0 {name=xl4}
C {devices/lab_pin.sym} 2690 1900 0 1 {name=l321 sig_type=std_logic lab=sl4}
C {devices/lab_pin.sym} 2610 1900 0 0 {name=l322 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2650 1860 0 1 {name=l323 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2650 1940 0 1 {name=l324 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2650 2050 0 0 {name=xl5}
C {devices/lab_pin.sym} 2690 2050 0 1 {name=l325 sig_type=std_logic lab=sl5}
C {devices/lab_pin.sym} 2610 2050 0 0 {name=l326 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2650 2010 0 1 {name=l327 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2650 2090 0 1 {name=l328 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2650 2200 0 0 {name=xl6}
C {devices/lab_pin.sym} 2690 2200 0 1 {name=l329 sig_type=std_logic lab=sl6}
C {devices/lab_pin.sym} 2610 2200 0 0 {name=l330 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2650 2160 0 1 {name=l331 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2650 2240 0 1 {name=l332 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2650 2350 0 0 {name=xl7}
C {devices/lab_pin.sym} 2690 2350 0 1 {name=l333 sig_type=std_logic lab=sl7}
C {devices/lab_pin.sym} 2610 2350 0 0 {name=l334 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2650 2310 0 1 {name=l335 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2650 2390 0 1 {name=l336 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2900 1150 0 0 {name=xl8}
C {devices/lab_pin.sym} 2940 1150 0 1 {name=l337 sig_type=std_logic lab=sl8}
C {devices/lab_pin.sym} 2860 1150 0 0 {name=l338 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2900 1110 0 1 {name=l339 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2900 1190 0 1 {name=l340 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2900 1300 0 0 {name=xl9}
C {devices/lab_pin.sym} 2940 1300 0 1 {name=l341 sig_type=std_logic lab=sl9}
C {devices/lab_pin.sym} 2860 1300 0 0 {name=l342 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2900 1260 0 1 {name=l343 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2900 1340 0 1 {name=l344 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2900 1450 0 0 {name=xl10}
C {devices/lab_pin.sym} 2940 1450 0 1 {name=l345 sig_type=std_logic lab=sl10}
C {devices/lab_pin.sym} 2860 1450 0 0 {name=l346 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2900 1410 0 1 {name=l347 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2900 1490 0 1 {name=l348 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2900 1600 0 0 {name=xl11}
C {devices/lab_pin.sym} 2940 1600 0 1 {name=l349 sig_type=std_logic lab=sl11}
C {devices/lab_pin.sym} 2860 1600 0 0 {name=l350 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2900 1560 0 1 {name=l351 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2900 1640 0 1 {name=l352 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2900 1750 0 0 {name=xl12}
C {devices/lab_pin.sym} 2940 1750 0 1 {name=l353 sig_type=std_logic lab=sl12}
C {devices/lab_pin.sym} 2860 1750 0 0 {name=l354 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2900 1710 0 1 {name=l355 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2900 1790 0 1 {name=l356 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2900 1900 0 0 {name=xl13}
C {devices/lab_pin.sym} 2940 1900 0 1 {name=l357 sig_type=std_logic lab=sl13}
C {devices/lab_pin.sym} 2860 1900 0 0 {name=l358 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2900 1860 0 1 {name=l359 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2900 1940 0 1 {name=l360 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2900 2050 0 0 {name=xl14}
C {devices/lab_pin.sym} 2940 2050 0 1 {name=l361 sig_type=std_logic lab=sl14}
C {devices/lab_pin.sym} 2860 2050 0 0 {name=l362 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2900 2010 0 1 {name=l363 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2900 2090 0 1 {name=l364 sig_type=std_logic lab=vgnd}
C {rf_invl2.sym} 2900 2200 0 0 {name=xl15}
C {devices/lab_pin.sym} 2940 2200 0 1 {name=l365 sig_type=std_logic lab=sl15}
C {devices/lab_pin.sym} 2860 2200 0 0 {name=l366 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 2900 2160 0 1 {name=l367 sig_type=std_logic lab=vpwr}
C {devices/lab_pin.sym} 2900 2240 0 1 {name=l368 sig_type=std_logic lab=vgnd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1150 0 0 {name=np1
L=0.15
W=5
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
C {sky130_fd_pr/pfet_01v8.sym} 2200 1150 0 0 {name=np2
L=0.15
W=5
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 1290 0 0 {name=nn1
L=0.15
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 1430 0 0 {name=nn2
L=0.15
W=4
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
