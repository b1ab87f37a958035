v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------} -400 -480 0 0 0.4 0.4 {}
T {cmfb.sch  switched-capacitor common-mode feedback} -400 -440 0 0 0.4 0.4 {}
T {--------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=VCM}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=VCMREF}
C {opin.sym} -400 -140 0 0 {name=p5 lab=VCTRL}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=PHA}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=PHAB}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=PHR}
C {ipin.sym} -400 20 0 0 {name=p9 lab=PHRB}
C {ipin.sym} -400 60 0 0 {name=p10 lab=INIT}
C {ipin.sym} -400 100 0 0 {name=p11 lab=INITB}
C {iopin.sym} -400 140 0 0 {name=p12 lab=VDDA}
C {iopin.sym} -400 180 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP1 model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=OUTP}
T {sense unit 24 fF, half of the 49 fF sense cap} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CRP1 model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l3 lab=RCP}
C {lab_pin.sym} 360 30 0 1 {name=l4 lab=ROP}
T {refresh unit 24 fF, half of the 49 fF refresh cap} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CSP2 model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l501 lab=VCTRL}
C {lab_pin.sym} 720 30 0 1 {name=l502 lab=OUTP}
T {sense unit 24 fF, half of the 49 fF sense cap} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=CRP2 model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l503 lab=RCP}
C {lab_pin.sym} 1080 30 0 1 {name=l504 lab=ROP}
T {refresh unit 24 fF, half of the 49 fF refresh cap} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MAOPN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=PHR}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=ROP}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=VCM}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
T {TG minimum, low injection} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 300 0 0 {name=MAOPP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 300 0 0 {name=l13 lab=PHRB}
C {lab_pin.sym} 380 270 0 1 {name=l14 lab=VCM}
C {lab_pin.sym} 380 330 0 1 {name=l15 lab=ROP}
C {lab_pin.sym} 380 300 0 1 {name=l16 lab=VDDA}
T {TG minimum, low injection} 300 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 300 0 0 {name=MACPN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 300 0 0 {name=l17 lab=PHR}
C {lab_pin.sym} 740 270 0 1 {name=l18 lab=RCP}
C {lab_pin.sym} 740 330 0 1 {name=l19 lab=VCMREF}
C {lab_pin.sym} 740 300 0 1 {name=l20 lab=VSS}
T {TG, NMOS at 0.3u for low injection} 660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 300 0 0 {name=MACPP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 300 0 0 {name=l21 lab=PHRB}
C {lab_pin.sym} 1100 270 0 1 {name=l22 lab=VCMREF}
C {lab_pin.sym} 1100 330 0 1 {name=l23 lab=RCP}
C {lab_pin.sym} 1100 300 0 1 {name=l24 lab=VDDA}
T {TG, NMOS at 0.3u for low injection} 1020 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 300 0 0 {name=MROPN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 300 0 0 {name=l25 lab=PHA}
C {lab_pin.sym} 1460 270 0 1 {name=l26 lab=ROP}
C {lab_pin.sym} 1460 330 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 1460 300 0 1 {name=l28 lab=VSS}
T {TG minimum, low injection} 1380 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=MROPP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l29 lab=PHAB}
C {lab_pin.sym} 1820 270 0 1 {name=l30 lab=OUTP}
C {lab_pin.sym} 1820 330 0 1 {name=l31 lab=ROP}
C {lab_pin.sym} 1820 300 0 1 {name=l32 lab=VDDA}
T {TG minimum, low injection} 1740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MRCPN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l33 lab=PHA}
C {lab_pin.sym} 20 570 0 1 {name=l34 lab=RCP}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=VCTRL}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VSS}
T {TG, NMOS at 0.3u for low injection} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 600 0 0 {name=MRCPP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 600 0 0 {name=l37 lab=PHAB}
C {lab_pin.sym} 380 570 0 1 {name=l38 lab=VCTRL}
C {lab_pin.sym} 380 630 0 1 {name=l39 lab=RCP}
C {lab_pin.sym} 380 600 0 1 {name=l40 lab=VDDA}
T {TG, NMOS at 0.3u for low injection} 300 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MIOPN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 600 0 0 {name=l41 lab=INIT}
C {lab_pin.sym} 740 570 0 1 {name=l42 lab=ROP}
C {lab_pin.sym} 740 630 0 1 {name=l43 lab=VCM}
C {lab_pin.sym} 740 600 0 1 {name=l44 lab=VSS}
T {wake precharge TG} 660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 600 0 0 {name=MIOPP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 600 0 0 {name=l45 lab=INITB}
C {lab_pin.sym} 1100 570 0 1 {name=l46 lab=VCM}
C {lab_pin.sym} 1100 630 0 1 {name=l47 lab=ROP}
C {lab_pin.sym} 1100 600 0 1 {name=l48 lab=VDDA}
T {wake precharge TG} 1020 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 600 0 0 {name=MICPN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 600 0 0 {name=l49 lab=INIT}
C {lab_pin.sym} 1460 570 0 1 {name=l50 lab=RCP}
C {lab_pin.sym} 1460 630 0 1 {name=l51 lab=VCMREF}
C {lab_pin.sym} 1460 600 0 1 {name=l52 lab=VSS}
T {wake precharge TG} 1380 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MICPP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l53 lab=INITB}
C {lab_pin.sym} 1820 570 0 1 {name=l54 lab=VCMREF}
C {lab_pin.sym} 1820 630 0 1 {name=l55 lab=RCP}
C {lab_pin.sym} 1820 600 0 1 {name=l56 lab=VDDA}
T {wake precharge TG} 1740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CSN1 model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l57 lab=VCTRL}
C {lab_pin.sym} 0 930 0 1 {name=l58 lab=OUTN}
T {sense unit 24 fF, half of the 49 fF sense cap} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 900 0 0 {name=CRN1 model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 870 0 1 {name=l59 lab=RCN}
C {lab_pin.sym} 360 930 0 1 {name=l60 lab=RON}
T {refresh unit 24 fF, half of the 49 fF refresh cap} 300 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 900 0 0 {name=CSN2 model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l557 lab=VCTRL}
C {lab_pin.sym} 720 930 0 1 {name=l558 lab=OUTN}
T {sense unit 24 fF, half of the 49 fF sense cap} 660 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 900 0 0 {name=CRN2 model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 870 0 1 {name=l559 lab=RCN}
C {lab_pin.sym} 1080 930 0 1 {name=l560 lab=RON}
T {refresh unit 24 fF, half of the 49 fF refresh cap} 1020 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MAONN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l65 lab=PHR}
C {lab_pin.sym} 20 1170 0 1 {name=l66 lab=RON}
C {lab_pin.sym} 20 1230 0 1 {name=l67 lab=VCM}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=VSS}
T {TG minimum, low injection} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1200 0 0 {name=MAONP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1200 0 0 {name=l69 lab=PHRB}
C {lab_pin.sym} 380 1170 0 1 {name=l70 lab=VCM}
C {lab_pin.sym} 380 1230 0 1 {name=l71 lab=RON}
C {lab_pin.sym} 380 1200 0 1 {name=l72 lab=VDDA}
T {TG minimum, low injection} 300 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=MACNN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1200 0 0 {name=l73 lab=PHR}
C {lab_pin.sym} 740 1170 0 1 {name=l74 lab=RCN}
C {lab_pin.sym} 740 1230 0 1 {name=l75 lab=VCMREF}
C {lab_pin.sym} 740 1200 0 1 {name=l76 lab=VSS}
T {TG, NMOS at 0.3u for low injection} 660 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1200 0 0 {name=MACNP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1200 0 0 {name=l77 lab=PHRB}
C {lab_pin.sym} 1100 1170 0 1 {name=l78 lab=VCMREF}
C {lab_pin.sym} 1100 1230 0 1 {name=l79 lab=RCN}
C {lab_pin.sym} 1100 1200 0 1 {name=l80 lab=VDDA}
T {TG, NMOS at 0.3u for low injection} 1020 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1200 0 0 {name=MRONN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1200 0 0 {name=l81 lab=PHA}
C {lab_pin.sym} 1460 1170 0 1 {name=l82 lab=RON}
C {lab_pin.sym} 1460 1230 0 1 {name=l83 lab=OUTN}
C {lab_pin.sym} 1460 1200 0 1 {name=l84 lab=VSS}
T {TG minimum, low injection} 1380 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1200 0 0 {name=MRONP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1200 0 0 {name=l85 lab=PHAB}
C {lab_pin.sym} 1820 1170 0 1 {name=l86 lab=OUTN}
C {lab_pin.sym} 1820 1230 0 1 {name=l87 lab=RON}
C {lab_pin.sym} 1820 1200 0 1 {name=l88 lab=VDDA}
T {TG minimum, low injection} 1740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MRCNN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l89 lab=PHA}
C {lab_pin.sym} 20 1470 0 1 {name=l90 lab=RCN}
C {lab_pin.sym} 20 1530 0 1 {name=l91 lab=VCTRL}
C {lab_pin.sym} 20 1500 0 1 {name=l92 lab=VSS}
T {TG, NMOS at 0.3u for low injection} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1500 0 0 {name=MRCNP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1500 0 0 {name=l93 lab=PHAB}
C {lab_pin.sym} 380 1470 0 1 {name=l94 lab=VCTRL}
C {lab_pin.sym} 380 1530 0 1 {name=l95 lab=RCN}
C {lab_pin.sym} 380 1500 0 1 {name=l96 lab=VDDA}
T {TG, NMOS at 0.3u for low injection} 300 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1500 0 0 {name=MIONN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1500 0 0 {name=l97 lab=INIT}
C {lab_pin.sym} 740 1470 0 1 {name=l98 lab=RON}
C {lab_pin.sym} 740 1530 0 1 {name=l99 lab=VCM}
C {lab_pin.sym} 740 1500 0 1 {name=l100 lab=VSS}
T {wake precharge TG} 660 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1500 0 0 {name=MIONP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1500 0 0 {name=l101 lab=INITB}
C {lab_pin.sym} 1100 1470 0 1 {name=l102 lab=VCM}
C {lab_pin.sym} 1100 1530 0 1 {name=l103 lab=RON}
C {lab_pin.sym} 1100 1500 0 1 {name=l104 lab=VDDA}
T {wake precharge TG} 1020 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1500 0 0 {name=MICNN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1500 0 0 {name=l105 lab=INIT}
C {lab_pin.sym} 1460 1470 0 1 {name=l106 lab=RCN}
C {lab_pin.sym} 1460 1530 0 1 {name=l107 lab=VCMREF}
C {lab_pin.sym} 1460 1500 0 1 {name=l108 lab=VSS}
T {wake precharge TG} 1380 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1500 0 0 {name=MICNP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1500 0 0 {name=l109 lab=INITB}
C {lab_pin.sym} 1820 1470 0 1 {name=l110 lab=VCMREF}
C {lab_pin.sym} 1820 1530 0 1 {name=l111 lab=RCN}
C {lab_pin.sym} 1820 1500 0 1 {name=l112 lab=VDDA}
T {wake precharge TG} 1740 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MIVN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l113 lab=INIT}
C {lab_pin.sym} 20 1770 0 1 {name=l114 lab=VCTRL}
C {lab_pin.sym} 20 1830 0 1 {name=l115 lab=VCMREF}
C {lab_pin.sym} 20 1800 0 1 {name=l116 lab=VSS}
T {wake TG, NMOS at 0.3u for low injection} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1800 0 0 {name=MIVP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1800 0 0 {name=l117 lab=INITB}
C {lab_pin.sym} 380 1770 0 1 {name=l118 lab=VCMREF}
C {lab_pin.sym} 380 1830 0 1 {name=l119 lab=VCTRL}
C {lab_pin.sym} 380 1800 0 1 {name=l120 lab=VDDA}
T {wake TG, NMOS at 0.3u for low injection} 300 1850 0 0 0.2 0.2 {}
