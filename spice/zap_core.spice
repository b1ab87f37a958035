* ==============================================================================
* zap_core.spice: analog core of one readout column
* ==============================================================================

* ------------------------------------------------------------------------------
* Support: level shifters, phases, bias and column sink
* ------------------------------------------------------------------------------

.subckt zap_support VDDA VDDD VSS COL ROWCLK EN GAIN INIT TRIM0 TRIM1 TRIM2
+ TRIM3 EN_H ENB_H GAIN_H GAINB_H INIT_H INITB_H PHA PHAB PHR PHRB PAZ PAZB IBN
+ IBNC IBP IBPC IBST VCM

* level shifters
Xshift_en    EN     VDDD VDDA VSS EN_H    ENB_H   lvlshift
Xshift_gain  GAIN   VDDD VDDA VSS GAIN_H  GAINB_H lvlshift
Xshift_init  INIT   VDDD VDDA VSS INIT_H  INITB_H lvlshift
Xshift_trim0 TRIM0  VDDD VDDA VSS TRIM0_H TRIMB0  lvlshift
Xshift_trim1 TRIM1  VDDD VDDA VSS TRIM1_H TRIMB1  lvlshift
Xshift_trim2 TRIM2  VDDD VDDA VSS TRIM2_H TRIMB2  lvlshift
Xshift_trim3 TRIM3  VDDD VDDA VSS TRIM3_H TRIMB3  lvlshift

* phases
Xclkgen ROWCLK EN INIT_H VDDD VDDA VSS PHA PHAB PHR PHRB PAZ PAZB clkgen

* bias and column sink
Xbias EN_H ENB_H TRIM0_H TRIM1_H TRIM2_H TRIM3_H VDDA VSS IBN IBNC IBP IBPC
+ IBST IBCOL VCM VCM bias
Xcol_isrc COL IBCOL EN_H ENB_H VDDA VSS col_isrc

* wire loads
* Estimated routing capacitance of the nets that run along the column, until
* the core is drawn.
Xwire_vcm   VCM    VSS cparasitic C=60f
Xwire_ibn   IBN    VSS cparasitic C=20f
Xwire_ibnc  IBNC   VSS cparasitic C=20f
Xwire_ibp   IBP    VSS cparasitic C=20f
Xwire_ibpc  IBPC   VSS cparasitic C=20f
Xwire_ibst  IBST   VSS cparasitic C=20f
Xwire_ibcol IBCOL  VSS cparasitic C=40f
Xwire_pha   PHA    VSS cparasitic C=20f
Xwire_phab  PHAB   VSS cparasitic C=20f
Xwire_phr   PHR    VSS cparasitic C=20f
Xwire_phrb  PHRB   VSS cparasitic C=20f
Xwire_paz   PAZ    VSS cparasitic C=20f
Xwire_pazb  PAZB   VSS cparasitic C=20f

.ends zap_support

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

.subckt zap_core VDDA VDDO VDDD VSS COL OUTP OUTN ROWCLK EN GAIN INIT TRIM0
+ TRIM1 TRIM2 TRIM3

Xsupport VDDA VDDD VSS COL ROWCLK EN GAIN INIT TRIM0 TRIM1 TRIM2 TRIM3 EN_H
+ ENB_H GAIN_H GAINB_H INIT_H INITB_H PHA PHAB PHR PHRB PAZ PAZB IBN IBNC IBP
+ IBPC IBST VCM zap_support

* signal path
* The OTA output stage is enabled by INIT low. While INIT is asserted it would
* overpower the VCM buffer through the precharge gates. The rest of the OTA
* runs on the bias currents, which EN turns off.
Xcds_sw COL INP INN OUTP OUTN VCM PAZ PAZB INIT_H INITB_H VDDA VSS PHR PHRB
+ GAIN_H GAINB_H cds_sw
Xota INP INN OUTP OUTN VCTRL VCMREF IBN IBNC IBP IBPC IBST INITB_H INIT_H VDDA
+ VDDO VSS ota
Xcmfb OUTP OUTN VCM VCMREF VCTRL PHA PHAB PHR PHRB INIT_H INITB_H VDDA VSS cmfb

* output routing
Xwire_outp OUTP VSS cparasitic C=50f
Xwire_outn OUTN VSS cparasitic C=50f

.ends zap_core
