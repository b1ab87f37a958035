* openloop: differential DC gain, open-loop slew and output-stage transfer
* ==============================================================================
* openloop.sp: OTA with its CMFB, loop closed at DC only
* ==============================================================================

.include phases.spice

.param rdc = 1e6  cin = 1p  rhold = 1e12  hold_in = 0  hold_vctrl = 0  vstep = 0
.param hold_dm = 0  kdm = 0  out_dm = 0
.param rforce = 1e15  vforce = 0  kservo = 0  gate_cm = 0  rdchold = 1e15

* supplies, ramped from 0 V in the clocked run
Vdda VDDA 0 PWL(0 {(1-run)*vdd} 100n {vdd})
Vddo VDDO 0 PWL(0 {(1-run)*vdd} 100n {vdd})
Vss  VSS  0 0

* amplifier, CMFB and bias
Xbias EN_H ENB_H VSS VSS VSS VDDA VDDA VSS IBN IBNC IBP IBPC IBST IBCOL VCM
+ VCM bias
Xota INP INN OTAP OTAN VCTRL VCMREF IBN IBNC IBP IBPC IBST INITB_H INIT_H VDDA
+ VDDO VSS ota
Xcmfb OUTP OUTN VCM VCMREF VCTRL PHA PHAB PHR PHRB INIT_H INITB_H VDDA VSS cmfb
Rcol_load VDDA IBCOL 100k

* output current probes, outside the ota
Vprobe_p OTAP OUTP 0
Vprobe_n OTAN OUTN 0
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p

* input drive and holds
* In the clocked run rdc and cin close the differential loop below 160 kHz.
* For the gain and slew runs both inputs are held at the clocked level through
* 1 TH inductors, above 60 Tohm from 10 Hz, and the input source reaches them
* through 1 F. VCTRL follows the output common mode with the clocked offset.
* The inputs keep the clocked differential as well, and a servo through the
* same inductors trims it until the held outputs sit at the clocked ones,
* because at this gain a microvolt of input moves them by a volt. The servo
* acts at DC only, where the inductors conduct.
Vin_p src_p 0 DC 0 AC  0.5 PWL(0 0 20n 0 21n {vstep/2})
Vin_n src_n 0 DC 0 AC -0.5 PWL(0 0 20n 0 21n {-vstep/2})
Cin_p src_p INP {cin}
Cin_n src_n INN {cin}
Rdc_p OUTN  INP {rdc} noisy=0
Rdc_n OUTP  INN {rdc} noisy=0
Vhold_in hold_in VSS {hold_in}
Vdiff    dm_in   VSS {hold_dm}
Bdm      dm_held VSS V = v(dm_in) - {kdm}*(v(OUTP) - v(OUTN) - {out_dm})
Edm_p    hold_p  hold_in dm_held VSS  0.5
Edm_n    hold_n  hold_in dm_held VSS -0.5
Lhold_p  INP  hl_p 1e12
Lhold_n  INN  hl_n 1e12
Rhold_p  hl_p hold_p {rhold} noisy=0
Rhold_n  hl_n hold_n {rhold} noisy=0
Bhold_c  hold_c VSS V = (v(OUTP) + v(OUTN))/2 + {hold_vctrl}
+ - {kservo}*((v(xota.gatep) + v(xota.gaten))/2 - {gate_cm})
Lhold_c  VCTRL  hl_c 1e12
Rhold_c  hl_c   hold_c {rhold} noisy=0

* resistive holds of the transfer run
* Open except in the transfer run. Its servo point often falls to ngspice's
* transient operating point, in which the inductor holds are open and VCTRL
* would float.
Rdch_p INP   hold_p {rdchold} noisy=0
Rdch_n INN   hold_n {rdchold} noisy=0
Rdch_c VCTRL hold_c {rdchold} noisy=0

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
save v(OUTP) v(OUTN) v(INP) v(INN) v(VCTRL) v(VCM) v(xota.gatep) v(xota.gaten)
tran 2n 7u
let in_cm     = (v(INP) + v(INN))/2
let vctrl_off = v(VCTRL) - (v(OUTP) + v(OUTN))/2
meas tran in_end    find in_cm     at=6.99u > /dev/null
meas tran vctrl_end find vctrl_off at=6.99u > /dev/null
meas tran vcm_end   find v(VCM)    at=6.99u > /dev/null
let in_dm = v(INP) - v(INN)
meas tran dm_end    find in_dm     at=6.99u > /dev/null
meas tran outp_end  find v(OUTP)   at=6.99u > /dev/null
meas tran outn_end  find v(OUTN)   at=6.99u > /dev/null
meas tran gatep_end find v(xota.gatep) at=6.99u > /dev/null
meas tran gaten_end find v(xota.gaten) at=6.99u > /dev/null
set dm_end    = "$&dm_end"
set outp_end  = "$&outp_end"
set outn_end  = "$&outn_end"
set gatep_end = "$&gatep_end"
set gaten_end = "$&gaten_end"
let out_dm_end = outp_end - outn_end
set out_dm_end = "$&out_dm_end"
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
alterparam hold_dm=$dm_end
alterparam kdm=0.01
alterparam out_dm=$out_dm_end
save all
reset

* quiescent point
* I(VDDO) also carries the copies, one n-th of each output PMOS with n = 10,
* so one side's quiescent current is 10/11 of half of it.
op
let dm_servo = v(INP) - v(INN)
set dm_servo = "$&dm_servo"
let iq_side = -i(Vddo)*10/11/2
let gate_q  = (v(xota.gatep) + v(xota.gaten))/2
set iq_side = "$&iq_side"
set gate_q  = "$&gate_q"

* the held point must be the clocked state
* Outputs within 50 mV in all and gates within 50 mV in all, as in the loop
* bench. Without it no figure is printed, so the rows fail.
let out_error  = abs(v(OUTP) - $outp_end) + abs(v(OUTN) - $outn_end)
let gate_error = abs(v(xota.gatep) - $gatep_end) + abs(v(xota.gaten) - $gaten_end)
set held_ok = 0
if out_error < 0.05
  if gate_error < 0.05
    set held_ok = 1
  end
end
echo "held point: outputs $&out_error V and gates $&gate_error V from the clocked state"
if $held_ok eq 0
  echo "no held operating point, gain and slew not printed"
end

ac dec 10 10 1g
let gain = mag((v(OUTP) - v(OUTN))/(v(INP) - v(INN)))
let gain_db = db(gain)
let dc_gain_db = gain_db[0]
meas ac f_unity when gain_db=0 fall=1 > /dev/null
let gbw_mhz = f_unity/1e6
if $held_ok eq 1
  echo "dc_gain_db = $&dc_gain_db"
end
echo "unity-gain frequency $&gbw_mhz MHz"

* response for the datasheet plot
let phase_deg = 180/pi*cph((v(OUTP) - v(OUTN))/(v(INP) - v(INN)))
meas ac phase_unity find phase_deg at=$&f_unity > /dev/null
echo "phase at unity gain $&phase_unity deg"
wrdata openloop_ac.dat gain_db phase_deg

* slew of each output, 20 % to 80 %
* The servo stays out of the transient, where it stopped the first steps, and
* the inputs keep the differential that it found. The step starts only from
* the clocked outputs, within 50 mV in all.
alterparam vstep=1
alterparam kdm=0
alterparam hold_dm=$dm_servo
save v(OUTP) v(OUTN) i(Vddo) i(Vprobe_p) i(Vprobe_n)
reset
tran 0.2n 220n
meas tran outp_start find v(OUTP) at=19n > /dev/null
meas tran outn_start find v(OUTN) at=19n > /dev/null
let start_error = abs(outp_start - $outp_end) + abs(outn_start - $outn_end)
echo "step start: outputs $&start_error V from the clocked state"
set start_ok = 0
if start_error < 0.05
  set start_ok = $held_ok
end
foreach out OUTP OUTN
  meas tran v_start find v($out) at=19n  > /dev/null
  meas tran v_final find v($out) at=219n > /dev/null
  let v20 = v_start + 0.2*(v_final - v_start)
  let v80 = v_start + 0.8*(v_final - v_start)
  meas tran t20 when v($out)=$&v20 cross=1 > /dev/null
  meas tran t80 when v($out)=$&v80 cross=1 > /dev/null
  let slew_vus = abs(v80 - v20)/(t80 - t20)/1e6
  if $start_ok eq 1
    echo "slew_vus = $&slew_vus"
  end
end

* output-stage current in the step
* Each side's stage current is its pin current plus the Cc current, taken as
* the drawn 1.29 pF times the output slope. I(VDDO) carries both output PMOS
* and their copies.
meas tran vddo_rest avg i(Vddo) from=15n to=19n > /dev/null
meas tran vddo_peak min i(Vddo) from=20n to=219n > /dev/null
let vddo_ratio = vddo_peak/vddo_rest
let stage_p = abs(i(Vprobe_p) + 1.29p*deriv(v(OUTP)))/$iq_side
let stage_n = abs(i(Vprobe_n) + 1.29p*deriv(v(OUTN)))/$iq_side
let pin_p = abs(i(Vprobe_p))/$iq_side
let pin_n = abs(i(Vprobe_n))/$iq_side
meas tran stage_p_max max stage_p from=20n to=219n > /dev/null
meas tran stage_n_max max stage_n from=20n to=219n > /dev/null
meas tran pin_p_max max pin_p from=20n to=219n > /dev/null
meas tran pin_n_max max pin_n from=20n to=219n > /dev/null
echo "output-stage peak OUTP $&stage_p_max IQ, OUTN $&stage_n_max IQ in the step"
echo "pin current peak OUTP $&pin_p_max IQ, OUTN $&pin_n_max IQ in the step"
echo "I(VDDO) peak $&vddo_ratio times its rest value in the step"

* plot data for doc/openloop_step.gp
wrdata openloop_step.dat v(OUTP) v(OUTN) stage_p stage_n

* output-stage transfer
* Both outputs are held at VCM and the differential input is swept over the
* full range, for the largest currents. The plotted run repeats the sweep in
* fine steps about the balance point, where the gates move.
alterparam rforce=1e-3
alterparam rdchold=1e-3
alterparam kdm=0
alterparam vforce=$vcm_end
alterparam kservo=1
alterparam gate_cm=$gate_q
save all
reset
op
let vctrl_q = v(VCTRL) - $vcm_end
set vctrl_q = "$&vctrl_q"

alterparam kservo=0
alterparam hold_vctrl=$vctrl_q
save v(xota.gatep) v(xota.gaten) i(Vforce_p) i(Vforce_n)
reset
dc Vdiff -0.5 0.5 1m
let ratio_p   = i(Vforce_p)/$iq_side
let ratio_n   = i(Vforce_n)/$iq_side
let imbalance = ratio_p - ratio_n
meas dc vid_zero when imbalance=0 cross=1 > /dev/null
set vid_zero = "$&vid_zero"
let iq_ua      = $iq_side*1e6
let push_p_max = vecmax(ratio_p)
let pull_p_max = -vecmin(ratio_p)
let push_n_max = vecmax(ratio_n)
let pull_n_max = -vecmin(ratio_n)
let gp_low  = vecmin(v(xota.gatep))
let gp_high = vecmax(v(xota.gatep))
let gn_low  = vecmin(v(xota.gaten))
let gn_high = vecmax(v(xota.gaten))
echo "output stage held at VCM $vcm_end V, quiescent $&iq_ua uA per side"
echo "OUTP largest push $&push_p_max IQ, largest pull $&pull_p_max IQ"
echo "OUTN largest push $&push_n_max IQ, largest pull $&pull_n_max IQ"
echo "input -0.5 to 0.5 V: GATEP $&gp_low to $&gp_high V, GATEN $&gn_low to $&gn_high V"

let vid_lo = $vid_zero - 3m
let vid_hi = $vid_zero + 3m

* iteration limit of the fine sweep
* Near the balance a 3 uV step moves the gates by volts, and at ss_hot one
* point took more than the default 50 iterations and voided the run.
option itl2=500
dc Vdiff $&vid_lo $&vid_hi 3u
let vid_uv  = (v(dm_in) - $vid_zero)*1e6
let ratio_p = i(Vforce_p)/$iq_side
let ratio_n = i(Vforce_n)/$iq_side
let gp_low  = vecmin(v(xota.gatep))
let gp_high = vecmax(v(xota.gatep))
let vid_zero_uv = $vid_zero*1e6
echo "balance at $&vid_zero_uv uV, GATEP $&gp_low to $&gp_high V within 3 mV of it"

* plot data for doc/ota_transfer.gp
wrdata ota_transfer.dat vid_uv ratio_p ratio_n v(xota.gatep) v(xota.gaten)
.endc
.end
