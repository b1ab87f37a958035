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

1.10 First-stage boost for slewing
----------------------------------

Section 1.9 missed because of where the Cc current goes. Half of each side's
Cc returns through its NMOS cascode source SINKx, so a rising output can take
no more than the 20 uA of its sink through that half, and a falling output no
more than its folding source through the other half. A larger tail or more
current into both folding nodes therefore cannot pass about 31 V/us. A boost
must add a sink at SINKx of the rising side and an equal source into FOLDx of
the falling side, so that the common mode is left alone.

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
