v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------} -400 -480 0 0 0.4 0.4 {}
T {ota.sch  class-AB OTA with FVF output stage} -400 -440 0 0 0.4 0.4 {}
T {--------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -220 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -180 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=VCTRL}
C {opin.sym} -400 -100 0 0 {name=p6 lab=VCMREF}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=IBN}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=IBNC}
C {iopin.sym} -400 20 0 0 {name=p9 lab=IBP}
C {iopin.sym} -400 60 0 0 {name=p10 lab=IBPC}
C {iopin.sym} -400 100 0 0 {name=p11 lab=IBST}
C {ipin.sym} -400 140 0 0 {name=p12 lab=EN_H}
C {ipin.sym} -400 180 0 0 {name=p13 lab=ENB_H}
C {iopin.sym} -400 220 0 0 {name=p14 lab=VDDA}
C {iopin.sym} -400 260 0 0 {name=p15 lab=VDDO}
C {iopin.sym} -400 300 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB l=2.0u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IBN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=IBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IBN diode, 2 unit fingers} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MNCB l=2.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=IBNC}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=IBNC}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {IBNC diode, weak so sinks get 0.3 V} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MPB l=1.0u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=IBP}
C {lab_pin.sym} 740 -30 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=IBP}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VDDA}
T {IBP diode, 2 unit fingers} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MPCB l=1.1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=IBPC}
C {lab_pin.sym} 1100 -30 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=IBPC}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDDA}
T {IBPC diode, weak so sources get 0.3 V} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MSTB l=1.0u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 0 0 0 {name=l17 lab=IBST}
C {lab_pin.sym} 1460 -30 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=IBST}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=VDDA}
T {IBST diode, 2 fingers of IB/2} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MTAIL l=2.0u w=42u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=IBN}
C {lab_pin.sym} 20 270 0 1 {name=l22 lab=TAIL}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
T {tail 35 uA, 14 unit fingers} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 300 0 0 {name=MINP l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 300 0 0 {name=l25 lab=INP}
C {lab_pin.sym} 380 270 0 1 {name=l26 lab=FOLDP}
C {lab_pin.sym} 380 330 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 380 300 0 1 {name=l28 lab=VSS}
T {input, 17.5 uA near weak inversion} 300 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 300 0 0 {name=MINN l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 300 0 0 {name=l29 lab=INN}
C {lab_pin.sym} 740 270 0 1 {name=l30 lab=FOLDN}
C {lab_pin.sym} 740 330 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 740 300 0 1 {name=l32 lab=VSS}
T {input, 17.5 uA near weak inversion} 660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MESP l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l33 lab=IBN}
C {lab_pin.sym} 20 570 0 1 {name=l34 lab=FOLDP}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VSS}
T {escape half, wide for a low VGS} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 600 0 0 {name=MESN l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 600 0 0 {name=l37 lab=IBN}
C {lab_pin.sym} 380 570 0 1 {name=l38 lab=FOLDN}
C {lab_pin.sym} 380 630 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 380 600 0 1 {name=l40 lab=VSS}
T {escape half, wide for a low VGS} 300 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MFSP l=1.0u w=26u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l41 lab=IBP}
C {lab_pin.sym} 20 870 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 20 930 0 1 {name=l43 lab=FOLDP}
C {lab_pin.sym} 20 900 0 1 {name=l44 lab=VDDA}
T {folding source 32.5 uA, 13 units} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 900 0 0 {name=MFSN l=1.0u w=26u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 900 0 0 {name=l45 lab=IBP}
C {lab_pin.sym} 380 870 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 380 930 0 1 {name=l47 lab=FOLDN}
C {lab_pin.sym} 380 900 0 1 {name=l48 lab=VDDA}
T {folding source 32.5 uA, 13 units} 300 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 900 0 0 {name=MPCP l=0.5u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 900 0 0 {name=l49 lab=IBPC}
C {lab_pin.sym} 740 870 0 1 {name=l50 lab=FOLDP}
C {lab_pin.sym} 740 930 0 1 {name=l51 lab=GATEP}
C {lab_pin.sym} 740 900 0 1 {name=l52 lab=VDDA}
T {PMOS cascode, wide for gm, damps Cc pair} 660 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 900 0 0 {name=MPCN l=0.5u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 900 0 0 {name=l53 lab=IBPC}
C {lab_pin.sym} 1100 870 0 1 {name=l54 lab=FOLDN}
C {lab_pin.sym} 1100 930 0 1 {name=l55 lab=GATEN}
C {lab_pin.sym} 1100 900 0 1 {name=l56 lab=VDDA}
T {PMOS cascode, wide for gm, damps Cc pair} 1020 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MNCP l=0.5u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l57 lab=IBNC}
C {lab_pin.sym} 20 1170 0 1 {name=l58 lab=GATEP}
C {lab_pin.sym} 20 1230 0 1 {name=l59 lab=SINKP}
C {lab_pin.sym} 20 1200 0 1 {name=l60 lab=VSS}
T {NMOS cascode 20 uA, wide for gm} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1200 0 0 {name=MNCN l=0.5u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1200 0 0 {name=l61 lab=IBNC}
C {lab_pin.sym} 380 1170 0 1 {name=l62 lab=GATEN}
C {lab_pin.sym} 380 1230 0 1 {name=l63 lab=SINKN}
C {lab_pin.sym} 380 1200 0 1 {name=l64 lab=VSS}
T {NMOS cascode 20 uA, wide for gm} 300 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=MNSP l=2.0u w=24u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1200 0 0 {name=l65 lab=IBN}
C {lab_pin.sym} 740 1170 0 1 {name=l66 lab=SINKP}
C {lab_pin.sym} 740 1230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 740 1200 0 1 {name=l68 lab=VSS}
T {sink 20 uA, 8 unit fingers} 660 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1200 0 0 {name=MNSN l=2.0u w=24u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1200 0 0 {name=l69 lab=IBN}
C {lab_pin.sym} 1100 1170 0 1 {name=l70 lab=SINKN}
C {lab_pin.sym} 1100 1230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1100 1200 0 1 {name=l72 lab=VSS}
T {sink 20 uA, 8 unit fingers} 1020 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MCTL l=2.0u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l73 lab=VCTRL}
C {lab_pin.sym} 20 1470 0 1 {name=l74 lab=CMD}
C {lab_pin.sym} 20 1530 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l76 lab=VSS}
T {CMFB control 5 uA, 2 fingers} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1500 0 0 {name=MCMD l=1.0u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1500 0 0 {name=l77 lab=CMD}
C {lab_pin.sym} 380 1470 0 1 {name=l78 lab=VDDA}
C {lab_pin.sym} 380 1530 0 1 {name=l79 lab=CMD}
C {lab_pin.sym} 380 1500 0 1 {name=l80 lab=VDDA}
T {CMFB mirror diode, 2 units} 300 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1500 0 0 {name=MCMP l=1.0u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1500 0 0 {name=l81 lab=CMD}
C {lab_pin.sym} 740 1470 0 1 {name=l82 lab=VDDA}
C {lab_pin.sym} 740 1530 0 1 {name=l83 lab=FOLDP}
C {lab_pin.sym} 740 1500 0 1 {name=l84 lab=VDDA}
T {adds control current to FOLDP} 660 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1500 0 0 {name=MCMN l=1.0u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1500 0 0 {name=l85 lab=CMD}
C {lab_pin.sym} 1100 1470 0 1 {name=l86 lab=VDDA}
C {lab_pin.sym} 1100 1530 0 1 {name=l87 lab=FOLDN}
C {lab_pin.sym} 1100 1500 0 1 {name=l88 lab=VDDA}
T {adds control current to FOLDN} 1020 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1500 0 0 {name=MREP l=2.0u w=6.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1500 0 0 {name=l89 lab=VCMREF}
C {lab_pin.sym} 1460 1470 0 1 {name=l90 lab=VCMREF}
C {lab_pin.sym} 1460 1530 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1460 1500 0 1 {name=l92 lab=VSS}
T {one MCTL finger, 11 % wider} 1380 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1500 0 0 {name=MRPS l=1.0u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1500 0 0 {name=l93 lab=IBP}
C {lab_pin.sym} 1820 1470 0 1 {name=l94 lab=VDDA}
C {lab_pin.sym} 1820 1530 0 1 {name=l95 lab=VCMREF}
C {lab_pin.sym} 1820 1500 0 1 {name=l96 lab=VDDA}
T {replica feed 2.5 uA, 1 unit} 1740 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MOPP l=0.6u w=14u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l97 lab=GATEP}
C {lab_pin.sym} 20 1770 0 1 {name=l98 lab=VDDO}
C {lab_pin.sym} 20 1830 0 1 {name=l99 lab=OUTP}
C {lab_pin.sym} 20 1800 0 1 {name=l100 lab=VDDO}
T {output PMOS 32 uA, 10 units of 1.4u, gate near 2.3 V} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1800 0 0 {name=MCPP l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1800 0 0 {name=l101 lab=GATEP}
C {lab_pin.sym} 380 1770 0 1 {name=l102 lab=VDDO}
C {lab_pin.sym} 380 1830 0 1 {name=l103 lab=XN}
C {lab_pin.sym} 380 1800 0 1 {name=l104 lab=VDDO}
T {copy, 1 unit, n = 10 into opposite FVF} 300 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1800 0 0 {name=MONP l=1.0u w=7.95u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1800 0 0 {name=l105 lab=YP}
C {lab_pin.sym} 740 1770 0 1 {name=l106 lab=OUTP}
C {lab_pin.sym} 740 1830 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 740 1800 0 1 {name=l108 lab=VSS}
T {output NMOS, 15 units of 0.53u} 660 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1800 0 0 {name=MBP l=1.0u w=2.12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1800 0 0 {name=l109 lab=YP}
C {lab_pin.sym} 1100 1770 0 1 {name=l110 lab=XP}
C {lab_pin.sym} 1100 1830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1100 1800 0 1 {name=l112 lab=VSS}
T {FVF bias, 4 units, m = 3.75 sets IQ} 1020 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1800 0 0 {name=MFP l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1800 0 0 {name=l113 lab=IBNC}
C {lab_pin.sym} 1460 1770 0 1 {name=l114 lab=YP}
C {lab_pin.sym} 1460 1830 0 1 {name=l115 lab=XP}
C {lab_pin.sym} 1460 1800 0 1 {name=l116 lab=VSS}
T {FVF follower, X near 0.44 V} 1380 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1800 0 0 {name=MIBP l=1.0u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1800 0 0 {name=l117 lab=IBST}
C {lab_pin.sym} 1820 1770 0 1 {name=l118 lab=VDDA}
C {lab_pin.sym} 1820 1830 0 1 {name=l119 lab=YP}
C {lab_pin.sym} 1820 1800 0 1 {name=l120 lab=VDDA}
T {IB into YP, copy of IBST} 1740 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MOPN l=0.6u w=14u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l121 lab=GATEN}
C {lab_pin.sym} 20 2070 0 1 {name=l122 lab=VDDO}
C {lab_pin.sym} 20 2130 0 1 {name=l123 lab=OUTN}
C {lab_pin.sym} 20 2100 0 1 {name=l124 lab=VDDO}
T {output PMOS 32 uA, 10 units of 1.4u, gate near 2.3 V} -60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2100 0 0 {name=MCPN l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2100 0 0 {name=l125 lab=GATEN}
C {lab_pin.sym} 380 2070 0 1 {name=l126 lab=VDDO}
C {lab_pin.sym} 380 2130 0 1 {name=l127 lab=XP}
C {lab_pin.sym} 380 2100 0 1 {name=l128 lab=VDDO}
T {copy, 1 unit, n = 10 into opposite FVF} 300 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2100 0 0 {name=MONN l=1.0u w=7.95u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2100 0 0 {name=l129 lab=YN}
C {lab_pin.sym} 740 2070 0 1 {name=l130 lab=OUTN}
C {lab_pin.sym} 740 2130 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 740 2100 0 1 {name=l132 lab=VSS}
T {output NMOS, 15 units of 0.53u} 660 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2100 0 0 {name=MBN l=1.0u w=2.12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2100 0 0 {name=l133 lab=YN}
C {lab_pin.sym} 1100 2070 0 1 {name=l134 lab=XN}
C {lab_pin.sym} 1100 2130 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1100 2100 0 1 {name=l136 lab=VSS}
T {FVF bias, 4 units, m = 3.75 sets IQ} 1020 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2100 0 0 {name=MFN l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2100 0 0 {name=l137 lab=IBNC}
C {lab_pin.sym} 1460 2070 0 1 {name=l138 lab=YN}
C {lab_pin.sym} 1460 2130 0 1 {name=l139 lab=XN}
C {lab_pin.sym} 1460 2100 0 1 {name=l140 lab=VSS}
T {FVF follower, X near 0.44 V} 1380 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2100 0 0 {name=MIBN l=1.0u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2100 0 0 {name=l141 lab=IBST}
C {lab_pin.sym} 1820 2070 0 1 {name=l142 lab=VDDA}
C {lab_pin.sym} 1820 2130 0 1 {name=l143 lab=YN}
C {lab_pin.sym} 1820 2100 0 1 {name=l144 lab=VDDA}
T {IB into YN, copy of IBST} 1740 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CCFP model=cap_cmim w=20.7e-6 l=20.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l145 lab=FOLDP}
C {lab_pin.sym} 0 2430 0 1 {name=l146 lab=OUTP}
T {Cc half 0.65 pF into PMOS cascode} -60 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 2400 0 0 {name=CCSP model=cap_cmim w=20.7e-6 l=20.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2370 0 1 {name=l147 lab=SINKP}
C {lab_pin.sym} 360 2430 0 1 {name=l148 lab=OUTP}
T {Cc half 0.65 pF into NMOS cascode} 300 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 2400 0 0 {name=CCFN model=cap_cmim w=20.7e-6 l=20.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2370 0 1 {name=l149 lab=FOLDN}
C {lab_pin.sym} 720 2430 0 1 {name=l150 lab=OUTN}
T {Cc half 0.65 pF into PMOS cascode} 660 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 2400 0 0 {name=CCSN model=cap_cmim w=20.7e-6 l=20.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 2370 0 1 {name=l151 lab=SINKN}
C {lab_pin.sym} 1080 2430 0 1 {name=l152 lab=OUTN}
T {Cc half 0.65 pF into NMOS cascode} 1020 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=MOFFN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l165 lab=ENB_H}
C {lab_pin.sym} 20 2670 0 1 {name=l166 lab=YP}
C {lab_pin.sym} 20 2730 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 20 2700 0 1 {name=l168 lab=VSS}
T {gate park, minimum} -60 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2700 0 0 {name=MOFFN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2700 0 0 {name=l169 lab=ENB_H}
C {lab_pin.sym} 380 2670 0 1 {name=l170 lab=YN}
C {lab_pin.sym} 380 2730 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 380 2700 0 1 {name=l172 lab=VSS}
T {gate park, minimum} 300 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2700 0 0 {name=MOFFO0 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2700 0 0 {name=l173 lab=EN_H}
C {lab_pin.sym} 740 2670 0 1 {name=l174 lab=VDDO}
C {lab_pin.sym} 740 2730 0 1 {name=l175 lab=GATEP}
C {lab_pin.sym} 740 2700 0 1 {name=l176 lab=VDDO}
T {output gate park to VDDO} 660 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2700 0 0 {name=MOFFO1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2700 0 0 {name=l177 lab=EN_H}
C {lab_pin.sym} 1100 2670 0 1 {name=l178 lab=VDDO}
C {lab_pin.sym} 1100 2730 0 1 {name=l179 lab=GATEN}
C {lab_pin.sym} 1100 2700 0 1 {name=l180 lab=VDDO}
T {output gate park to VDDO} 1020 2750 0 0 0.2 0.2 {}
