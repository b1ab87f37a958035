v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lvlshift.sch   VDDD to VDDA level shifter
------------------------------------------------------------} 0 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
C {opin.sym} -300 -40 0 0 {name=p5 lab=Y}
C {opin.sym} -300 0 0 0 {name=p6 lab=YB}
T {LV input inverters on VDDD} 0 -260 0 0 0.2 0.2 {}
T {HV latch, pull-downs win over the weak PMOS} 0 40 0 0 0.2 0.2 {}
T {HV output buffers} 800 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MLP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l7 lab=A}
C {lab_pin.sym} 20 -210 0 0 {name=l8 lab=VDDD}
C {lab_pin.sym} 20 -150 0 0 {name=l9 lab=AB}
C {lab_pin.sym} 20 -180 0 0 {name=l10 lab=VDDD}
T {complement drive, 2x for mobility} 70 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MLN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l11 lab=A}
C {lab_pin.sym} 20 -130 0 0 {name=l12 lab=AB}
C {lab_pin.sym} 20 -70 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l14 lab=VSS}
T {minimum LV pull-down} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=MLP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -180 0 0 {name=l15 lab=AB}
C {lab_pin.sym} 420 -210 0 0 {name=l16 lab=VDDD}
C {lab_pin.sym} 420 -150 0 0 {name=l17 lab=AD}
C {lab_pin.sym} 420 -180 0 0 {name=l18 lab=VDDD}
T {true drive, matches MLP1} 470 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MLN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l19 lab=AB}
C {lab_pin.sym} 420 -130 0 0 {name=l20 lab=AD}
C {lab_pin.sym} 420 -70 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l22 lab=VSS}
T {matches MLN1} 470 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 l=0.45u w=2.0u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=AD}
C {lab_pin.sym} 20 170 0 0 {name=l24 lab=X1}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=VSS}
T {strong, 1.08 V gate at ss cold} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN2 l=0.45u w=2.0u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l27 lab=AB}
C {lab_pin.sym} 420 170 0 0 {name=l28 lab=X2}
C {lab_pin.sym} 420 230 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l30 lab=VSS}
T {matches MN1} 470 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MP1 l=2.0u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l31 lab=X2}
C {lab_pin.sym} 20 70 0 0 {name=l32 lab=VDDA}
C {lab_pin.sym} 20 130 0 0 {name=l33 lab=X1}
C {lab_pin.sym} 20 100 0 0 {name=l34 lab=VDDA}
T {weak load, long L, MN1 wins 3x at ss cold} 70 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MP2 l=2.0u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l35 lab=X1}
C {lab_pin.sym} 420 70 0 0 {name=l36 lab=VDDA}
C {lab_pin.sym} 420 130 0 0 {name=l37 lab=X2}
C {lab_pin.sym} 420 100 0 0 {name=l38 lab=VDDA}
T {matches MP1} 470 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MK1 l=2.0u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l39 lab=X2}
C {lab_pin.sym} 20 270 0 0 {name=l40 lab=X1}
C {lab_pin.sym} 20 330 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l42 lab=VSS}
T {keeper, holds state with VDDD at 0} 70 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MK2 l=2.0u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l43 lab=X1}
C {lab_pin.sym} 420 270 0 0 {name=l44 lab=X2}
C {lab_pin.sym} 420 330 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l46 lab=VSS}
T {matches MK1} 470 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=MBP1 l=0.40u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l47 lab=X1}
C {lab_pin.sym} 820 70 0 0 {name=l48 lab=VDDA}
C {lab_pin.sym} 820 130 0 0 {name=l49 lab=Y}
C {lab_pin.sym} 820 100 0 0 {name=l50 lab=VDDA}
T {Y buffer, 2x NMOS for symmetry} 870 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MBN1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l51 lab=X1}
C {lab_pin.sym} 820 170 0 0 {name=l52 lab=Y}
C {lab_pin.sym} 820 230 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l54 lab=VSS}
T {light load on the latch node} 870 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MBP2 l=0.40u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l55 lab=X2}
C {lab_pin.sym} 1220 70 0 0 {name=l56 lab=VDDA}
C {lab_pin.sym} 1220 130 0 0 {name=l57 lab=YB}
C {lab_pin.sym} 1220 100 0 0 {name=l58 lab=VDDA}
T {YB buffer, matches MBP1} 1270 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MBN2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l59 lab=X2}
C {lab_pin.sym} 1220 170 0 0 {name=l60 lab=YB}
C {lab_pin.sym} 1220 230 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l62 lab=VSS}
T {matches MBN1} 1270 190 0 0 0.2 0.2 {}
