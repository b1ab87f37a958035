* pd: power-down current of the five blocks and of the macro with ctrl
* ==============================================================================
* pd.sp: power-down current of zap_core, zap_column and a flip-flop
* ==============================================================================

* The row's figure is the five analog blocks with their level shifters and
* phase generator (zap_core, INIT and the trim code from the bench). The
* macro as delivered is zap_column, whose controller stays powered to hold
* the trim code: RST_N released, code 8 shifted in and loaded, EN low, once
* with the row clock running and once with it stopped. Two lone flip-flops
* of the controller's kind, one clocked by the row clock and one not, give
* the leakage that sets the controller's share.

.include ../spice/zap_column.spice

.param rdrive = 1k

* ------------------------------------------------------------------------------
* Five analog blocks
* ------------------------------------------------------------------------------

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

Xdut VDDA VDDO VDDD VSS COL OUTP OUTN ROWCLK EN VSS INIT TRIM0 TRIM1 TRIM2
+ TRIM3 zap_core
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p

* ------------------------------------------------------------------------------
* Macro with its controller
* ------------------------------------------------------------------------------

* own supplies for each copy, so that each reads alone
Vdda_running VDDA_RUN  0 PWL(0 0 100n {vdd})
Vddo_running VDDO_RUN  0 PWL(0 0 100n {vdd})
Vddd_running VDDD_RUN  0 PWL(0 0 100n {vddd})
Vdda_stopped VDDA_STOP 0 PWL(0 0 100n {vdd})
Vddo_stopped VDDO_STOP 0 PWL(0 0 100n {vdd})
Vddd_stopped VDDD_STOP 0 PWL(0 0 100n {vddd})

* reset release, then code 1000 shifted MSB first and loaded
Vrst  rst_src 0 PWL(0 0 150n 0 151n {vddd})
Rrst  rst_src RST_N {rdrive}
Vsck  sck_src 0 PWL(0 0 200n 0 201n {vddd} 225n {vddd} 226n 0 250n 0
+ 251n {vddd} 275n {vddd} 276n 0 300n 0 301n {vddd} 325n {vddd} 326n 0 350n 0
+ 351n {vddd} 375n {vddd} 376n 0)
Rsck  sck_src TSCK {rdrive}
Vsi   si_src 0 PWL(0 0 175n 0 176n {vddd} 225n {vddd} 226n 0)
Rsi   si_src TSI {rdrive}
Vld   ld_src 0 PWL(0 0 450n 0 451n {vddd} 475n {vddd} 476n 0)
Rld   ld_src TLD {rdrive}
Rrow_stop 0 ROWCLK_STOP {rdrive}

Vcol_run  col_run_src  0 {vdd-1.4}
Rcol_run  col_run_src  COL_RUN  1k
Vcol_stop col_stop_src 0 {vdd-1.4}
Rcol_stop col_stop_src COL_STOP 1k

Xmacro_run VDDA_RUN VDDO_RUN VDDD_RUN VSS COL_RUN OUTP_RUN OUTN_RUN ROWCLK EN
+ VSS RST_N TSCK TSI TLD TSO_RUN RDY_RUN zap_column
Xmacro_stop VDDA_STOP VDDO_STOP VDDD_STOP VSS COL_STOP OUTP_STOP OUTN_STOP
+ ROWCLK_STOP EN VSS RST_N TSCK TSI TLD TSO_STOP RDY_STOP zap_column
Xadc_run_p  OUTP_RUN  VSS cparasitic C=1p
Xadc_run_n  OUTN_RUN  VSS cparasitic C=1p
Xadc_stop_p OUTP_STOP VSS cparasitic C=1p
Xadc_stop_n OUTN_STOP VSS cparasitic C=1p

* ------------------------------------------------------------------------------
* Lone flip-flops
* ------------------------------------------------------------------------------

* D low, reset released, Q open
Vddd_clocked VDDD_CLOCKED 0 PWL(0 0 100n {vddd})
Vddd_held    VDDD_HELD    0 PWL(0 0 100n {vddd})
Xflop_clocked Q_CLOCKED ROWCLK VSS RST_N VDDD_CLOCKED VSS sg13g2_dfrbpq_1
Xflop_held    Q_HELD    VSS    VSS RST_N VDDD_HELD    VSS sg13g2_dfrbpq_1

.option method=gear reltol=1e-4
.save i(Vdda) i(Vddo) i(Vddd) i(Vcol) i(Vdda_running) i(Vddo_running) i(Vddd_running)
+ i(Vdda_stopped) i(Vddo_stopped) i(Vddd_stopped) i(Vddd_clocked) i(Vddd_held)

.control
tran 2n 2.1u

* five analog blocks
meas tran i_vdda avg i(Vdda) from=1.1u to=2.1u > /dev/null
meas tran i_vddo avg i(Vddo) from=1.1u to=2.1u > /dev/null
meas tran i_vddd avg i(Vddd) from=1.1u to=2.1u > /dev/null
meas tran i_col  avg i(Vcol) from=1.1u to=2.1u > /dev/null
let ipd_na = -(i_vdda + i_vddo + i_vddd)*1e9
let ia_na  = -i_vdda*1e9
let io_na  = -i_vddo*1e9
let id_na  = -i_vddd*1e9
let ic_na  = -i_col*1e9
echo "ipd_na = $&ipd_na"
echo "VDDA $&ia_na nA, VDDO $&io_na nA, VDDD $&id_na nA, column line $&ic_na nA"

* macro, row clock running and stopped
foreach copy running stopped
  meas tran i_vdda avg i(Vdda_{$copy}) from=1.1u to=2.1u > /dev/null
  meas tran i_vddo avg i(Vddo_{$copy}) from=1.1u to=2.1u > /dev/null
  meas tran i_vddd avg i(Vddd_{$copy}) from=1.1u to=2.1u > /dev/null
  let macro_na = -(i_vdda + i_vddo + i_vddd)*1e9
  let ia_na = -i_vdda*1e9
  let io_na = -i_vddo*1e9
  let id_na = -i_vddd*1e9
  echo "macro in power-down, row clock {$copy}: $&macro_na nA (VDDA $&ia_na nA, VDDO $&io_na nA, VDDD $&id_na nA)"
end

* one flip-flop
meas tran i_clocked avg i(Vddd_clocked) from=1.1u to=2.1u > /dev/null
meas tran i_held    avg i(Vddd_held)    from=1.1u to=2.1u > /dev/null
let clocked_na = -i_clocked*1e9
let held_na    = -i_held*1e9
echo "one sg13g2_dfrbpq_1: $&held_na nA unclocked, $&clocked_na nA clocked by the row clock"
.endc
.end
