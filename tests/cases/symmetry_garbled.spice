.subckt ota INP INN
Cw0 INP INN 1e-15 2e-15
.ends
