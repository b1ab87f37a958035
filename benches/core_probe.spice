* ==============================================================================
* core_probe.spice: zap_core with loop probes and node holds
* ==============================================================================

* The blocks and nets of zap_core, except that the OTA outputs reach OUTP and
* OUTN through zero-volt probe sources, and the floating switched-capacitor
* nodes are held through 1 Tohm bench resistors at parameter values.

.include ../spice/zap_core.spice

.param vinj_dm = 0  vinj_cm = 0  iinj_dm = 0  iinj_cm = 0  cmstep = 0
.param hold_inp = 1.65  hold_inn = 1.65  hold_vctrl = 1.0

.subckt core_probe VDDA VDDO VDDD VSS COL OUTP OUTN ROWCLK EN INIT TRIM0 TRIM1
+ TRIM2 TRIM3

Xsupport VDDA VDDD VSS COL ROWCLK EN INIT TRIM0 TRIM1 TRIM2 TRIM3 EN_H ENB_H
+ INIT_H INITB_H PHA PHAB PHR PHRB PAZ PAZB IBN IBNC IBP IBPC IBST VCM
+ zap_support

Xcds_sw COL INP INN OUTP OUTN VCM PAZ PAZB INIT_H INITB_H VDDA VSS cds_sw
Xota INP INN OTAP OTAN VCTRL VCMREF IBN IBNC IBP IBPC IBST INITB_H INIT_H VDDA
+ VDDO VSS ota
Xcmfb OUTP OUTN VCM VCMREF VCTRL PHA PHAB PHR PHRB INIT_H INITB_H VDDA VSS cmfb
Xwire_outp OUTP VSS cparasitic C=50f
Xwire_outn OUTN VSS cparasitic C=50f

* loop probes
* Differential injection is split half and half between the sides, so each
* differential quantity has unit amplitude. In transient the sources carry a
* common-mode step from 5.62 to 6.2 us, 20 ns into a PHA to 200 ns into the
* next PHR.
Vprobe_p OUTP OTAP DC 0 AC {vinj_cm + vinj_dm/2}
+ PWL(0 0 5.62u 0 5.621u {cmstep} 6.2u {cmstep} 6.201u 0)
Vprobe_n OUTN OTAN DC 0 AC {vinj_cm - vinj_dm/2}
+ PWL(0 0 5.62u 0 5.621u {cmstep} 6.2u {cmstep} 6.201u 0)
Iprobe_p VSS  OUTP DC 0 AC {iinj_cm + iinj_dm/2}
Iprobe_n VSS  OUTN DC 0 AC {iinj_cm - iinj_dm/2}

* floating-node holds
Rhold_inp   INP    hold_p 1e12 noisy=0
Rhold_inn   INN    hold_n 1e12 noisy=0
Rhold_vctrl VCTRL  hold_c 1e12 noisy=0
Vhold_inp   hold_p VSS    {hold_inp}
Vhold_inn   hold_n VSS    {hold_inn}
Vhold_vctrl hold_c VSS    {hold_vctrl}

.ends core_probe
