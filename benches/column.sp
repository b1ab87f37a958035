* column: whole column, wake-up and eight rows at three signal levels
* ==============================================================================
* column.sp: zap_core with bench pixel, CDS error and wake-up
* ==============================================================================

.include ../spice/zap_core.spice

.param held   = 0
.param vfdr   = {vdd-0.2}
.param tedge  = 1n
.param rdrive = 1k

* supplies
* Every bench starts from 0 V on all supplies, ramped in 100 ns, and rests
* in power-down until EN rises at 1 us. The operating point of the enabled
* column in unity feedback is not unique, so no bench starts from one.
Vdda  VDDA 0 PWL(0 0 100n {vdd})
Vddo  VDDO 0 PWL(0 0 100n {vdd})
Vddd  VDDD 0 PWL(0 0 100n {vddd})
Vpix  VPIX 0 PWL(0 0 100n {vdd})

* row clock, running from the start; in the held run it stays high from 3.6 us
Vrow_run  row_run  0 PULSE(0 {vddd} 0.6u {tedge} {tedge} 398n 1u)
Vrow_held row_held 0 PWL(0 0 0.6u 0 0.601u {vddd} 0.999u {vddd} 1u 0
+ 1.6u 0 1.601u {vddd} 1.999u {vddd} 2u 0 2.6u 0 2.601u {vddd} 2.999u {vddd}
+ 3u 0 3.6u 0 3.601u {vddd})
Brow row_src 0 V = {held}*v(row_held) + (1-{held})*v(row_run)
Rrow row_src ROWCLK {rdrive}

* enable at 1 us with a 100 ns low pulse at 11.05 us, and INIT as the
* controller drives it, released at the second falling ROWCLK edge after EN
Ven   en_src   0 PWL(0 0 1u 0 1.001u {vddd} 11.05u {vddd} 11.051u 0 11.15u 0
+ 11.151u {vddd})
Ren   en_src   EN {rdrive}
Vinit init_src 0 PWL(0 0 100n {vddd} 3.001u {vddd} 3.002u 0 11.05u 0
+ 11.051u {vddd} 13.001u {vddd} 13.002u 0)
Rinit init_src INIT {rdrive}

* trim code 8
Rtrim0 0    TRIM0 {rdrive}
Rtrim1 0    TRIM1 {rdrive}
Rtrim2 0    TRIM2 {rdrive}
Rtrim3 VDDD TRIM3 {rdrive}

* pixel transfer steps
* Floating-diffusion drops per row, 20 ns into each PHA. Rows 1 and 8 carry the
* same full-scale level, so the wake-up row has a steady-state twin, and so
* does the wake row after the EN-low pulse.
Vstep_run step_run 0 PWL(0 0
+ 3.62u 0 3.625u 0.45 4.05u 0.45 4.055u 0
+ 4.62u 0 4.625u 0.12 5.05u 0.12 5.055u 0
+ 5.62u 0 5.625u 0.30 6.05u 0.30 6.055u 0
+ 6.62u 0 6.625u 0.45 7.05u 0.45 7.055u 0
+ 7.62u 0 7.625u 0.12 8.05u 0.12 8.055u 0
+ 8.62u 0 8.625u 0.30 9.05u 0.30 9.055u 0
+ 9.62u 0 9.625u 0.12 10.05u 0.12 10.055u 0
+ 10.62u 0 10.625u 0.45 11.05u 0.45 11.055u 0
+ 11.62u 0 11.625u 0.30 12.05u 0.30 12.055u 0
+ 12.62u 0 12.625u 0.30 13.05u 0.30 13.055u 0
+ 13.62u 0 13.625u 0.45 14.05u 0.45 14.055u 0)
Vstep_held step_held 0 PWL(0 0 3.62u 0 3.625u 0.12 6u 0.12 6.005u 0.30
+ 8.5u 0.30 8.505u 0.45)
Bfd fd_src 0 V = {vfdr} - {held}*v(step_held) - (1-{held})*v(step_run)
Rfd fd_src FD 10k

* bench pixel
XMsf     VPIX FD   pix_s VSS sg13_hv_nmos w=4u l=0.5u ng=1
XMsel    pix_s VPIX COL  VSS sg13_hv_nmos w=4u l=0.45u ng=1
Xfd_cap  FD   VSS cparasitic C=5f
Xline    COL  VSS cparasitic C=2p

* column and ADC load
Xdut VDDA VDDO VDDD VSS COL OUTP OUTN ROWCLK EN INIT TRIM0 TRIM1 TRIM2 TRIM3
+ zap_core
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p
Vss VSS 0 0

.option method=gear reltol=1e-4
.save v(OUTP) v(OUTN) v(COL) v(xdut.VCM) i(Vdda) i(Vddo) i(Vddd) i(Vpix)

.control
set wr_singlescale

* settled column levels
* Vrst and Vsig are read with the line fully settled, PHA held for 2.4 us per
* level, so a slow column line shows as CDS error instead of cancelling.
alterparam held=1
reset
tran 2n 11u
meas tran col_rst   find v(COL) at=3.6u   > /dev/null
meas tran col_low   find v(COL) at=5.99u  > /dev/null
meas tran col_mid   find v(COL) at=8.49u  > /dev/null
meas tran col_full  find v(COL) at=10.99u > /dev/null
set held_plot = $curplot

* rows
alterparam held=0
reset
tran 2n 14u
let vdiff = v(OUTP) - v(OUTN)

* row r ends at r + 3 us, and its signal level follows the step table above
let level = vector(12)
let level[1]  = 3
let level[2]  = 1
let level[3]  = 2
let level[4]  = 3
let level[5]  = 1
let level[6]  = 2
let level[7]  = 1
let level[8]  = 3
let level[11] = 3
let col_sig = vector(4)
let col_ref = {$held_plot}.col_rst
let col_sig[1] = {$held_plot}.col_low
let col_sig[2] = {$held_plot}.col_mid
let col_sig[3] = {$held_plot}.col_full

* steady rows
let row = 2
while row <= 8
  let t_end = row*1u + 2.999u
  let t_smp = row*1u + 2.599u
  meas tran out_end find vdiff at=$&t_end > /dev/null
  meas tran vcm_end find v(xdut.VCM)  at=$&t_end > /dev/null
  meas tran vcm_smp find v(xdut.VCM)  at=$&t_smp > /dev/null
  meas tran col_end find v(COL) at=$&t_end > /dev/null
  meas tran col_smp find v(COL) at=$&t_smp > /dev/null
  let ideal  = 4*(col_ref - col_sig[level[row]])
  let err_mv = (out_end - ideal)*1000
  let kick_mv = (vcm_end - vcm_smp)*1000
  let residual_uv = (col_end - col_sig[level[row]])*1e6
  let reset_uv = (col_smp - col_ref)*1e6
  echo "cds_err_mv = $&err_mv"
  echo "row $&row: output $&out_end V, ideal $&ideal V, VCM change between sampling instants $&kick_mv mV"
  echo "col_residual_uv = $&residual_uv"
  echo "row $&row: column line $&reset_uv uV from the held reset level at the sampling instant"
  let row = row + 1
end

* wake-up rows
meas tran wake_out  find vdiff  at=3.999u  > /dev/null
meas tran pulse_out find vdiff  at=13.999u > /dev/null
meas tran ref_out   find vdiff  at=10.999u > /dev/null
meas tran cm_wake   find v(OUTP) at=3.0u   > /dev/null
meas tran cm_wake_n find v(OUTN) at=3.0u   > /dev/null
meas tran cm_ref    find v(OUTP) at=10.999u > /dev/null
meas tran cm_ref_n  find v(OUTN) at=10.999u > /dev/null
let wake_err_mv  = (wake_out - ref_out)*1000
let pulse_err_mv = (pulse_out - ref_out)*1000
let cm_wake_v = (cm_wake + cm_wake_n)/2
let cm_ref_v  = (cm_ref + cm_ref_n)/2
echo "wake_err_mv = $&wake_err_mv"
echo "wake_err_mv = $&pulse_err_mv"
echo "output common mode 2.0 us after EN: $&cm_wake_v V, reference row: $&cm_ref_v V"
echo "wake row after the 100 ns EN-low pulse differs by $&pulse_err_mv mV"

* supply current over row 7
meas tran i_vdda avg i(Vdda) from=9u to=10u > /dev/null
meas tran i_vddo avg i(Vddo) from=9u to=10u > /dev/null
meas tran i_vpix avg i(Vpix) from=9u to=10u > /dev/null
meas tran i_vddd avg i(Vddd) from=9u to=10u > /dev/null
let idd_ua = -(i_vdda + i_vddo + i_vpix)*1e6
let iddd_ua = -i_vddd*1e6
let isink_ua = -i_vpix*1e6
echo "idd_ua = $&idd_ua"
echo "VDDD current $&iddd_ua uA, column sink $&isink_ua uA"
.endc
.end
