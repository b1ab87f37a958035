* plot_openloop: open-loop AC response of the OTA with its CMFB
* ==============================================================================
* openloop_ac.sp: openloop bench gain and phase for the datasheet
* ==============================================================================

.include ../../benches/phases.spice

.param rdc = 1e6  cin = 1p  rhold = 1e12  hold_in = 0  hold_vctrl = 0  vstep = 0
.param rforce = 1e15  vforce = 0  kservo = 0  gate_cm = 0

* supplies, ramped from 0 V in the clocked run
Vdda VDDA 0 PWL(0 {(1-run)*vdd} 100n {vdd})
Vddo VDDO 0 PWL(0 {(1-run)*vdd} 100n {vdd})
Vss  VSS  0 0

* amplifier, CMFB and bias
Xbias EN_H ENB_H VSS VSS VSS VDDA VDDA VSS IBN IBNC IBP IBPC IBST IBCOL VCM
+ VCM bias
Xota INP INN OUTP OUTN VCTRL VCMREF IBN IBNC IBP IBPC IBST INITB_H INIT_H VDDA
+ VDDO VSS ota
Xcmfb OUTP OUTN VCM VCMREF VCTRL PHA PHAB PHR PHRB INIT_H INITB_H VDDA VSS cmfb
Rcol_load VDDA IBCOL 100k
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p

* input drive and holds
* In the clocked run rdc and cin close the differential loop below 160 kHz.
* For the gain and slew runs both inputs are held at the clocked level through
* 1 TH inductors, above 60 Tohm from 10 Hz, and the input source reaches them
* through 1 F. VCTRL follows the output common mode with the clocked offset.
Vin_p src_p 0 DC 0 AC  0.5 PWL(0 0 20n 0 21n {vstep/2})
Vin_n src_n 0 DC 0 AC -0.5 PWL(0 0 20n 0 21n {-vstep/2})
Cin_p src_p INP {cin}
Cin_n src_n INN {cin}
Rdc_p OUTN  INP {rdc} noisy=0
Rdc_n OUTP  INN {rdc} noisy=0
Vhold_in hold_in VSS {hold_in}
Vdiff    dm_in   VSS 0
Edm_p    hold_p  hold_in dm_in VSS  0.5
Edm_n    hold_n  hold_in dm_in VSS -0.5
Lhold_p  INP  hl_p 1e12
Lhold_n  INN  hl_n 1e12
Rhold_p  hl_p hold_p {rhold} noisy=0
Rhold_n  hl_n hold_n {rhold} noisy=0
Bhold_c  hold_c VSS V = (v(OUTP) + v(OUTN))/2 + {hold_vctrl}
+ - {kservo}*((v(xota.gatep) + v(xota.gaten))/2 - {gate_cm})
Lhold_c  VCTRL  hl_c 1e12
Rhold_c  hl_c   hold_c {rhold} noisy=0

* output holds for the transfer run
* Open (1e15 ohm) except in the transfer run, where both outputs sit at VCM
* and the bench sources read the output currents. The first stage's common
* mode then has no loop, and a millivolt on VCTRL pins both gates at a rail,
* so one operating point first servoes VCTRL (kservo) until the gates' common
* mode is that of the gain run, and the sweep keeps that VCTRL.
Rforce_p OUTP force_p {rforce} noisy=0
Rforce_n OUTN force_n {rforce} noisy=0
Vforce_p force_p VSS {vforce}
Vforce_n force_n VSS {vforce}

.option method=gear reltol=1e-4 rshunt=1e14

.control
set wr_singlescale

* steady state with the clock running
save v(OUTP) v(OUTN) v(INP) v(INN) v(VCTRL) v(VCM)
tran 2n 7u
let in_cm     = (v(INP) + v(INN))/2
let vctrl_off = v(VCTRL) - (v(OUTP) + v(OUTN))/2
meas tran in_end    find in_cm     at=6.99u > /dev/null
meas tran vctrl_end find vctrl_off at=6.99u > /dev/null
meas tran vcm_end   find v(VCM)    at=6.99u > /dev/null
set in_end    = "$&in_end"
set vctrl_end = "$&vctrl_end"
set vcm_end   = "$&vcm_end"
echo "held inputs $in_end V, VCTRL - output CM $vctrl_end V"

* gain
alterparam run=0
alterparam rowhold=1
alterparam rdc=1e15
alterparam cin=1
alterparam rhold=1e-3
alterparam hold_in=$in_end
alterparam hold_vctrl=$vctrl_end
save all
reset

ac dec 20 10 1g
let gain = mag((v(OUTP) - v(OUTN))/(v(INP) - v(INN)))
let gain_db = db(gain)
let dc_gain_db = gain_db[0]
meas ac f_unity when gain_db=0 fall=1 > /dev/null
let gbw_mhz = f_unity/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "unity_mhz = $&gbw_mhz"

* plot data for doc/openloop.gp
let phase_deg = 180/pi*cph((v(OUTP) - v(OUTN))/(v(INP) - v(INN)))
meas ac phase_unity find phase_deg at=$&f_unity > /dev/null
echo "phase_unity_deg = $&phase_unity"
wrdata openloop_ac.dat gain_db phase_deg
.endc
.end
