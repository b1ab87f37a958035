* noise: input-referred noise estimate from .noise and sampled kT/C
* ==============================================================================
* noise.sp: noise estimate of the CDS stage
* ==============================================================================

* This is an estimate, because ngspice has no periodic noise analysis and its
* devices are silent in transient. Three terms are added in power: the
* amplify-phase output noise over 10 Hz to 1 GHz divided by the gain of 4, the
* noise on the OTA inputs frozen when the autozero gates open, taken from
* .noise in PHR and referred to the column through (Cs + Cf + Cp) / Cs, and
* kT/C of the autozero sample on each side.

.include core_probe.spice

.param run     = 1
.param rowhold = 0
.param rdrive  = 1k

* supplies, ramped from 0 V in the clocked run, EN at 1 us
Vdda VDDA 0 PWL(0 {(1-run)*vdd}  100n {vdd})
Vddo VDDO 0 PWL(0 {(1-run)*vdd}  100n {vdd})
Vddd VDDD 0 PWL(0 {(1-run)*vddd} 100n {vddd})
Vss  VSS  0 0

* controls
Vrow_run  row_run  0 PULSE(0 {vddd} 0.6u 1n 1n 398n 1u)
Ven_run   en_run   0 PWL(0 0 1u 0 1.001u {vddd})
Vinit_run init_run 0 PWL(0 0 100n {vddd} 3.001u {vddd} 3.002u 0)
Brow  row_src  0 V = {run}*v(row_run) + {(1-run)*rowhold*vddd}
Ben   en_src   0 V = {run}*v(en_run) + {(1-run)*vddd}
Binit init_src 0 V = {run}*v(init_run)
Rrow  row_src  ROWCLK {rdrive} noisy=0
Ren   en_src   EN     {rdrive} noisy=0
Rinit init_src INIT   {rdrive} noisy=0
Rtrim0 0    TRIM0 {rdrive} noisy=0
Rtrim1 0    TRIM1 {rdrive} noisy=0
Rtrim2 0    TRIM2 {rdrive} noisy=0
Rtrim3 VDDD TRIM3 {rdrive} noisy=0

* column from an ideal source, so that only the column's own noise counts
Vcol col_src 0 DC {vdd-1.4} AC 1
Rcol col_src COL 1k noisy=0

Xdut VDDA VDDO VDDD VSS COL OUTP OUTN ROWCLK EN INIT TRIM0 TRIM1 TRIM2 TRIM3
+ core_probe
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p
Btemp temp_c 0 V = temper

.option method=gear reltol=1e-4 rshunt=1e14

.control
set wr_singlescale

* steady state with the clock running
save v(OUTP) v(OUTN) v(xdut.INP) v(xdut.INN) v(xdut.VCTRL) v(temp_c)
tran 2n 7u
let out_cm = (v(OUTP) + v(OUTN))/2
let inp_off   = v(xdut.INP) - v(OUTN)
let inn_off   = v(xdut.INN) - v(OUTP)
let vctrl_off = v(xdut.VCTRL) - out_cm
meas tran pha_inp   find inp_off   at=6.99u > /dev/null
meas tran pha_inn   find inn_off   at=6.99u > /dev/null
meas tran pha_vctrl find vctrl_off at=6.99u > /dev/null
meas tran phr_inp   find inp_off   at=6.59u > /dev/null
meas tran phr_inn   find inn_off   at=6.59u > /dev/null
meas tran phr_vctrl find vctrl_off at=6.59u > /dev/null
set pha_inp   = "$&pha_inp"
set pha_inn   = "$&pha_inn"
set pha_vctrl = "$&pha_vctrl"
set phr_inp   = "$&phr_inp"
set phr_inn   = "$&phr_inn"
set phr_vctrl = "$&phr_vctrl"
echo "held in PHA: INP - OUTN $pha_inp V, INN - OUTP $pha_inn V, VCTRL - output CM $pha_vctrl V"
echo "held in PHR: INP - OUTN $phr_inp V, INN - OUTP $phr_inn V, VCTRL - output CM $phr_vctrl V"
op
let kelvin = v(temp_c) + 273.15
set kelvin = "$&kelvin"

* amplify phase
alterparam run=0
alterparam rowhold=1
alterparam hold_inp=$pha_inp
alterparam hold_inn=$pha_inn
alterparam hold_vctrl=$pha_vctrl
save all
reset
noise v(OUTP,OUTN) Vcol dec 20 10 1g
let amp_uv = sqrt(onoise_total)/4*1e6
set amp_uv = "$&amp_uv"

* reset phase
alterparam rowhold=0
alterparam hold_inp=$phr_inp
alterparam hold_inn=$phr_inn
alterparam hold_vctrl=$phr_vctrl
reset
noise v(xdut.INP,xdut.INN) Vcol dec 20 10 1g
let c_total = 1.35e-12
let c_in    = 1.0e-12
let az_uv = sqrt(onoise_total)*c_total/c_in*1e6
set az_uv = "$&az_uv"

* sampled kT/C, both sides
let ktc_uv = sqrt(2*boltz*$kelvin/c_total)*c_total/c_in*1e6
let in_uv = sqrt($amp_uv^2 + $az_uv^2 + ktc_uv^2)
echo "in_uv = $&in_uv"
echo "estimate: amplify phase $amp_uv uV, autozero sample $az_uv uV, kT/C $&ktc_uv uV"
.endc
.end
