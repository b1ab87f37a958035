* pd: power-down current with the row clock running
* ==============================================================================
* pd.sp: zap_core held in power-down
* ==============================================================================

.include ../spice/zap_core.spice

.param rdrive = 1k

* supplies, ramped from 0 V
Vdda VDDA 0 PWL(0 0 100n {vdd})
Vddo VDDO 0 PWL(0 0 100n {vdd})
Vddd VDDD 0 PWL(0 0 100n {vddd})
Vss  VSS  0 0

* EN low, INIT asserted as in power-down, clock running
Vrow row_src 0 PULSE(0 {vddd} 0.6u 1n 1n 398n 1u)
Rrow row_src ROWCLK {rdrive}
Ren  0    EN    {rdrive}
Rinit VDDD INIT {rdrive}
Rtrim0 0    TRIM0 {rdrive}
Rtrim1 0    TRIM1 {rdrive}
Rtrim2 0    TRIM2 {rdrive}
Rtrim3 VDDD TRIM3 {rdrive}

* column line from an idle pixel
Vcol col_src 0 {vdd-1.4}
Rcol col_src COL 1k

Xdut VDDA VDDO VDDD VSS COL OUTP OUTN ROWCLK EN INIT TRIM0 TRIM1 TRIM2 TRIM3
+ zap_core
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p

.option method=gear reltol=1e-4
.save i(Vdda) i(Vddo) i(Vddd) i(Vcol)

.control
tran 2n 3u
meas tran i_vdda avg i(Vdda) from=1u to=3u > /dev/null
meas tran i_vddo avg i(Vddo) from=1u to=3u > /dev/null
meas tran i_vddd avg i(Vddd) from=1u to=3u > /dev/null
meas tran i_col  avg i(Vcol) from=1u to=3u > /dev/null
let ipd_na = -(i_vdda + i_vddo + i_vddd)*1e9
let ia_na  = -i_vdda*1e9
let io_na  = -i_vddo*1e9
let id_na  = -i_vddd*1e9
let ic_na  = -i_col*1e9
echo "ipd_na = $&ipd_na"
echo "VDDA $&ia_na nA, VDDO $&io_na nA, VDDD $&id_na nA, column line $&ic_na nA"
.endc
.end
