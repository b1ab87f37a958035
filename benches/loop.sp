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
+ PAZ PAZB INP INN VCTRL VCM core_probe
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p

* operating-point guess
* Newton's start for the held runs is the clocked state at the held phase's
* end, outputs, inputs, VCTRL and the OTA's inner nodes alike. With the outer
* nodes alone the reset-phase point of the extracted OTA was found only by
* ngspice's transient fallback, in a state with a loop gain of 2 at 10 Hz.
.param ns_out_p = 0  ns_out_n = 0  ns_in_p = 0  ns_in_n = 0  ns_ctrl = 0
.param ns_foldp = 0  ns_foldn = 0  ns_gatep = 0  ns_gaten = 0  ns_sinkp = 0
+ ns_sinkn = 0  ns_tail = 0  ns_xp = 0  ns_xn = 0  ns_yp = 0  ns_yn = 0
+ ns_cmd = 0  ns_vcmref = 0
.nodeset v(OUTP)={ns_out_p} v(OUTN)={ns_out_n} v(INP)={ns_in_p} v(INN)={ns_in_n}
+ v(VCTRL)={ns_ctrl}
+ v(xdut.xota.foldp)={ns_foldp} v(xdut.xota.foldn)={ns_foldn}
+ v(xdut.xota.gatep)={ns_gatep} v(xdut.xota.gaten)={ns_gaten}
+ v(xdut.xota.sinkp)={ns_sinkp} v(xdut.xota.sinkn)={ns_sinkn}
+ v(xdut.xota.tail)={ns_tail} v(xdut.xota.xp)={ns_xp} v(xdut.xota.xn)={ns_xn}
+ v(xdut.xota.yp)={ns_yp} v(xdut.xota.yn)={ns_yn} v(xdut.xota.cmd)={ns_cmd}
+ v(xdut.VCMREF)={ns_vcmref}

.option method=gear reltol=1e-4 rshunt=1e14

.control
set wr_singlescale

* steady state with the clock running
save v(OUTP) v(OUTN) v(INP) v(INN) v(VCTRL) i(Vddo)
save v(xdut.xota.foldp) v(xdut.xota.foldn) v(xdut.xota.gatep) v(xdut.xota.gaten)
save v(xdut.xota.sinkp) v(xdut.xota.sinkn) v(xdut.xota.tail) v(xdut.xota.xp)
save v(xdut.xota.xn) v(xdut.xota.yp) v(xdut.xota.yn) v(xdut.xota.cmd)
save v(xdut.VCMREF)
tran 2n 7u
set clocked = $curplot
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
meas tran iq_pha    avg i(Vddo) from=6.9u to=6.99u > /dev/null
set pha_in    = "$&pha_in"
set pha_vctrl = "$&pha_vctrl"
set phr_vctrl = "$&phr_vctrl"
let iq_ua = -iq_pha*1e6
echo "held in PHA: inputs $pha_in V, VCTRL - output CM $pha_vctrl V, I(VDDO) $&iq_ua uA"
echo "held in PHR: VCTRL - output CM $phr_vctrl V, inputs tied to the outputs by the autozero gates"

* small-signal runs
* Cases 1 and 2 hold PHA, cases 3 and 4 hold PHR with the autozero gates in the
* loop. Odd cases inject differentially, even ones in common mode. Each case is
* one voltage and one current injection (Middlebrook). The reset-phase cases
* run first, because their operating point does not converge when started
* from an amplify-phase solution.
save all
alterparam run=0
alterparam rhold_c=1e-3
foreach case 3 4 1 2
  if $case <= 2
    alterparam rowhold=1
    alterparam rhold_in=1e-3
    alterparam ns_out_p=$pha_out_p
    alterparam ns_out_n=$pha_out_n
    alterparam ns_in_p=$pha_in_p
    alterparam ns_in_n=$pha_in_n
    alterparam ns_ctrl=$pha_ctrl
    alterparam hold_in=$pha_in
    alterparam hold_vctrl=$pha_vctrl
  else
    alterparam rowhold=0
    alterparam rhold_in=1e15
    alterparam ns_out_p=$phr_out_p
    alterparam ns_out_n=$phr_out_n
    alterparam ns_in_p=$phr_in_p
    alterparam ns_in_n=$phr_in_n
    alterparam ns_ctrl=$phr_ctrl
    alterparam hold_vctrl=$phr_vctrl
  end
  set t_held = 6.59u
  if $case <= 2
    set t_held = 6.99u
  end
  set held_plot = $curplot
  setplot $clocked
  foreach node foldp foldn gatep gaten sinkp sinkn tail xp xn yp yn cmd
    meas tran guess find v(xdut.xota.$node) at=$t_held > /dev/null
    alterparam ns_$node=$&guess
  end
  meas tran guess find v(xdut.VCMREF) at=$t_held > /dev/null
  alterparam ns_vcmref=$&guess
  setplot $held_plot

  set dm = 1
  set cm = 0
  set sign = 1
  if $case eq 2
    set dm = 0
  end
  if $case eq 4
    set dm = 0
  end
  if $dm eq 0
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
  meas ac f_cross when tmag=1 fall=1 > /dev/null
  meas ac ph_cross find tph at=f_cross > /dev/null
  let margin = 180 + ph_cross
  let t_dc = tmag[0]
  let f_mhz = f_cross/1e6
  if $case eq 1
    echo "pm_deg = $&margin"
  end
  if $case eq 3
    echo "az_pm_deg = $&margin"
  end
  if $cm eq 1
    echo "cm_pm_deg = $&margin"
  end
  echo "case $case: loop gain at 10 Hz $&t_dc, crossover $&f_mhz MHz"
end

* common-mode step in both phases
* A 50 mV step is inserted between the OTA outputs and the load 20 ns into a
* PHA and removed 200 ns into the next PHR. A CMFB of the wrong sign runs the
* output common mode to a rail instead of returning it.
alterparam run=1
alterparam ns_out_p=0
alterparam ns_out_n=0
alterparam ns_in_p=0
alterparam ns_in_n=0
alterparam ns_ctrl=0
foreach node foldp foldn gatep gaten sinkp sinkn tail xp xn yp yn cmd vcmref
  alterparam ns_$node=0
end
alterparam rhold_in=1e12
alterparam rhold_c=1e12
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
