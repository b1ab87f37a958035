* vcm: VCM buffer loop margin and its wake transients
* ==============================================================================
* vcm.sp: VCM buffer loop broken at the sense pin VCMS
* ==============================================================================

* The bias cell drives VCM into the precharge load of the real cds_sw, cmfb
* and ota, with 1 pF of ADC load on each output, as under INIT in zap_core.
* The loop is broken between VCM and VCMS and measured by double injection
* (Middlebrook). The probe source closes the loop at DC, so the held runs
* need no hold on VCM, and every other node under INIT has a DC path.

.param run = 1  isink = 0  vinj = 0  iinj = 0

* supplies, ramped from 0 V in the clocked run
Vdda VDDA 0 PWL(0 {(1-run)*vdd} 100n {vdd})
Vddo VDDO 0 PWL(0 {(1-run)*vdd} 100n {vdd})
Vss  VSS  0 0

* column at its reset level, through the source impedance of a pixel
Vcol col_src 0 PWL(0 {(1-run)*(vdd-1.4)} 100n {vdd-1.4})
Rcol col_src COL 1k

* phases, enable and INIT
* With run = 1 the phases follow a 1 MHz row clock with 7 ns of non-overlap,
* EN rises at 1 us and INIT falls at 3 us, with PAZ gated by INIT as in clkgen.
* With run = 0 the reset phase is held with EN and INIT high. Levels scale
* with VDDA, so the supply ramp carries them.
Vpha_run  pha_run  0 PULSE(0 1 0.605u 1n 1n 387n 1u)
Vphr_run  phr_run  0 PULSE(1 0 0.597u 1n 1n 404n 1u)
Vpaz_run  paz_run  0 PULSE(1 0 0.595u 1n 1n 408n 1u)
Ven_run   en_run   0 PWL(0 0 1u 0 1.001u 1)
Vinit_run init_run 0 PWL(0 1 3.001u 1 3.002u 0)

Bpha   pha_src   0 V = v(VDDA)*{run}*v(pha_run)
Bphr   phr_src   0 V = v(VDDA)*({run}*v(phr_run) + {1-run})
Bpaz   paz_src   0 V = v(VDDA)*{run}*v(paz_run)*(1 - v(init_run))
Ben    en_src    0 V = v(VDDA)*({run}*v(en_run) + {1-run})
Binit  init_src  0 V = v(VDDA)*({run}*v(init_run) + {1-run})
Bphab  phab_src  0 V = v(VDDA) - v(pha_src)
Bphrb  phrb_src  0 V = v(VDDA) - v(phr_src)
Bpazb  pazb_src  0 V = v(VDDA) - v(paz_src)
Benb   enb_src   0 V = v(VDDA) - v(en_src)
Binitb initb_src 0 V = v(VDDA) - v(init_src)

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

* bias at code 8, with its loads
Xbias EN_H ENB_H VSS VSS VSS VDDA VDDA VSS IBN IBNC IBP IBPC IBST IBCOL VCM
+ VCMS bias
Xcol_isrc COL IBCOL EN_H ENB_H VDDA VSS col_isrc
Xcds_sw COL INP INN OUTP OUTN VCM PAZ PAZB INIT_H INITB_H VDDA VSS PHR PHRB
+ VSS VDDA cds_sw
Xota INP INN OUTP OUTN VCTRL VCMREF IBN IBNC IBP IBPC IBST INITB_H INIT_H VDDA
+ VDDO VSS ota
Xcmfb OUTP OUTN VCM VCMREF VCTRL PHA PHAB PHR PHRB INIT_H INITB_H VDDA VSS cmfb
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p

* wire loads as in zap_core
Xwire_vcm  VCM  VSS cparasitic C=60f
Xwire_ibn  IBN  VSS cparasitic C=20f
Xwire_ibnc IBNC VSS cparasitic C=20f
Xwire_ibp  IBP  VSS cparasitic C=20f
Xwire_ibpc IBPC VSS cparasitic C=20f
Xwire_ibst IBST VSS cparasitic C=20f
Xwire_ibcol IBCOL VSS cparasitic C=40f
Xwire_pha  PHA  VSS cparasitic C=20f
Xwire_phab PHAB VSS cparasitic C=20f
Xwire_phr  PHR  VSS cparasitic C=20f
Xwire_phrb PHRB VSS cparasitic C=20f
Xwire_paz  PAZ  VSS cparasitic C=20f
Xwire_pazb PAZB VSS cparasitic C=20f
Xwire_outp OUTP VSS cparasitic C=50f
Xwire_outn OUTN VSS cparasitic C=50f

* loop probe and DC sink
* V(VCMS) - V(VCM) is the voltage injection, and the current is injected into
* the sense side. The sink stands for a load that pulls VCM below VMID far
* enough to turn the boost follower on.
Vprobe VCMS VCM  DC 0 AC {vinj}
Iprobe VSS  VCMS DC 0 AC {iinj}
Isink  VCM  VSS  DC {isink}

.option method=gear reltol=1e-4

.control
set wr_singlescale

* wake transients
* EN rises at 1 us with INIT asserted, and INIT falls at 3 us with the row
* clock running.
save v(VCM) v(xbias.vmid)
tran 2n 5u
meas tran vcm_en_peak  max v(VCM) from=1u to=2.99u > /dev/null
meas tran vcm_en_final find v(VCM) at=2.99u > /dev/null
meas tran vcm_in_max   max v(VCM) from=3u to=5u > /dev/null
meas tran vcm_in_min   min v(VCM) from=3u to=5u > /dev/null
meas tran vcm_in_final find v(VCM) at=4.99u > /dev/null
meas tran vmid_final   find v(xbias.vmid) at=4.99u > /dev/null
let en_over_mv   = (vcm_en_peak - vcm_en_final)*1000
let init_over_mv = (vcm_in_max - vcm_in_final)*1000
let init_under_mv = (vcm_in_final - vcm_in_min)*1000
let offset_mv    = (vcm_in_final - vmid_final)*1000
let vcm_error = abs(v(VCM) - vcm_en_final)
meas tran t_settle when vcm_error=1m cross=last from=1u to=2.99u > /dev/null
let settle_us = t_settle*1e6 - 1
echo "VCM overshoot after EN $&en_over_mv mV, settled at $&vcm_en_final V and within 1 mV from $&settle_us us after EN"
echo "VCM at INIT release: $&init_over_mv mV above and $&init_under_mv mV below its level at 5 us"
echo "VCM at 5 us $&vcm_in_final V, $&offset_mv mV from the divider"

* held points
* The reset phase is held under INIT. The first point has no sink, so the
* boost follower MV8 is off. The second sinks enough from VCM that MV6
* outruns MV7 and MV8 sources the rest.
save all
alterparam run=0
foreach sink 0 20u
  alterparam isink=$sink

  alterparam vinj=1
  alterparam iinj=0
  reset
  op
  let i_boost_ua = @n.xbias.xmv8.nsg13_hv_nmos[ids]*1e6
  set i_boost_ua = "$&i_boost_ua"
  let v_boost = v(xbias.vvb)
  let v_out = v(VCM)
  set v_boost = "$&v_boost"
  set v_out = "$&v_out"
  ac dec 20 10 10g
  let tv = -v(VCM)/v(VCMS)
  set voltage_plot = $curplot

  alterparam vinj=0
  alterparam iinj=1
  reset
  ac dec 20 10 10g
  let il = -i(Vprobe)
  let ti = -il/(il + 1)
  let tvv = {$voltage_plot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tmag = mag(t)
  let tph = cph(t)*180/pi
  meas ac f_cross when tmag=1 fall=1 > /dev/null
  meas ac ph_cross find tph at=f_cross > /dev/null
  let margin = 180 + ph_cross
  let t_dc = tmag[0]
  let f_mhz = f_cross/1e6
  echo "pm_deg = $&margin"
  echo "sink $sink A: loop gain at 10 Hz $&t_dc, crossover $&f_mhz MHz, VCM $v_out V, MV8 $i_boost_ua uA with its gate at $v_boost V"
end
.endc
.end
