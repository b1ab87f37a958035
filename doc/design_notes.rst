=========================
zap-column design notes
=========================

Each design failure met while building the column is kept here with its cause
and its fix. Figures are from schematic simulations at tt unless a corner or
the extracted layout is named.

1 OTA
=====

1.1 Unstable in unity feedback
------------------------------

A single Cc into the folding node formed a high-Q pole pair, with a gain peak
of about 4 at 126 MHz in the autozero loop. Cc was split into 0.65 pF to the
PMOS folding node and 0.65 pF to the NMOS cascode source, both cascodes were
widened and the cascode current was raised from 15 to 20 uA.

1.2 Gate capacitors for damping cost margin
-------------------------------------------

Adding 0.1 to 0.3 pF at the output PMOS gates damped the peak but took the
unity-feedback margin down to 22 degrees. They were removed.

1.3 Quiescent current 40 % high
-------------------------------

IQ came out at 44.6 uA per side instead of 32 uA, because the FVF bias device
at 0.33 V of VDS and the output NMOS at 1.65 V differ in channel-length
modulation, so the effective ratio m was 4.56. The bias device was sized for
the effective ratio.

1.4 Replica offset of the CMFB reference
----------------------------------------

NMOS current sources at L = 1 um and 0.33 V of VDS ran 7 % low and put VCTRL
18 to 21 mV away from VCMREF. The units went to L = 2 um, the cascode bias was
raised and the replica was widened by 11 %.

1.5 Second operating point at 2 mA per side
-------------------------------------------

With the FVF bias device deep in triode the effective m reached n, and a
state near 2 mA per side was stable at ff_hot and at IB = 5.6 uA. The copy
ratio n went from 8 to 10 and the bias device's VDS from 0.33 to 0.44 V. No
forced operating point finds that state any more from 2.4 to 5.6 uA of IB.

1.6 All-off latch in unity feedback
-----------------------------------

At ss_cold, inputs near VSS turned the pair off and the gates stuck high, and
the CMFB, which can only add current, could not recover. Escape devices with
their gates on the tail bias take over the tail current below about 1.05 V of
input common mode.

1.7 Output stage overpowered the VCM buffer under INIT
------------------------------------------------------

In the first whole-column run the outputs sat at 7 mV during INIT and the wake
row was 1.5 V wrong. With VCTRL held at VCMREF the common-mode loop is open,
so the output stage pulled the outputs to a rail through the precharge gates
and took VCM with it. INIT now parks the OTA output devices only, and the
first stage and the VCMREF replica keep running. Power-down comes from the
bias cell, which now parks the OTA bias lines itself (without that the
power-down current at tt was 249 nA, through the first-stage cascodes).

1.8 Output-stage ratios drawn as unit fingers
---------------------------------------------

The copy ratio and the FVF ratio were not counts of identical fingers, so
they could not be drawn as matched units. MOPP and MOPN are now 10 fingers of
1.4 um against one for each copy (n = 10), and MONP and MONN 15 fingers
against 4 for each FVF bias device (m = 3.75). A first choice of 11 against 3
fingers of 0.7 um left the loop bench without a reset-phase operating point at
ff_hot. The unit is 0.53 um, because Magic's generator draws 0.525 um as
0.53 um. With 15 against 4 fingers of 0.525 um IQ was 33.6 uA per side at tt
(loop bench, schematic, 2026-12-25), 5 % above the design point, which trim
absorbs, and a sweep with both gates forced together crossed zero output
current once at codes 0, 8 and 15 at the four corners, so the second operating
point of section 1.5 stays excluded.

1.9 Slewing current
-------------------

Each side of the folded cascode can steer at most half the tail current into
its Cc, 17.5 uA into 1.29 pF or 13.6 V/us, which matches the open-loop step
(13.5 V/us at tt). One attempt raised the slewing current without raising the
quiescent current: a replica input pair on a 2.5 uA tail fed a dead-zone
rectifier whose output added 20 times the excess to the tail and 10 times to
each folding node (22 devices, 7.7 uA more at rest). In a run outside the
project at tt it raised the slew to 24 and 21.6 V/us. With it the openloop
bench stopped with "timestep too small" at the input step, and the loop bench
found no reset-phase operating point at tt, so the binding rows could not be
shown at every corner and the attempt was not adopted. The slew row stays a
missed stretch row.

1.10 FVF ratio near its latch bound
-----------------------------------

With 15 output units against 4 FVF bias units the effective m / n, read as
IQ / (n IB + IQ) from the output-stage share of I(VDDO) and the IBST line
current, was 0.456 at tt and 0.473 at ss_cold at code 0, against the latch
bound of 0.5 (trim bench, extracted ota). The bias device works near triode at
the follower's X level, about 0.36 V at ss_cold, while the output device sits
at the output level, so the ratio in effect is well above the drawn 3.75. The
bias devices went from 4 to 5 units (m = 3 drawn), and IB was raised in the
bias cell (section 2.9) to keep IQ near 32 uA per side. The trim bench now
prints the ratio at codes 0 and 15 at each corner's supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Before
     - After
     - After, 20 samples
   * - tt
     - 0.446 to 0.456
     - 0.360 to 0.367
     - 0.347 to 0.395
   * - ss_cold
     - 0.462 to 0.473
     - 0.373 to 0.381
     - 0.357 to 0.416
   * - ss_hot
     - 0.428 to 0.433
     - 0.345 to 0.348
     - 0.334 to 0.372
   * - ff_hot
     - not run
     - 0.347 to 0.353
     - 0.338 to 0.376

The IB of the relation is the IBST line current. It carries the mismatch of
the DAC and of the MSTB to MIBx mirror, so the spread over samples is wider
than that of the loop itself, and one ss_cold sample reads 0.416. On that
sample the MIBx fingers deliver 2.9 % more than the line, and the ratio from
their current is still 0.409, so the samples do not all keep 0.4 at ss_cold.
The 5 bias units cannot sit symmetrically among 15, so one pair of output
units stands off centre and the centroids differ by 0.13 unit. Six units
against 15 (m = 2.5, with MR1 at 1.65 um and MR2 at 2.06 um for 25 % more IB)
read 0.307 at tt and 0.319 at ss_cold at code 0 on the schematic and place
symmetrically, but are not drawn yet.

Two other ways were tried on the schematic. Raising IB through 3 MIBx units
against 2 of MSTB gave the same ratio (0.380 at ss_cold, code 0) but would
have widened the cascode row, and the bias cell had to change for the
temperature drift anyway. A 1.5 times wider follower lowered the ratio by
only 0.003 and was left out.

The boost stays. The openloop bench reads a largest push of 58.4 IQ and a
largest pull of 35.5 IQ at tt (57.8 and 45.9 before), since the pulling side
now copies with m = 3 (extracted ota). The loop bench reads 87.5, 60.9 and
77.9 degrees at tt and 86.2, 51.3 and 75.5 degrees at ff_hot (amplify,
autozero and common-mode loops, extracted ota).
1.11 Compensation split for the autozero margin
-----------------------------------------------

With Cc split evenly, 0.64 pF to each folding node and 0.64 pF to each NMOS
cascode source, the autozero margin on the extracted ota and cmfb was 61.9
degrees at tt, 67.0 at ss_cold, 61.3 at ss_hot and 49.6 at ff_hot, below the
55 degrees aimed at in the reset phase. The attempts below were read at
ff_hot on the reset-phase differential case of the loop bench alone, held at
the clocked run's point, with the extracted netlist edited by hand and ideal
resistors where a nulling resistor was tried. At ss_cold and ss_hot the splits
of 0.25 and 0.32 pF to the folding node kept 70 degrees or more.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Change at ff_hot, extracted
     - autozero margin
     - crossover
   * - none
     - 49.6 deg
     - 50.9 MHz
   * - 1 kohm in series with each of the four Cc
     - 55.2 deg
     - 55.0 MHz
   * - 3 kohm in series with each Cc
     - 23.4 deg
     - 90.2 MHz
   * - 2 kohm in series with the folding-node Cc only
     - 57.6 deg
     - 52.4 MHz
   * - 3 kohm in series with the folding-node Cc only
     - 59.2 deg
     - 55.1 MHz
   * - 2 kohm in series with the cascode-source Cc only
     - 46.6 deg
     - 61.1 MHz
   * - 0.86 pF to the folding node, 0.43 pF to the cascode source
     - 44.2 deg
     - 51.5 MHz
   * - 0.43 pF and 0.86 pF
     - 54.9 deg
     - 53.7 MHz
   * - 0.32 pF and 0.97 pF
     - 57.3 deg
     - 57.0 MHz
   * - 0.25 pF and 1.04 pF
     - 58.3 deg
     - 60.4 MHz
   * - 0.16 pF and 1.13 pF
     - 57.5 deg
     - 67.5 MHz
   * - none and 1.29 pF
     - 44.3 deg
     - 89.7 MHz
   * - 0.32 pF and 1.13 pF, 1.45 pF in all
     - 65.3 deg
     - 52.4 MHz

Moving Cc from the folding node to the cascode source raised the margin and
the crossover together, up to the point where the folding node lost its
share and the pole pair of section 1.1 came back. A nulling resistor would
need a resistor row in the layout script, and a larger total slows the
slewing that the open-loop step already misses. Cc is now 0.25 pF (one
12.9 um square, the cds_sw unit) to each folding node and 1.04 pF (26.3 um
square) to each cascode source, 1.29 pF per side as before, drawn in the
layout script's capacitor list. DRC and LVS of the drawn core pass.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Extracted, signoff sim
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - autozero margin
     - 72.7 deg
     - 79.6 deg
     - 72.5 deg
     - 58.1 deg
   * - amplify-phase margin
     - 91.1 deg
     - 91.6 deg
     - 91.0 deg
     - 89.8 deg
   * - common-mode margin
     - 79.2 to 84.3 deg
     - 80.6 to 85.4 deg
     - 79.9 to 84.5 deg
     - 76.6 to 81.8 deg
   * - settle error at 300 ns
     - -0.007 mV
     - -0.084 mV
     - -0.088 mV
     - -0.001 mV
   * - open-loop DC gain
     - 110.4 dB
     - 111.4 dB
     - 109.2 dB
     - 96.7 dB
   * - CDS error, eight rows
     - -1.64 to -1.61 mV
     - -0.89 to -0.71 mV
     - -1.04 to -0.86 mV
     - -2.99 to -2.95 mV

At the crossing ff, 85 C, 3.0 V the autozero margin reads 57.8 degrees,
where it read 48.6 before (loop bench on the configuration of
``make crossings``).

The other column rows held at the four corners, with the wake row within
0.013 mV, the line residual at most 15 uV, the trim ratio from 1.520 to
1.544 with the TSO readback clean, and 233.7 uA enabled at tt (column
bench, corner runs on zap_column).

The smaller folding-node capacitor changes the autozero-phase noise term.
The noise estimate went from 342.2 to 352.2 uV at tt and from 302 to 318.8 uV
at ss_cold, and from 379 to 375.8 uV at ff_hot (350.4 uV at ss_hot, noise
bench, extracted), against a stretch row of 150 uV that was already missed.

1.12 First-stage boost for slewing
----------------------------------

Section 1.9 missed because of where the Cc current goes. Half of each side's
Cc returns through its NMOS cascode source SINKx, so a rising output can take
no more than the 20 uA of its sink through that half, and a falling output no
more than its folding source through the other half. A larger tail or more
current into both folding nodes therefore cannot pass about 31 V/us. A boost
must add a sink at SINKx of the rising side and an equal source into FOLDx of
the falling side, so that the common mode is left alone. The attempts ran
before the Cc split of section 1.11, with 0.64 pF on each node.

The circuit tried here had a sense pair MSNP and MSNN on its own 15 uA tail
with two PMOS loads of 9 uA, 0.6 of the tail, so that below about 30 mV of
differential input both sense nodes sat near VDDA and every boost device was
off. Beyond it a one-unit PMOS diode took the excess over the load, at most
6 uA. MBFN and MBFP copied it 32 times into the opposite folding node, and a
two-unit copy, a two-unit NMOS diode and MBSx copied it 32 times out of the
same side's SINKx. It added 15 uA at rest. The open-loop step, schematic,
with 20 % to 80 % slew of OUTP and OUTN in V/us, is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Before
     - 13.6, 14.4
     -
     -
     -
   * - 1 sink copy through one-unit diodes
     - 174, 154
     -
     -
     -
   * - 2 diode bled with 2.5 uA, 40-unit sink copy
     - 194, 170
     - 132, 113
     - 161, 131
     - 289, 195
   * - 3 diode pre-biased with 0.3 uA
     - 170, 157
     - 118, 109
     - 140, 132
     - 246, 204

Attempt 1 settled with a tail, 1.249 mV at 300 ns at tt against -0.004 mV
before, because the NMOS diode of the sink copy discharged only through its
own falling current while its copies kept sinking. Attempt 2 bled that diode
and settled to -0.002 mV, but the bleed left the folding boost acting alone
below 1.25 uA of excess. Attempt 3 pre-biased the diode from IBN instead
(MSRF, MSRD and MSBx, 19 devices, 15.6 uA at rest), with MBSx carrying 5 uA in
place of two units of MNSx. It settled within 0.008 mV at the four corners,
raised I(VDDO) to 7.1 times its rest value in the open-loop step and 5.9 times
in the settle bench at tt, and kept 106 dB of gain.

The loop bench found no held reset-phase point for attempts 1 and 2 at tt and
for attempt 3 at ss_hot. Newton needed the sense nodes' clocked values, and
ngspice's transient operating point otherwise ended with the outputs still
slewing. Where it held, attempt 3 read 71.5 degrees of autozero margin at tt,
74.1 at ss_cold and 61.9 at ff_hot on the schematic. The column bench at tt
then failed every row, with row errors from -1181 to 842 mV and 490 uA of
supply. The boost's incremental gain between the dead zone and full steering
is about 32 times that of the sense pair, several times the main pair's, so
the loops run far above their crossover there and a disturbance beyond the
dead zone keeps the boost firing. The boost was taken out again. A next
attempt must limit that incremental gain (a degenerated sense pair, a wider
dead zone) and show the loops stable with the boost half on, before the
open-loop figures count.

1.13 Reset-phase noise and a damped load in the autozero phase
--------------------------------------------------------------

The noise estimate read 336.6, 300.4, 333.5 and 365.7 uV at tt, ss_cold,
ss_hot and ff_hot against the 150 uV stretch row, and most of it is the
autozero term (noise bench, extracted ota and cmfb). A spectrum of the
reset-phase .noise at ff_hot put 82 % of its power above 50 MHz, in a peak
near 100 MHz at about twice the flat density, well above the autozero
loop's crossover of 59 MHz. The sources are spread over the first stage: the
input pair holds 20 % of the power, the folding sources 18 %, the NMOS sinks
and the NMOS cascodes 12 % each, and the bias cell's reference resistor R1
7 %, through a common-mode to differential path that was not traced.

The band-limiting changes below were screened at ff_hot with the extracted
netlist edited by hand, each change present in both phases, reading the
autozero term of the noise bench and the autozero margin of the loop bench.

.. list-table::
   :header-rows: 1
   :widths: 56 22 22

   * - Change at ff_hot, extracted, edited by hand
     - autozero term
     - autozero margin
   * - none
     - 334.2 uV
     - 57.7 deg
   * - three times each Cc (0.75 and 3.12 pF per side)
     - 263.6 uV
     - 96.0 deg
   * - three times the folding-node Cc alone
     - 290.7 uV
     -
   * - three times the cascode-source Cc alone
     - 307.3 uV
     -
   * - 2 pF across the outputs
     - 284.1 uV
     - 34.6 deg
   * - 5 pF across the outputs
     - 257.4 uV
     -
   * - 2 pF from each output to VSS
     - 302.0 uV
     -
   * - 2 pF across the outputs through 500 ohm per side
     - 239.5 uV
     -
   * - 2 pF across the outputs through 1 kohm per side
     - 244.3 uV
     - 57.5 deg
   * - 2 pF across the outputs through 2 kohm per side
     - 264.0 uV
     - 63.3 deg
   * - 4 pF across the outputs through 500 ohm per side
     - 214.9 uV
     -
   * - 4 pF across the outputs through 1 kohm per side
     - 231.3 uV
     -

Three times the compensation cut the crossover to 18.6 MHz but left the peak
near 100 MHz, so the term fell by only a fifth, and a compensation switched
in the reset phase alone would need phase ports on the ota and a redraw. A
load across the outputs moves the peak down to about 55 MHz, where it is
narrower, but alone it costs 23 degrees of margin. A resistor in series with
the load damps the peak and gives the margin back, and the term falls by a
quarter.

The load is therefore switched in with the reset phase in cds_sw, which
is not drawn, so the ota and cmfb are unchanged. Its switches follow PHR,
which clkgen lets fall after PAZ, so the load is in place at the sampling
instant but its switches open on outputs that no longer reach the sampled
inputs. They first followed PAZ, and moving them to PHR moved the CDS
error at tt from -1.864 to -1.625 mV (column bench at tt). On PAZ the load
floated under INIT, when clkgen holds PAZ low, and the held point of the vcm
bench did not converge at tt and ss_cold (sign-off run on commit aad94f1);
on PHR it is joined to the precharged outputs in each PHR under INIT. The
model bench's wake-up time, EN to VCM within 1 mV, rose from 815 to 1604
ns at tt and from 1018 to 1605 ns at ss_hot with the move, still before
INIT is released 2.0 us after EN, and the wake-up row held (-0.026 mV at
ff_hot). During PHA the load floats and keeps the differential level of
the last reset phase.

.. list-table::
   :header-rows: 1
   :widths: 24 34 42

   * - Device
     - Size
     - Reason
   * - MNLDP, MNLDN
     - 5/0.45 um, 2 fingers, gate PHR
     - half the autozero gate
   * - MPLDP, MPLDN
     - 10/0.40 um, 4 fingers, gate PHRB
     - PMOS half at twice the NMOS width
   * - RLDP, RLDN
     - rppd 2 by 5 um
     - 1.1 kohm with the gate at ff_hot and 1.4 kohm at ss_cold, damps the load
   * - CLD1 to CLD8
     - eight 0.25 pF cap_cmim units from LDP to LDN, half of them reversed
     - 2 pF across the outputs, four bottom plates on each side
   * - CBLDP, CBLDN
     - 100 fF each
     - bottom-plate estimate of four units

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Extracted ota and cmfb, signoff sim
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - noise estimate
     - 262.2 uV
     - 238.6 uV
     - 275.0 uV
     - 286.5 uV
   * - amplify-phase term
     - 83.3 uV
     - 74.5 uV
     - 87.2 uV
     - 93.5 uV
   * - autozero term
     - 225.0 uV
     - 204.8 uV
     - 233.8 uV
     - 244.9 uV
   * - kT/C term
     - 105.8 uV
     - 97.1 uV
     - 115.5 uV
     - 115.5 uV
   * - autozero margin
     - 65.7 deg
     - 70.9 deg
     - 67.5 deg
     - 58.5 deg
   * - amplify-phase margin
     - 90.7 deg
     - 91.3 deg
     - 90.7 deg
     - 89.6 deg
   * - common-mode margin
     - 79.5 to 84.8 deg
     - 80.9 to 85.8 deg
     - 80.4 to 85.1 deg
     - 77.4 to 82.9 deg

The amplify-phase and kT/C terms are those of the unchanged circuit. The
autozero margin falls by 7 degrees at tt and stays above 55 degrees at
every corner. With this change alone the column, model, loop and settle
benches held every row at each corner, and so did the pd bench at ff_hot
(``signoff sim ... --samples 0``, extracted ota and cmfb, 2026-12-26):
the CDS error reads -3.43 mV at ff_hot against -3.08 mV before, the column
residual at most 15 uV, and ipd 58.2 nA against 57.8 nA, the load's switches
adding their leakage. The change was taken, with the switches then moved to
PHR as described above (sign-off run on commit c8dbb79). There the worst
of the ten mismatch samples reads -8.44 mV against -4.83 mV before. The
added devices change what the fixed seeds draw for the devices after them,
so the samples are other columns than before, and no run separated the
load's own share.

1.14 Long folding sources (second noise attempt)
------------------------------------------------

The second attempt lowers the excess factor of the folding devices, the
second source of the reset-phase noise in section 1.13. The PMOS folding
sources MFSP and MFSN, their bias diode MPB and the replica feed MRPS were
lengthened from 1.0 to 3.0 um at the same widths, so the sources carry the
same 32.5 uA at a larger overdrive and a smaller gm, and the drawn core's
folding group was split by a well tie, since at that length its middle units
would lie more than 20 um from one (LU.a). The NMOS sinks were left as they
were, and no degeneration resistor was tried. The change stands on section
1.13 (noise and loop benches on the attempt's netlists, which did not land,
``signoff sim ... --samples 0`` at each corner, extracted ota and cmfb,
2026-12-26).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Extracted ota and cmfb, signoff sim
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - noise estimate
     - 253.1 uV
     - 230.5 uV
     - no value
     - 276.0 uV
   * - amplify-phase term
     - 79.2 uV
     - 71.0 uV
     - no value
     - 88.8 uV
   * - autozero term
     - 215.8 uV
     - 196.6 uV
     - no value
     - 234.4 uV
   * - kT/C term
     - 105.8 uV
     - 97.1 uV
     - no value
     - 115.5 uV
   * - autozero margin
     - 65.2 deg
     - 70.4 deg
     - no value
     - 58.0 deg
   * - amplify-phase margin
     - 90.6 deg
     - 91.2 deg
     - no value
     - 89.5 deg

The estimate falls by 10.5 uV at ff_hot, mostly in the autozero term. At
ss_hot the held operating point of the amplify phase did not converge in
the noise bench, nor the held points of the loop bench ("Transient op
failed, timestep too small"), so the attempt fails the noise and loop rows
there and was not taken. The cause was not traced.

1.15 Cs and Cf in 0.5 pF units (third noise attempt)
----------------------------------------------------

The third attempt doubles the capacitor unit of Cs and Cf from 12.9 to
18.2 um a side (0.25 to 0.5 pF), with the bottom-plate loads doubled beside
them, so Cs is 2 pF, Cf 0.5 pF and the gain stays 4 on unit ratios. It
stands on sections 1.13 and 1.14 (runs on the attempt's netlists, which did
not land; benches as in section 1.14 and the column bench at each corner,
2026-12-26).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Extracted ota and cmfb, signoff sim
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - noise estimate
     - 228.4 uV
     - 205.5 uV
     - 235.9 uV
     - 251.8 uV
   * - amplify-phase term
     - 77.4 uV
     - 69.2 uV
     - 80.9 uV
     - 86.9 uV
   * - autozero term
     - 201.5 uV
     - 180.9 uV
     - 206.0 uV
     - 221.8 uV
   * - kT/C term
     - 74.8 uV
     - 68.7 uV
     - 81.7 uV
     - 81.7 uV
   * - autozero margin
     - 60.0 deg
     - 64.8 deg
     - 60.8 deg
     - 53.1 deg
   * - column line residual
     - 15 uV
     - 94 uV
     - 95 uV
     - 3 uV
   * - settling error at 300 ns
     - -0.006 mV
     - -0.079 mV
     - -0.081 mV
     - -0.002 mV

The kT/C term falls by the expected square root of two, but the autozero
term, which now dominates, falls by only 5 %: the OTA's own noise over the
autozero loop's band does not depend on the size of the capacitors it is
sampled on. Twice the load on the column line leaves 94 and 95 uV of
residual at the end of PHA in the ss corners against the 50 uV of
col_settling, and the larger load in PAZ takes the autozero margin at
ff_hot under the project's 55 degree row. A longer damping resistor in the
load of section 1.13 gives the margin back at some cost in noise (ff_hot,
noise and loop benches):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Damping resistor per side
     - noise estimate
     - autozero margin
   * - rppd 2 by 5 um (section 1.13)
     - 251.8 uV
     - 53.1 deg
   * - rppd 2 by 8 um
     - 255.4 uV
     - 55.5 deg
   * - rppd 2 by 12 um
     - 260.2 uV
     - 57.2 deg

The column residual would need a faster column line, a larger col_isrc
current for the pixel's source follower, which was not tried, so the
attempt was not taken.
Scaling Cs and Cf buys at most the kT/C term, about a sixth of the estimate's
power at ff_hot, and the autozero term alone stays above the 150 uV row.

2 Bias and VCM
==============

2.1 CTAT branch came out rising
-------------------------------

The falling-with-temperature branch first used rhigh, whose -2300 ppm/K
cancelled the VGS slope, so the branch rose by 11 %. It uses a 1 Mohm rppd.

2.2 Trim DAC 5 % off and supply-sensitive
-----------------------------------------

The DAC gave 4.88 uA at code 8 and moved 5.4 % with supply, because its
devices saw 2.3 V against 0.6 V on the reference diode. A shared cascode and a
matching cascode on the reference side fixed both.

2.3 Start-up injector too strong
--------------------------------

The injector pushed the NMOS core gate to 1.4 V and kept IBN more than 5 %
high until 0.47 us. A weaker injector, an earlier turn-off and a smaller
storage capacitor bring IBN within 5 % at 0.25 us.

2.4 VCM buffer offset and slow cascode node
-------------------------------------------

The VCM follower had 7.9 mV of offset from unequal drain voltages, and the
IBST cascode gate charged slowly at ss_hot (0.44 us). Longer input devices and
a smaller cascode device brought these to 3.4 mV and 0.40 us.

2.5 VCM could not charge the precharge load
-------------------------------------------

The five-transistor VCM buffer sources at most its 2.5 uA tail, so with the
6 pF of precharge load VCM reached only 0.87 V at 2.0 us, and the wake row
after a 100 ns EN-low pulse was 94 mV wrong. A boost follower that turns on
only when VCM is more than about 75 mV low now charges the load, and VCM is
within 1 mV 0.76 to 1.02 us after EN at the four corners. Moving the divider
switch to the top of the divider removed a 240 mV overshoot that the boost
first caused.

2.6 VCM boost loop unstable while the boost conducts
----------------------------------------------------

The boost follower makes the VCM buffer a two-stage loop, and its gate node
VVB had only parasitic capacitance. Broken at VCMS with a DC sink that turns
MV8 on, the loop had 18.6 to 30.8 degrees of margin at the four corners (vcm
bench, schematic). A 0.5 pF capacitor on VVB keeps the boost loop slower than
the VCM pole. Since that also slows the boost, the buffer tail went from 5 to
15 uA (MV5 and MV7 at L = 2 um, so the VNG line is not loaded more), and the
buffer alone now charges the precharge load. The margins are 89.9 to 92.8
degrees at rest and 74.2 to 80.4 degrees with a 20 uA sink, and VCM is within
1 mV 0.60 to 0.89 us after EN. The boost engages for errors beyond about
0.12 V, and the cost is 10 uA.

2.7 Column line residual at ss_cold
-----------------------------------

The 8 uA sink follows the constant-gm reference and fell to 6.8 uA at
ss_cold, where the line ended PHA 113 uV from its held level (83 uV at
ss_hot). The sink mirror went from 4x to 6x, 12.6 uA at tt and 9.9 uA at
ss_cold, and the residual is at most 14 uV at every corner (column bench,
schematic).

2.8 Boost bias printed at one temperature
-----------------------------------------

The bias_start bench set ``option temp`` before ``reset``, which restores the
deck's ``.temp``, so both of its IB lines read the value at the corner's own
temperature (4.121 uA twice at tt). The temperature is now set after the
reset: IB reads 4.114 uA at -20 C and 4.147 uA at 85 C at code 8 (tt,
schematic).

2.9 Boost bias follows the FVF's temperature drift
--------------------------------------------------

The trimmed IQ drifted by -9.8 % from 3.3 V and 27 C to ss_hot. At code 8 on
the ss process IQ rose by 3.1 % for each 0.3 V of supply and fell by 6.8 %
from 27 to 85 C at 3.3 V, while IB stayed within 0.4 %, so most of the drift
is the FVF's own temperature coefficient (schematic, trim step deck). MR1,
the PTAT share of the IB reference, went from 0.58 to 1.32 um, which raises
the reference from 0.8 to 1.14 uA and gives IB about +0.09 %/K. IQ at code 8
then moves by -0.1 % to ss_cold, -3.6 % to ss_hot and +3.2 % to ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 20 15

   * - MR1 and MR2 (um)
     - ss_cold
     - ss_hot
     - ff_hot
     - Kept
   * - 0.58 and 1.65
     - +4.4 %
     - -9.3 %
     - not run
     - no
   * - 1.77 and 1.14
     - -2.6 %
     - -0.2 %
     - +6.8 %
     - no
   * - 1.32 and 1.65
     - -0.1 %
     - -3.6 %
     - +3.2 %
     - yes
   * - 1.16 and 1.94
     - +1.1 %
     - -5.0 %
     - +1.6 %
     - no

The figures are IQ at code 8 at each corner against the same process at
3.3 V and 27 C (schematic, first row with the old ratio). Over 20 samples the
trimmed IQ now lies within -2.4 to +2.1 % at ss_cold, -7.0 to -1.0 % at
ss_hot, -0.3 to +6.6 % at ff_hot and -1.8 to +2.0 % at tt (trim bench,
extracted ota), against -13.6 to +8.0 % before.

3 Switches and phases
=====================

3.1 Phase generator over its current budget
-------------------------------------------

The first cut drew 5.36 uA, because inverters after the RC delays conducted on
slow ramps and the output drivers had crossover current. Longer feedback
inverters and smaller drivers with stronger pre-drivers brought it to
4.66 uA.

3.2 Non-overlap 11 ns at ss_hot
-------------------------------

The PAZ lead delay sat inside the reset path of the non-overlap loop and
added to the PHA-to-PHR gap. The PHA feedback resistor was shortened from 300
to 190 um so the two gaps match within 0.2 ns.

3.3 Level shifter margin
------------------------

The pull-down had only 1.7 times the latch PMOS current at ss_cold with a
1.08 V gate and 3.6 V on VDDA. The latch PMOS length went from 1 to 2 um for a
margin of 3.2.

3.4 Autozero gate at 563 ohm at ss_hot
--------------------------------------

The 8/16 um gate met 500 ohm at ss_cold but not at ss_hot. It is 10/20 um,
308 ohm at ss_cold and 447 ohm at ss_hot.

3.5 xschem found the level shifter symbol only from the cells folder
--------------------------------------------------------------------

When found, the symbol also nested a second copy of the lvlshift subcircuit
into the clkgen netlist. clkgen repeats the shifter devices from a shared
device table instead of instancing the symbol.

4 Benches
=========

4.1 No operating point for the enabled column
---------------------------------------------

After the final OTA, every deck that started from an operating point of the
enabled or powered-down column failed with "timestep too small", because the
latches of the level shifters and clkgen and the OTA in feedback leave Newton
without a unique start. Every transient bench now starts with all supplies at
0 V, ramps them in 100 ns and raises EN at 1 us.

4.2 Held operating points for the small-signal benches
------------------------------------------------------

A 1 Tohm hold on VCTRL or on the amplify-phase inputs lost against ngspice's
gmin of 1e-12 S on every junction, and a hold at a fixed voltage put the
operating point on a knife edge of 60 dB and more. The openloop, loop and
noise benches now drive the phases, EN and INIT from bench sources, hold the
floating nodes through 1 TH inductors (exact at DC, above 60 Tohm from 10 Hz)
to the values of the clocked run, and set rshunt = 1e14 ohm. The reset-phase
operating point still fails when Newton starts from an amplify-phase
solution, so the loop bench runs its reset-phase cases first.

4.3 Common-mode injection counted once
--------------------------------------

The first common-mode case of the loop bench divided the returned current by
a unit injection, while the common-mode injection puts 1 A into each output,
2 A in all, so the current ratio was wrong and the first run read a
loop gain of 2 at 10 Hz. The current is
now averaged over the two sides before the ratio is taken.

4.4 Open-loop slew run stopped at ss_hot
----------------------------------------

The 1 V input step with a 0.1 ns edge stopped the transient at ss_hot with
"timestep too small", which voided the DC gain of that corner as well. The
step has a 1 ns edge and the run a 0.2 ns step.

4.5 A false reset-phase state at ss_hot
---------------------------------------

With operating-point guesses for the OTA's inner nodes, the reset-phase run
at ss_hot settled in another state, with a common-mode loop gain of 3.4 at
10 Hz and a printed margin of 263 degrees. The guesses now cover only the
outputs, the inputs and VCTRL, and each case prints its loop gain at 10 Hz
so that such a state shows.

4.6 Trim reader accepted a NaN current
--------------------------------------

The trim reader's garbled-input test failed on its first run, because Tcl's
``string is double`` accepts ``nan``, so a failed ngspice measure would have
been read as a current. The reader now accepts only a plain decimal or
exponent number.

4.7 Noise estimate took the square root of an rms total
-------------------------------------------------------

ngspice 45 reports the integrated noise of ``.noise`` as an rms value, and the
noise bench took its square root again, so the estimate read 20.6 mV at tt.
The totals are now printed as they are and referred to the column by
benches/noise_measure.tcl, whose known-answer case integrates a 1 kohm, 1 pF
low-pass to within 2 % of sqrt(kT/C). The estimate is 329 uV at tt on the
schematic (amplify phase 84 uV, autozero sample 300 uV, kT/C 106 uV).

4.8 Held reset-phase point of the drawn OTA
-------------------------------------------

With the extracted ota, and with the schematic at 0.53 um output fingers as
well, Newton found no held reset-phase operating point at several corners,
and ngspice silently fell back to a transient operating point in which the
1 TH inductor holds do not act. The loop bench then printed an autozero
margin of 96 degrees from a state with a loop gain of 2 at 10 Hz. Three other
holds or starts were tried at tt, ss_cold and ff_hot. Guesses for the inner
nodes of the OTA and the bias cell left more cases without a point than the
outer guesses alone. Resistive holds of 1 Gohm gave points 0.6 to 1.3 V (both
outputs together) away from the clocked state, also with KLU and a 1 pS
shunt at tt and ss_cold. KLU with the inductor holds still fell back at ff_hot. The loop and
noise benches now check each held point against the clocked state (outputs
within 50 mV in all) and try 1000 Newton steps where the default 100 miss. A
case with no held point prints no figure and runs no measure on it, since a
failed measure voids the whole run and had taken the amplify-phase margin of
ff_hot with it. In the sign-off run every case held at ss_hot, while the
reset-phase cases at tt, ss_cold and ff_hot landed 1.4 to 2.7 V away from the
clocked outputs, so the autozero margin stands on the pending list and the
common-mode margin there comes from the amplify phase alone.

4.9 Inductor holds are open in the transient operating point
------------------------------------------------------------

The second state of section 4.8 was no state of the held circuit. Newton
fails on the held reset-phase point of the extracted OTA at every corner, and
ngspice then takes a transient operating point, in which a 1 TH inductor
passes no current: VCTRL was left at -1.05 V against its hold of 0.70 V, and
both outputs rose to 3.03 V (loop bench deck, tt, run by hand outside the
project). The loop and noise benches now hold each floating node by a plain
resistor of 1 mohm whose ac= value is 1 Pohm, so the hold acts at DC and in
the transient operating point and leaves the node free in .ac and .noise
(noisy=0 keeps its DC value out of the noise). Every held point then lands
within 7 uV of the clocked outputs in the reset phase and within 5 mV in the
amplify phase, at the four corners, without further Newton settings, and the
loop bench takes 2 minutes instead of 13 at tt. The autozero margin on the
extracted ota and cmfb is 61.9 degrees at tt, 67.0 at ss_cold, 61.3 at ss_hot
and 49.6 at ff_hot (loop bench, tt through signoff sim, the other corners by
hand on the same deck with the corner's model sections). The openloop and
core_gain benches keep their inductor holds, because their step reaches the
inputs through 1 F in a transient, where a 1 mohm hold would pin them. The
noise deck now sets rshunt = 1e14 ohm as well (section 6). In the sign-off
run of .ci/run on a clean clone (2026-12-25) the openloop and core_gain
benches took no transient operating point at any corner, while the loop and
noise benches took one for each reset-phase point; signoff notes that such a
point may leave a node floating, and each of those points was within 7 uV of
the clocked outputs, so the bench's check found none floating.

4.10 Trim bench over its CPU budget
-----------------------------------

A trim sample took about 53 s alone at tt, because each of the pick and judge
decks woke the column over 3.5 us in 5 ns steps, and each code edge costs
about 440 Newton iterations while the level shifters and the DAC switch. IQ
settles within 0.3 us of the INIT release and within 0.15 us of a code step
to 0.02 %. EN now rises at 0.3 us and INIT falls at 1.5 us, each code stands
for 0.2 us and is read over its last 50 ns, and the step may grow to 20 ns.
Where the corner's supply and temperature are those of the pick, as at tt,
the pick run is read as the judge run. Starting from an operating point at
full supply failed with "timestep too small", and 20 ns trim edges took more
iterations, not fewer, so both were dropped.

A sample costs 28.5 s at tt and 40 to 42 s at the other corners when two runs
share the cores, 50 CPU-minutes for the 80 samples against 93. On the same
seeds the old and new benches pick the same codes, code 6 at tt sample 5
(err_pct -0.408 and -0.412 %) and code 7 at ss_hot sample 6 (-6.981 and
-6.976 %), and the old bench took 53 to 60 s for them.
4.11 Column bench on two tops
-----------------------------

The column bench ran zap_column with ctrl at transistor level for its four
corners and for its ten mismatch samples. The controller's standard cells
carry no matched device, and with them a run at tt took 618 s of CPU, where
the same rows on zap_core, ending at 14 us, took 217 s. The bench is now a command bench,
benches/column.tcl, that writes one deck from one set of sections. A corner
run has no seed and simulates zap_column as before. A mismatch sample
simulates zap_core with INIT and TRIM[3:0] driven from the bench, INIT
falling at 3.0 and 13.0 us where ctrl releases it, and its row run ends at
14 us after the wake row of the EN-low pulse. The trim chain readback, the
controller sequence and the codes 0001 and 1000 stay in the corner runs.

Both transients had ngspice's default maximum step, which for a 2 ns print
step is 2 ns. A maximum step of 5 ns moved no CDS error by more than 7 uV
and no wake row by more than 5 uV (tt, sample 3 and the corner run), kept
the trim ratio at 1.5247 and the TSO readback clean, and cut a sample to
156 s and a corner run to 470 s. A 10 ns step saved only 6 % more and moved
the CDS error by up to 11 uV, so the bench keeps 5 ns.

A sample on zap_core draws other values than the same seed on zap_column,
because the draws follow the devices in netlist order, and so does any change
of the extracted ota's device order. Sample 1 read 8.41 mV on the new bench.
With the netlist of sample 1 held fixed, the Cc split of section 1.11 moved
its CDS error by less than 4 uV (0.86 to 1.32 mV before and after), so the
spread comes from the draw and not from the split. The ten samples at tt
read -4.66 to 8.41 mV against 16 mV (samples 1 and 2 through signoff sim,
3 to 10 by hand on the same header and netlist with their seeds), in 138 to
164 s each.

4.12 Fine transfer sweep stopped at ss_hot
------------------------------------------

After the Cc split of section 1.11 the openloop bench at ss_hot printed its
gain and slew and then stopped in the fine sweep of the output-stage
transfer, where a 3 uV step about the balance moves the gates by volts. One
point took more than ngspice's default of 50 iterations for a DC sweep
point, the fallbacks failed with "timestep too small", and the error voided
the run. The held point moves by microvolts with Cc through the clocked run,
which is all that the split changes in a DC sweep. The fine sweep now runs
with itl2 = 500, and the bench passes at the four corners.

4.13 Held open-loop point off the clocked outputs
-------------------------------------------------

Once the openloop bench compared its held point with the clocked run, the
extracted core failed the check at every corner: the held outputs lay
0.18 V (tt) to 2.34 V (ss_cold) from the clocked ones in all, with the
gates within 40 mV. At 110 dB a microvolt at the inputs moves the outputs
by a volt, and holding the clocked input differential as read from the
transient does not resolve that. A servo now trims the held input
differential through the same 1 TH inductors until the outputs sit at the
clocked ones. It acts at DC only. In the slew transient the servo stopped
the first time steps ("timestep too small" at 3e-14 s, ss_hot and ff_hot),
so the transient keeps the input differential that the servo found and
runs without it, and the bench checks that the step starts from the
clocked outputs. The held points now lie within 0.8 mV and the step starts
within 2.3 mV of the clocked outputs at the four corners (openloop bench,
``signoff sim`` at each corner, extracted ota and cmfb).

The servoed point of the transfer run also failed at ss_cold on the
redrawn core. Newton missed it, and ngspice's transient operating point
left VCTRL floating, because an inductor hold is open there. The transfer
run now adds resistive holds of 1 mohm on the inputs and VCTRL, which are
open (1 Pohm) in the other runs.

4.14 Plot script missed a gnuplot it had installed
--------------------------------------------------

On a host without gnuplot, ``make plots`` installed gnuplot-nox and then
stopped with "gnuplot is still missing", because Tcl's auto_execok keeps its
first answer for a command. The script now clears that answer before it
looks again. The next run of ``make plots`` drew every plot, but found
gnuplot present, so the install path has not run again since the fix.

4.15 Noise estimate counted the autozero gates twice
----------------------------------------------------

The estimate added kT/C of 1.35 pF on both sides to a reset-phase .noise
that already holds the autozero gates' thermal noise on the same
capacitors. With a noise summary on the reset-phase run, the gates' own
sources give 66.1 uV of the 256.2 uV on the inputs at ff_hot, against
85.6 uV of kT/C, and the OTA and the bias give the rest. The sum over all
sources matches the total within 1 %. The per-device totals that ngspice
prints for the psp103 devices are far larger than the sum of their sources,
so the bench adds the gates' sources one by one.

The integration band was left at 100 kHz to 1 GHz. Up to 10 GHz, 100 GHz
and 1 THz the reset-phase total reads 268.2, 273.6 and 278.2 uV and keeps
growing by about the same amount per decade, which is the devices' high
frequency noise and not a sampled kT/C.

The estimate now adds kT/C only for the part that the gates' share leaves
out, and prints the three terms with the gates' share inside the kT/C term.
At ff_hot it reads 365.7 uV against 376.5 uV before (amplify phase
93.5 uV, autozero sample 334.2 uV, kT/C 115.5 uV, of which the gates give
89.2 uV and 73.4 uV is added; noise bench, ``signoff sim`` at ff_hot,
extracted ota and cmfb).

4.16 Bench pixel below the column range
---------------------------------------

The bench pixel ran from VDDA, with FD reset 0.2 V below it and the row
select gate on VDDA. At ss_cold and ss_hot the column sat at 1.67 and
1.65 V at reset and at 1.30 and 1.29 V at the gain-4 full-scale level (held
levels of the column bench, sign-off run on commit c8dbb79), so those rows
already left the 1.4 to 2.4 V range of COL, and a gain-1 step of 1.0 V would
have taken the line to 0.65 V. The row select gate on VDDA holds the line
near VDDA - 1.3 V. The pixel now has its own supply at 3.6 V at every
corner, as a pixel array has. FD first reset to 3.57 V, which put the line
at 2.405 V at ff_hot, above the range, and it now resets to 3.56 V. The line
then rests between 2.30 V (ss_hot) and 2.40 V (ff_hot) at reset (held levels
of the column bench, ``signoff sim`` at ff_hot and the sign-off run on
commit 3a006cd). The 0.1 V spread
between corners leaves about 0.9 V of step inside the range at every corner,
so the largest gain-1 row steps by about 0.9 V, and the settle bench carries
the full 1.0 V step from a source through 1 kohm.

A wider pixel was tried first for a smaller spread. In a DC sweep of the
pixel alone on the 3.6 V supply, with an ideal sink of each corner's current
(12.6, 9.9, 12.7 and 16.8 uA at tt, ss_cold, ss_hot and ff_hot), the 4 um
source follower and row select put the line at 2.32, 2.27, 2.25 and 2.35 V
with FD at 3.5 V, a spread of 0.10 V, and 20 um devices put it at 2.33,
2.27, 2.29 and 2.40 V with FD at 3.4 V, a spread of 0.13 V. The spread comes
from the devices' threshold across corners, so the 4 um pixel was kept. The
pixel on VDDA, FD at 3.57 V and the 20 um devices are the three attempts at
the full 1.0 V step. The 4 um pixel with FD at 3.56 V is the best and was
adopted, and the full step stays on the pending list.

4.17 Column line after the gain-1 full-scale step
-------------------------------------------------

The 0.9 V fall of the largest gain-1 row turns the pixel's source follower
off, and the line falls on the sink's current alone, 9.9 uA into about
3 pF at ss_cold. The line then ends PHA 2.74 mV from its held level at
ss_cold, 0.34 mV at ss_hot and 0.05 mV at tt, against 18 uV or less for
the gain-4 rows (column bench, sign-off run on commit 3a006cd, extracted
ota and cmfb). The column bench takes Vsig from its held run, so the
residual is part of cds_gain1, which reads -4.70 mV at ss_cold against
16 mV. A sink of twice the current was not tried. By the square law its
source follower would drop about 0.08 V more, which at these FD levels takes
the line below 1.4 V at ss_hot. No fix was taken. col_settling keeps its 50 uV on the gain-4 rows, for which it was
set, and the gain-1 rows print their residual as col_residual_gain1_uv, a
reported row.

5 Drawn core
============

5.1 Units of the same name replaced each other
----------------------------------------------

Magic's device generator edits an existing instance of the same name instead
of adding one. Unit names restarted in every row, so the second input row
replaced the first and LVS read the input pair at half its width. Unit, tie
and dummy names now run on through the cell.

5.2 A net reached from both sides took one track
------------------------------------------------

A channel holds a net twice when stubs reach it from the row below and from
the row above (the VSS of dummies, for example). The first lookup took the
first track of that net, so stubs crossed and shorted (M1.b). Tracks are now
looked up by net and by the side the stub comes from.

5.3 Ties in long rows
---------------------

The 90 um row of PMOS sources had well ties only at its ends, and the kit's
LU.a found P+ areas more than 20 um from an N tie. Ties now sit between the
groups of every long row. The first ties, 0.6 um tall, also failed pSD.k
(pSD area below 0.25 um2) and are now 1.0 um tall.

5.4 Well notches in a row facing up
-----------------------------------

With its gate contact below, the generator keeps the PMOS well 0.80 um above
the diffusion, higher than the row well drawn from the tallest gate pad, so
the device wells stood out above the row well with notches between them
(NW.b). The row well of a PMOS row now reaches the device wells' top.

5.5 GATEP and GATEN wiring took the autozero margin
---------------------------------------------------

The first floorplan ran every track from its pins to a riser column at the
right edge of the cell. GATEP and GATEN carried 150 and 123 fF of wiring
(schematic estimate 10 fF), FOLDP 171 fF and YP 103 fF. The autozero margin
at tt read 72.6 degrees on the schematic and 41.9 degrees on the extracted
netlist, and 71.7 degrees with the GATEP and GATEN wiring removed from that
netlist, so the gate nodes set it. These three runs predate the held-point
check of section 4.8: the extracted ones held their point with KLU and a
1 pS shunt at a loop gain of 3.3e5 at 10 Hz, near the schematic's, but their
outputs were not compared with the clocked state. The rows now face each other
in pairs, so that the NMOS cascode drains, the PMOS cascode drains and the
output PMOS gates share adjacent channels, the FVF bias sources sit in the
PMOS cascode row next to the output stage, and every riser stands near the
middle of its net's pins. GATEP and GATEN now carry 59 and 63 fF, FOLDP
92 fF, YP 38 fF and XP 16 fF (signoff extract, capacitance only).

5.6 Partner nets wired unequally
--------------------------------

Tracks and risers were placed first come, first served, so the extracted
wiring of GATEP and GATEN differed by 7.2 %, OUTP and OUTN by 8.4 %, XP and
XN by 24.5 % and the CMFB's sense nodes by 26 %, and FOLDP coupled 16.7 fF
to GATEN where FOLDN coupled 10.5 fF to GATEP. The folding sources were 7
and 6 units a side, and the output arrays ended on devices of other sizes.
The layout script now writes each row as its left half and mirrors it with
every P device and net exchanged for its N partner, so pins are mirror
images. Partner tracks whose pins lie on opposite halves share one slot as
mirror images, and partner risers stand at mirrored x. Four causes of
imbalance showed in turn on the extracted netlist (core_symmetry bench,
``signoff sim signoff/zap_ota.toml core_symmetry``, 2026-12-25):

- A riser pulled a shared XP track across the axis into XN's half, and LVS
  found the two shorted. A slot whose track a riser drags across the axis
  is now split, and the slots are placed again.
- Partners whose tracks both cross the axis (INP, FOLDP, GATEP, SINKP and
  their partners) had different neighbours above and below, so GATEP
  coupled 3.69 fF to YN against 0.33 fF from GATEN to YP. Such pairs now sit
  in the middle of the channel, two empty slots from any other track and in
  alternating order, which costs about 2500 um2 of area.
- The nearer track of such a pair had the shorter stubs, 3.4 % of FOLDP and
  FOLDN. Each stub now runs on to the farther track of its pair.
- A riser of a net without a partner beside one riser of a pair (IBN next to
  INN) gave INP and INN 4.4 % apart. Such risers now keep two pitches from
  mirrored ones.

The worst imbalance is then 0.56 % (SINKP and SINKN, and the CMFB's RCP and
RCN), with every coupling to the other side within 1 fF. Each ratioed array
now ends on a dummy of its own unit, and the FVF bias sources sit beside the
two halves of their diode in the middle of the PMOS cascode row, so YP and
YN stay on their own halves. The denser spacing and the dummies raised the
ota's area from 14332 to 18776 um2 and GATEP's wiring from 59 to 72 fF, and
the autozero margin on the extracted core fell from 61.9 to 59.8 degrees at
tt and from 49.6 to 47.3 degrees at ff_hot (loop bench, ``signoff sim`` at
each corner). With the middle gap cut to one empty slot, FOLDP coupled
1.16 fF to XN against 0.13 fF from FOLDN to XP, so two slots stay. A first
cut of the last row left the middle of the folding sources 28 um from an
N-well tie (LU.a), and the replica source there now sits between ties.

5.7 Folding sources of an odd count
-----------------------------------

With 13 fingers each, MFSP and MFSN cannot be split evenly about their
diode in a row whose halves are mirror images, so each side holds 7 units
of one and 6 of the other, as before. One attempt drew them as 14 fingers
each (35 uA, 7 a side). On the extracted core the loop bench then found no
held reset-phase point at any corner, with the outputs 3.2 V from the
clocked state at tt, and printed no autozero margin (``signoff sim`` of the
loop bench at the four corners). The attempt was taken back, and the split
stays open until the first stage's folding current is settled.

6 Corner crossings
==================

Each block's shortest bench ran once at the crossings of the specification's
ranges, outside CI, with ``make crossings`` on the schematic netlists before
ota and cmfb were drawn (2026-12-25, VDDD 1.08 V at 3.0 V and 1.32 V at
3.6 V). The table below gives the figures. Every binding row was met at every
crossing, so no block was mended and no crossing became a row. Only the slew
stretch row misses. The loop margins were read before the held-point check of
section 4.8 existed; they were read again after section 4.9, in the second
table below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 26 24

   * - Crossing
     - column (cds, wake, idd, line residual)
     - settle, openloop, loop
     - vcm, bias_start, pd
   * - ff, 85 C, 3.0 V, bcs passives
     - -2.04 to -1.95 mV, 0.001 mV, 280.2 uA, 1 uV
     - 0 mV; 99.0 dB, 17.5 V/us; 87.4, 60.2, 73.6 deg
     - 75.6 and 91.2 deg; 0.371 us; 44.9 nA
   * - ff, -20 C, 3.6 V, bcs passives
     - -3.06 to -3.03 mV, 0.016 mV, 251.8 uA, 1 uV
     - 0 mV; 110.1 dB, 15.9 V/us; 88.6, 69.6, 76.4 deg
     - 72.0 and 88.9 deg; 0.329 us; 4.8 nA
   * - ss, -20 C, 3.0 V, bcs passives
     - -1.07 to -1.04 mV, 0.029 mV, 258.4 uA, 0 uV
     - 0 mV; 113.6 dB, 16.0 V/us; 88.6, 68.0, 76.8 deg
     - 76.0 and 92.0 deg; 0.136 us; 2.4 nA
   * - ff, 85 C, 3.6 V, wcs passives
     - -2.31 to -2.11 mV, 0.009 mV, 214.0 uA, 13 uV
     - -0.034 mV; 104.6 dB, 11.1 V/us; 88.4, 70.1, 77.2 deg
     - 74.5 and 89.5 deg; 0.365 us; 55.7 nA

After the holds of section 4.9 the loop and noise benches ran again at the
four crossings on the extracted ota and cmfb (``make crossings
CROSS_BENCHES="loop noise"``, 2026-12-25). At ff, -20 C and 3.6 V the
reset-phase noise point first failed in ngspice's transient operating point
("timestep too small"); the noise deck now sets rshunt = 1e14 ohm as the loop
deck does, which leaves the tt estimate at 342.2 uV, and that crossing ran
again with the noise bench alone. Every loop margin is met; the autozero
margin is thinnest at ff, 85 C and 3.0 V.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Crossing
     - amplify, autozero margin
     - common-mode margin
     - noise estimate
   * - ff, 85 C, 3.0 V, bcs passives
     - 86.0, 48.6 deg
     - 74.2 to 78.6 deg
     - 376.8 uV
   * - ff, -20 C, 3.6 V, bcs passives
     - 87.6, 60.7 deg
     - 76.7 to 81.7 deg
     - 343.2 uV
   * - ss, -20 C, 3.0 V, bcs passives
     - 87.5, 58.7 deg
     - 76.9 to 81.7 deg
     - 331.8 uV
   * - ff, 85 C, 3.6 V, wcs passives
     - 87.5, 62.3 deg
     - 77.6 to 81.8 deg
     - 349.2 uV

7 Model, controller and top level
=================================

7.1 Model offset from a stiff column source
-------------------------------------------

The model bench first drove its block run from a 1 kohm column source, as
the settle bench does. At tt the model read +0.66 to +1.34 mV above the
transistors, growing from row to row, and the static transfer sat 6.3 mV
low. As ROWCLK rises the autozero gates kick the pixel's line up by 1.7 mV,
and the kick decays with the line's own time constant, which a stiff source
does not show. The block run now drives the column through the column
bench's pixel and 2 pF line, so the kick lands in Voff, and the model
follows COL through PHR and freezes it just before the edge. The agreement
at tt went to -0.07 to -0.01 mV.

7.2 Open-loop gain hidden by the capacitor ratio
------------------------------------------------

The block run measures a closed-loop gain of 4.00006 at tt, so the parasitics
hold Cs/Cf to about 1e-4 and the gain shortfall of a loop gain near 95 dB is
smaller than that. A taken from G with Cs/Cf = 4 came out negative or
infinite. The fit holds A at a ceiling of 1e6 wherever the measured gain
reaches 4, which costs the model less than 0.1 mV at full scale, and the
bench says so when model.a0_db reads the ceiling. At tt, ss_cold and ss_hot
the static transfer is flat at the ceiling, so the model's linearity record
is flat there too. The row model_open_loop still catches a gain fault, since a
loss of more than 1e-4 in G is resolved. The planted fault cf_column_side,
whose column-side Cf is drawn 13.9 um square, reads 35 dB at tt.

7.3 Offset drift while PHA is held
----------------------------------

At ss the block run's output at a zero step moved by 0.65 mV (ss_cold) and
0.98 mV (ss_hot) between the readings before and after the large step.
Taking Voff from either reading bent the fitted gain table, and the 64-level
sweep at tt showed 0.138 mV of INL that came only from that choice. Voff is
now the zero-step intercept of a least-squares line through the ladder, and
both zero-step readings are printed. The cause of the drift was not traced.

7.4 A shift lost in the standard-cell flops
-------------------------------------------

With trapezoidal integration, reltol 1e-3 and ngspice's default maximum step,
the transistor-level ctrl read TSO = 0 where a 1 had been shifted in at tt,
and at ff, 85 C and 1.32 V with a 1 ns maximum step a load of 0001 came out
as 0011. With a 0.2 ns step both were right, so the error is numerical. With
gear integration and reltol 1e-4, as every bench of the column uses, the
shifts, loads and INIT edges were right at tt, ss and ff, and the column
bench reads its TSO pattern back without error at every corner.

7.5 Trim chain clock slowed the column bench
--------------------------------------------

The first column bench on zap_column made TSCK from a running 20 MHz pulse
gated by a window, and the run at tt passed 10 minutes where zap_core alone
took about 6. The gated pulse still put a breakpoint at every 25 ns edge
through the whole transient. TSCK is now a PWL source with its 20 pulses
written out, and the run at tt takes about 9 minutes.

7.6 TSO readback counted every bit wrong
----------------------------------------

The column bench's first readback reported 8 wrong bits, while the TSO
waveform carried the pattern exactly. In an ngspice control block ``>`` after
a let expression is taken as an output redirection, so the comparison
returned the level itself. The bench compares with ``gt``.

7.7 Power grid and density rules of a small block
-------------------------------------------------

With a core sized by utilisation, ctrl's core came out 43.7 um wide and the
platform's power grid stopped with PDN-0185 (TopMetal1 straps at 75.6 um
pitch). The die is fixed at 100 um by 100 um. The kit's full DRC deck then
reported 15 items, all of them global density or 800 um window coverage
rules, which the flow's fill cannot meet on a block this size. The figure
ctrl_flow.violations uses the deck with its own densityRules=false switch,
the script runs the whole deck as well and prints each density rule's count,
and the density rules stand on the pending list until the chip's fill.

7.8 Icarus 13 faults
--------------------

A task with queue arguments made vvp crash at start, so the controller bench
keeps its edge times as text to the picosecond and compares the lists whole.
A bit of an unpacked array element selected by two variable indices read as X
while the element was known, so the reset test copies the element out
first. A vector built in a transient plot could not be written by wrdata
with wr_singlescale set, so the trim plot deck writes its 16 means from a
plot of its own whose scale is the code.

7.9 Mismatch sample stopped at a TSCK edge
------------------------------------------

In the first whole sign-off run with the column on zap_column, mismatch
sample 7 at tt stopped 0.37 ns after the TSCK edge at 300 ns with "timestep
too small" on ROWCLK, and the cds_mismatch row had no value. The stop came
back in 19 s on the first microsecond of that sample's deck. A 2 ns TSCK
edge, a 0.5 ns maximum step, rshunt = 1e12 or abstol = 1e-11 each let it pass,
while more capacitance on ROWCLK, a 100 ohm ROWCLK source, gmin and maxord
did not. TSCK and TLD are lines shared by the whole row of columns, so the
bench now loads each with 0.5 pF of line. The first microsecond then ran at
the four corners and the ten samples.

7.10 Trim bits swapped on the core's line
-----------------------------------------

TRIM0 and TRIM1 exchanged on the Xcore line of zap_column read a trim ratio
of 1.4175 at tt, inside the 1.413 to 1.727 band of trim_bus_ratio, and
every column row stayed met. Codes 0001 and 1000 are mirror images, so a
swap of two bits moves their ratio by less than the band. The column
bench's corner runs now load codes 0000, 0001, 0010, 0100 and 1000 after
the rows, each for 1.25 us, and read the mean of I(VDDO) over one whole row
from 0.25 us after each load. The next code is shifted in while the one
before is read, since only TLD reaches the trim lines. Bit k's step over
2^k times bit 0's step is the figure trim_bit_step of the new row
trim_bit_steps, within 10 % of 1.

At tt the bits read 0.996, 0.992 and 0.988 (bit 0 steps the output stage by
3.33 uA from 40.10 uA at code 0000; column bench, ``signoff sim`` at tt,
extracted ota and cmfb, commit 97e6ecd). Two copies of that commit, each with
a change on the Xcore line of spice/zap_column.spice, ran the same bench at
tt:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Copy
     - trim_ratio
     - trim_bit_step
     - Rows
   * - TRIM0 and TRIM1 swapped
     - 1.4212
     - 0.251, 0.498, 0.496
     - trim_bit_steps missed, every other column row met
   * - TRIM1 tied to VSS
     - 1.5295
     - 0.0011, 0.992, 0.988
     - trim_bit_steps missed, every other column row met

A swap doubles bit 0's step and halves every ratio, or quarters bit 1's,
and a stuck bit leaves its step near zero. The two copies are not planted
faults of the sign-off run, because a fault reruns its row's bench at each
of its four corners, about 35 CPU-minutes for the column bench.

7.11 Power-down current of the macro
------------------------------------

The pd bench ran zap_core alone, so its figure ipd left out ctrl, which
stays powered in power-down to hold the trim code. The bench now also runs
two copies of zap_column, each on supplies of its own, with RST_N released,
code 8 shifted in and loaded and EN low, one with the row clock running and
one with it stopped, and two lone sg13g2_dfrbpq_1 flip-flops, one clocked by
the row clock. All are read over one row period, 1.1 to 2.1 us. At ff_hot
(pd bench, ``signoff sim`` at ff_hot, extracted ota and cmfb):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Circuit
     - VDDA (nA)
     - VDDO (nA)
     - VDDD (nA)
     - Total (nA)
   * - five analog blocks (zap_core, row ipd)
     - 13.7
     - 0.9
     - 43.3
     - 57.8
   * - macro, row clock running
     - 13.7
     - 0.9
     - 407.7
     - 422.2
   * - macro, row clock stopped
     - 13.7
     - 0.9
     - 295.5
     - 310.0

A flip-flop leaks 20.9 nA unclocked and draws 58.6 nA clocked at 1 MHz.
The controller's 11 flip-flops thus hold about 230 nA of the 252 nA that
ctrl adds with the clock stopped, and the three flip-flops of the EN
synchroniser and RDY, which the row clock reaches while they are held in
reset, add the 112 nA of the running clock. The macro draws twice the
specification's 200 nA. The row ipd names the five blocks and stays met,
and no row judges the macro's figure, which stands on the pending list.

7.12 Gain error judged through an open-loop gain with a ceiling
---------------------------------------------------------------

model_open_loop read a0_db = 1 / (beta (4 / G - 1)) with Cs/Cf taken as
exactly 4. At tt the fitted slope G was 4.00016, above 4, so three corners
stood at the 120 dB ceiling, and the ceiling was the whole model error there
(section 7.2). The row judged a closed-loop gain error through a quantity
that could not be resolved. The model now stores the closed-loop gain at each
level of the block run's ladder, taken against the ladder's zero-step
intercept so that the held-PHA drift of section 7.3 does not read as gain,
and interpolates it with no ceiling. The row model_gain_error judges each
level's gain against the unit ratios, 4 and 1, within 0.1 %, which needs a
loop gain of 1000 or more against the 0.5 % that 60 dB allowed. On the
working tree of commit ab3233f (model bench, ``signoff sim`` at each corner,
extracted ota and cmfb) the levels read -0.0090 to +0.0066 % in gain 4 and
-0.0057 to -0.0006 % in gain 1, and the planted fault cf_column_side reads
-8.72 % in gain 4 and -2.88 % in gain 1 at tt, while model_agreement still
holds at -0.008 to +0.094 mV.

7.13 Wake-up time read on a resampled waveform
----------------------------------------------

The model bench wrote its waveforms on a uniform grid (linearize) and read
the wake-up time on VCM from it. With its own gain-1 block run the bench
writes the simulator's time points with a 2.5 ns maximum step, and the
wake-up time then reads 1604 to 1609 ns at every corner, where the grid had
given 1008 ns at ff_hot. The later time is set by a kick of about 1.4 mV on
VCM at the ROWCLK edge at 2.6 us, while INIT is still asserted, which the
grid missed at some corners. INIT holds the model until 3.0 us, so no model
error moved.

8 Simulation time
=================

The table gives each bench's CPU time for one run at tt, alone on the
machine (``signoff sim ... --samples 0`` under ``/usr/bin/time``, user
and system time, 2026-12-25), with pd at ff_hot, its only corner, and the
column samples from a run of two. With the gain-1 rows the column corner,
column sample, model, loop, settle, noise, vcm and pd rows were run again on
2026-12-26 on the working tree of commit 0bd2136 with GAIN on a source
resistor in the settle deck, up to seven simulations at once, and the
samples' row is a run of the corner and two samples less the corner alone.
The other rows are the earlier runs'. A fault reruns its row's bench at
every corner of that row. Every binding
bench runs on the extracted ota and cmfb.

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - Bench
     - Runs in the sign-off
     - CPU-min a run
     - CPU-min
   * - column, corners
     - 4 corners on zap_column, each with its held run on zap_core, three
       gain-1 rows and the five trim codes (section 7.10)
     - 10.06
     - 40.2
   * - column, samples
     - 10 samples at tt on zap_core
     - 2.80
     - 28.0
   * - trim
     - 4 corners, 20 samples each, and the 4 corner runs of fvf_ratio
     - 0.60
     - 50.4
   * - model
     - 4 corners, fault cf_column_side at 4
     - 2.98
     - 23.8
   * - loop
     - 4 corners
     - 2.74
     - 11.0
   * - settle
     - 4 corners
     - 1.51
     - 6.0
   * - openloop
     - 4 corners
     - 0.91
     - 3.6
   * - noise
     - 4 corners
     - 1.54
     - 6.2
   * - bias_start
     - 4 corners
     - 0.61
     - 2.4
   * - vcm
     - 4 corners
     - 0.46
     - 1.8
   * - core_gain
     - 4 corners
     - 0.27
     - 1.1
   * - ctrl_flow
     - 1, no corner
     - 1.02
     - 1.0
   * - pd
     - ff_hot with the macro's two copies (section 7.11), fault
       ungated_rowclk at ff_hot
     - 2.32
     - 4.6
   * - ctrl
     - 1, fault ctrl_early_init
     - 0.06
     - 0.1
   * - drc and lvs of ota and cmfb
     - 1, fault escape_gate_on_input (lvs)
     - 0.33
     - 0.4
   * - core_symmetry
     - 4 corners, reading the extraction
     - 0.01
     - 0.1
   * - total
     -
     -
     - 180.7

Before the split of section 4.11 the column bench took 144.5 CPU-minutes
(14 runs of 10.3 minutes), and the whole about 266. A trim sample took 52 s
alone and about 70 s in a loaded CI run before its decks were shortened
(section 4.10), and now takes 30 s at tt and 40 to 42 s at the other corners
in runs of two. The held run of a column corner now runs on zap_core, which
more than pays for the five trim codes that the corner runs load after their
rows, and a larger maximum step in the model bench is left.
The whole ``.ci/run`` on a clean clone of commit c8dbb79 (2026-12-26) took
21.9 minutes and 158 CPU-minutes on 8 cores, with the model bench's two
runs at once and the bench scheduled second. Under eight parallel runs a
run takes up to about 1.5 times its time alone, so a trim sample took 40 to
60 s there.

The gain-1 rows added three rows and three held levels to each column
corner run, a second transient to the settle, loop and noise decks, and a
third simulation to the model bench. The whole ``.ci/run`` on a clean clone
of commit 3a006cd (2026-12-26) took 26.8 minutes and 192.6 CPU-minutes on
8 cores, of which the spec stage of zap_column took 22.6 minutes and its
faults 3.6 minutes. The table above holds the CPU budget of each bench with
the gain-1 rows, 180.7 CPU-minutes in all, within the 200 of the plan. The
table below gives the wall time of each run in the run on 3a006cd, from the
times of its run folder's files, with eight runs sharing the cores. The
model bench's three simulations run at once, so its CPU time is up to three
times its wall time. The whole ``.ci/run`` on a clean clone of commit
c2504a9, whose only change to a bench was a source resistor on GAIN in the
settle deck, took 28.6 minutes and 210.6 CPU-minutes, 5 % above the plan's
200, with the same figures but 1 uV on two settling errors.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Bench
     - Runs
     - Minutes a run
     - Minutes in all
   * - column, corners
     - 4
     - 9.68
     - 38.7
   * - column, samples
     - 10
     - 2.87
     - 28.7
   * - trim
     - 84
     - 0.76
     - 63.9
   * - model
     - 4
     - 2.75
     - 11.0
   * - loop
     - 4
     - 2.64
     - 10.6
   * - settle
     - 4
     - 1.44
     - 5.8
   * - noise
     - 4
     - 1.70
     - 6.8
   * - openloop
     - 4
     - 0.99
     - 4.0
   * - bias_start
     - 4
     - 0.70
     - 2.8
   * - ctrl_flow
     - 1
     - 1.52
     - 1.5
   * - vcm
     - 4
     - 0.45
     - 1.8
   * - pd, ctrl
     - 2
     - 2.12, 0.12
     - 2.2

The longest single run is now a column corner near 10 minutes. The column
corners and the trim samples hold two thirds of the wall time, so a further
bench must come out of them to keep the run under 30 minutes on 8 cores.

The whole ``.ci/run`` on a clean clone of commit de1bd7c, which changed only
documents, read the same figures and took 42.7 minutes and 310.6 CPU-minutes
on 8 cores, of which the spec stage of zap_column took 36.1 minutes and its
faults 5.6 minutes. On the host of that run the settle and openloop benches
alone at tt took 2.00 and 1.17 CPU-minutes (``signoff sim`` under
``/usr/bin/time``), against 1.51 and 0.91 in the first table, so the host is
about 1.3 times slower a core and the budgets above do not hold on it. The
run misses the plan's 30 minutes and 200 CPU-minutes and stands on the
pending list as ci_time. No bench was shortened.

In the run on c8dbb79 the spec stage of zap_column took 18.3 minutes and its
faults 3.0 minutes. In the run on commit 0bb7524, before the column corners' held
runs moved to zap_core, the whole took 28.8 minutes and 207 CPU-minutes, the
column and trim benches 1.3 to 1.4 times their time alone. A later run of
that tree took 30.3 minutes, so the
settle bench's maximum step went from 0.5 to 2 ns, which left its error at
-0.006 mV (tt) and -0.082 mV (ss_hot) and its I(VDDO) peak within 0.2 % and
cut its run from about 110 to 50 s (``signoff sim`` at tt and ss_hot, two at
once). The whole ``.ci/run`` on commit bfbb213 then took 28.3 minutes and
204 CPU-minutes, with the same figures.
