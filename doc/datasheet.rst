=========================
zap-column datasheet
=========================

1 Description
=============

zap-column is the column readout macro of an image sensor on IHP SG13G2. It
reads one pixel column by correlated double sampling with a gain of 4 for
low light, or 1 for a full 1 V column swing, and drives the column ADC's 1 pF
sampling capacitors with a differential output.
The amplifier is a two-stage class-AB OTA. Its first stage is an NMOS-input
folded cascode, and each output NMOS is driven by a flipped-voltage-follower
nonlinear current mirror, so a large input raises the output current steeply
while the quiescent current stays set by a trimmed boost bias. A
switched-capacitor CMFB, a bias generator with start-up, power-down and a
4-bit trim, a phase generator, level shifters and a small standard-cell
controller complete the macro.

Every figure in this datasheet comes from ngspice simulation. The ota and cmfb
are simulated from their extracted layouts (capacitance only) and the other
leaves from their schematics with estimated wire loads. No silicon has been
measured.

The macro is specified for the operating conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Analog and output supply (VDDA, VDDO)
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Logic supply (VDDD)
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Row clock frequency
     -
     - 1
     -
     - MHz
   * - ADC load on each output
     -
     - 1
     -
     - pF
   * - Column line (COL)
     - 1.4
     -
     - 2.4
     - V

2 Block diagram
===============

The signal path runs along the top of the diagram and the control path along
the bottom.

::

   pixel SF ──COL──┬──► cds_sw ──► ota ───────┬──► OUTP, OUTN ──► ADC, 1 pF per side
                   │    Cs 1 pF   ▲  ▲        │
               col_isrc Cf 0.25   │  └─ cmfb ◄┘
                   │    or 1 pF   │      ▲
                   ▲   (ref. Cs   │      │
                   │    on VSS)   │      │
                   └───────── bias ──────┴─── VCM, currents, trimmed IB
                               ▲ EN, TRIM[3:0]          ▲ phases, INIT, GAIN
   ROWCLK, EN ──► clkgen (VDDD gating, level shift, non-overlap)
   EN, GAIN, INIT, TRIM[3:0] ──► lvlshift
   ROWCLK, EN, RST_N, TSCK, TSI, TLD ──► ctrl ──► INIT, TRIM[3:0], RDY, TSO

The analog core zap_core contains the leaves col_isrc, cds_sw, ota, cmfb,
bias, clkgen and lvlshift. The top cell zap_column adds ctrl, which is built
from the PDK's standard cells in the VDDD domain.

3 Pins
======

The top cell zap_column has the pins listed below. In zap_core, INIT and
TRIM[3:0] are pins driven from outside in place of ctrl.

.. list-table::
   :header-rows: 1
   :widths: 18 12 18 52

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDO
     - supply
     - VDDA
     - output-stage supply, kept apart from VDDA up to the pad and measured
       for trim
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - row clock gating, level-shifter inputs and ctrl
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - COL
     - inout
     - 1.4 to 2.4 V
     - column line, sunk by col_isrc, 12.6 uA at tt and 9.9 uA at ss_cold
       (column bench, schematic, zap-column design notes, section 2.7)
   * - OUTP, OUTN
     - output
     - VCM +/- 0.8 V
     - differential output to the ADC
   * - ROWCLK
     - input
     - VDDD
     - row clock, high in the amplify phase PHA
   * - EN
     - input
     - VDDD
     - enable, low for power-down
   * - GAIN
     - input
     - VDDD
     - gain select, low for 4 and high for 1, changed only in PHR
       (section 4.2)
   * - RST_N
     - input
     - VDDD
     - ctrl reset, active low, sets the trim code to 8
   * - TSCK
     - input
     - VDDD
     - trim chain clock
   * - TSI
     - input
     - VDDD
     - trim chain data in
   * - TLD
     - input
     - VDDD
     - trim load strobe, copies the chain into TRIM[3:0]
   * - TSO
     - output
     - VDDD
     - trim chain data out, to the next column's TSI
   * - RDY
     - output
     - VDDD
     - row valid

4 Operation
===========

4.1 Readout
-----------

The row clock runs at 1 MHz. ROWCLK low is the reset phase PHR (about 590 ns)
and ROWCLK high is the amplify phase PHA (400 ns). clkgen gates ROWCLK with EN
in the VDDD domain, shifts it to VDDA and makes non-overlapping phases with a
target of 5 to 10 ns of non-overlap at each edge.

In PHR the autozero switches join each OTA input to its output, so Cf is
shorted, the OTA offset is stored and Cs charges to the column's reset level.
In PHR a 2 pF load, damped by about 1 kohm a side, is switched across the
outputs, which narrows the band of the noise that the autozero sample
freezes (section 8). Its switches open with PHR, after PAZ has sampled, and
in PHA it floats and keeps the level of the last reset phase.
The reference-side input capacitor is tied to VSS. The end of PHR is the
sampling instant. In PHA the pixel moves the column to its signal level and
the output settles to OUTP - OUTN = 4 (Vrst - Vsig), or Vrst - Vsig in gain 1
(section 4.2), which the ADC samples at the end of PHA. The output common mode is held at VCM = VDDA / 2 by the CMFB.

4.2 Gain
--------

GAIN selects the gain. With GAIN low, Cf is one 0.25 pF unit a side and the
output settles to 4 (Vrst - Vsig). With GAIN high, three more units are
switched in beside it, so Cf equals Cs at 1 pF and the output settles to
Vrst - Vsig. A 1.0 V column step then gives a 1.0 V differential output
step. Both gains stand on ratios of identical units. In gain 4 the three
units are shorted on the output, so they hold no charge and load only the
output, by 75 fF of bottom plate a side.

GAIN is level-shifted like EN and drives the unit switches directly. It is
not latched at a phase edge, so it must stay steady from the end of PHR to
the end of PHA. It may change only in the first 200 ns of PHR, while the
autozero switches short Cf, so switching units moves no charge between the
plates and the autozero loop absorbs the switches' own charge before the
sampling instant. The column bench changes GAIN 200 ns into a PHR and reads
the next row, at 0.89 to 0.91 V of column step, within 4.70 mV of
Vrst - Vsig at every corner (section 5.2).

4.3 Wake-up
-----------

EN high restarts the bias at once, without waiting for the clock. INIT is
asserted while EN is low and is released by ctrl at the second falling edge
of ROWCLK after EN rises. While INIT is asserted the autozero switches are
open, the OTA output devices are parked, and precharge switches hold OUTP,
OUTN, both OTA inputs and the output-side plates of the CMFB capacitors at VCM.
Every capacitor therefore holds its operating charge when the first PHR
begins. With EN rising at the start of a PHR, INIT is released 2.0 us later,
the next PHR is a full autozero, and the row completed 3 us after EN is valid.
VCM comes within 1 mV of its level 1.0 to 1.6 us after EN (the wake-up
parameter of section 5.3), before INIT is released.
RDY rises at the start of that row's PHA and stays high while EN is high, so
it is steady when the ADC samples at the end of each PHA. EN low clears the
synchroniser and RDY at once and asserts INIT, so even a short EN-low pulse
starts a full wake-up.

4.4 Power-down
--------------

EN low cuts every branch of the bias generator, the OTA and the column sink,
and ROWCLK is gated in the VDDD domain so that nothing on VDDA toggles.
Wake-up from power-down follows section 4.3.

ctrl stays powered to hold the trim code, so the macro draws more in
power-down than its five analog blocks. The table below gives both at
ff_hot, with RST_N released, code 8 loaded and EN low (pd bench, extracted
ota and cmfb, sign-off run of section 5.2).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Power-down current at ff_hot
     - VDDA + VDDO
     - VDDD
     - Total
   * - five analog blocks with level shifters and clkgen
     - 15.1 nA
     - 48.6 nA
     - 63.7 nA
   * - macro with ctrl, row clock running
     - 15.1 nA
     - 413.1 nA
     - 428.2 nA
   * - macro with ctrl, row clock stopped
     - 15.1 nA
     - 300.8 nA
     - 315.9 nA

The macro's figure is set by the leakage of ctrl's 11 flip-flops
(sg13g2_dfrbpq_1), about 21 nA each at ff_hot. The three that the row clock
reaches in power-down, the EN synchroniser and RDY, draw about 59 nA each
while clocked. The macro as delivered therefore exceeds the specification's
200 nA, which the row ipd judges on the five analog blocks alone. No row
judges the macro's figure yet.

4.5 Trim
--------

The boost bias IB sets the output stage's quiescent current IQ. A 4-bit code
sets IB = 45 + 4 code in units of the trim DAC, which is 0.6 to 1.4 times the
nominal 5.7 uA, and code 8 (the reset value) gives 1.027 times nominal. The
nominal IQ is 64 uA for both output stages together, 32 uA a side.

The code is shifted into ctrl's 4-bit chain MSB first. TSI is sampled at each
rising TSCK edge, and TSO carries the bit shifted in four edges earlier, so
TSO passes the chain on to the next column's TSI. A rising TLD edge copies
the chain into TRIM[3:0], which does not change while the chain shifts. RST_N
sets both the chain and TRIM[3:0] to 1000 (code 8), so TSO reads 1 after
reset. The code is chosen in production test by the procedure of section 7.

The chain is timed for the budgets below in the flow of section 5.3.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Parameter
     - Value
   * - TSCK period
     - at least 50 ns (20 MHz)
   * - TSI valid after a rising TSCK edge
     - within 10 ns, held 0 ns
   * - TLD rising edge
     - at least 25 ns after the last rising TSCK edge, with no TSCK edge in
       the 25 ns that follow
   * - RST_N release
     - with TSCK and TLD stopped
   * - EN
     - asynchronous, taken by the two-flop synchroniser on falling ROWCLK

5 Electrical characteristics
============================

5.1 Corners
-----------

Rows are judged at the four corners below unless section 5.2 names one
corner. The PDK's slow or fast passives go with the process extremes. The
trim rows also run 20 fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 15 20

   * - Corner
     - Process
     - VDDA, VDDO
     - VDDD
     - Temperature
     - Passives
   * - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 3.0 V
     - 1.08 V
     - -20 C
     - worst case
   * - ss_hot
     - slow
     - 3.0 V
     - 1.08 V
     - 85 C
     - worst case
   * - ff_hot
     - fast
     - 3.6 V
     - 1.32 V
     - 85 C
     - best case

5.2 Sign-off results
--------------------

The table below gives each row of the specification and of the project's own
configurations with its limit and its worst value. Every value comes from the
whole sign-off run (``.ci/run``) on a clean clone of commit c2504a9 of
2026-12-26, in which ota and cmfb were simulated from their extracted layouts,
ctrl from its synthesised netlist of the PDK's standard cells at transistor
level, and the other leaves from their schematics. The column corner rows come
from the column bench on zap_column, with the trim code shifted in through
TSCK, TSI and TLD and with INIT and TRIM[3:0] driven by ctrl alone. Its
mismatch samples run on zap_core with INIT and TRIM[3:0] driven by the bench,
since the controller's cells carry no matched device. The worst value is taken
over the corners of section 5.1 or over the mismatch samples, and the corner
is given where it is one.

.. list-table::
   :header-rows: 1
   :widths: 28 14 17 11 18 12

   * - Row
     - Limit
     - Worst value
     - Corner
     - Source
     - Bench
   * - CDS error
     - within 16 mV
     - -1.62 mV
     - tt
     - extracted ota and cmfb
     - column
   * - CDS error, every corner
     - within 16 mV
     - -2.97 mV
     - ff_hot
     - extracted ota and cmfb
     - column
   * - CDS error, 10 mismatch samples
     - within 16 mV
     - -6.40 to +2.87 mV
     - tt
     - extracted ota and cmfb
     - column
   * - CDS error in gain 1, three levels up to 0.9 V of step, the first row
       after a gain change included (own row)
     - within 16 mV
     - -4.70 mV
     - ss_cold
     - extracted ota and cmfb
     - column
   * - Wake-up error 3 us after EN
     - within 1.5 mV
     - -0.026 mV
     - ff_hot
     - extracted ota and cmfb
     - column
   * - Enabled supply current, VDDA, VDDO and VDDD with ctrl
     - at most 300 uA
     - 238.6 uA
     - tt
     - extracted ota and cmfb
     - column
   * - Power-down current of the five analog blocks (section 4.4 gives the
       macro with ctrl)
     - at most 200 nA
     - 63.7 nA
     - ff_hot
     - extracted ota and cmfb
     - pd
   * - Column line residual at the end of PHA, gain-4 rows
     - within 50 uV
     - 18 uV
     - ss_hot
     - extracted ota and cmfb
     - column
   * - Column line residual at the end of PHA, gain-1 rows (own row)
     - reported
     - 2.74 mV
     - ss_cold
     - extracted ota and cmfb
     - column
   * - Settling error of the 1.6 V step at 300 ns, COL stepped 0.4 V
       through 1 kohm
     - within 1.5 mV
     - -0.083 mV
     - ss_hot
     - extracted ota and cmfb
     - settle
   * - Settling error of the 1.0 V step in gain 1 at 300 ns, COL stepped
       1.0 V through 1 kohm (own row)
     - within 1.5 mV
     - -0.0014 mV
     - ss_cold
     - extracted ota and cmfb
     - settle
   * - Open-loop DC gain
     - at least 60 dB
     - 97.5 dB
     - ff_hot
     - extracted ota and cmfb
     - openloop
   * - Amplify-phase phase margin
     - at least 55 deg
     - 89.5 deg
     - ff_hot
     - extracted ota and cmfb
     - loop
   * - Amplify-phase phase margin in gain 1 (own row)
     - at least 55 deg
     - 84.6 deg
     - ff_hot
     - extracted ota and cmfb
     - loop
   * - Autozero-loop phase margin
     - at least 45 deg (own row at least 55 deg)
     - 57.9 deg
     - ff_hot
     - extracted ota and cmfb
     - loop
   * - CMFB phase margin, both phases
     - at least 45 deg
     - 77.3 deg
     - ff_hot
     - extracted ota and cmfb
     - loop
   * - VCM buffer loop margin, boost on
     - at least 45 deg
     - 73.4 deg
     - ff_hot
     - extracted ota and cmfb as load
     - vcm
   * - Bias start-up
     - at most 1.0 us
     - 0.35 us
     - ss_cold
     - extracted ota as load
     - bias_start
   * - IQ after trim, 20 samples
     - within 15 % (own row within 10 %)
     - -6.8 to +6.8 %
     - every corner
     - extracted ota and cmfb
     - trim
   * - IQ at the reset code, 20 samples
     - reported
     - -18.7 to +29.7 %
     - every corner
     - extracted ota and cmfb
     - trim
   * - Effective FVF ratio m / n at codes 0 and 15 (own row)
     - at most 0.4
     - 0.381
     - ss_cold
     - extracted ota and cmfb
     - trim
   * - IQ ratio of codes 1000 and 0001 loaded through the chain
     - 1.413 to 1.727
     - 1.526 to 1.546
     - ss_cold
     - extracted ota and cmfb
     - column
   * - Step in IQ of trim bits 1 to 3 over 2^k times that of bit 0, codes
       0000, 0001, 0010, 0100 and 1000 loaded through the chain (own row)
     - 0.9 to 1.1
     - 0.989 to 0.998
     - ff_hot
     - extracted ota and cmfb
     - column
   * - Pattern shifted through the chain and read at TSO
     - no bit wrong
     - 0
     - every corner
     - transistor-level ctrl
     - column
   * - Model output against the transistors at the end of PHA, both gains
     - within 3 mV
     - -0.378 mV
     - ss_cold
     - model
     - model
   * - Closed-loop gain of each block-run level against Cs/Cf, both gains
       (own row)
     - within 0.1 %
     - -0.009 to +0.006 %
     - ff_hot, ss_hot
     - model fit of the extracted ota and cmfb
     - model
   * - Failed checks of the controller bench
     - 0
     - 0
     - no corner
     - ctrl RTL with the model
     - ctrl
   * - Unknown outputs after reset
     - 0
     - 0
     - no corner
     - ctrl RTL in Icarus
     - ctrl
   * - Controller slack, 5 % derate
     - at least 0 ns
     - 0.499 ns slow, 0.093 ns fast (hold, TSO)
     - slow, fast
     - routed ctrl, extracted RC
     - ctrl_flow
   * - Routing and DRC violations of ctrl
     - 0
     - 0 (density rules left out)
     - no corner
     - routed ctrl
     - ctrl_flow
   * - DC gain of the drawn core
     - at least 60 dB
     - 99.5 dB
     - ff_hot
     - extracted ota and cmfb, bias from the bench
     - core_gain
   * - Partner-net wiring imbalance of the drawn core (own row)
     - at most 3 %
     - 0.56 %
     - no corner
     - extracted ota and cmfb
     - core_symmetry
   * - DRC and LVS of ota and cmfb
     - zero errors, match
     - pass
     -
     - layout
     - zap_ota
   * - Slew rate (stretch)
     - at least 200 V/us
     - 9.5 V/us, unmet
     - ss_cold
     - extracted ota and cmfb
     - openloop
   * - Input noise estimate (stretch)
     - at most 150 uV
     - 285.6 uV, unmet
     - ff_hot
     - extracted ota and cmfb, .noise estimate
     - noise
   * - Input noise estimate in gain 1 (own row)
     - reported
     - 490.6 uV
     - ff_hot
     - extracted ota and cmfb, .noise estimate
     - noise

The two stretch rows are printed and gate nothing. The slew rate is set by
the first stage, whose 35 uA tail steers at most half its current into each
side's 1.29 pF of compensation. In the open-loop step the output stage peaks
at 3.5 to 4.2 times IQ and I(VDDO) at 2.5 to 3.6 times its rest value, while
the transfer of section 6.3 reaches 41 to 62 times IQ, so the class-AB boost
hardly acts in the step. In the settle bench I(VDDO) peaks at 1.7 to 1.8
times its rest value. Three attempts at a first stage that slews beyond its
quiescent current reached 118 to 246 V/us on the schematic but upset the
column's loops, and none was adopted. The noise estimate is described in
section 8.

The gain-1 rows of the column bench step the line by 0.89 to 0.91 V, from
2.30 to 2.40 V at reset down to 1.41 to 1.50 V, because the bench pixel's
reset level spreads by 0.1 V between corners and the line must stay within
1.4 to 2.4 V. The first row after the gain change carries the largest step
and reads -0.42 mV at tt, -4.70 mV at ss_cold, -0.71 mV at ss_hot and
-0.62 mV at ff_hot. At ss_cold more than half of it is the column line, which
falls on the sink's 9.9 uA and ends PHA 2.74 mV from its held level. The gain-1
residual and noise rows are reported with no limit.

The settling rows step COL from a source through 1 kohm, so they give the
stage alone. When the bench pixel makes the step on its 2 pF line, the line
falls on the sink's current in the same way, and at the slow corners the
output is not within 1.5 mV 300 ns after the transfer. A gain-4 row is
settled by the end of PHA, as the column line residual row of the gain-4 rows
shows.

5.3 Model and controller
------------------------

The model bench fits the real-number model at each corner from two block
runs on transistors in the same sign-off run, one in each gain, then drives
the model in Icarus with the column waveform of a five-row run on
transistors and compares the differential outputs at the end of each PHA.
The column run reads three rows in gain 4, changes GAIN 300 ns into the next
PHR and reads two rows in gain 1. The model holds its parameters per gain and
takes GAIN as ROWCLK rises, so a change in PHR acts on the next PHA. The
table below gives the fitted parameters of the run of section 5.2. They come
from the model bench and are never stored.

.. list-table::
   :header-rows: 1
   :widths: 12 8 13 13 14 12 14 14

   * - Corner
     - Gain
     - Voff (mV)
     - Slew (V/us)
     - Crossover (MHz)
     - Damping
     - Gain error (%)
     - Model error (mV)
   * - tt
     - 4
     - -1.581
     - 28.50
     - 6.999
     - 2.109
     - -0.0016 to -0.0010
     - -0.0136 to -0.0105
   * - tt
     - 1
     - -0.332
     - 32.00
     - 16.817
     - 1.357
     - -0.0008 to -0.0007
     - -0.0071 to -0.0004
   * - ss_cold
     - 4
     - -0.726
     - 23.58
     - 5.890
     - 2.462
     - -0.0004 to +0.0018
     - -0.0525 to -0.0506
   * - ss_cold
     - 1
     - -0.144
     - 24.54
     - 14.333
     - 1.565
     - -0.0051 to -0.0009
     - -0.3780 to -0.0015
   * - ss_hot
     - 4
     - -0.918
     - 22.11
     - 5.541
     - 2.281
     - -0.0002 to +0.0058
     - -0.1008 to -0.0914
   * - ss_hot
     - 1
     - -0.180
     - 26.64
     - 13.732
     - 1.464
     - -0.0014 to -0.0006
     - -0.0430 to -0.0050
   * - ff_hot
     - 4
     - -2.842
     - 34.34
     - 8.459
     - 1.737
     - -0.0090 to -0.0080
     - -0.0080 to -0.0016
   * - ff_hot
     - 1
     - -0.582
     - 40.24
     - 20.078
     - 1.127
     - -0.0030 to -0.0030
     - -0.0011 to -0.0010

Both gains share the output common mode and the wake-up time, 1604 to
1609 ns from EN to VCM within 1 mV. That time is set by a kick of about
1.4 mV on VCM at the ROWCLK edge at 2.6 us, while INIT is still asserted, so
it does not limit the wake row.

The static transfer is stored as the closed-loop gain at each level of a
ladder read with PHA held, 11 levels up to 0.5 V of floating-diffusion drop
in gain 4 and 11 up to 1.09 V in gain 1, each taken against the ladder's
zero-step intercept so that the drift of the output while PHA is held does
not read as gain. The model interpolates it with no ceiling. The gain error
column gives each level's gain against the unit ratios of 4 and 1, which the
project's row model_gain_error holds within 0.1 %.

``make linearity`` sweeps the model over 64 levels in each gain at tt, from
0 to 0.4 V of column step in gain 4 and to 1.0 V in gain 1, with a GAIN change
in a PHR between the two sweeps, on the parameters of its own model bench
run. In the run of 2026-12-26 on the working tree of commit 3a006cd the
error against 4 (Vrst - Vsig) ran from -1.604 to -1.581 mV in gain 4, which
is Voff and the gain shortfall of the fitted transfer, with a worst integral
nonlinearity of -0.0073 mV at level 57 (0.00046 % of the 1.6 V full scale).
In gain 1 the error against Vrst - Vsig ran from -0.339 to -0.332 mV, with a
worst integral nonlinearity of 0.0002 mV at level 52 (0.00002 % of 1.0 V).
The record therefore shows the fitted transfer's own nonlinearity of a few
microvolts, and it does not show the transistors' nonlinearity below the
model bench's resolution.

The controller bench runs ctrl around the model in Icarus with 81 checks
(INIT edges with a short EN-low pulse and EN low in PHA, RDY, shifting,
loading, the reset code, TSO and the model held at VCM under INIT). The reset
test drives 32 copies of ctrl, one for each state of the other inputs, and
checks every output for an unknown value during and after RST_N. ctrl_flow
takes ctrl through the stock OpenROAD flow on a 100 um square die and times
the routed layout with extracted RC at the slow corner (1.08 V, 125 C) and
the fast corner (1.32 V, -40 C) one at a time, with a 5 % derate. The PDK's
chip-level density and coverage rules are left out of its DRC figure,
because the routed 100 um block cannot meet them and the flow's fill does
not reach their ranges. They are met by the chip's fill, and the whole deck's
count of each is printed by the bench.

6 Typical curves
================

The curves of sections 6.1 to 6.5 and 8 are drawn by ``make plots``, which
runs the settle, openloop, trim and noise benches and the trim plot deck with
``signoff sim`` outside CI and draws the results with gnuplot. The settle and
openloop benches write their plot data as they run, and the trim plot deck
steps the code at each corner's own supply and temperature. The runs were
made on 2026-12-26 on the working tree of commit 1c20264, without
mismatch, with ota and cmfb extracted from their layouts and the other leaves
from their schematics.

6.1 Settling
------------

The figure shows the differential output of the settle bench at tt, the
1.6 V step of gain 4 and the 1.0 V step of gain 1 (left), and each one's
difference from its value 2 us after the step, with the 1.5 mV band (right).
The error at 300 ns reads -0.006 mV in gain 4 and -0.0003 mV in gain 1 in
this run.

.. figure:: settle.png

   Settling in both gains at tt, settle bench, ota and cmfb extracted,
   other leaves schematic.

6.2 Open-loop response
----------------------

The figure shows the differential gain and phase of the OTA with its CMFB and
1 pF on each output, with the loop closed at DC only. In this run at tt the
DC gain is 109.8 dB and the unity-gain frequency 50.7 MHz, where the phase is
-96.6 degrees.

.. figure:: openloop.png

   Open-loop response at tt, openloop bench, ota and cmfb
   extracted, bias schematic.

6.3 Output-stage transfer
-------------------------

The figure shows the current of each output, in multiples of its quiescent
current, against the differential input from the balance point, with both
outputs held at VCM. The steep rise of the pushing side is the FVF boost. In
this run the pushing side reaches 58.4 times IQ and the pulling side 35.5
times IQ.

.. figure:: ota_transfer.png

   Output-stage transfer at tt, openloop bench, ota and cmfb extracted, bias
   schematic.

6.4 Open-loop step
------------------

The figure shows both outputs after a 1 V differential input step in open
loop, with 1 pF on each output, and the current of each output stage in
multiples of IQ, taken as the output pin current plus the drawn 1.29 pF of
Cc times the output slope. The outputs slew at 13.5 and 14.2 V/us, because
the first stage steers at most half its tail current into each side's Cc.
The output stage follows that current at about 1.2 times IQ and peaks at
3.8 times IQ only at the edge, far below the 58 times of section 6.3, so the
FVF boost does not act in the step.

.. figure:: openloop_step.png

   Open-loop step at tt, openloop bench, ota and cmfb extracted, bias
   schematic.

6.5 Quiescent current against trim code
---------------------------------------

The figure shows the output stage's share of I(VDDO) at each code, with each
corner at its own supply and temperature, against the nominal 64 uA and the
15 % limits. The circles mark the code that the trim bench picked on each
corner's process at 3.3 V and 27 C through the procedure of section 7.

.. figure:: trim_codes.png

   IQ against trim code at four corners, trim_codes deck and trim bench, ota
   and cmfb extracted, other leaves schematic, no mismatch.

6.6 Drawn core
--------------

The figure shows the drawn ota (left) and cmfb (right) as the layout script
builds them from the sizes of the schematic netlists. Each row is drawn as
two mirrored halves with every P device and net exchanged for its N partner,
and partner tracks and risers are placed as mirror images. On the extracted
netlists the wiring capacitance of every partner pair (INP and INN, FOLDP and
FOLDN, GATEP and GATEN, SINKP and SINKN, YP and YN, XP and XN, OUTP and OUTN,
and the CMFB's ROP, RON, RCP and RCN) agrees within 0.56 %, and each coupling
to the other side agrees with its partner's within 1 fF (core_symmetry
bench). The ota measures 19438 um2 and the cmfb 1999 um2.

.. figure:: core_layout.png

   Layout of ota and cmfb, drawn by layout/plot_core.tcl from the layout
   script's GDS.

7 Trim procedure
================

VDDO is kept apart from VDDA up to the sensor's pad, so a tester can read the
output stage's current. Production enables one column at a time (EN is per
column). At 3.3 V and 27 C the tester loads each code from 0 to 15 through the
chain, reads the mean current drawn from VDDO and writes one line per code
into a file. The procedure then picks the code and the tester loads it.

The file holds one line per code, in any order, with the code and the current
drawn from VDDO as a positive number in amperes, separated by spaces or tabs.
Blank lines and lines that begin with ``#`` are skipped. An example follows.

::

   # 3.3 V, 27 C
   # code  I(VDDO) drawn (A)
   0     4.480830e-05
   1     4.848270e-05
   ...
   15    9.920950e-05

The procedure is a Tcl script that prints the chosen code and exits with 0.

::

   tclsh trim/trim_procedure.tcl FILE

VDDO also feeds the output PMOS copies, each one tenth of its output PMOS
(n = 10), so the output stage carries n / (n + 1) of I(VDDO). The procedure
takes that share of each reading and picks the code whose share lies nearest
the nominal 64 uA. A tie goes to the lower code.

A file that breaks one of the rules below is rejected. The procedure then
prints the file name, the line number where there is one and the reason on
the error output, and exits with 1 (2 for a wrong command line), so no code
is loaded.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rule
     - Rejected input
   * - every code present
     - a code from 0 to 15 with no line, or a file with no measurement line
   * - each code once
     - a code on two lines, even with equal currents
   * - two fields a line
     - a line with one field or more than two
   * - whole-number code from 0 to 15
     - a sign, a fraction or a code outside 0 to 15
   * - plain decimal current
     - a unit, a comma, a hexadecimal value, nan or inf
   * - current from 1 uA to 1 mA
     - a negative, zero or absurd current
   * - readable file
     - a missing or unreadable file

The trim bench of the sign-off run uses the same procedure. It simulates the
16 codes at 3.3 V and 27 C on each corner's process and mismatch sample,
writes the currents in this file format, picks the code through the
procedure and judges IQ at that code at the corner's own supply and
temperature. Over 20 samples at each corner IQ lay within -6.8 to +6.8 % of
nominal after trim, against -18.7 to +29.7 % at the reset code (section 5.2).
In the same run at tt without mismatch the procedure picked code 7, and IQ
read 63.15 uA (-1.33 %) against 66.42 uA (+3.78 %) at code 8. The same
judge run reads the effective FVF ratio m / n = IQ / (n IB + IQ), with IB
read on the boost bias line, at codes 0 and 15, from 0.345 (ss_hot) to
0.381 (ss_cold), against the latch bound of 0.5.

8 Noise estimate
================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the input-referred noise is an estimate and is labelled as one.
Three terms are added in power, each referred to the column as a
differential rms voltage:

- the output noise of the amplify phase from .noise, divided by the gain,
- the OTA's and the bias generator's noise on the OTA inputs in the reset
  phase from .noise, frozen by the autozero sample and scaled by the input
  capacitance over Cs,
- kT/C of the autozero sample on the input capacitance on both sides, 1.35 pF
  in gain 4 and 2.1 pF in gain 1, scaled the same way.

The reset-phase .noise already holds the autozero gates' thermal noise on
the input capacitors, read from the gates' own noise sources. The kT/C term
is that share, raised to the full kT/C of 1.35 pF where the share falls short
of it, so that nothing is counted twice. Both .noise runs span 100 kHz to
1 GHz.

The estimate is 237.8 uV at ss_cold, 261.3 uV at tt, 274.3 uV at ss_hot
and 285.6 uV at ff_hot (noise bench, extracted ota and cmfb, sign-off run
of section 5.2), against the stretch row of 150 uV, which is unmet. At
ff_hot the autozero sample contributes 244.0 uV, the amplify phase 93.2 uV
and kT/C 115.5 uV, of which 91.0 uV is the autozero gates' share in the
reset-phase .noise. The plot below gives the three terms at each corner
(``make plots``, section 6).

.. image:: noise_terms.png
   :alt: Noise terms against corner

In gain 1 the estimate is 408.9 uV at ss_cold, 449.5 uV at tt, 469.9 uV at
ss_hot and 490.6 uV at ff_hot (noise bench, sign-off run of section 5.2).
It is larger than in gain 4 because the amplify-phase output noise is divided
by 1 instead of 4 and the input capacitance over Cs rises from 1.35 to 2.1.
The project's row noise_gain1 reports it with no limit, since the
specification's noise row is set for the gain of 4.

The reset-phase term is scaled by the input capacitance over Cs. In PHR the
outputs follow the inputs, so Cf holds little of that noise as charge, and
the scaling reads high, most of all in gain 1. A one-off .noise of the
charge sampled on Cs, run on the noise deck at tt outside the sign-off,
read 195.0 uV in gain 4 and 209.8 uV in gain 1 for that term, against
239.3 and 365.6 uV scaled. The estimate keeps the scaled term, the larger
of the two.

The autozero sample is the OTA's first-stage noise over the band of the
autozero loop. The damped load of section 4.1 narrows that band and took
the estimate at ff_hot from 365.7 to 286.5 uV. Longer folding sources and Cs
and Cf in 0.5 pF units lowered it further, to 251.8 uV at ff_hot with both,
but the folding sources left the held operating points of the amplify phase
unsolved at ss_hot, and the larger capacitors left the column line unsettled
in the ss corners and the autozero margin under 55 degrees at ff_hot,
so neither was taken (zap-column design notes, sections 1.13 to 1.15).

9 Verification status
=====================

The following was simulated or checked in the sign-off run of section 5.2:

- every binding transistor row of section 5.2 at the four corners, with ota
  and cmfb extracted from their layouts, and the column corner rows on
  zap_column with ctrl at transistor level driving INIT and TRIM[3:0],
- the CDS error over 10 mismatch samples on zap_core, with INIT and
  TRIM[3:0] from the bench, and IQ after trim over 20 mismatch samples at
  each corner, within the specification's 15 % and the project's 10 %,
- the effective FVF ratio at codes 0 and 15 at every corner, and the
  held operating points of the openloop and loop benches against the
  clocked state,
- the partner-net balance of the extracted ota and cmfb,
- the trim bus bit by bit, through the IQ steps of codes 0000, 0001, 0010,
  0100 and 1000 loaded through the chain and the ratio of codes 1000 and
  0001, and the chain through a pattern read back at TSO, at every corner,
- gain 1 at every corner, with three CDS rows read after GAIN rises in a PHR,
  the settling of a 1.0 V step, the amplify-phase margin with its held point
  checked against the clocked state, and the noise estimate,
- the model against the transistors in both gains at every corner, with a
  GAIN change between rows, the closed-loop gain of each block-run level
  against Cs/Cf, the controller bench around the model, the reset test, and
  ctrl's routed layout and slack at the slow and fast corners,
- DRC with the PDK's deck and LVS of ota and cmfb, and the project's own
  check of the latch-up tie distance (LU.b) and the wide-metal spacing rules
  on both cells,
- stability of the amplify-phase, autozero, common-mode and VCM buffer loops,
  and start-up of the bias generator from an EN edge and from a supply ramp,
- the four planted faults, each caught by its row.

Outside the sign-off run, each block's shortest bench ran at the corner
crossings of supply, temperature and passives, on the schematics before ota
and cmfb were drawn, and the loop and noise benches again on the extracted ota
and cmfb. A copy of zap_column with the trim bus reversed kept every column
row and missed only the trim ratio (0.656 at tt), before the trim bit steps
were read. Copies with TRIM0 and TRIM1 swapped, and with TRIM1 tied to VSS,
miss the trim bit steps at tt (zap-column design notes, section 7.10).

The following was not verified or is not met:

- the slew rate and noise stretch rows, which are unmet,
- a full 1.0 V column step on the bench pixel, whose spread of reset level
  between corners leaves about 0.9 V inside the 1.4 to 2.4 V range of COL
  (the settle bench steps 1.0 V from a source through 1 kohm),
- the column line's settling after the gain-1 full-scale step, which ends
  PHA 2.74 mV from its held level at ss_cold and is reported without a limit,
- a GAIN change later than 200 ns into PHR, and the gain-1 rows over
  mismatch,
- the macro's power-down current with ctrl (section 4.4), 428 nA at ff_hot
  with the row clock running, above the 200 nA that the row ipd judges on
  the five analog blocks, which no row judges yet,
- an even split of the folding sources about their diode, which their 13
  fingers each do not allow in mirrored halves (7 and 6 units a side),
- the effective FVF ratio over mismatch, which the mismatch samples of the
  same run read up to 0.410 at ss_cold (three of 20 samples above 0.4), while
  the row judges the corners without mismatch,
- the PDK's chip-level density and coverage rules on the routed ctrl, which
  are left to the chip's fill,
- the clock and hold buffers that the flow adds to ctrl, since the column
  simulates the netlist of the project's own synthesis,
- the leaves bias, clkgen, lvlshift, col_isrc and cds_sw, which are not drawn
  and are simulated from their schematics with estimated wire loads,
- resistance in the extracted ota and cmfb, since the extraction is
  capacitance only,
- the transistors' static nonlinearity below the model bench's resolution
  (section 5.3), and the model's wake-up time, which INIT covers in the
  column run,
- noise in the time domain, which ngspice cannot simulate, so section 8 is an
  estimate.

The small-signal benches hold the switched-capacitor nodes at the values of a
clocked run. In the sign-off run the loop and noise benches took ngspice's
transient operating point for each reset-phase case, and the bench checks
each such point against the clocked outputs.
