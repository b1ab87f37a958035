* noise: input-referred noise estimate from .noise and sampled kT/C
* ==============================================================================
* noise.sp: noise estimate of the CDS stage
* ==============================================================================

* This is an estimate, because ngspice has no periodic noise analysis and its
* devices are silent in transient. The deck prints the integrated output noise
* of the amplify phase (OUTP - OUTN) and of the reset phase (INP - INN), both
* over 100 kHz to 1 GHz, and benches/noise_estimate.tcl refers them to the
* column and adds the sampled kT/C. The deck sets no rshunt, so that no added
* resistor makes noise. The spectra start at 100 kHz, because the autozero and
* the double sampling at the 1 MHz row rate remove slower noise, 1/f
* included.

.include core_probe.spice
.include phases.spice

* supplies, ramped from 0 V in the clocked run
Vdda VDDA 0 PWL(0 {(1-run)*vdd} 100n {vdd})
Vddo VDDO 0 PWL(0 {(1-run)*vdd} 100n {vdd})
Vss  VSS  0 0

* column from a noiseless source, so that only the column's own noise counts
Vcol col_src 0 PWL(0 {(1-run)*(vdd-1.4)} 100n {vdd-1.4}) AC 1
Rcol col_src COL 1k noisy=0

Xdut VDDA VDDO VSS COL OUTP OUTN EN_H ENB_H INIT_H INITB_H PHA PHAB PHR PHRB
+ PAZ PAZB INP INN VCTRL VCM core_probe
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p
Btemp temp_c 0 V = temper

* operating-point guess
* Newton's start for the held runs is the clocked state of the outputs,
* inputs and VCTRL at the held phase's end. From zero or from the other
* phase it often fails, and with a guess for the OTA's inner nodes as well
* it failed or found another state at ss_hot.
.param ns_out_p = 0  ns_out_n = 0  ns_in_p = 0  ns_in_n = 0  ns_ctrl = 0
.nodeset v(OUTP)={ns_out_p} v(OUTN)={ns_out_n} v(INP)={ns_in_p} v(INN)={ns_in_n}
+ v(VCTRL)={ns_ctrl}

.option method=gear reltol=1e-4

.control
set wr_singlescale

* steady state with the clock running
save v(OUTP) v(OUTN) v(INP) v(INN) v(VCTRL) v(temp_c)
tran 2n 7u
meas tran pha_out_p find v(OUTP) at=6.99u > /dev/null
set pha_out_p = "$&pha_out_p"
meas tran pha_out_n find v(OUTN) at=6.99u > /dev/null
set pha_out_n = "$&pha_out_n"
meas tran pha_in_p find v(INP) at=6.99u > /dev/null
set pha_in_p = "$&pha_in_p"
meas tran pha_in_n find v(INN) at=6.99u > /dev/null
set pha_in_n = "$&pha_in_n"
meas tran pha_ctrl find v(VCTRL) at=6.99u > /dev/null
set pha_ctrl = "$&pha_ctrl"
meas tran phr_out_p find v(OUTP) at=6.59u > /dev/null
set phr_out_p = "$&phr_out_p"
meas tran phr_out_n find v(OUTN) at=6.59u > /dev/null
set phr_out_n = "$&phr_out_n"
meas tran phr_in_p find v(INP) at=6.59u > /dev/null
set phr_in_p = "$&phr_in_p"
meas tran phr_in_n find v(INN) at=6.59u > /dev/null
set phr_in_n = "$&phr_in_n"
meas tran phr_ctrl find v(VCTRL) at=6.59u > /dev/null
set phr_ctrl = "$&phr_ctrl"
let out_cm    = (v(OUTP) + v(OUTN))/2
let in_cm     = (v(INP) + v(INN))/2
let vctrl_off = v(VCTRL) - out_cm
meas tran pha_in    find in_cm     at=6.99u > /dev/null
meas tran pha_vctrl find vctrl_off at=6.99u > /dev/null
meas tran phr_vctrl find vctrl_off at=6.59u > /dev/null
meas tran celsius   find v(temp_c) at=6.99u > /dev/null
set pha_in    = "$&pha_in"
set pha_vctrl = "$&pha_vctrl"
set phr_vctrl = "$&phr_vctrl"
let kelvin = celsius + 273.15
set kelvin = "$&kelvin"
echo "held in PHA: inputs $pha_in V, VCTRL - output CM $pha_vctrl V"
echo "held in PHR: VCTRL - output CM $phr_vctrl V, inputs tied to the outputs by the autozero gates"

* reset phase, first for its operating point
save all
alterparam run=0
alterparam rhold_c=1e-3
alterparam rowhold=0
alterparam rhold_in=1e15
alterparam ns_out_p=$phr_out_p
alterparam ns_out_n=$phr_out_n
alterparam ns_in_p=$phr_in_p
alterparam ns_in_n=$phr_in_n
alterparam ns_ctrl=$phr_ctrl
alterparam hold_vctrl=$phr_vctrl
reset
noise v(INP,INN) Vcol dec 20 100k 1g
echo "noise autozero: $&onoise_total"

* amplify phase
alterparam rowhold=1
alterparam rhold_in=1e-3
alterparam ns_out_p=$pha_out_p
alterparam ns_out_n=$pha_out_n
alterparam ns_in_p=$pha_in_p
alterparam ns_in_n=$pha_in_n
alterparam ns_ctrl=$pha_ctrl
alterparam hold_in=$pha_in
alterparam hold_vctrl=$pha_vctrl
reset
noise v(OUTP,OUTN) Vcol dec 20 100k 1g
echo "noise amplify: $&onoise_total"
echo "noise kelvin: $kelvin"
.endc
.end
