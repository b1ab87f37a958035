v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------} 0 -360 0 0 0.4 0.4 {}
T {col_isrc.sch  cascoded 12 uA column current sink} 0 -320 0 0 0.4 0.4 {}
T {--------------------------------------------------------------} 0 -280 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=COL}
C {ipin.sym} -400 40 0 0 {name=p2 lab=IBCOL}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN_H}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ENB_H}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {input side  R1 sets the cascode gates 0.25 V above the mirror gates, so MN1 and MN2 sit near 0.2 V} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=49e-6 b=4 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=IBCOL}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VMG}
T {R1 125 kohm, 0.25 V at 2 uA} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MN3 w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l3 lab=IBCOL}
C {lab_pin.sym} 340 -30 0 1 {name=l4 lab=VMG}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=VMX}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=VSS}
T {MN3 input cascode, long for output resistance} 280 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MN1 w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=VMG}
C {lab_pin.sym} 660 -30 0 1 {name=l8 lab=VMX}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l10 lab=VSS}
T {MN1 input diode, moderate inversion} 600 70 0 0 0.2 0.2 {}
T {output side} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN4 w=48u l=1u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=IBCOL}
C {lab_pin.sym} 20 270 0 1 {name=l12 lab=COL}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=VOX}
C {lab_pin.sym} 20 300 0 1 {name=l14 lab=VSS}
T {MN4 6x MN3} -40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 300 0 0 {name=MN2 w=48u l=1u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 300 0 0 {name=l15 lab=VMG}
C {lab_pin.sym} 340 270 0 1 {name=l16 lab=VOX}
C {lab_pin.sym} 340 330 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 340 300 0 1 {name=l18 lab=VSS}
T {MN2 6x MN1, 12 uA settles the line by the end of PHA} 280 370 0 0 0.2 0.2 {}
T {power-down} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MD1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l19 lab=ENB_H}
C {lab_pin.sym} 20 570 0 1 {name=l20 lab=IBCOL}
C {lab_pin.sym} 20 630 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l22 lab=VSS}
T {MD1 parks the cascode gates} -40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 600 0 0 {name=MD2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 600 0 0 {name=l23 lab=ENB_H}
C {lab_pin.sym} 340 570 0 1 {name=l24 lab=VMG}
C {lab_pin.sym} 340 630 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 340 600 0 1 {name=l26 lab=VSS}
T {MD2 parks the mirror gates} 280 670 0 0 0.2 0.2 {}
