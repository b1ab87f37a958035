* two partner pairs, balanced totals except one coupling
.subckt ota INP INN FOLDP FOLDN VSS
Cw0 INP VSS 10e-15
Cw1 INN VSS 10.2e-15
Cw2 FOLDP VSS 50e-15
Cw3 FOLDN VSS 46e-15
Cw4 FOLDP INN 4e-15
Cw5 FOLDN INP 1e-15
Cw6 foldp vss 1e-15
X0 FOLDP INP VSS VSS sg13_hv_nmos w=1u l=1u
.ends
.subckt cmfb OUTP OUTN
Cw0 OUTP OUTN 2e-15
.ends
