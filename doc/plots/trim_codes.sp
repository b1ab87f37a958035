* plot_trim: I(VDDO) at each trim code at the corner
* ==============================================================================
* trim_codes.sp: trim step deck at the corner's supply and temperature
* ==============================================================================

.include ../../spice/zap_core.spice

.param rdrive = 1k

* supplies, ramped from 0 V, EN at 1 us
Vdda VDDA 0 PWL(0 0 100n {vdd})
Vddo VDDO 0 PWL(0 0 100n {vdd})
Vddd VDDD 0 PWL(0 0 100n {vddd})
Vss  VSS  0 0

* woken under INIT, then held in PHR with the clock stopped
Rrow  VSS      ROWCLK {rdrive}
Ven   en_src   0 PWL(0 0 1u 0 1.001u {vddd})
Vinit init_src 0 PWL(0 0 100n {vddd} 3.001u {vddd} 3.002u 0)
Ren   en_src   EN   {rdrive}
Rinit init_src INIT {rdrive}

* code 0 to 15, one step every 0.3 us, code 1 from 3.5 us
Vtrim0 trim_src0 0 PULSE(0 {vddd} 3.501u 1n 1n 0.299u 0.6u)
Vtrim1 trim_src1 0 PULSE(0 {vddd} 3.801u 1n 1n 0.599u 1.2u)
Vtrim2 trim_src2 0 PULSE(0 {vddd} 4.401u 1n 1n 1.199u 2.4u)
Vtrim3 trim_src3 0 PULSE(0 {vddd} 5.601u 1n 1n 2.399u 4.8u)
Rtrim0 trim_src0 TRIM0 {rdrive}
Rtrim1 trim_src1 TRIM1 {rdrive}
Rtrim2 trim_src2 TRIM2 {rdrive}
Rtrim3 trim_src3 TRIM3 {rdrive}

* column at its reset level
Vcol col_src 0 {vdd-1.4}
Rcol col_src COL {rdrive}

Xdut VDDA VDDO VDDD VSS COL OUTP OUTN ROWCLK EN VSS INIT TRIM0 TRIM1 TRIM2
+ TRIM3 zap_core
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p

.option method=gear reltol=1e-4
.save i(Vddo)

.control
set wr_singlescale
tran 5n 8.3u
set steps = $curplot

* mean drawn current over the last 0.1 us of each code
* iq is reset before each measure, because a failed measure in a loop keeps
* the previous code's value.
let code = 0
let drawn = vector(16)
while code < 16
  let from = 3.4u + 0.3u*code
  let to   = from + 0.1u
  let iq   = 0
  meas tran iq avg i(Vddo) from=$&from to=$&to > /dev/null
  let drawn[code] = -iq
  echo "trim_code $&code $&iq"
  let code = code + 1
end
let ivddo_reset_ua = drawn[8]*1e6
echo "ivddo_reset_ua = $&ivddo_reset_ua"

* one row per code for doc/trim_codes.gp
setplot new
let code = vector(16)
let ivddo_a = {$steps}.drawn
setscale code
wrdata trim_codes.dat ivddo_a
.endc
.end
