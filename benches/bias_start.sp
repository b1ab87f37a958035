* bias_start: reference start-up from EN and from a supply ramp
* ==============================================================================
* bias_start.sp: bias start-up into the OTA and column sink
* ==============================================================================

.include ../spice/zap_core.spice

.param ramp   = 0
.param rdrive = 1k

* supplies
* ramp = 0: supplies ramped in 100 ns, EN rises at 1 us. ramp = 1: EN high,
* VDDA rises from 0 over 10 us. Both start from 0 V everywhere, since an
* operating point of the powered-down cell converged only through ngspice's
* transient fallback.
Vdda_src vdda_src 0 PWL(0 0 {100n + ramp*9.9u} {vdd})
Rdda     vdda_src VDDA 1
Vddd VDDD 0 PWL(0 0 100n {vddd})
Vss  VSS  0 0
Ven  en_src 0 PWL(0 0 100n {ramp*vddd} 1u {ramp*vddd} 1.001u {vddd})
Ren  en_src EN {rdrive}

* bias and its loads
Xshift_en EN VDDD VDDA VSS EN_H ENB_H lvlshift
Xbias EN_H ENB_H VSS VSS VSS VDDA VDDA VSS IBN_B IBNC IBP IBPC IBST_B IBCOL
+ VCM VCM bias
Vsense    IBN_B IBN    0
Vsense_ib IBST  IBST_B 0
Xota VCM VCM OUTP OUTN VCMREF VCMREF IBN IBNC IBP IBPC IBST EN_H ENB_H VDDA
+ VDDA VSS ota
Xcol_isrc COL IBCOL EN_H ENB_H VDDA VSS col_isrc
Rcol VDDA COL 100k
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p

.option method=gear reltol=1e-4
.save i(Vsense) i(Vsense_ib) v(VCM) v(VDDA)

.control
foreach case 0 1
  alterparam ramp=$case
  reset
  tran 5n 16u
  let t_origin = 1u + 9u*$case
  meas tran i_final avg i(Vsense) from=15u to=16u > /dev/null
  let deviation = abs(i(Vsense)/i_final - 1)
  meas tran t_in when deviation=0.05 cross=last > /dev/null
  let time_us = (t_in - t_origin)*1e6
  if time_us < 0
    let time_us = 0
  end
  let i_ua = i_final*1e6
  echo "time_us = $&time_us"
  echo "case $case: reference current $&i_ua uA"
end

* boost bias at both ends of the temperature range, code 8
* A reset would restore the deck's .temp, so the temperature is set after it.
alterparam ramp=0
reset
foreach celsius -20 85
  option temp=$celsius
  tran 5n 5u
  meas tran i_boost avg i(Vsense_ib) from=4u to=5u > /dev/null
  let ib_ua = i_boost*1e6
  echo "boost bias IB at $celsius C: $&ib_ua uA"
end
.endc
.end
