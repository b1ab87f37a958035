* loop: amplify-phase, autozero and common-mode loop margins
* ==============================================================================
* loop.sp: loop gains by double injection at the OTA outputs
* ==============================================================================

.include core_probe.spice
.include phases.spice

* supplies, ramped from 0 V in the clocked run
Vdda VDDA 0 PWL(0 {(1-run)*vdd} 100n {vdd})
Vddo VDDO 0 PWL(0 {(1-run)*vdd} 100n {vdd})
Vss  VSS  0 0

* column at its reset level, through the source impedance of a pixel
Vcol col_src 0 PWL(0 {(1-run)*(vdd-1.4)} 100n {vdd-1.4})
Rcol col_src COL 1k

Xdut VDDA VDDO VSS COL OUTP OUTN EN_H ENB_H INIT_H INITB_H PHA PHAB PHR PHRB
+ PAZ PAZB GAIN_H GAINB_H INP INN VCTRL VCM core_probe
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p

.option method=gear reltol=1e-4 rshunt=1e14

.control
set wr_singlescale

* steady state with the clock running, in gain 4 to 7 us and in gain 1 after
save all
tran 2n 9u
set clocked = $curplot
let out_cm    = (v(OUTP) + v(OUTN))/2
let in_cm     = (v(INP) + v(INN))/2
let vctrl_off = v(VCTRL) - out_cm
meas tran pha_in    find in_cm     at=6.99u > /dev/null
meas tran pha_vctrl find vctrl_off at=6.99u > /dev/null
meas tran phr_vctrl find vctrl_off at=6.59u > /dev/null
meas tran iq_pha    avg i(Vddo) from=6.9u to=6.99u > /dev/null
set pha_in    = "$&pha_in"
set pha_vctrl = "$&pha_vctrl"
set phr_vctrl = "$&phr_vctrl"
let iq_ua = -iq_pha*1e6
echo "held in PHA: inputs $pha_in V, VCTRL - output CM $pha_vctrl V, I(VDDO) $&iq_ua uA"
echo "held in PHR: VCTRL - output CM $phr_vctrl V, inputs tied to the outputs by the autozero gates"

* clocked state in gain 1, the last PHA
let out_diff = v(OUTP) - v(OUTN)
meas tran gain1_in    find in_cm     at=8.99u > /dev/null
meas tran gain1_vctrl find vctrl_off at=8.99u > /dev/null
meas tran gain1_first find out_diff  at=7.99u > /dev/null
meas tran gain1_last  find out_diff  at=8.99u > /dev/null
set gain1_in    = "$&gain1_in"
set gain1_vctrl = "$&gain1_vctrl"
let gain1_move_mv = (gain1_last - gain1_first)*1000
echo "held in PHA at gain 1: inputs $gain1_in V, VCTRL - output CM $gain1_vctrl V, output moved $&gain1_move_mv mV over the last row"

* small-signal runs
* Cases 1 and 2 hold PHA, cases 3 and 4 hold PHR with the autozero gates in the
* loop, and cases 5 and 6 hold PHA in gain 1. PHR is held in gain 4 alone,
* since the autozero gates short Cf there. Odd cases inject differentially,
* even ones in common mode. Each case is one voltage and one current
* injection (Middlebrook). The reset-phase cases run first, because their
* operating point does not converge when started from an amplify-phase
* solution. Newton often fails on the reset-phase points, and ngspice's
* transient operating point, in which the resistive holds act, then finds
* them.
save all
alterparam run=0
alterparam rhold_c=1e-3
alterparam guess=1
foreach case 3 4 1 2 5 6
  alterparam gainhold=0
  set held_in    = $pha_in
  set held_vctrl = $pha_vctrl
  set t_held     = 6.99u
  if $case >= 5
    alterparam gainhold=1
    set held_in    = $gain1_in
    set held_vctrl = $gain1_vctrl
    set t_held     = 8.99u
  end
  if $case >= 3 & $case <= 4
    alterparam rowhold=0
    alterparam rhold_in=1e15
    alterparam hold_vctrl=$phr_vctrl
    set t_held = 6.59u
  else
    alterparam rowhold=1
    alterparam rhold_in=1e-3
    alterparam hold_in=$held_in
    alterparam hold_vctrl=$held_vctrl
  end

  * guesses from the clocked run
  set held_plot = $curplot
  setplot $clocked
  foreach node outp outn inp inn vctrl vcm
    meas tran value find v($node) at=$t_held > /dev/null
    alterparam ns_$node=$&value
  end
  meas tran ns_value_outp find v(outp) at=$t_held > /dev/null
  meas tran ns_value_outn find v(outn) at=$t_held > /dev/null
  set ns_value_outp = "$&ns_value_outp"
  set ns_value_outn = "$&ns_value_outn"
  setplot $held_plot

  set dm = 1
  set cm = 0
  set sign = 1
  if $case % 2 eq 0
    set dm = 0
    set cm = 1
    set sign = -1
  end

  alterparam vinj_dm=$dm
  alterparam vinj_cm=$cm
  alterparam iinj_dm=0
  alterparam iinj_cm=0
  reset
  ac dec 20 10 10g
  let tv = -(v(xdut.otap) - $sign*v(xdut.otan))/(v(outp) - $sign*v(outn))
  set voltage_plot = $curplot

  alterparam vinj_dm=0
  alterparam vinj_cm=0
  alterparam iinj_dm=$dm
  alterparam iinj_cm=$cm
  reset
  ac dec 20 10 10g
  let il = -(i(v.xdut.vprobe_p) - $sign*i(v.xdut.vprobe_n))/(1 + $cm)
  let ti = -il/(il + 1)
  let tvv = {$voltage_plot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tmag = mag(t)
  let tph = cph(t)*180/pi
  let t_dc = tmag[0]
  set t_dc_text = "$&t_dc"
  set ac_plot = $curplot

  * the held point must be the clocked state, outputs within 50 mV in all
  set t_dc_ok = 0
  reset
  op
  let out_error = abs(v(outp) - $ns_value_outp) + abs(v(outn) - $ns_value_outn)
  if out_error < 0.05
    set t_dc_ok = 1
  end
  echo "case $case: loop gain at 10 Hz $t_dc_text, outputs $&out_error V from the clocked state"
  setplot $ac_plot

  * A held point away from the clocked state has no meaningful margin, so no
  * figure is printed and the row fails.
  if $t_dc_ok eq 0
    echo "case $case: no held operating point, margin not printed"
  else
    meas ac f_cross when tmag=1 fall=1 > /dev/null
    meas ac ph_cross find tph at=f_cross > /dev/null
    let margin = 180 + ph_cross
    let f_mhz = f_cross/1e6
    echo "case $case: loop gain at 10 Hz $&t_dc, crossover $&f_mhz MHz"
    if $case eq 1
      echo "pm_deg = $&margin"
    end
    if $case eq 3
      echo "az_pm_deg = $&margin"
    end
    if $case eq 5
      echo "pm_gain1_deg = $&margin"
    end
    if $cm eq 1
      echo "cm_pm_deg = $&margin"
    end
  end
end

* common-mode step in both phases
* A 50 mV step is inserted between the OTA outputs and the load 20 ns into a
* PHA and removed 200 ns into the next PHR. A CMFB of the wrong sign runs the
* output common mode to a rail instead of returning it.
alterparam run=1
alterparam guess=0
alterparam rhold_in=1e15
alterparam rhold_c=1e15
alterparam hold_in=0
alterparam hold_vctrl=0
alterparam vinj_dm=0
alterparam vinj_cm=0
alterparam iinj_dm=0
alterparam iinj_cm=0
alterparam cmstep=0.05
save v(OUTP) v(OUTN)
reset
tran 2n 6.6u
let cm = (v(OUTP) + v(OUTN))/2
meas tran cm_before find cm at=5.6u   > /dev/null
meas tran cm_pha    find cm at=5.92u  > /dev/null
meas tran cm_phr    find cm at=6.5u   > /dev/null
let dev_pha = (cm_pha - cm_before)*1000
let dev_phr = (cm_phr - cm_before)*1000
echo "output common mode 300 ns after a 50 mV step in PHA moved $&dev_pha mV, in PHR $&dev_phr mV"
.endc
.end
