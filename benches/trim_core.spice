* ==============================================================================
* trim_core.spice: zap_core with a probe in the boost bias line
* ==============================================================================

* The wiring of zap_core with a zero-volt source between the bias cell's IBST
* output and the OTA. The OTA's own devices are renumbered by extraction, so
* the boost bias current is read on this line.

.subckt trim_core VDDA VDDO VDDD VSS COL OUTP OUTN ROWCLK EN INIT TRIM0 TRIM1
+ TRIM2 TRIM3

* support, gain 4
Xsupport VDDA VDDD VSS COL ROWCLK EN VSS INIT TRIM0 TRIM1 TRIM2 TRIM3 EN_H
+ ENB_H GAIN_H GAINB_H INIT_H INITB_H PHA PHAB PHR PHRB PAZ PAZB IBN IBNC IBP
+ IBPC IBST VCM zap_support

* boost bias probe, positive into the bias cell
Vprobe_ibst IBST_OTA IBST 0

Xcds_sw COL INP INN OUTP OUTN VCM PAZ PAZB INIT_H INITB_H VDDA VSS PHR PHRB
+ GAIN_H GAINB_H cds_sw
Xota INP INN OUTP OUTN VCTRL VCMREF IBN IBNC IBP IBPC IBST_OTA INITB_H INIT_H
+ VDDA VDDO VSS ota
Xcmfb OUTP OUTN VCM VCMREF VCTRL PHA PHAB PHR PHRB INIT_H INITB_H VDDA VSS cmfb

Xwire_outp OUTP VSS cparasitic C=50f
Xwire_outn OUTN VSS cparasitic C=50f

.ends trim_core
