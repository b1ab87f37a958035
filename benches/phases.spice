* ==============================================================================
* phases.spice: bench phases, enable, INIT and GAIN at VDDA level
* ==============================================================================

* With run = 1 the phases follow a 1 MHz row clock with 7 ns of non-overlap,
* EN rises at 1 us and INIT falls at 3 us, as clkgen and the controller drive
* them, and GAIN rises at 7.2 us, inside a PHR, where the sensor changes it.
* With run = 0 they hold the phase set by rowhold (1 = PHA, 0 = PHR) and the
* gain set by gainhold (1 = gain 1) with EN high and INIT low. Every level
* scales with VDDA, so the supply ramp carries them.

.param run = 1  rowhold = 0  gainhold = 0

Vpha_run  pha_run  0 PULSE(0 1 0.605u 1n 1n 387n 1u)
Vphr_run  phr_run  0 PULSE(1 0 0.597u 1n 1n 404n 1u)
Vpaz_run  paz_run  0 PULSE(1 0 0.595u 1n 1n 408n 1u)
Ven_run   en_run   0 PWL(0 0 1u 0 1.001u 1)
Vinit_run init_run 0 PWL(0 1 3.001u 1 3.002u 0)
Vgain_run gain_run 0 PWL(0 0 7.2u 0 7.201u 1)

Bpha  pha_src  0 V = v(VDDA)*({run}*v(pha_run) + {(1-run)*rowhold})
Bphr  phr_src  0 V = v(VDDA)*({run}*v(phr_run) + {(1-run)*(1-rowhold)})
Bpaz  paz_src  0 V = v(VDDA)*({run}*v(paz_run)*(1 - v(init_run))
+ + {(1-run)*(1-rowhold)})
Ben   en_src   0 V = v(VDDA)*({run}*v(en_run) + {1-run})
Binit init_src 0 V = v(VDDA)*{run}*v(init_run)
Bphab phab_src 0 V = v(VDDA) - v(pha_src)
Bphrb phrb_src 0 V = v(VDDA) - v(phr_src)
Bpazb pazb_src 0 V = v(VDDA) - v(paz_src)
Benb  enb_src  0 V = v(VDDA) - v(en_src)
Binitb initb_src 0 V = v(VDDA) - v(init_src)

* GAIN_H and GAINB_H are driven without series resistors, so that a gain-4 run
* solves the same voltages as with the pins tied to VSS and VDDA.
Bgain  GAIN_H  0 V = v(VDDA)*({run}*v(gain_run) + {(1-run)*gainhold})
Bgainb GAINB_H 0 V = v(VDDA) - v(GAIN_H)

Rpha   pha_src   PHA     100
Rphab  phab_src  PHAB    100
Rphr   phr_src   PHR     100
Rphrb  phrb_src  PHRB    100
Rpaz   paz_src   PAZ     100
Rpazb  pazb_src  PAZB    100
Ren    en_src    EN_H    1k
Renb   enb_src   ENB_H   1k
Rinit  init_src  INIT_H  1k
Rinitb initb_src INITB_H 1k
