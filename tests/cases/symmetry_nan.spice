.subckt ota INP INN
Cw0 INP INN nan
.ends
