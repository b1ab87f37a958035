* loop: amplify-phase, autozero and common-mode loop margins
* ==============================================================================
* loop.sp: loop gains by double injection at the OTA outputs
* ==============================================================================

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
* With run = 0 the row clock is held at rowhold, EN high and INIT low, for the
* small-signal runs.
Vrow_run  row_run  0 PULSE(0 {vddd} 0.6u 1n 1n 398n 1u)
Ven_run   en_run   0 PWL(0 0 1u 0 1.001u {vddd})
Vinit_run init_run 0 PWL(0 0 100n {vddd} 3.001u {vddd} 3.002u 0)
Brow  row_src  0 V = {run}*v(row_run) + {(1-run)*rowhold*vddd}
Ben   en_src   0 V = {run}*v(en_run) + {(1-run)*vddd}
Binit init_src 0 V = {run}*v(init_run)
Rrow  row_src  ROWCLK {rdrive}
Ren   en_src   EN     {rdrive}
Rinit init_src INIT   {rdrive}
Rtrim0 0 TRIM0 {rdrive}
Rtrim1 0 TRIM1 {rdrive}
Rtrim2 0 TRIM2 {rdrive}
Rtrim3 VDDD TRIM3 {rdrive}

* column at its reset level, through the source impedance of a pixel
Vcol col_src 0 {vdd-1.4}
Rcol col_src COL 1k

Xdut VDDA VDDO VDDD VSS COL OUTP OUTN ROWCLK EN INIT TRIM0 TRIM1 TRIM2 TRIM3
+ core_probe
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p

.option method=gear reltol=1e-4

.control
set wr_singlescale

* steady state with the clock running
save v(OUTP) v(OUTN) v(xdut.INP) v(xdut.INN) v(xdut.VCTRL) v(xdut.VCM)
tran 2n 7u
meas tran pha_inp   find v(xdut.INP)   at=6.99u > /dev/null
meas tran pha_inn   find v(xdut.INN)   at=6.99u > /dev/null
meas tran pha_vctrl find v(xdut.VCTRL) at=6.99u > /dev/null
meas tran phr_inp   find v(xdut.INP)   at=6.59u > /dev/null
meas tran phr_inn   find v(xdut.INN)   at=6.59u > /dev/null
meas tran phr_vctrl find v(xdut.VCTRL) at=6.59u > /dev/null
set pha_inp   = "$&pha_inp"
set pha_inn   = "$&pha_inn"
set pha_vctrl = "$&pha_vctrl"
set phr_inp   = "$&phr_inp"
set phr_inn   = "$&phr_inn"
set phr_vctrl = "$&phr_vctrl"
echo "held in PHA: INP $pha_inp V, INN $pha_inn V, VCTRL $pha_vctrl V"
echo "held in PHR: INP $phr_inp V, INN $phr_inn V, VCTRL $phr_vctrl V"

* small-signal runs
* Cases 1 and 2 hold PHA, cases 3 and 4 hold PHR with the autozero gates in the
* loop. Odd cases inject differentially, even ones in common mode. Each case is
* one voltage and one current injection (Middlebrook).
save all
alterparam run=0
foreach case 1 2 3 4
  if $case <= 2
    alterparam rowhold=1
    alterparam hold_inp=$pha_inp
    alterparam hold_inn=$pha_inn
    alterparam hold_vctrl=$pha_vctrl
  else
    alterparam rowhold=0
    alterparam hold_inp=$phr_inp
    alterparam hold_inn=$phr_inn
    alterparam hold_vctrl=$phr_vctrl
  end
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
  let il = -(i(v.xdut.vprobe_p) - $sign*i(v.xdut.vprobe_n))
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
alterparam hold_inp=1.65
alterparam hold_inn=1.65
alterparam hold_vctrl=1.0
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
