v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clkgen.sch   Non-overlapping CDS phase generator
------------------------------------------------------------} 0 -820 0 0 0.3 0.3 {}
C {ipin.sym} -400 -680 0 0 {name=p1 lab=ROWCLK}
C {ipin.sym} -400 -640 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -600 0 0 {name=p3 lab=INIT}
C {iopin.sym} -400 -560 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -480 0 0 {name=p6 lab=VSS}
C {opin.sym} -400 -440 0 0 {name=p7 lab=PHA}
C {opin.sym} -400 -400 0 0 {name=p8 lab=PHAB}
C {opin.sym} -400 -360 0 0 {name=p9 lab=PHR}
C {opin.sym} -400 -320 0 0 {name=p10 lab=PHRB}
C {opin.sym} -400 -280 0 0 {name=p11 lab=PAZ}
C {opin.sym} -400 -240 0 0 {name=p12 lab=PAZB}
T {Clock gating on VDDD, VDDA stays quiet with EN low} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPAGATE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=ROWCLK}
C {lab_pin.sym} 20 -30 0 0 {name=l14 lab=VDDD}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=CLKN}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VDDD}
T {minimum LV gate} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPBGATE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 320 -30 0 0 {name=l18 lab=VDDD}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=CLKN}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=VDDD}
T {PMOS of GATE} 370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNAGATE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l21 lab=ROWCLK}
C {lab_pin.sym} 20 90 0 0 {name=l22 lab=CLKN}
C {lab_pin.sym} 20 150 0 0 {name=l23 lab=GATE_s}
C {lab_pin.sym} 20 120 0 0 {name=l24 lab=VSS}
T {series NMOS of GATE} 70 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNBGATE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 20 190 0 0 {name=l26 lab=GATE_s}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=VSS}
T {series NMOS of GATE} 70 210 0 0 0.2 0.2 {}
T {Level shifters} 0 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MLP1CLK l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l29 lab=CLKN}
C {lab_pin.sym} 20 290 0 0 {name=l30 lab=VDDD}
C {lab_pin.sym} 20 350 0 0 {name=l31 lab=CLK_AB}
C {lab_pin.sym} 20 320 0 0 {name=l32 lab=VDDD}
T {complement drive, 2x for mobility} 70 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MLN1CLK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=CLKN}
C {lab_pin.sym} 20 370 0 0 {name=l34 lab=CLK_AB}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {minimum LV pull-down} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=MLP2CLK l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 320 0 0 {name=l37 lab=CLK_AB}
C {lab_pin.sym} 420 290 0 0 {name=l38 lab=VDDD}
C {lab_pin.sym} 420 350 0 0 {name=l39 lab=CLK_AD}
C {lab_pin.sym} 420 320 0 0 {name=l40 lab=VDDD}
T {true drive, matches MLP1} 470 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MLN2CLK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l41 lab=CLK_AB}
C {lab_pin.sym} 420 370 0 0 {name=l42 lab=CLK_AD}
C {lab_pin.sym} 420 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=VSS}
T {matches MLN1} 470 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MN1CLK l=0.45u w=2.0u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l45 lab=CLK_AD}
C {lab_pin.sym} 20 670 0 0 {name=l46 lab=CLK_X1}
C {lab_pin.sym} 20 730 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l48 lab=VSS}
T {strong, 1.08 V gate at ss cold} 70 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MN2CLK l=0.45u w=2.0u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l49 lab=CLK_AB}
C {lab_pin.sym} 420 670 0 0 {name=l50 lab=CLK_X2}
C {lab_pin.sym} 420 730 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 420 700 0 0 {name=l52 lab=VSS}
T {matches MN1} 470 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP1CLK l=2.0u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l53 lab=CLK_X2}
C {lab_pin.sym} 20 570 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 20 630 0 0 {name=l55 lab=CLK_X1}
C {lab_pin.sym} 20 600 0 0 {name=l56 lab=VDDA}
T {weak load, long L, MN1 wins 3x at ss cold} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MP2CLK l=2.0u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l57 lab=CLK_X1}
C {lab_pin.sym} 420 570 0 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 420 630 0 0 {name=l59 lab=CLK_X2}
C {lab_pin.sym} 420 600 0 0 {name=l60 lab=VDDA}
T {matches MP1} 470 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MK1CLK l=2.0u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l61 lab=CLK_X2}
C {lab_pin.sym} 20 770 0 0 {name=l62 lab=CLK_X1}
C {lab_pin.sym} 20 830 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l64 lab=VSS}
T {keeper, holds state with VDDD at 0} 70 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MK2CLK l=2.0u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l65 lab=CLK_X1}
C {lab_pin.sym} 420 770 0 0 {name=l66 lab=CLK_X2}
C {lab_pin.sym} 420 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l68 lab=VSS}
T {matches MK1} 470 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MBP1CLK l=0.40u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l69 lab=CLK_X1}
C {lab_pin.sym} 820 570 0 0 {name=l70 lab=VDDA}
C {lab_pin.sym} 820 630 0 0 {name=l71 lab=CLKNH}
C {lab_pin.sym} 820 600 0 0 {name=l72 lab=VDDA}
T {Y buffer, 2x NMOS for symmetry} 870 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=MBN1CLK l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=l73 lab=CLK_X1}
C {lab_pin.sym} 820 670 0 0 {name=l74 lab=CLKNH}
C {lab_pin.sym} 820 730 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 820 700 0 0 {name=l76 lab=VSS}
T {light load on the latch node} 870 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MBP2CLK l=0.40u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l77 lab=CLK_X2}
C {lab_pin.sym} 1220 570 0 0 {name=l78 lab=VDDA}
C {lab_pin.sym} 1220 630 0 0 {name=l79 lab=CK}
C {lab_pin.sym} 1220 600 0 0 {name=l80 lab=VDDA}
T {YB buffer, matches MBP1} 1270 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=MBN2CLK l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l81 lab=CLK_X2}
C {lab_pin.sym} 1220 670 0 0 {name=l82 lab=CK}
C {lab_pin.sym} 1220 730 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 700 0 0 {name=l84 lab=VSS}
T {matches MBN1} 1270 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 320 0 0 {name=MLP1EN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 320 0 0 {name=l85 lab=EN}
C {lab_pin.sym} 2420 290 0 0 {name=l86 lab=VDDD}
C {lab_pin.sym} 2420 350 0 0 {name=l87 lab=EN_AB}
C {lab_pin.sym} 2420 320 0 0 {name=l88 lab=VDDD}
T {complement drive, 2x for mobility} 2470 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MLN1EN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 400 0 0 {name=l89 lab=EN}
C {lab_pin.sym} 2420 370 0 0 {name=l90 lab=EN_AB}
C {lab_pin.sym} 2420 430 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2420 400 0 0 {name=l92 lab=VSS}
T {minimum LV pull-down} 2470 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 320 0 0 {name=MLP2EN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 320 0 0 {name=l93 lab=EN_AB}
C {lab_pin.sym} 2820 290 0 0 {name=l94 lab=VDDD}
C {lab_pin.sym} 2820 350 0 0 {name=l95 lab=EN_AD}
C {lab_pin.sym} 2820 320 0 0 {name=l96 lab=VDDD}
T {true drive, matches MLP1} 2870 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MLN2EN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 400 0 0 {name=l97 lab=EN_AB}
C {lab_pin.sym} 2820 370 0 0 {name=l98 lab=EN_AD}
C {lab_pin.sym} 2820 430 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2820 400 0 0 {name=l100 lab=VSS}
T {matches MLN1} 2870 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 700 0 0 {name=MN1EN l=0.45u w=2.0u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 700 0 0 {name=l101 lab=EN_AD}
C {lab_pin.sym} 2420 670 0 0 {name=l102 lab=EN_X1}
C {lab_pin.sym} 2420 730 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 700 0 0 {name=l104 lab=VSS}
T {strong, 1.08 V gate at ss cold} 2470 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 700 0 0 {name=MN2EN l=0.45u w=2.0u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 700 0 0 {name=l105 lab=EN_AB}
C {lab_pin.sym} 2820 670 0 0 {name=l106 lab=EN_X2}
C {lab_pin.sym} 2820 730 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2820 700 0 0 {name=l108 lab=VSS}
T {matches MN1} 2870 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=MP1EN l=2.0u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 600 0 0 {name=l109 lab=EN_X2}
C {lab_pin.sym} 2420 570 0 0 {name=l110 lab=VDDA}
C {lab_pin.sym} 2420 630 0 0 {name=l111 lab=EN_X1}
C {lab_pin.sym} 2420 600 0 0 {name=l112 lab=VDDA}
T {weak load, long L, MN1 wins 3x at ss cold} 2470 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 600 0 0 {name=MP2EN l=2.0u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 600 0 0 {name=l113 lab=EN_X1}
C {lab_pin.sym} 2820 570 0 0 {name=l114 lab=VDDA}
C {lab_pin.sym} 2820 630 0 0 {name=l115 lab=EN_X2}
C {lab_pin.sym} 2820 600 0 0 {name=l116 lab=VDDA}
T {matches MP1} 2870 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 800 0 0 {name=MK1EN l=2.0u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 800 0 0 {name=l117 lab=EN_X2}
C {lab_pin.sym} 2420 770 0 0 {name=l118 lab=EN_X1}
C {lab_pin.sym} 2420 830 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2420 800 0 0 {name=l120 lab=VSS}
T {keeper, holds state with VDDD at 0} 2470 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 800 0 0 {name=MK2EN l=2.0u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 800 0 0 {name=l121 lab=EN_X1}
C {lab_pin.sym} 2820 770 0 0 {name=l122 lab=EN_X2}
C {lab_pin.sym} 2820 830 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 2820 800 0 0 {name=l124 lab=VSS}
T {matches MK1} 2870 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 600 0 0 {name=MBP1EN l=0.40u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 600 0 0 {name=l125 lab=EN_X1}
C {lab_pin.sym} 3220 570 0 0 {name=l126 lab=VDDA}
C {lab_pin.sym} 3220 630 0 0 {name=l127 lab=ENH}
C {lab_pin.sym} 3220 600 0 0 {name=l128 lab=VDDA}
T {Y buffer, 2x NMOS for symmetry} 3270 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 700 0 0 {name=MBN1EN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 700 0 0 {name=l129 lab=EN_X1}
C {lab_pin.sym} 3220 670 0 0 {name=l130 lab=ENH}
C {lab_pin.sym} 3220 730 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 3220 700 0 0 {name=l132 lab=VSS}
T {light load on the latch node} 3270 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 600 0 0 {name=MBP2EN l=0.40u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 600 0 0 {name=l133 lab=EN_X2}
C {lab_pin.sym} 3620 570 0 0 {name=l134 lab=VDDA}
C {lab_pin.sym} 3620 630 0 0 {name=l135 lab=ENHB}
C {lab_pin.sym} 3620 600 0 0 {name=l136 lab=VDDA}
T {YB buffer, matches MBP1} 3670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 700 0 0 {name=MBN2EN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 700 0 0 {name=l137 lab=EN_X2}
C {lab_pin.sym} 3620 670 0 0 {name=l138 lab=ENHB}
C {lab_pin.sym} 3620 730 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 3620 700 0 0 {name=l140 lab=VSS}
T {matches MBN1} 3670 690 0 0 0.2 0.2 {}
T {Autozero enable and clock complement} 0 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPAAZEN l=0.40u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l141 lab=ENHB}
C {lab_pin.sym} 20 970 0 0 {name=l142 lab=VDDA}
C {lab_pin.sym} 20 1030 0 0 {name=l143 lab=AZEN_s}
C {lab_pin.sym} 20 1000 0 0 {name=l144 lab=VDDA}
T {static, minimum size} 70 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MPBAZEN l=0.40u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l145 lab=INIT}
C {lab_pin.sym} 20 1070 0 0 {name=l146 lab=AZEN_s}
C {lab_pin.sym} 20 1130 0 0 {name=l147 lab=AZEN}
C {lab_pin.sym} 20 1100 0 0 {name=l148 lab=VDDA}
T {series PMOS of AZEN} 70 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1220 0 0 {name=MNAAZEN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1220 0 0 {name=l149 lab=ENHB}
C {lab_pin.sym} 20 1190 0 0 {name=l150 lab=AZEN}
C {lab_pin.sym} 20 1250 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 20 1220 0 0 {name=l152 lab=VSS}
T {NMOS of AZEN} 70 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1220 0 0 {name=MNBAZEN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1220 0 0 {name=l153 lab=INIT}
C {lab_pin.sym} 320 1190 0 0 {name=l154 lab=AZEN}
C {lab_pin.sym} 320 1250 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 320 1220 0 0 {name=l156 lab=VSS}
T {NMOS of AZEN} 370 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MPCKB l=0.40u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l157 lab=CK}
C {lab_pin.sym} 620 970 0 0 {name=l158 lab=VDDA}
C {lab_pin.sym} 620 1030 0 0 {name=l159 lab=CKB}
C {lab_pin.sym} 620 1000 0 0 {name=l160 lab=VDDA}
T {feeds NOR and NAND3} 670 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1120 0 0 {name=MNCKB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1120 0 0 {name=l161 lab=CK}
C {lab_pin.sym} 620 1090 0 0 {name=l162 lab=CKB}
C {lab_pin.sym} 620 1150 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 620 1120 0 0 {name=l164 lab=VSS}
T {NMOS half of CKB} 670 1110 0 0 0.2 0.2 {}
T {Cross-coupled phase gates} 0 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MPAR l=0.40u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l165 lab=CK}
C {lab_pin.sym} 20 1470 0 0 {name=l166 lab=VDDA}
C {lab_pin.sym} 20 1530 0 0 {name=l167 lab=R_s}
C {lab_pin.sym} 20 1500 0 0 {name=l168 lab=VDDA}
T {series PMOS 3x for rise} 70 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MPBR l=0.40u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l169 lab=AFB}
C {lab_pin.sym} 20 1570 0 0 {name=l170 lab=R_s}
C {lab_pin.sym} 20 1630 0 0 {name=l171 lab=RN}
C {lab_pin.sym} 20 1600 0 0 {name=l172 lab=VDDA}
T {series PMOS of R} 70 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1720 0 0 {name=MNAR l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1720 0 0 {name=l173 lab=CK}
C {lab_pin.sym} 20 1690 0 0 {name=l174 lab=RN}
C {lab_pin.sym} 20 1750 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 20 1720 0 0 {name=l176 lab=VSS}
T {NMOS of R} 70 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1720 0 0 {name=MNBR l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1720 0 0 {name=l177 lab=AFB}
C {lab_pin.sym} 320 1690 0 0 {name=l178 lab=RN}
C {lab_pin.sym} 320 1750 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 320 1720 0 0 {name=l180 lab=VSS}
T {NMOS of R} 370 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1500 0 0 {name=MPAA l=0.40u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1500 0 0 {name=l181 lab=CKB}
C {lab_pin.sym} 620 1470 0 0 {name=l182 lab=VDDA}
C {lab_pin.sym} 620 1530 0 0 {name=l183 lab=A_s}
C {lab_pin.sym} 620 1500 0 0 {name=l184 lab=VDDA}
T {matches R gate} 670 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1600 0 0 {name=MPBA l=0.40u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1600 0 0 {name=l185 lab=RFB}
C {lab_pin.sym} 620 1570 0 0 {name=l186 lab=A_s}
C {lab_pin.sym} 620 1630 0 0 {name=l187 lab=AN}
C {lab_pin.sym} 620 1600 0 0 {name=l188 lab=VDDA}
T {series PMOS of A} 670 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1720 0 0 {name=MNAA l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1720 0 0 {name=l189 lab=CKB}
C {lab_pin.sym} 620 1690 0 0 {name=l190 lab=AN}
C {lab_pin.sym} 620 1750 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 620 1720 0 0 {name=l192 lab=VSS}
T {NMOS of A} 670 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1720 0 0 {name=MNBA l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1720 0 0 {name=l193 lab=RFB}
C {lab_pin.sym} 920 1690 0 0 {name=l194 lab=AN}
C {lab_pin.sym} 920 1750 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 920 1720 0 0 {name=l196 lab=VSS}
T {NMOS of A} 970 1710 0 0 0.2 0.2 {}
T {Reset phase path, delayed so PAZ falls first} 0 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RLEAD w=0.5e-6 l=130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l197 lab=RN}
C {lab_pin.sym} 0 2030 0 0 {name=l198 lab=RNL}
T {about 70 kohm with 20 fF, sets PAZ lead} 30 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 2000 0 0 {name=CLEAD model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 1970 0 0 {name=l199 lab=RNL}
C {lab_pin.sym} 250 2030 0 0 {name=l200 lab=VSS}
T {MIM keeps the delay steady} 280 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2000 0 0 {name=MPRL l=0.8u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2000 0 0 {name=l201 lab=RNL}
C {lab_pin.sym} 620 1970 0 0 {name=l202 lab=VDDA}
C {lab_pin.sym} 620 2030 0 0 {name=l203 lab=R1}
C {lab_pin.sym} 620 2000 0 0 {name=l204 lab=VDDA}
T {long L limits crossover on the ramp} 670 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2120 0 0 {name=MNRL l=0.8u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2120 0 0 {name=l205 lab=RNL}
C {lab_pin.sym} 620 2090 0 0 {name=l206 lab=R1}
C {lab_pin.sym} 620 2150 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 620 2120 0 0 {name=l208 lab=VSS}
T {NMOS half of RL} 670 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2000 0 0 {name=MPPHR l=0.40u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2000 0 0 {name=l209 lab=R1}
C {lab_pin.sym} 1220 1970 0 0 {name=l210 lab=VDDA}
C {lab_pin.sym} 1220 2030 0 0 {name=l211 lab=PHR}
C {lab_pin.sym} 1220 2000 0 0 {name=l212 lab=VDDA}
T {100 fF load, edge under 2 ns} 1270 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2120 0 0 {name=MNPHR l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2120 0 0 {name=l213 lab=R1}
C {lab_pin.sym} 1220 2090 0 0 {name=l214 lab=PHR}
C {lab_pin.sym} 1220 2150 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1220 2120 0 0 {name=l216 lab=VSS}
T {NMOS half of PHR} 1270 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2000 0 0 {name=MPR2 l=0.40u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2000 0 0 {name=l217 lab=R1}
C {lab_pin.sym} 1820 1970 0 0 {name=l218 lab=VDDA}
C {lab_pin.sym} 1820 2030 0 0 {name=l219 lab=R2}
C {lab_pin.sym} 1820 2000 0 0 {name=l220 lab=VDDA}
T {complement pre-driver} 1870 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2120 0 0 {name=MNR2 l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2120 0 0 {name=l221 lab=R1}
C {lab_pin.sym} 1820 2090 0 0 {name=l222 lab=R2}
C {lab_pin.sym} 1820 2150 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1820 2120 0 0 {name=l224 lab=VSS}
T {NMOS half of R2} 1870 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2000 0 0 {name=MPPHRB l=0.40u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 2000 0 0 {name=l225 lab=R2}
C {lab_pin.sym} 2420 1970 0 0 {name=l226 lab=VDDA}
C {lab_pin.sym} 2420 2030 0 0 {name=l227 lab=PHRB}
C {lab_pin.sym} 2420 2000 0 0 {name=l228 lab=VDDA}
T {100 fF load, edge under 2 ns} 2470 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2120 0 0 {name=MNPHRB l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 2120 0 0 {name=l229 lab=R2}
C {lab_pin.sym} 2420 2090 0 0 {name=l230 lab=PHRB}
C {lab_pin.sym} 2420 2150 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 2420 2120 0 0 {name=l232 lab=VSS}
T {NMOS half of PHRB} 2470 2110 0 0 0.2 0.2 {}
T {Amplify phase path} 0 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2500 0 0 {name=MPA1 l=0.40u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2500 0 0 {name=l233 lab=AN}
C {lab_pin.sym} 20 2470 0 0 {name=l234 lab=VDDA}
C {lab_pin.sym} 20 2530 0 0 {name=l235 lab=A1}
C {lab_pin.sym} 20 2500 0 0 {name=l236 lab=VDDA}
T {pre-driver, sharp edge for low crossover} 70 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2620 0 0 {name=MNA1 l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2620 0 0 {name=l237 lab=AN}
C {lab_pin.sym} 20 2590 0 0 {name=l238 lab=A1}
C {lab_pin.sym} 20 2650 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 20 2620 0 0 {name=l240 lab=VSS}
T {NMOS half of A1} 70 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2500 0 0 {name=MPPHA l=0.40u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2500 0 0 {name=l241 lab=A1}
C {lab_pin.sym} 620 2470 0 0 {name=l242 lab=VDDA}
C {lab_pin.sym} 620 2530 0 0 {name=l243 lab=PHA}
C {lab_pin.sym} 620 2500 0 0 {name=l244 lab=VDDA}
T {100 fF load, edge under 2 ns} 670 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2620 0 0 {name=MNPHA l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2620 0 0 {name=l245 lab=A1}
C {lab_pin.sym} 620 2590 0 0 {name=l246 lab=PHA}
C {lab_pin.sym} 620 2650 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 620 2620 0 0 {name=l248 lab=VSS}
T {NMOS half of PHA} 670 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2500 0 0 {name=MPA2 l=0.40u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2500 0 0 {name=l249 lab=A1}
C {lab_pin.sym} 1220 2470 0 0 {name=l250 lab=VDDA}
C {lab_pin.sym} 1220 2530 0 0 {name=l251 lab=A2}
C {lab_pin.sym} 1220 2500 0 0 {name=l252 lab=VDDA}
T {complement pre-driver} 1270 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2620 0 0 {name=MNA2 l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2620 0 0 {name=l253 lab=A1}
C {lab_pin.sym} 1220 2590 0 0 {name=l254 lab=A2}
C {lab_pin.sym} 1220 2650 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 1220 2620 0 0 {name=l256 lab=VSS}
T {NMOS half of A2} 1270 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2500 0 0 {name=MPPHAB l=0.40u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2500 0 0 {name=l257 lab=A2}
C {lab_pin.sym} 1820 2470 0 0 {name=l258 lab=VDDA}
C {lab_pin.sym} 1820 2530 0 0 {name=l259 lab=PHAB}
C {lab_pin.sym} 1820 2500 0 0 {name=l260 lab=VDDA}
T {100 fF load, edge under 2 ns} 1870 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2620 0 0 {name=MNPHAB l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2620 0 0 {name=l261 lab=A2}
C {lab_pin.sym} 1820 2590 0 0 {name=l262 lab=PHAB}
C {lab_pin.sym} 1820 2650 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 1820 2620 0 0 {name=l264 lab=VSS}
T {NMOS half of PHAB} 1870 2610 0 0 0.2 0.2 {}
T {Non-overlap delays from the late output of each phase} 0 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=RAOFF w=0.5e-6 l=190e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l265 lab=PHAB}
C {lab_pin.sym} 0 3030 0 0 {name=l266 lab=AD}
T {about 100 kohm, shorter as the reset path adds the PAZ advance} 30 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 3000 0 0 {name=CAOFF model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 2970 0 0 {name=l267 lab=AD}
C {lab_pin.sym} 250 3030 0 0 {name=l268 lab=VSS}
T {MIM keeps the delay steady} 280 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3000 0 0 {name=MPAFB l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3000 0 0 {name=l269 lab=AD}
C {lab_pin.sym} 620 2970 0 0 {name=l270 lab=VDDA}
C {lab_pin.sym} 620 3030 0 0 {name=l271 lab=AFB}
C {lab_pin.sym} 620 3000 0 0 {name=l272 lab=VDDA}
T {long L limits crossover on the slow ramp} 670 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3120 0 0 {name=MNAFB l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3120 0 0 {name=l273 lab=AD}
C {lab_pin.sym} 620 3090 0 0 {name=l274 lab=AFB}
C {lab_pin.sym} 620 3150 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 620 3120 0 0 {name=l276 lab=VSS}
T {NMOS half of AFB} 670 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3000 0 0 {name=RROFF w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l277 lab=PHRB}
C {lab_pin.sym} 1200 3030 0 0 {name=l278 lab=RD}
T {about 160 kohm with 25 fF, low switched charge} 1230 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 3000 0 0 {name=CROFF model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1450 2970 0 0 {name=l279 lab=RD}
C {lab_pin.sym} 1450 3030 0 0 {name=l280 lab=VSS}
T {MIM keeps the delay steady} 1480 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3000 0 0 {name=MPRFB l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3000 0 0 {name=l281 lab=RD}
C {lab_pin.sym} 1820 2970 0 0 {name=l282 lab=VDDA}
C {lab_pin.sym} 1820 3030 0 0 {name=l283 lab=RFB}
C {lab_pin.sym} 1820 3000 0 0 {name=l284 lab=VDDA}
T {long L limits crossover on the slow ramp} 1870 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3120 0 0 {name=MNRFB l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3120 0 0 {name=l285 lab=RD}
C {lab_pin.sym} 1820 3090 0 0 {name=l286 lab=RFB}
C {lab_pin.sym} 1820 3150 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 1820 3120 0 0 {name=l288 lab=VSS}
T {NMOS half of RFB} 1870 3110 0 0 0.2 0.2 {}
T {Autozero phase, inside the reset phase} 0 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3500 0 0 {name=MPAAZ l=0.40u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3500 0 0 {name=l289 lab=PHR}
C {lab_pin.sym} 20 3470 0 0 {name=l290 lab=VDDA}
C {lab_pin.sym} 20 3530 0 0 {name=l291 lab=PAZN}
C {lab_pin.sym} 20 3500 0 0 {name=l292 lab=VDDA}
T {drives the PAZ driver} 70 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3500 0 0 {name=MPBAZ l=0.40u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3500 0 0 {name=l293 lab=CKB}
C {lab_pin.sym} 320 3470 0 0 {name=l294 lab=VDDA}
C {lab_pin.sym} 320 3530 0 0 {name=l295 lab=PAZN}
C {lab_pin.sym} 320 3500 0 0 {name=l296 lab=VDDA}
T {PMOS of AZ} 370 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3600 0 0 {name=MPCAZ l=0.40u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3600 0 0 {name=l297 lab=AZEN}
C {lab_pin.sym} 320 3570 0 0 {name=l298 lab=VDDA}
C {lab_pin.sym} 320 3630 0 0 {name=l299 lab=PAZN}
C {lab_pin.sym} 320 3600 0 0 {name=l300 lab=VDDA}
T {PMOS of AZ} 370 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3620 0 0 {name=MNAAZ l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3620 0 0 {name=l301 lab=PHR}
C {lab_pin.sym} 20 3590 0 0 {name=l302 lab=PAZN}
C {lab_pin.sym} 20 3650 0 0 {name=l303 lab=AZ_s}
C {lab_pin.sym} 20 3620 0 0 {name=l304 lab=VSS}
T {series NMOS of AZ} 70 3610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3720 0 0 {name=MNBAZ l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3720 0 0 {name=l305 lab=CKB}
C {lab_pin.sym} 20 3690 0 0 {name=l306 lab=AZ_s}
C {lab_pin.sym} 20 3750 0 0 {name=l307 lab=AZ_t}
C {lab_pin.sym} 20 3720 0 0 {name=l308 lab=VSS}
T {series NMOS of AZ} 70 3710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3820 0 0 {name=MNCAZ l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3820 0 0 {name=l309 lab=AZEN}
C {lab_pin.sym} 20 3790 0 0 {name=l310 lab=AZ_t}
C {lab_pin.sym} 20 3850 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 20 3820 0 0 {name=l312 lab=VSS}
T {series NMOS of AZ} 70 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3500 0 0 {name=MPPAZ l=0.40u w=4.0u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3500 0 0 {name=l313 lab=PAZN}
C {lab_pin.sym} 620 3470 0 0 {name=l314 lab=VDDA}
C {lab_pin.sym} 620 3530 0 0 {name=l315 lab=PAZ}
C {lab_pin.sym} 620 3500 0 0 {name=l316 lab=VDDA}
T {300 fF load, edge under 2 ns} 670 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3620 0 0 {name=MNPAZ l=0.45u w=2.0u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3620 0 0 {name=l317 lab=PAZN}
C {lab_pin.sym} 620 3590 0 0 {name=l318 lab=PAZ}
C {lab_pin.sym} 620 3650 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 620 3620 0 0 {name=l320 lab=VSS}
T {NMOS half of PAZ} 670 3610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3500 0 0 {name=MPZ1 l=0.40u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3500 0 0 {name=l321 lab=PAZN}
C {lab_pin.sym} 1220 3470 0 0 {name=l322 lab=VDDA}
C {lab_pin.sym} 1220 3530 0 0 {name=l323 lab=Z1}
C {lab_pin.sym} 1220 3500 0 0 {name=l324 lab=VDDA}
T {complement pre-driver} 1270 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3620 0 0 {name=MNZ1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3620 0 0 {name=l325 lab=PAZN}
C {lab_pin.sym} 1220 3590 0 0 {name=l326 lab=Z1}
C {lab_pin.sym} 1220 3650 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 1220 3620 0 0 {name=l328 lab=VSS}
T {NMOS half of Z1} 1270 3610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3500 0 0 {name=MPPAZB l=0.40u w=4.0u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3500 0 0 {name=l329 lab=Z1}
C {lab_pin.sym} 1820 3470 0 0 {name=l330 lab=VDDA}
C {lab_pin.sym} 1820 3530 0 0 {name=l331 lab=PAZB}
C {lab_pin.sym} 1820 3500 0 0 {name=l332 lab=VDDA}
T {300 fF load, edge under 2 ns} 1870 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3620 0 0 {name=MNPAZB l=0.45u w=2.0u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3620 0 0 {name=l333 lab=Z1}
C {lab_pin.sym} 1820 3590 0 0 {name=l334 lab=PAZB}
C {lab_pin.sym} 1820 3650 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 1820 3620 0 0 {name=l336 lab=VSS}
T {NMOS half of PAZB} 1870 3610 0 0 0.2 0.2 {}
