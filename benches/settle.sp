* settle: 1.6 V and 1.0 V differential steps into 1 pF per output
* ==============================================================================
* settle.sp: amplify-phase settling after one reset phase
* ==============================================================================

.include ../spice/zap_core.spice

.param rdrive = 1k
.param gainhigh = 0  col_reset = {vdd-1.4}  col_signal = {vdd-1.8}

* supplies, ramped from 0 V, EN at 1 us
Vdda VDDA 0 PWL(0 0 100n {vdd})
Vddo VDDO 0 PWL(0 0 100n {vdd})
Vddd VDDD 0 PWL(0 0 100n {vddd})
Vss  VSS  0 0

* wake, one full reset phase from 3.0 to 3.6 us, then ROWCLK high for 2.5 us
Vrow  row_src  0 PWL(0 0 0.6u 0 0.601u {vddd} 0.999u {vddd} 1u 0
+ 1.6u 0 1.601u {vddd} 1.999u {vddd} 2u 0 2.6u 0 2.601u {vddd} 2.999u {vddd}
+ 3u 0 3.6u 0 3.601u {vddd})
Ven   en_src   0 PWL(0 0 1u 0 1.001u {vddd})
Vinit init_src 0 PWL(0 0 100n {vddd} 3.001u {vddd} 3.002u 0)
Vgain gain_src 0 PWL(0 0 100n {gainhigh*vddd})
Rrow  row_src  ROWCLK {rdrive}
Ren   en_src   EN     {rdrive}
Rinit init_src INIT   {rdrive}
Rgain gain_src GAIN   {rdrive}
Rtrim0 0    TRIM0 {rdrive}
Rtrim1 0    TRIM1 {rdrive}
Rtrim2 0    TRIM2 {rdrive}
Rtrim3 VDDD TRIM3 {rdrive}

* column step with a 2 ns edge, 30 ns after the autozero gate opens
Vcol col_src 0 PWL(0 {col_reset} 3.63u {col_reset} 3.632u {col_signal})
Rcol col_src COL 1k

Xdut VDDA VDDO VDDD VSS COL OUTP OUTN ROWCLK EN GAIN INIT TRIM0 TRIM1 TRIM2
+ TRIM3 zap_core
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p

.option method=gear reltol=1e-4
.save v(OUTP) v(OUTN) v(COL) i(Vddo)

.control
set wr_singlescale

* gain 4 with a 0.4 V column step, then gain 1 with 1.0 V from 2.4 to 1.4 V
foreach gain 4 1
  set figure = err_mv
  set wave = settle_wave.dat
  if $gain eq 1
    set figure = err_gain1_mv
    set wave = settle_wave_gain1.dat
    alterparam gainhigh=1
    alterparam col_reset=2.4
    alterparam col_signal=1.4
    reset
  end
  tran 2n 5.7u
  let vdiff = v(OUTP) - v(OUTN)
  meas tran out_before find vdiff at=3.63u > /dev/null
  meas tran out_300    find vdiff at=3.93u > /dev/null
  meas tran out_2us    find vdiff at=5.63u > /dev/null
  let err_mv   = (out_300 - out_2us)*1000
  let out_step = out_2us - out_before
  echo "$figure = $&err_mv"
  echo "gain $gain: output step $&out_step V, 300 ns after the step $&out_300 V, after 2 us $&out_2us V"

  * output-stage current after the step, rest taken once settled
  if $gain eq 4
    meas tran vddo_rest avg i(Vddo) from=5.5u to=5.63u > /dev/null
    meas tran vddo_peak min i(Vddo) from=3.63u to=3.93u > /dev/null
    let vddo_ratio = vddo_peak/vddo_rest
    let vddo_rest_ua = -vddo_rest*1e6
    echo "I(VDDO) peak $&vddo_ratio times its rest value of $&vddo_rest_ua uA after the step"
  end

  * waveform for the datasheet plot, time from the column step in ns
  let since_ns = (time - 3.63u)*1e9
  wrdata $wave since_ns vdiff
end
.endc
.end
