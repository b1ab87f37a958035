* openloop: differential DC gain and open-loop slew
* ==============================================================================
* openloop.sp: OTA with its CMFB, loop closed at DC only
* ==============================================================================

.include ../spice/zap_core.spice

.param run    = 1
.param rdc    = 1e6
.param cin    = 1p
.param vstep  = 0
.param vctrl_held = -1.0
.param rdrive = 1k

* supplies, ramped from 0 V in the clocked run, EN at 1 us
Vdda VDDA 0 PWL(0 {(1-run)*vdd}  100n {vdd})
Vddo VDDO 0 PWL(0 {(1-run)*vdd}  100n {vdd})
Vddd VDDD 0 PWL(0 {(1-run)*vddd} 100n {vddd})
Vss  VSS  0 0

* controls
* With run = 0 the row clock is held high (PHA), EN high and INIT low.
Vrow_run  row_run  0 PULSE(0 {vddd} 0.6u 1n 1n 398n 1u)
Ven_run   en_run   0 PWL(0 0 1u 0 1.001u {vddd})
Vinit_run init_run 0 PWL(0 0 100n {vddd} 3.001u {vddd} 3.002u 0)
Brow  row_src  0 V = {run}*v(row_run) + {(1-run)*vddd}
Ben   en_src   0 V = {run}*v(en_run) + {(1-run)*vddd}
Binit init_src 0 V = {run}*v(init_run)
Rrow  row_src  ROWCLK {rdrive}
Ren   en_src   EN     {rdrive}
Rinit init_src INIT   {rdrive}
Rtrim0 0    TRIM0 {rdrive}
Rtrim1 0    TRIM1 {rdrive}
Rtrim2 0    TRIM2 {rdrive}
Rtrim3 VDDD TRIM3 {rdrive}
Vcol col_src 0 {vdd-1.4}
Rcol col_src COL 1k

* amplifier and its CMFB
Xsupport VDDA VDDD VSS COL ROWCLK EN INIT TRIM0 TRIM1 TRIM2 TRIM3 EN_H ENB_H
+ INIT_H INITB_H PHA PHAB PHR PHRB PAZ PAZB IBN IBNC IBP IBPC IBST VCM
+ zap_support
Xota INP INN OUTP OUTN VCTRL VCMREF IBN IBNC IBP IBPC IBST INITB_H INIT_H VDDA
+ VDDO VSS ota
Xcmfb OUTP OUTN VCM VCMREF VCTRL PHA PHAB PHR PHRB INIT_H INITB_H VDDA VSS cmfb
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p

* input drive, DC feedback and control hold
* rdc and cin close the differential loop below 160 kHz while the clock runs,
* and below 1e-7 Hz for the gain and slew runs.
Vin_p src_p 0 DC {vdd/2} AC  0.5 PWL(0 {vdd/2} 20n {vdd/2} 20.1n {vdd/2+vstep/2})
Vin_n src_n 0 DC {vdd/2} AC -0.5 PWL(0 {vdd/2} 20n {vdd/2} 20.1n {vdd/2-vstep/2})
Cin_p src_p INP {cin}
Cin_n src_n INN {cin}
Rdc_p OUTN  INP {rdc} noisy=0
Rdc_n OUTP  INN {rdc} noisy=0
* VCTRL follows the output common mode through 1 Tohm with the offset of the
* clocked run, so the DC solution is not a knife edge.
Rsense_p    OUTP  cm_sense 1e12 noisy=0
Rsense_n    OUTN  cm_sense 1e12 noisy=0
Vhold_vctrl VCTRL cm_sense {vctrl_held}

.option method=gear reltol=1e-4 rshunt=1e14

.control
set wr_singlescale

* steady state with the clock running
save v(OUTP) v(OUTN) v(INP) v(INN) v(VCTRL)
tran 2n 7u
let vctrl_off = v(VCTRL) - (v(OUTP) + v(OUTN))/2
meas tran vctrl_end find vctrl_off at=6.99u > /dev/null
meas tran inp_end   find v(INP)    at=6.99u > /dev/null
set vctrl_end = "$&vctrl_end"
echo "held VCTRL - output CM $vctrl_end V, INP $&inp_end V"

* gain
alterparam run=0
alterparam rdc=1e12
alterparam cin=1
alterparam vctrl_held=$vctrl_end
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

* slew of each output, 20 % to 80 %
alterparam vstep=1
save v(OUTP) v(OUTN)
reset
tran 0.1n 220n
foreach out OUTP OUTN
  meas tran v_start find v($out) at=19n  > /dev/null
  meas tran v_final find v($out) at=219n > /dev/null
  let v20 = v_start + 0.2*(v_final - v_start)
  let v80 = v_start + 0.8*(v_final - v_start)
  meas tran t20 when v($out)=$&v20 cross=1 > /dev/null
  meas tran t80 when v($out)=$&v80 cross=1 > /dev/null
  let slew_vus = abs(v80 - v20)/(t80 - t20)/1e6
  echo "slew_vus = $&slew_vus"
end
.endc
.end
