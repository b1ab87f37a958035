=========================
zap-column design notes
=========================

Each design failure met while building the column is kept here with its cause
and its fix. Figures are from schematic simulations at tt unless a corner is
named.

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
