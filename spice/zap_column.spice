* ==============================================================================
* zap_column.spice: readout column with its controller
* ==============================================================================

.include zap_core.spice

.subckt zap_column VDDA VDDO VDDD VSS COL OUTP OUTN ROWCLK EN GAIN RST_N TSCK
+ TSI TLD TSO RDY

* controller, synthesised standard cells on VDDD
Xctrl ROWCLK EN RST_N TSCK TSI TLD INIT TRIM0 TRIM1 TRIM2 TRIM3 RDY TSO VDDD
+ VSS ctrl

* analog core
Xcore VDDA VDDO VDDD VSS COL OUTP OUTN ROWCLK EN GAIN INIT TRIM0 TRIM1 TRIM2
+ TRIM3 zap_core

* controller outputs to the level shifters
Xwire_init  INIT  VSS cparasitic C=10f
Xwire_trim0 TRIM0 VSS cparasitic C=10f
Xwire_trim1 TRIM1 VSS cparasitic C=10f
Xwire_trim2 TRIM2 VSS cparasitic C=10f
Xwire_trim3 TRIM3 VSS cparasitic C=10f

.ends zap_column
