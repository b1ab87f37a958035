v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cds_sw.sch   CDS sampling capacitors and switches
------------------------------------------------------------} 0 -520 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=COL}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=INP}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=INN}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VCM}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=PAZ}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=PAZB}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=INIT}
C {ipin.sym} -300 -40 0 0 {name=p10 lab=INITB}
C {iopin.sym} -300 0 0 0 {name=p11 lab=VDDA}
C {iopin.sym} -300 40 0 0 {name=p12 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p13 lab=PHR}
C {ipin.sym} -300 120 0 0 {name=p14 lab=PHRB}
C {ipin.sym} -300 160 0 0 {name=p15 lab=GAIN}
C {ipin.sym} -300 200 0 0 {name=p16 lab=GAINB}
T {Cs_col, 4 units COL to INN} 0 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -260 0 0 {name=CS1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -290 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 0 -230 0 0 {name=l14 lab=COL}
T {0.25 pF unit} 30 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -260 0 0 {name=CS2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -290 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 200 -230 0 0 {name=l16 lab=COL}
T {0.25 pF unit} 230 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -260 0 0 {name=CS3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -290 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 400 -230 0 0 {name=l18 lab=COL}
T {0.25 pF unit} 430 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -260 0 0 {name=CS4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -290 0 0 {name=l19 lab=INN}
C {lab_pin.sym} 600 -230 0 0 {name=l20 lab=COL}
T {0.25 pF unit} 630 -270 0 0 0.2 0.2 {}
T {Cs_ref, 4 units VSS to INP} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=CR1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -90 0 0 {name=l21 lab=INP}
C {lab_pin.sym} 0 -30 0 0 {name=l22 lab=VSS}
T {matches CS1} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -60 0 0 {name=CR2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -90 0 0 {name=l23 lab=INP}
C {lab_pin.sym} 200 -30 0 0 {name=l24 lab=VSS}
T {matches CS2} 230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -60 0 0 {name=CR3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -90 0 0 {name=l25 lab=INP}
C {lab_pin.sym} 400 -30 0 0 {name=l26 lab=VSS}
T {matches CS3} 430 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -60 0 0 {name=CR4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -90 0 0 {name=l27 lab=INP}
C {lab_pin.sym} 600 -30 0 0 {name=l28 lab=VSS}
T {matches CS4} 630 -70 0 0 0.2 0.2 {}
T {Cf, one fixed unit each side} 1000 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -260 0 0 {name=CFN model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -290 0 0 {name=l29 lab=INN}
C {lab_pin.sym} 1000 -230 0 0 {name=l30 lab=OUTP}
T {gain 4 against Cs_col} 1030 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -60 0 0 {name=CFP model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -90 0 0 {name=l31 lab=INP}
C {lab_pin.sym} 1000 -30 0 0 {name=l32 lab=OUTN}
T {matches CFN} 1030 -70 0 0 0.2 0.2 {}
T {Bottom plate and wire loads} 1400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -260 0 0 {name=CBCOL model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1400 -290 0 0 {name=l33 lab=COL}
C {lab_pin.sym} 1400 -230 0 0 {name=l34 lab=VSS}
T {4 units at 25 fF} 1430 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -260 0 0 {name=CWCOL model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1600 -290 0 0 {name=l35 lab=COL}
C {lab_pin.sym} 1600 -230 0 0 {name=l36 lab=VSS}
T {column wire} 1630 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -60 0 0 {name=CBOUTP model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1400 -90 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 1400 -30 0 0 {name=l38 lab=VSS}
T {1 unit at 25 fF} 1430 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -60 0 0 {name=CBOUTN model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1600 -90 0 0 {name=l39 lab=OUTN}
C {lab_pin.sym} 1600 -30 0 0 {name=l40 lab=VSS}
T {1 unit at 25 fF} 1630 -70 0 0 0.2 0.2 {}
T {Autozero gates, 500 ohm at ss cold mid-rail} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNAZN l=0.45u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l41 lab=PAZ}
C {lab_pin.sym} 20 170 0 0 {name=l42 lab=INN}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=OUTP}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=VSS}
T {under 500 ohm at 1.5 V in both ss corners} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPAZN l=0.40u w=20u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l45 lab=PAZB}
C {lab_pin.sym} 420 170 0 0 {name=l46 lab=INN}
C {lab_pin.sym} 420 230 0 0 {name=l47 lab=OUTP}
C {lab_pin.sym} 420 200 0 0 {name=l48 lab=VDDA}
T {PMOS half, 2x NMOS width} 470 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MNAZP l=0.45u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l49 lab=PAZ}
C {lab_pin.sym} 20 290 0 0 {name=l50 lab=INP}
C {lab_pin.sym} 20 350 0 0 {name=l51 lab=OUTN}
C {lab_pin.sym} 20 320 0 0 {name=l52 lab=VSS}
T {matches AZN} 70 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 320 0 0 {name=MPAZP l=0.40u w=20u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 320 0 0 {name=l53 lab=PAZB}
C {lab_pin.sym} 420 290 0 0 {name=l54 lab=INP}
C {lab_pin.sym} 420 350 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} 420 320 0 0 {name=l56 lab=VDDA}
T {PMOS half, 2x NMOS width} 470 310 0 0 0.2 0.2 {}
T {Precharge gates to VCM} 0 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=MNIOP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 540 0 0 {name=l57 lab=INIT}
C {lab_pin.sym} 20 510 0 0 {name=l58 lab=OUTP}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=VCM}
C {lab_pin.sym} 20 540 0 0 {name=l60 lab=VSS}
T {precharge only, speed not critical} 70 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 540 0 0 {name=MPIOP l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 540 0 0 {name=l61 lab=INITB}
C {lab_pin.sym} 420 510 0 0 {name=l62 lab=OUTP}
C {lab_pin.sym} 420 570 0 0 {name=l63 lab=VCM}
C {lab_pin.sym} 420 540 0 0 {name=l64 lab=VDDA}
T {PMOS half, 2x NMOS width} 470 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MNION l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l65 lab=INIT}
C {lab_pin.sym} 20 630 0 0 {name=l66 lab=OUTN}
C {lab_pin.sym} 20 690 0 0 {name=l67 lab=VCM}
C {lab_pin.sym} 20 660 0 0 {name=l68 lab=VSS}
T {matches IOP} 70 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 660 0 0 {name=MPION l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 660 0 0 {name=l69 lab=INITB}
C {lab_pin.sym} 420 630 0 0 {name=l70 lab=OUTN}
C {lab_pin.sym} 420 690 0 0 {name=l71 lab=VCM}
C {lab_pin.sym} 420 660 0 0 {name=l72 lab=VDDA}
T {PMOS half, 2x NMOS width} 470 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MNIIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l73 lab=INIT}
C {lab_pin.sym} 20 750 0 0 {name=l74 lab=INP}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=VCM}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=VSS}
T {matches IOP} 70 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 780 0 0 {name=MPIIP l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 780 0 0 {name=l77 lab=INITB}
C {lab_pin.sym} 420 750 0 0 {name=l78 lab=INP}
C {lab_pin.sym} 420 810 0 0 {name=l79 lab=VCM}
C {lab_pin.sym} 420 780 0 0 {name=l80 lab=VDDA}
T {PMOS half, 2x NMOS width} 470 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MNIIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l81 lab=INIT}
C {lab_pin.sym} 20 870 0 0 {name=l82 lab=INN}
C {lab_pin.sym} 20 930 0 0 {name=l83 lab=VCM}
C {lab_pin.sym} 20 900 0 0 {name=l84 lab=VSS}
T {matches IOP} 70 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MPIIN l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l85 lab=INITB}
C {lab_pin.sym} 420 870 0 0 {name=l86 lab=INN}
C {lab_pin.sym} 420 930 0 0 {name=l87 lab=VCM}
C {lab_pin.sym} 420 900 0 0 {name=l88 lab=VDDA}
T {PMOS half, 2x NMOS width} 470 890 0 0 0.2 0.2 {}
T {Reset-phase load, 2 pF across the outputs through 1 kohm per side, on PHR, which opens after PAZ has sampled} 0 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1140 0 0 {name=MNLDP l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1140 0 0 {name=l201 lab=PHR}
C {lab_pin.sym} 20 1110 0 0 {name=l202 lab=OUTP}
C {lab_pin.sym} 20 1170 0 0 {name=l203 lab=SWP}
C {lab_pin.sym} 20 1140 0 0 {name=l204 lab=VSS}
T {half the autozero gate} 70 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1140 0 0 {name=MPLDP l=0.40u w=10u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1140 0 0 {name=l205 lab=PHRB}
C {lab_pin.sym} 420 1110 0 0 {name=l206 lab=OUTP}
C {lab_pin.sym} 420 1170 0 0 {name=l207 lab=SWP}
C {lab_pin.sym} 420 1140 0 0 {name=l208 lab=VDDA}
T {PMOS half, 2x NMOS width} 470 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1140 0 0 {name=RLDP w=2e-6 l=5e-6 b=0 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 800 1110 0 0 {name=l209 lab=SWP}
C {lab_pin.sym} 800 1170 0 0 {name=l210 lab=LDP}
T {damps the load, about 1.2 kohm with the gate} 830 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1260 0 0 {name=MNLDN l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1260 0 0 {name=l211 lab=PHR}
C {lab_pin.sym} 20 1230 0 0 {name=l212 lab=OUTN}
C {lab_pin.sym} 20 1290 0 0 {name=l213 lab=SWN}
C {lab_pin.sym} 20 1260 0 0 {name=l214 lab=VSS}
T {matches MNLDP} 70 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1260 0 0 {name=MPLDN l=0.40u w=10u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1260 0 0 {name=l215 lab=PHRB}
C {lab_pin.sym} 420 1230 0 0 {name=l216 lab=OUTN}
C {lab_pin.sym} 420 1290 0 0 {name=l217 lab=SWN}
C {lab_pin.sym} 420 1260 0 0 {name=l218 lab=VDDA}
T {PMOS half, 2x NMOS width} 470 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1260 0 0 {name=RLDN w=2e-6 l=5e-6 b=0 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 800 1230 0 0 {name=l219 lab=SWN}
C {lab_pin.sym} 800 1290 0 0 {name=l220 lab=LDN}
T {matches RLDP} 830 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=CLD1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l221 lab=LDP}
C {lab_pin.sym} 1000 1230 0 0 {name=l222 lab=LDN}
T {0.25 pF unit} 1030 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CLD2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l223 lab=LDP}
C {lab_pin.sym} 1200 1230 0 0 {name=l224 lab=LDN}
T {0.25 pF unit} 1230 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=CLD3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l225 lab=LDP}
C {lab_pin.sym} 1400 1230 0 0 {name=l226 lab=LDN}
T {0.25 pF unit} 1430 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CLD4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l227 lab=LDP}
C {lab_pin.sym} 1600 1230 0 0 {name=l228 lab=LDN}
T {0.25 pF unit} 1630 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=CLD5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l229 lab=LDN}
C {lab_pin.sym} 1800 1230 0 0 {name=l230 lab=LDP}
T {0.25 pF unit} 1830 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CLD6 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l231 lab=LDN}
C {lab_pin.sym} 2000 1230 0 0 {name=l232 lab=LDP}
T {0.25 pF unit} 2030 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1200 0 0 {name=CLD7 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 0 {name=l233 lab=LDN}
C {lab_pin.sym} 2200 1230 0 0 {name=l234 lab=LDP}
T {0.25 pF unit} 2230 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=CLD8 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l235 lab=LDN}
C {lab_pin.sym} 2400 1230 0 0 {name=l236 lab=LDP}
T {0.25 pF unit} 2430 1190 0 0 0.2 0.2 {}
T {Bottom plates of the load, half on each side} 2800 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1200 0 0 {name=CBLDP model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 0 {name=l237 lab=LDP}
C {lab_pin.sym} 2800 1230 0 0 {name=l238 lab=VSS}
T {4 units at 25 fF} 2830 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1200 0 0 {name=CBLDN model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 0 {name=l239 lab=LDN}
C {lab_pin.sym} 3000 1230 0 0 {name=l240 lab=VSS}
T {4 units at 25 fF} 3030 1190 0 0 0.2 0.2 {}
T {Gain-1 units of Cf, switched in by GAIN} 0 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1540 0 0 {name=CFN2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1510 0 0 {name=l301 lab=FGN}
C {lab_pin.sym} 1000 1570 0 0 {name=l302 lab=OUTP}
T {matches CFN} 1030 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1540 0 0 {name=CFN3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1510 0 0 {name=l303 lab=FGN}
C {lab_pin.sym} 1200 1570 0 0 {name=l304 lab=OUTP}
T {0.25 pF unit} 1230 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1540 0 0 {name=CFN4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1510 0 0 {name=l305 lab=FGN}
C {lab_pin.sym} 1400 1570 0 0 {name=l306 lab=OUTP}
T {0.25 pF unit} 1430 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1740 0 0 {name=CFP2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1710 0 0 {name=l307 lab=FGP}
C {lab_pin.sym} 1000 1770 0 0 {name=l308 lab=OUTN}
T {matches CFN} 1030 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1740 0 0 {name=CFP3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1710 0 0 {name=l309 lab=FGP}
C {lab_pin.sym} 1200 1770 0 0 {name=l310 lab=OUTN}
T {0.25 pF unit} 1230 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1740 0 0 {name=CFP4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1710 0 0 {name=l311 lab=FGP}
C {lab_pin.sym} 1400 1770 0 0 {name=l312 lab=OUTN}
T {0.25 pF unit} 1430 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=MNGN l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1540 0 0 {name=l313 lab=GAIN}
C {lab_pin.sym} 20 1510 0 0 {name=l314 lab=FGN}
C {lab_pin.sym} 20 1570 0 0 {name=l315 lab=INN}
C {lab_pin.sym} 20 1540 0 0 {name=l316 lab=VSS}
T {1 kohm, pole near 200 MHz with 0.75 pF} 70 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1540 0 0 {name=MPGN l=0.40u w=10u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1540 0 0 {name=l317 lab=GAINB}
C {lab_pin.sym} 420 1510 0 0 {name=l318 lab=INN}
C {lab_pin.sym} 420 1570 0 0 {name=l319 lab=FGN}
C {lab_pin.sym} 420 1540 0 0 {name=l320 lab=VDDA}
T {PMOS half, 2x NMOS width} 470 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1640 0 0 {name=MNSN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1640 0 0 {name=l321 lab=GAINB}
C {lab_pin.sym} 20 1610 0 0 {name=l322 lab=FGN}
C {lab_pin.sym} 20 1670 0 0 {name=l323 lab=OUTP}
C {lab_pin.sym} 20 1640 0 0 {name=l324 lab=VSS}
T {shorts the units in gain 4} 70 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1640 0 0 {name=MPSN l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1640 0 0 {name=l325 lab=GAIN}
C {lab_pin.sym} 420 1610 0 0 {name=l326 lab=OUTP}
C {lab_pin.sym} 420 1670 0 0 {name=l327 lab=FGN}
C {lab_pin.sym} 420 1640 0 0 {name=l328 lab=VDDA}
T {PMOS half, 2x NMOS width} 470 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=MNGP l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1760 0 0 {name=l329 lab=GAIN}
C {lab_pin.sym} 20 1730 0 0 {name=l330 lab=FGP}
C {lab_pin.sym} 20 1790 0 0 {name=l331 lab=INP}
C {lab_pin.sym} 20 1760 0 0 {name=l332 lab=VSS}
T {matches MNGN} 70 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1760 0 0 {name=MPGP l=0.40u w=10u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1760 0 0 {name=l333 lab=GAINB}
C {lab_pin.sym} 420 1730 0 0 {name=l334 lab=INP}
C {lab_pin.sym} 420 1790 0 0 {name=l335 lab=FGP}
C {lab_pin.sym} 420 1760 0 0 {name=l336 lab=VDDA}
T {matches MPGN} 470 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1860 0 0 {name=MNSP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1860 0 0 {name=l337 lab=GAINB}
C {lab_pin.sym} 20 1830 0 0 {name=l338 lab=FGP}
C {lab_pin.sym} 20 1890 0 0 {name=l339 lab=OUTN}
C {lab_pin.sym} 20 1860 0 0 {name=l340 lab=VSS}
T {matches MNSN} 70 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1860 0 0 {name=MPSP l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1860 0 0 {name=l341 lab=GAIN}
C {lab_pin.sym} 420 1830 0 0 {name=l342 lab=OUTN}
C {lab_pin.sym} 420 1890 0 0 {name=l343 lab=FGP}
C {lab_pin.sym} 420 1860 0 0 {name=l344 lab=VDDA}
T {matches MPSN} 470 1850 0 0 0.2 0.2 {}
T {Bottom plates of the gain-1 units} 1800 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1540 0 0 {name=CBFN model=cparasitic C=75f spiceprefix=X}
C {lab_pin.sym} 1800 1510 0 0 {name=l346 lab=OUTP}
C {lab_pin.sym} 1800 1570 0 0 {name=l347 lab=VSS}
T {3 units at 25 fF} 1830 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1540 0 0 {name=CBFP model=cparasitic C=75f spiceprefix=X}
C {lab_pin.sym} 2000 1510 0 0 {name=l348 lab=OUTN}
C {lab_pin.sym} 2000 1570 0 0 {name=l349 lab=VSS}
T {3 units at 25 fF} 2030 1530 0 0 0.2 0.2 {}
