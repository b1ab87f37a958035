* ==============================================================================
* core_probe.spice: analog path of zap_core with probes and holds
* ==============================================================================

* The analog blocks and nets of zap_core with the phases, EN, INIT and GAIN
* driven by the bench, because the level shifters and clkgen are latches that
* leave ngspice's DC solution without a unique start. The OTA outputs reach
* OUTP and OUTN through zero-volt probe sources. The trim code is 8.

* Floating-node holds
* Each floating node is held by a resistor whose value is 1 mohm where a
* small-signal run holds it and 1 Pohm in the clocked runs, and whose ac= value
* of 1 Pohm leaves the node free in .ac and .noise. A hold that is a resistor
* at DC also acts in ngspice's transient operating point, which takes over
* when Newton fails, so that point is the held circuit's own; an inductor
* hold is open there and let the point drift to another state (design notes,
* section 4.9). Both OTA inputs sit at hold_in, the input level of the clocked
* run, and VCTRL follows the output common mode plus hold_vctrl. The reset
* phase needs no input hold, since the autozero gates tie the inputs to the
* outputs. The holds make no noise (noisy=0).

.param vinj_dm = 0  vinj_cm = 0  iinj_dm = 0  iinj_cm = 0  cmstep = 0
.param hold_in = 0  hold_vctrl = 0  rhold_in = 1e15  rhold_c = 1e15

.subckt core_probe VDDA VDDO VSS COL OUTP OUTN EN_H ENB_H INIT_H INITB_H PHA
+ PHAB PHR PHRB PAZ PAZB GAIN_H GAINB_H INP INN VCTRL VCM

Xbias EN_H ENB_H VSS VSS VSS VDDA VDDA VSS IBN IBNC IBP IBPC IBST IBCOL VCM
+ VCM bias
Xcol_isrc COL IBCOL EN_H ENB_H VDDA VSS col_isrc
Xcds_sw COL INP INN OUTP OUTN VCM PAZ PAZB INIT_H INITB_H VDDA VSS PHR PHRB
+ GAIN_H GAINB_H cds_sw
Xota INP INN OTAP OTAN VCTRL VCMREF IBN IBNC IBP IBPC IBST INITB_H INIT_H VDDA
+ VDDO VSS ota
Xcmfb OUTP OUTN VCM VCMREF VCTRL PHA PHAB PHR PHRB INIT_H INITB_H VDDA VSS cmfb

* wire loads as in zap_core
Xwire_vcm   VCM  VSS cparasitic C=60f
Xwire_pha   PHA  VSS cparasitic C=20f
Xwire_phab  PHAB VSS cparasitic C=20f
Xwire_phr   PHR  VSS cparasitic C=20f
Xwire_phrb  PHRB VSS cparasitic C=20f
Xwire_paz   PAZ  VSS cparasitic C=20f
Xwire_pazb  PAZB VSS cparasitic C=20f
Xwire_outp  OUTP VSS cparasitic C=50f
Xwire_outn  OUTN VSS cparasitic C=50f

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

* holds
Vhold_in hold_in  VSS   {hold_in}
Bhold_c  hold_c   VSS V = (v(OUTP) + v(OUTN))/2 + {hold_vctrl}
Rhold_p  INP      hold_in {rhold_in} ac=1e15 noisy=0
Rhold_n  INN      hold_in {rhold_in} ac=1e15 noisy=0
Rhold_c  VCTRL    hold_c  {rhold_c}  ac=1e15 noisy=0

.ends core_probe

* ------------------------------------------------------------------------------
* Operating-point guess
* ------------------------------------------------------------------------------

* Newton's start for a held run is the clocked state of the outputs, inputs,
* VCTRL and VCM at the held phase's end. From zero or from the other phase it
* often fails, and with guesses for the inner nodes of the OTA and the bias
* cell as well it failed at more corners than without them. guess = 0 leaves
* the clocked runs, which start from 0 V, without a guess.
.param guess = 0
.param ns_outp = 0  ns_outn = 0  ns_inp = 0  ns_inn = 0  ns_vctrl = 0  ns_vcm = 0
.nodeset v(outp)={guess*ns_outp} v(outn)={guess*ns_outn} v(inp)={guess*ns_inp}
+ v(inn)={guess*ns_inn} v(vctrl)={guess*ns_vctrl} v(vcm)={guess*ns_vcm}
