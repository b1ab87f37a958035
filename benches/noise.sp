* noise: input-referred noise estimate from .noise and sampled kT/C
* ==============================================================================
* noise.sp: noise estimate of the CDS stage
* ==============================================================================

* This is an estimate, because ngspice has no periodic noise analysis and its
* devices are silent in transient. The deck prints the integrated output noise
* of the amplify phase (OUTP - OUTN) and of the reset phase (INP - INN) in each
* gain, over 100 kHz to 1 GHz, and the share of the reset-phase total that comes
* from the four autozero gates. benches/noise_estimate.tcl refers them to the
* column and adds only the part of the sampled kT/C that the gates' share
* leaves out. The spectra start at 100 kHz, because the
* autozero and the double sampling at the 1 MHz row rate remove slower noise,
* 1/f included. rshunt = 1e14 ohm lets the held reset-phase point converge at
* ff with -20 C and 3.6 V; its noise above 100 kHz is too small to show in the
* estimate (342.2 uV at tt with and without it, extracted ota and cmfb).

.include core_probe.spice
.include phases.spice

* supplies, ramped from 0 V in the clocked run
Vdda VDDA 0 PWL(0 {(1-run)*vdd} 100n {vdd})
Vddo VDDO 0 PWL(0 {(1-run)*vdd} 100n {vdd})
Vss  VSS  0 0

* column from a noiseless source, so that only the column's own noise counts
Vcol col_src 0 PWL(0 {(1-run)*(vdd-1.4)} 100n {vdd-1.4}) AC 1
Rcol col_src COL 1k noisy=0

Xdut VDDA VDDO VSS COL OUTP OUTN EN_H ENB_H INIT_H INITB_H PHA PHAB PHR PHRB
+ PAZ PAZB GAIN_H GAINB_H INP INN VCTRL VCM core_probe
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p
Btemp temp_c 0 V = temper

.option method=gear reltol=1e-4 rshunt=1e14

.control
set wr_singlescale

* steady state with the clock running, in gain 4 to 7 us and in gain 1 after
save v(OUTP) v(OUTN) v(INP) v(INN) v(VCTRL) v(VCM) v(temp_c)
tran 2n 9u
set clocked = $curplot
let out_cm    = (v(OUTP) + v(OUTN))/2
let in_cm     = (v(INP) + v(INN))/2
let vctrl_off = v(VCTRL) - out_cm
meas tran celsius find v(temp_c) at=6.99u > /dev/null
let kelvin = celsius + 273.15
set kelvin = "$&kelvin"

* held phases, the reset phase first for its operating point
* Each held point is checked against the clocked state before its noise is
* taken. KLU is not used, since it breaks .noise. A phase with no held point
* prints no noise line, and the estimate of that gain then fails. Gain 1 is
* held at the last row of the clocked run, and its lines carry the suffix
* _gain1.
save all
alterparam run=0
alterparam rhold_c=1e-3
alterparam guess=1
foreach phase 0 1
  foreach gain 4 1
    set name = ""
    alterparam gainhold=0
    if $gain eq 1
      set name = _gain1
      alterparam gainhold=1
    end
    alterparam rowhold=$phase

    * held values and guesses at the end of the phase in the clocked run
    set held_plot = $curplot
    setplot $clocked
    let t_held = 6.59e-6 + 0.4e-6*$phase + 2e-6*($gain eq 1)
    set t_held = "$&t_held"
    meas tran held_in    find in_cm     at=$t_held > /dev/null
    meas tran held_vctrl find vctrl_off at=$t_held > /dev/null
    set held_in    = "$&held_in"
    set held_vctrl = "$&held_vctrl"
    foreach node outp outn inp inn vctrl vcm
      meas tran value find v($node) at=$t_held > /dev/null
      alterparam ns_$node=$&value
    end
    meas tran clocked_outp find v(outp) at=$t_held > /dev/null
    meas tran clocked_outn find v(outn) at=$t_held > /dev/null
    set clocked_outp = "$&clocked_outp"
    set clocked_outn = "$&clocked_outn"
    setplot $held_plot

    alterparam hold_vctrl=$held_vctrl
    if $phase eq 0
      alterparam rhold_in=1e15
      echo "held in PHR at gain $gain: VCTRL - output CM $held_vctrl V, inputs tied to the outputs by the autozero gates"
    else
      alterparam rhold_in=1e-3
      alterparam hold_in=$held_in
      echo "held in PHA at gain $gain: inputs $held_in V, VCTRL - output CM $held_vctrl V"
    end

    reset
    op
    let out_error = abs(v(outp) - $clocked_outp) + abs(v(outn) - $clocked_outn)
    echo "phase $phase, gain $gain: outputs $&out_error V from the clocked state"
    if out_error < 0.05
      reset
      if $phase eq 0
        noise v(INP,INN) Vcol dec 20 100k 1g 1
        echo "noise autozero{$name}: $&onoise_total"
        * autozero gates
        * The share adds the gates' noise sources one by one. The per-device
        * total that ngspice prints for the psp103 devices does not match their
        * sources, and flicker is left out, since a gate carries no drain
        * current.
        foreach gate xmnazn.nsg13_hv_nmos xmnazp.nsg13_hv_nmos xmpazn.nsg13_hv_pmos xmpazp.nsg13_hv_pmos
          foreach term idid igig rgate rbulk rwell rjund rjuns ibd ibs
            unlet share
            let share = onoise_total_n.xdut.xcds_sw.{$gate}_{$term}
            echo "noise gate{$name}.{$gate}.{$term}: $&share"
          end
        end
      else
        noise v(OUTP,OUTN) Vcol dec 20 100k 1g
        echo "noise amplify{$name}: $&onoise_total"
      end
    end
  end
end
echo "noise kelvin: $kelvin"
.endc
.end
