* core_gain: open-loop differential gain of the drawn OTA with its CMFB
* ==============================================================================
* core_gain.sp: extracted ota and cmfb, bias currents from the bench
* ==============================================================================

.include phases.spice

.param rdc = 1e6  cin = 1p  rhold = 1e12  hold_in = 0  hold_vctrl = 0

* supplies, ramped from 0 V in the clocked run
Vdda VDDA 0 PWL(0 {(1-run)*vdd} 100n {vdd})
Vddo VDDO 0 PWL(0 {(1-run)*vdd} 100n {vdd})
Vss  VSS  0 0

* bias currents at the bias cell's nominal values, code 8
* Each source follows VDDA, so the ramp carries it, and EN_H gates it as the
* bias cell's power-down does.
Bibn  VDDA IBN  I = 5.0u*v(EN_H)/{vdd}
Bibnc VDDA IBNC I = 5.0u*v(EN_H)/{vdd}
Bibp  IBP  VSS  I = 5.0u*v(EN_H)/{vdd}
Bibpc IBPC VSS  I = 5.0u*v(EN_H)/{vdd}
Bibst IBST VSS  I = 4.1u*v(EN_H)/{vdd}
Vvcm  vcm_src 0 PWL(0 {(1-run)*vdd/2} 100n {vdd/2})
Rvcm  vcm_src VCM 10k

* amplifier and CMFB, ADC load
Xota INP INN OUTP OUTN VCTRL VCMREF IBN IBNC IBP IBPC IBST INITB_H INIT_H VDDA
+ VDDO VSS ota
Xcmfb OUTP OUTN VCM VCMREF VCTRL PHA PHAB PHR PHRB INIT_H INITB_H VDDA VSS cmfb
Cvcm  VCM  VSS 1p
Cadc_p OUTP VSS 1p
Cadc_n OUTN VSS 1p

* loop closed at DC only
* In the clocked run rdc and cin close the differential loop below 160 kHz.
* For the gain run both inputs are held at the clocked level through 1 TH
* inductors, above 60 Tohm from 10 Hz, and the input source reaches them
* through 1 F. VCTRL follows the output common mode with the clocked offset.
Vin_p src_p 0 DC 0 AC  0.5
Vin_n src_n 0 DC 0 AC -0.5
Cin_p src_p INP {cin}
Cin_n src_n INN {cin}
Rdc_p OUTN  INP {rdc} noisy=0
Rdc_n OUTP  INN {rdc} noisy=0
Vhold_in hold_in VSS {hold_in}
Lhold_p  INP  hl_p 1e12
Lhold_n  INN  hl_n 1e12
Rhold_p  hl_p hold_in {rhold} noisy=0
Rhold_n  hl_n hold_in {rhold} noisy=0
Bhold_c  hold_c VSS V = (v(OUTP) + v(OUTN))/2 + {hold_vctrl}
Lhold_c  VCTRL  hl_c 1e12
Rhold_c  hl_c   hold_c {rhold} noisy=0

.option method=gear reltol=1e-4 rshunt=1e14

.control
set wr_singlescale

* steady state with the clock running
save v(OUTP) v(OUTN) v(INP) v(INN) v(VCTRL)
tran 2n 7u
let in_cm     = (v(INP) + v(INN))/2
let out_cm    = (v(OUTP) + v(OUTN))/2
let vctrl_off = v(VCTRL) - out_cm
meas tran in_end    find in_cm     at=6.99u > /dev/null
meas tran cm_end    find out_cm    at=6.99u > /dev/null
meas tran vctrl_end find vctrl_off at=6.99u > /dev/null
set in_end    = "$&in_end"
set vctrl_end = "$&vctrl_end"
echo "held inputs $in_end V, output common mode $&cm_end V, VCTRL - output CM $vctrl_end V"

* gain with the amplify phase held
alterparam run=0
alterparam rowhold=1
alterparam rdc=1e15
alterparam cin=1
alterparam rhold=1e-3
alterparam hold_in=$in_end
alterparam hold_vctrl=$vctrl_end
save all
reset
ac dec 10 10 1g
let gain = mag((v(OUTP) - v(OUTN))/(v(INP) - v(INN)))
let gain_db = db(gain)
let dc_gain_db = gain_db[0]
meas ac f_unity when gain_db=0 fall=1 > /dev/null
let gbw_mhz = f_unity/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "unity-gain frequency $&gbw_mhz MHz"
.endc
.end
