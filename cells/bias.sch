v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------} 0 -360 0 0 0.4 0.4 {}
T {bias.sch  constant-gm bias, IB trim DAC, VCM buffer} 0 -320 0 0 0.4 0.4 {}
T {--------------------------------------------------------------} 0 -280 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=EN_H}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ENB_H}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TRIM0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=TRIM3}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {opin.sym} -400 320 0 0 {name=p9 lab=IBN}
C {opin.sym} -400 360 0 0 {name=p10 lab=IBNC}
C {opin.sym} -400 400 0 0 {name=p11 lab=IBP}
C {opin.sym} -400 440 0 0 {name=p12 lab=IBPC}
C {opin.sym} -400 480 0 0 {name=p13 lab=IBST}
C {opin.sym} -400 520 0 0 {name=p14 lab=IBCOL}
C {opin.sym} -400 560 0 0 {name=p15 lab=VCM}
C {ipin.sym} -400 600 0 0 {name=p16 lab=VCMS}
T {constant-gm core} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 w=5u l=4u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VPG}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VNG}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {MP1 core mirror, 5 unit fingers} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MP2 w=5u l=4u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=VPG}
C {lab_pin.sym} 340 -30 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VPG}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDDA}
T {MP2 core diode, 2.5 uA} 280 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MN1 w=2u l=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=VNG}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=VNG}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {MN1 core diode, moderate inversion} 600 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MN2 w=8u l=4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=VNG}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=VPG}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VR}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {MN2 4x MN1 sets the gm ratio} 920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R1 w=0.5e-6 l=114e-6 b=0 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l17 lab=VR}
C {lab_pin.sym} 1280 30 0 1 {name=l18 lab=VSS}
T {R1 sets 2.5 uA core current} 1240 70 0 0 0.2 0.2 {}
T {start-up  MS2 lifts VST once the core conducts and MS1 stops injecting, so nothing flows at rest} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MS0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=ENB_H}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=VDDA}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=VSE}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=VDDA}
T {MS0 cuts the injector when off} -40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 300 0 0 {name=MS1 w=0.3u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 300 0 0 {name=l23 lab=VST}
C {lab_pin.sym} 340 270 0 1 {name=l24 lab=VSE}
C {lab_pin.sym} 340 330 0 1 {name=l25 lab=VNG}
C {lab_pin.sym} 340 300 0 1 {name=l26 lab=VDDA}
T {MS1 weak injector, little overshoot} 280 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 300 0 0 {name=MS2 w=4u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 300 0 0 {name=l27 lab=VPG}
C {lab_pin.sym} 660 270 0 1 {name=l28 lab=VDDA}
C {lab_pin.sym} 660 330 0 1 {name=l29 lab=VST}
C {lab_pin.sym} 660 300 0 1 {name=l30 lab=VDDA}
T {MS2 four units, lift VST fast} 600 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 300 0 0 {name=MS3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 300 0 0 {name=l31 lab=ENB_H}
C {lab_pin.sym} 980 270 0 1 {name=l32 lab=VST}
C {lab_pin.sym} 980 330 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 980 300 0 1 {name=l34 lab=VSS}
T {MS3 resets VST while off} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 300 0 0 {name=CS model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l35 lab=VST}
C {lab_pin.sym} 1280 330 0 1 {name=l36 lab=VSS}
T {CS holds VST low at power-up} 1240 370 0 0 0.2 0.2 {}
T {power-down} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MD1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l37 lab=EN_H}
C {lab_pin.sym} 20 570 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=VPG}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=VDDA}
T {MD1 parks PMOS gates at VDDA} -40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 600 0 0 {name=MD2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 600 0 0 {name=l41 lab=ENB_H}
C {lab_pin.sym} 340 570 0 1 {name=l42 lab=VNG}
C {lab_pin.sym} 340 630 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 340 600 0 1 {name=l44 lab=VSS}
T {MD2 parks NMOS gates at VSS} 280 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 600 0 0 {name=MD3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 600 0 0 {name=l45 lab=ENB_H}
C {lab_pin.sym} 660 570 0 1 {name=l46 lab=VIR}
C {lab_pin.sym} 660 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 660 600 0 1 {name=l48 lab=VSS}
T {MD3 parks the DAC gates} 600 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=MD4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 600 0 0 {name=l49 lab=ENB_H}
C {lab_pin.sym} 980 570 0 1 {name=l50 lab=VCD}
C {lab_pin.sym} 980 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 980 600 0 1 {name=l52 lab=VSS}
T {MD4 parks the follower gate} 920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 600 0 0 {name=MD5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 600 0 0 {name=l53 lab=EN_H}
C {lab_pin.sym} 1300 570 0 1 {name=l54 lab=VDDA}
C {lab_pin.sym} 1300 630 0 1 {name=l55 lab=VCE}
C {lab_pin.sym} 1300 600 0 1 {name=l56 lab=VDDA}
T {MD5 parks the CTAT mirror gates} 1240 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MD6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l57 lab=ENB_H}
C {lab_pin.sym} 1620 570 0 1 {name=l58 lab=VCM}
C {lab_pin.sym} 1620 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l60 lab=VSS}
T {MD6 drops VCM while off} 1560 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 600 0 0 {name=MD7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 600 0 0 {name=l61 lab=ENB_H}
C {lab_pin.sym} 1940 570 0 1 {name=l62 lab=VVB}
C {lab_pin.sym} 1940 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1940 600 0 1 {name=l64 lab=VSS}
T {MD7 parks the boost gate} 1880 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 600 0 0 {name=MD8 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 600 0 0 {name=l65 lab=ENB_H}
C {lab_pin.sym} 2260 570 0 1 {name=l66 lab=IBN}
C {lab_pin.sym} 2260 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2260 600 0 1 {name=l68 lab=VSS}
T {MD8 parks the OTA tail and sink gates} 2200 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 600 0 0 {name=MD9 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 600 0 0 {name=l69 lab=ENB_H}
C {lab_pin.sym} 2580 570 0 1 {name=l70 lab=IBNC}
C {lab_pin.sym} 2580 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2580 600 0 1 {name=l72 lab=VSS}
T {MD9 parks the OTA cascode gates} 2520 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 600 0 0 {name=MD10 w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 600 0 0 {name=l73 lab=EN_H}
C {lab_pin.sym} 2900 570 0 1 {name=l74 lab=VDDA}
C {lab_pin.sym} 2900 630 0 1 {name=l75 lab=IBP}
C {lab_pin.sym} 2900 600 0 1 {name=l76 lab=VDDA}
T {MD10 parks the OTA source gates} 2840 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 600 0 0 {name=MD11 w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 600 0 0 {name=l77 lab=EN_H}
C {lab_pin.sym} 3220 570 0 1 {name=l78 lab=VDDA}
C {lab_pin.sym} 3220 630 0 1 {name=l79 lab=IBPC}
C {lab_pin.sym} 3220 600 0 1 {name=l80 lab=VDDA}
T {MD11 parks the OTA cascode gates} 3160 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 600 0 0 {name=MD12 w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3500 600 0 0 {name=l81 lab=EN_H}
C {lab_pin.sym} 3540 570 0 1 {name=l82 lab=VDDA}
C {lab_pin.sym} 3540 630 0 1 {name=l83 lab=IBST}
C {lab_pin.sym} 3540 600 0 1 {name=l84 lab=VDDA}
T {MD12 parks the OTA boost bias gates} 3480 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 600 0 0 {name=MD13 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 600 0 0 {name=l85 lab=ENB_H}
C {lab_pin.sym} 3860 570 0 1 {name=l86 lab=IBCOL}
C {lab_pin.sym} 3860 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 3860 600 0 1 {name=l88 lab=VSS}
T {MD13 parks the column sink gates} 3800 670 0 0 0.2 0.2 {}
T {bias outputs} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MON1 w=10u l=4u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l89 lab=VPG}
C {lab_pin.sym} 20 870 0 1 {name=l90 lab=VDDA}
C {lab_pin.sym} 20 930 0 1 {name=l91 lab=IBN}
C {lab_pin.sym} 20 900 0 1 {name=l92 lab=VDDA}
T {MON1 2x core, 5 uA} -40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 900 0 0 {name=MON2 w=10u l=4u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 900 0 0 {name=l93 lab=VPG}
C {lab_pin.sym} 340 870 0 1 {name=l94 lab=VDDA}
C {lab_pin.sym} 340 930 0 1 {name=l95 lab=IBNC}
C {lab_pin.sym} 340 900 0 1 {name=l96 lab=VDDA}
T {MON2 2x core, 5 uA} 280 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 900 0 0 {name=MOC w=4u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 900 0 0 {name=l97 lab=VPG}
C {lab_pin.sym} 660 870 0 1 {name=l98 lab=VDDA}
C {lab_pin.sym} 660 930 0 1 {name=l99 lab=IBCOL}
C {lab_pin.sym} 660 900 0 1 {name=l100 lab=VDDA}
T {MOC 0.8x core, 2 uA} 600 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 900 0 0 {name=MOP1 w=3.88u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 900 0 0 {name=l101 lab=VNG}
C {lab_pin.sym} 980 870 0 1 {name=l102 lab=IBP}
C {lab_pin.sym} 980 930 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 980 900 0 1 {name=l104 lab=VSS}
T {MOP1 2x MN1 less 3 % for its high VDS} 920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 900 0 0 {name=MOP2 w=3.88u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 900 0 0 {name=l105 lab=VNG}
C {lab_pin.sym} 1300 870 0 1 {name=l106 lab=IBPC}
C {lab_pin.sym} 1300 930 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1300 900 0 1 {name=l108 lab=VSS}
T {MOP2 2x MN1 less 3 % for its high VDS} 1240 970 0 0 0.2 0.2 {}
T {CTAT branch} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MC1 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l109 lab=VPG}
C {lab_pin.sym} 20 1170 0 1 {name=l110 lab=VDDA}
C {lab_pin.sym} 20 1230 0 1 {name=l111 lab=VCD}
C {lab_pin.sym} 20 1200 0 1 {name=l112 lab=VDDA}
T {MC1 one unit biases MC2} -40 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1200 0 0 {name=MC2 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1200 0 0 {name=l113 lab=VCA}
C {lab_pin.sym} 340 1170 0 1 {name=l114 lab=VCD}
C {lab_pin.sym} 340 1230 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 340 1200 0 1 {name=l116 lab=VSS}
T {MC2 weak inversion for a steep VGS} 280 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1200 0 0 {name=MC3 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1200 0 0 {name=l117 lab=VCD}
C {lab_pin.sym} 660 1170 0 1 {name=l118 lab=VCE}
C {lab_pin.sym} 660 1230 0 1 {name=l119 lab=VCA}
C {lab_pin.sym} 660 1200 0 1 {name=l120 lab=VSS}
T {MC3 follower drives VGS across R2} 600 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1200 0 0 {name=R2 w=0.5e-6 l=195e-6 b=9 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 960 1170 0 1 {name=l121 lab=VCA}
C {lab_pin.sym} 960 1230 0 1 {name=l122 lab=VSS}
T {R2 VGS over 1 Mohm, rppd for its flat TC} 920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1200 0 0 {name=MC4 w=2u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1200 0 0 {name=l123 lab=VCE}
C {lab_pin.sym} 1300 1170 0 1 {name=l124 lab=VDDA}
C {lab_pin.sym} 1300 1230 0 1 {name=l125 lab=VCE}
C {lab_pin.sym} 1300 1200 0 1 {name=l126 lab=VDDA}
T {MC4 CTAT current diode} 1240 1270 0 0 0.2 0.2 {}
T {IB reference  MR4 and MK1 take their gate from VCD, one VGS above R2, so they need no bias branch} 0 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MR1 w=1.32u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l127 lab=VPG}
C {lab_pin.sym} 20 1470 0 1 {name=l128 lab=VDDA}
C {lab_pin.sym} 20 1530 0 1 {name=l129 lab=VIR}
C {lab_pin.sym} 20 1500 0 1 {name=l130 lab=VDDA}
T {MR1 PTAT share 0.66 uA, IB rises 0.09 %/K against the FVF} -40 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1500 0 0 {name=MR2 w=1.65u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1500 0 0 {name=l131 lab=VCE}
C {lab_pin.sym} 340 1470 0 1 {name=l132 lab=VDDA}
C {lab_pin.sym} 340 1530 0 1 {name=l133 lab=VIR}
C {lab_pin.sym} 340 1500 0 1 {name=l134 lab=VDDA}
T {MR2 CTAT share, 0.5 uA} 280 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1500 0 0 {name=MR4 w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1500 0 0 {name=l135 lab=VCD}
C {lab_pin.sym} 660 1470 0 1 {name=l136 lab=VIR}
C {lab_pin.sym} 660 1530 0 1 {name=l137 lab=VBR}
C {lab_pin.sym} 660 1500 0 1 {name=l138 lab=VSS}
T {MR4 cascode, 1/5 of MK1 for equal VDS} 600 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1500 0 0 {name=MR3 w=7.5u l=2u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1500 0 0 {name=l139 lab=VIR}
C {lab_pin.sym} 980 1470 0 1 {name=l140 lab=VBR}
C {lab_pin.sym} 980 1530 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 980 1500 0 1 {name=l142 lab=VSS}
T {MR3 15 DAC units, 1.14 uA} 920 1570 0 0 0.2 0.2 {}
T {IB DAC} 0 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MB0 w=22.5u l=2u ng=45 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l143 lab=VIR}
C {lab_pin.sym} 20 1770 0 1 {name=l144 lab=VB0}
C {lab_pin.sym} 20 1830 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l146 lab=VSS}
T {MB0 45 units, 0.6 share} -40 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1800 0 0 {name=MB1 w=2u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1800 0 0 {name=l147 lab=VIR}
C {lab_pin.sym} 340 1770 0 1 {name=l148 lab=VB1}
C {lab_pin.sym} 340 1830 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 340 1800 0 1 {name=l150 lab=VSS}
T {MB1 4 units, LSB} 280 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1800 0 0 {name=MB2 w=4u l=2u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1800 0 0 {name=l151 lab=VIR}
C {lab_pin.sym} 660 1770 0 1 {name=l152 lab=VB2}
C {lab_pin.sym} 660 1830 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 660 1800 0 1 {name=l154 lab=VSS}
T {MB2 8 units} 600 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1800 0 0 {name=MB3 w=8u l=2u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1800 0 0 {name=l155 lab=VIR}
C {lab_pin.sym} 980 1770 0 1 {name=l156 lab=VB3}
C {lab_pin.sym} 980 1830 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 980 1800 0 1 {name=l158 lab=VSS}
T {MB3 16 units} 920 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1800 0 0 {name=MB4 w=16u l=2u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1800 0 0 {name=l159 lab=VIR}
C {lab_pin.sym} 1300 1770 0 1 {name=l160 lab=VB4}
C {lab_pin.sym} 1300 1830 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 1300 1800 0 1 {name=l162 lab=VSS}
T {MB4 32 units, MSB} 1240 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1800 0 0 {name=MT0 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1800 0 0 {name=l163 lab=EN_H}
C {lab_pin.sym} 1620 1770 0 1 {name=l164 lab=VBS}
C {lab_pin.sym} 1620 1830 0 1 {name=l165 lab=VB0}
C {lab_pin.sym} 1620 1800 0 1 {name=l166 lab=VSS}
T {MT0 matches the bit switches} 1560 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1800 0 0 {name=MT1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1800 0 0 {name=l167 lab=TRIM0}
C {lab_pin.sym} 1940 1770 0 1 {name=l168 lab=VBS}
C {lab_pin.sym} 1940 1830 0 1 {name=l169 lab=VB1}
C {lab_pin.sym} 1940 1800 0 1 {name=l170 lab=VSS}
T {MT1 bit switch} 1880 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1800 0 0 {name=MT2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1800 0 0 {name=l171 lab=TRIM1}
C {lab_pin.sym} 2260 1770 0 1 {name=l172 lab=VBS}
C {lab_pin.sym} 2260 1830 0 1 {name=l173 lab=VB2}
C {lab_pin.sym} 2260 1800 0 1 {name=l174 lab=VSS}
T {MT2 bit switch} 2200 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 1800 0 0 {name=MT3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1800 0 0 {name=l175 lab=TRIM2}
C {lab_pin.sym} 2580 1770 0 1 {name=l176 lab=VBS}
C {lab_pin.sym} 2580 1830 0 1 {name=l177 lab=VB3}
C {lab_pin.sym} 2580 1800 0 1 {name=l178 lab=VSS}
T {MT3 bit switch} 2520 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 1800 0 0 {name=MT4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 1800 0 0 {name=l179 lab=TRIM3}
C {lab_pin.sym} 2900 1770 0 1 {name=l180 lab=VBS}
C {lab_pin.sym} 2900 1830 0 1 {name=l181 lab=VB4}
C {lab_pin.sym} 2900 1800 0 1 {name=l182 lab=VSS}
T {MT4 bit switch} 2840 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1800 0 0 {name=MK1 w=1.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 1800 0 0 {name=l183 lab=VCD}
C {lab_pin.sym} 3220 1770 0 1 {name=l184 lab=IBST}
C {lab_pin.sym} 3220 1830 0 1 {name=l185 lab=VBS}
C {lab_pin.sym} 3220 1800 0 1 {name=l186 lab=VSS}
T {MK1 shared cascode, small gate for a fast VCD} 3160 1870 0 0 0.2 0.2 {}
T {VCM divider and buffer  the divider switch sits at the top, so VMID rises from VSS and VCM never chases it from above. MV8 sources only while MV6 outruns MV7, for errors beyond about 0.12 V} 0 2020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MV0 w=8u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l187 lab=ENB_H}
C {lab_pin.sym} 20 2070 0 1 {name=l188 lab=VDDA}
C {lab_pin.sym} 20 2130 0 1 {name=l189 lab=VTOP}
C {lab_pin.sym} 20 2100 0 1 {name=l190 lab=VDDA}
T {MV0 wide so its drop stays small} -40 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2100 0 0 {name=R3 w=0.5e-6 l=160e-6 b=9 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 320 2070 0 1 {name=l191 lab=VTOP}
C {lab_pin.sym} 320 2130 0 1 {name=l192 lab=VMID}
T {R3 upper half, 2 uA} 280 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2100 0 0 {name=R4 w=0.5e-6 l=160e-6 b=9 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 640 2070 0 1 {name=l193 lab=VMID}
C {lab_pin.sym} 640 2130 0 1 {name=l194 lab=VSS}
T {R4 lower half} 600 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2100 0 0 {name=MV1 w=20u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2100 0 0 {name=l195 lab=VMID}
C {lab_pin.sym} 980 2070 0 1 {name=l196 lab=VVX}
C {lab_pin.sym} 980 2130 0 1 {name=l197 lab=VVT}
C {lab_pin.sym} 980 2100 0 1 {name=l198 lab=VSS}
T {MV1 input pair, weak inversion for gm} 920 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2100 0 0 {name=MV2 w=20u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2100 0 0 {name=l199 lab=VCMS}
C {lab_pin.sym} 1300 2070 0 1 {name=l200 lab=VCM}
C {lab_pin.sym} 1300 2130 0 1 {name=l201 lab=VVT}
C {lab_pin.sym} 1300 2100 0 1 {name=l202 lab=VSS}
T {MV2 input pair, weak inversion for gm, gate on sense pin VCMS} 1240 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2100 0 0 {name=MV3 w=4u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2100 0 0 {name=l203 lab=VVX}
C {lab_pin.sym} 1620 2070 0 1 {name=l204 lab=VDDA}
C {lab_pin.sym} 1620 2130 0 1 {name=l205 lab=VVX}
C {lab_pin.sym} 1620 2100 0 1 {name=l206 lab=VDDA}
T {MV3 load, short for a fast mirror pole} 1560 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 2100 0 0 {name=MV4 w=4u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2100 0 0 {name=l207 lab=VVX}
C {lab_pin.sym} 1940 2070 0 1 {name=l208 lab=VDDA}
C {lab_pin.sym} 1940 2130 0 1 {name=l209 lab=VCM}
C {lab_pin.sym} 1940 2100 0 1 {name=l210 lab=VDDA}
T {MV4 load, short for a fast mirror pole} 1880 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 2100 0 0 {name=MV5 w=6u l=2u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2100 0 0 {name=l211 lab=VNG}
C {lab_pin.sym} 2260 2070 0 1 {name=l212 lab=VVT}
C {lab_pin.sym} 2260 2130 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 2260 2100 0 1 {name=l214 lab=VSS}
T {MV5 15 uA tail slews 7 pF alone, short to spare the VNG line} 2200 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 2100 0 0 {name=MV6 w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2100 0 0 {name=l215 lab=VVX}
C {lab_pin.sym} 2580 2070 0 1 {name=l216 lab=VDDA}
C {lab_pin.sym} 2580 2130 0 1 {name=l217 lab=VVB}
C {lab_pin.sym} 2580 2100 0 1 {name=l218 lab=VDDA}
T {MV6 quarter of MV3 senses the drive} 2520 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 2100 0 0 {name=MV7 w=1.35u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 2100 0 0 {name=l219 lab=VNG}
C {lab_pin.sym} 2900 2070 0 1 {name=l220 lab=VVB}
C {lab_pin.sym} 2900 2130 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 2900 2100 0 1 {name=l222 lab=VSS}
T {MV7 0.9 of that quarter, dead zone} 2840 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 2100 0 0 {name=MV8 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 2100 0 0 {name=l223 lab=VVB}
C {lab_pin.sym} 3220 2070 0 1 {name=l224 lab=VDDA}
C {lab_pin.sym} 3220 2130 0 1 {name=l225 lab=VCM}
C {lab_pin.sym} 3220 2100 0 1 {name=l226 lab=VSS}
T {MV8 boost follower, off near balance} 3160 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3520 2100 0 0 {name=CV model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3520 2070 0 1 {name=l227 lab=VCM}
C {lab_pin.sym} 3520 2130 0 1 {name=l228 lab=VSS}
T {CV 1 pF reservoir for kicks} 3480 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3840 2100 0 0 {name=CB model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3840 2070 0 1 {name=l237 lab=VVB}
C {lab_pin.sym} 3840 2130 0 1 {name=l238 lab=VSS}
T {CB 0.5 pF keeps the boost loop slower than the VCM pole} 3800 2170 0 0 0.2 0.2 {}
T {wire loads} 0 2320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l229 lab=VPG}
C {lab_pin.sym} 0 2430 0 1 {name=l230 lab=VSS}
T {CW1 PMOS gate line across the cell} -40 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 2400 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l231 lab=VNG}
C {lab_pin.sym} 320 2430 0 1 {name=l232 lab=VSS}
T {CW2 NMOS gate line across the cell} 280 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 2400 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 2370 0 1 {name=l233 lab=VIR}
C {lab_pin.sym} 640 2430 0 1 {name=l234 lab=VSS}
T {CW3 DAC gate line} 600 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 2400 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 2370 0 1 {name=l235 lab=VCD}
C {lab_pin.sym} 960 2430 0 1 {name=l236 lab=VSS}
T {CW4 cascode gate line} 920 2470 0 0 0.2 0.2 {}
