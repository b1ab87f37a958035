=====================================
zap-column design review findings
=====================================

1 Findings of the plan
======================

The plan was reviewed against the requirements before design work began. The
table below gives each finding, the case that fails without its fix, the
severity, the fix in the design, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CMFB on tail, folding sources or sinks closes a positive loop through
       the inverting class-AB stage, and the outputs latch at a rail
     - high
     - VCTRL drives an NMOS whose current a PMOS mirror adds to both folding
       nodes, and n is kept at least 2m
     - loop bench, common-mode step in PHA and in PHR, and loop.cm_pm_deg in
       both phases, on the drawn OTA at every corner (design notes 4.9)
   * - R2
     - reference-side Cs on VCM draws 0.15 pC per row and pulls VCM down by
       tens of mV, times 4 at the output
     - high
     - reference-side Cs tied to VSS, VCM feeds only the CMFB refresh and the
       precharge
     - column.cds_err_mv, and the column bench prints VCM's change between
       the two sampling instants of each row
   * - R3
     - OTA wakes with its inputs at 0 V and its outputs stay at VSS
     - high
     - INIT opens the autozero gates, parks the OTA output devices and
       precharges OUTP, OUTN and both OTA inputs to VCM until the second
       falling ROWCLK edge after EN
     - column.wake_err_mv, the output common mode printed at 2.0 us, and the
       100 ns EN-low pulse case of the column bench
   * - R4
     - CMFB capacitors hold the charge of a 0 V output at wake, so the first
       rows run with a low common mode
     - high
     - INIT holds the output-side plates at VCM and VCTRL at VCMREF, and the
       reference row is read once the output common mode has settled
     - column.wake_err_mv with the common mode of the reference row printed
   * - R5
     - a constant-gm IB drifts by +32 % and -24 % over temperature, more than
       the trim can absorb
     - high
     - IB from a temperature-compensated current, first stage kept on the
       constant-gm reference
     - trim.err_pct at every corner over 20 samples, IB at -20 C and 85 C
       printed by the bias_start bench
   * - R6
     - switched-capacitor nodes have no DC path, so a bare operating point is
       singular or rails the outputs
     - medium
     - each small-signal bench runs the clock to steady state and holds the
       floating nodes at the values it reached: the loop and noise benches
       through 1 mohm resistors whose ac= value is 1 Pohm, so the hold also
       acts in ngspice's transient operating point, the openloop and
       core_gain benches through 1 TH inductors, above 60 Tohm from 10 Hz
       (design notes 4.2 and 4.9)
     - openloop, loop and noise benches, each printing its held voltages, and
       IQ from a transient in the trim bench
   * - R7
     - IQ per code from clocked transients costs 7 to 11 CPU-minutes a sample
     - medium
     - one transient per sample in PHR with INIT precharge and the code
       stepped every 0.3 us
     - trim bench, and the time of the whole sign-off run in the README
   * - R8
     - autozero-phase noise set by Cc was left out of the noise budget
     - medium
     - Cc near 1.3 pF with the first stage near 85 uA, OTA budget 170 uA
     - noise.in_uv (stretch)
   * - R9
     - with the clock running, the settle reference 2 us after the step falls
       in a later row
     - medium
     - ROWCLK held high for 2.5 us after one reset phase, step 30 ns after
       the autozero gate opens
     - settle.err_mv
   * - R10
     - a 5 kohm autozero gate takes the autozero-loop margin from 59 to
       below 44 degrees
     - medium
     - autozero gate at most 500 ohm at ss_cold mid-rail, real gate in the
       loop
     - loop.az_pm_deg, with the cds_sw gate inside the loop, on the drawn
       OTA at every corner, 58.1 degrees worst at ff_hot after the Cc split
       of design notes 1.11, and the project row autozero_margin_55
   * - R11
     - slew read in the gain-4 loop is limited by linear settling to 16 to
       33 V/us
     - medium
     - slew read in open loop with a 1 V differential input step
     - openloop.slew_vus (stretch)
   * - R12
     - ctrl had no ROWCLK or EN input, the supply-ramp case had no time
       origin, and the kit-rule script and faults had no stage
     - medium
     - ctrl takes ROWCLK and EN, the ramp is 0 to VDDA in 10 us with time
       counted from its end, and each stage names its faults
     - bias_start.time_us for both cases, the ctrl bench and the fault
       entries (listed as pending until built)

2 Cases of the second review
============================

Three further cases were found by reading the plan. Each held for the plan
and is listed below with its treatment and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - VDDO 20 mV below VDDA shifts the class-AB ratio n and moves IQ by
       about 24 %, because the PMOS copies sit on VDDA
     - high
     - the PMOS copies share VDDO with the output devices, and the trim
       reads the output share n / (n + 1) of I(VDDO)
     - trim bench (output share of I(VDDO)); a run of the trim judge deck at
       tt with VDDO 20 mV below VDDA moved I(VDDO) by 0.006 %; the trim
       procedure is listed as pending until built
   * - the column is never run with its own controller, so a late INIT or a
       reversed TRIM order escapes every bench
     - high
     - the column bench is to run on zap_column with ctrl driving INIT and
       TRIM at every corner once ctrl exists
     - listed as pending until ctrl is built
   * - Vsig read on the same unsettled column line cancels a slow line, so a
       weak column sink passes the CDS row
     - high
     - Vrst and Vsig are taken from a second run with PHA held for 2.4 us per
       signal level, so the line's own settling error counts
     - column.cds_err_mv; a column run at tt with the sink halved to 4 uA
       read -15.4 mV on full-scale rows this way, against -8.5 mV with Vsig
       taken on the same line

3 Findings of the first-cut column
==================================

The first-cut column was read as a design review, and six findings went into
the second stage. The plan for the second and third stages was then reviewed,
and all four of its findings are listed. The table below gives each finding
with its fix and the run that covers it. Runs are
``signoff sim`` runs of 2026-12-25 unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - the noise bench took the square root of ngspice's rms total, so the
       estimate read 20.6 mV at tt
     - medium
     - totals used as rms by benches/noise_measure.tcl
     - the RC known-answer case in ``make unit`` (within 2 % of
       sqrt(kT/C)); noise at tt on the schematic, 329 uV
   * - L2
     - the output stage stayed at its quiescent current in the open-loop
       step, so the FVF boost acted in no figure
     - medium
     - DC transfer of the output stage in the openloop bench (largest push
       57.8 IQ, pull 45.9 IQ at tt); one attempt at an adaptive first stage,
       not adopted (design notes 1.9)
     - openloop bench at four corners; slew stays a missed stretch row
   * - L3
     - the VCM buffer's boost loop had no margin shown, and its feedback gate
       sat inside the bias cell
     - medium
     - sense pin VCMS; 0.5 pF on the boost gate and a 15 uA buffer tail
       (design notes 2.6)
     - vcm.pm_deg at rest and with the boost on, every corner (row
       vcm_margin, schematic, 74.2 degrees or more)
   * - L4
     - no mismatch run where the column's offset is set
     - medium
     - no m= on any instance; separate draws per capacitor unit and per
       finger unit checked in a small deck
     - row cds_mismatch, 10 samples at tt, -10.45 to +8.89 mV (schematic)
   * - L5
     - schematics typed out by Python and Tcl generators
     - low
     - the .sch files are the sources, the generators are gone
     - ``make netlist`` from the .sch files; no Python in the project
   * - L6
     - the first bias_start case began from an operating point found only by
       ngspice's transient fallback
     - low
     - both cases start from the supply ramp, EN at 1 us
     - bias_start.time_us at every corner (0.288 us at tt)
   * - P2
     - a reversed trim bus escapes every column row, since code 8 reversed
       is code 1 and the column figures barely move
     - medium
     - the run on zap_column loads 0001 and 1000 and prints their IQ ratio
       against 1.57, and reads a pattern back at TSO
     - project rows trim_bus_ratio (1.52 to 1.54 at the four corners) and
       trim_chain (no bit wrong) of the column bench on zap_column; with the
       bus reversed in a copy of zap_column, every column row held and
       trim_bus_ratio read 0.656 at tt (``signoff sim`` of the copy). A swap
       of TRIM1 and TRIM2 leaves both codes unchanged and is not caught
   * - P3
     - a model with one gain has no linearity to record
     - medium
     - a static transfer fitted at each corner from a short block run at 8
       to 16 levels
     - model bench at every corner, 11 levels in each gain, stored as the
       closed-loop gain per level with no ceiling (design notes 7.12);
       ``make linearity`` records 64-level sweeps in both gains; row
       model_gain_error and the planted fault cf_column_side cover a gain
       that falls
   * - P1
     - the VCM margin would pass on the follower alone, since the boost
       follower is off at the quiescent point
     - medium
     - the vcm bench holds a second point with a 20 uA sink that turns the
       boost follower on, under the precharge load
     - vcm.pm_deg at both points, and VCM's overshoot at EN and INIT release
       printed by the same bench
   * - P4
     - a weak sink at ss_cold leaves the column line settling at the end of
       PHA
     - medium
     - sink mirror 4x to 6x (design notes 2.7)
     - project row col_settling, column.col_residual_uv within 50 uV at every
       corner (14 uV worst, schematic)

4 Findings of this stage
========================

Three more faults were found while closing the corners and drawing the core.
Each is listed with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - the ratioed output-stage pairs were not whole counts of unit fingers,
       so they could not be drawn matched
     - medium
     - 10 to 1 and 15 to 4 fingers (design notes 1.8)
     - LVS of ota in zap_ota; the binding rows at four corners
   * - the loop bench's held reset-phase point was found only through
       ngspice's transient fallback for the drawn OTA, and the bench printed
       a margin from a dead state
     - high
     - each held point is checked against the clocked state and no figure
       is printed without a held point (design notes 4.8); the holds are
       resistors at DC with a 1 Pohm ac= value, so ngspice's transient
       operating point keeps them (design notes 4.9)
     - loop and noise bench run logs, one line per case or phase
   * - the kit's deck flags LU.b only for an N+ shape with no part within
       20 um of a tie, so a long N+ area with one end near a tie passes it
     - medium
     - the project's rule check measures the farthest point of every N+ area
     - rules_lu_inside and rules_lu_outside in ``make unit``, and
       ``make rules`` on ota and cmfb

5 Findings of the review of the built design
============================================

The built design was read again as a design review, and seven findings and
five findings of the plan for the later stages followed. The table below
lists each of them. Those that the fourth and fifth stages close or record
carry the run that covers them. The others are not covered yet and name the
stage that takes them up.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V2
     - the effective FVF ratio m / n reached 0.476 at ss_cold and code 0
       against the latch bound of 0.5, and one trimmed sample read -13.6 %
     - medium
     - FVF bias devices of 5 units against 15 (m = 3 drawn), IB raised by
       a PTAT share in the bias cell (design notes 1.10 and 2.9)
     - project rows fvf_ratio (trim bench at codes 0 and 15, at most 0.4)
       and iq_trimmed_10 (20 samples a corner, within 10 %) in the sign-off
       run of section 5.2 of the datasheet
   * - V5
     - the folding sources were 7 and 6 units a side, and partner nets were
       wired unequally, up to 26 % on the CMFB's sense nodes
     - low
     - rows drawn as mirrored halves from the schematic's sizes, partner
       tracks and risers mirrored, own-size dummies at array ends, rule
       cases at every threshold (design notes 5.6); the folding sources
       keep 13 fingers and stay 7 and 6 a side (design notes 5.7, listed as
       open)
     - project row core_symmetry in zap_ota (0.56 % worst), DRC and LVS in
       zap_ota, ``make rules`` and its known-answer cases in ``make unit``
   * - V7
     - the sign-off run took 37 minutes on 8 cores and about 255
       CPU-minutes
     - medium
     - column mismatch samples on zap_core, a 5 ns step in the column
       bench, shorter trim decks, and a CPU budget per bench (design notes
       4.10, 4.11 and 8)
     - the time of the whole ``.ci/run`` in the README
   * - N3
     - matching the drain voltages of the FVF devices would remove the
       boost, and a phase-dependent cut of Cc is bounded by the gain-1 loop
     - medium
     - the ratio margin taken from the drawn ratios with MBx near triode;
       no phase-dependent Cc; three first-stage boost attempts recorded
       (design notes 1.12), none adopted
     - openloop bench: output-stage transfer (largest push and pull over IQ)
       and the output-stage current in the step, printed at every corner;
       slew stays on the pending list
   * - V1
     - the macro's power-down current with its controller, 422.5 nA at
       ff_hot, is printed nowhere, since the pd bench runs zap_core
     - high
     - the pd bench runs zap_column with ctrl at transistor level, RST_N
       released, code 1000 loaded and EN low, with the row clock running
       and stopped, and the datasheet states both figures with the
       flip-flop leakage that sets them (design notes 7.11); the seventh
       stage brings it within 200 nA, and it stays on the pending list
     - pd bench in the sign-off run on commit c2504a9 (macro lines beside
       ipd)
   * - V3
     - a swap of TRIM0 and TRIM1 reads a trim ratio of 1.4175 and passes
     - medium
     - the column bench's corner runs load codes 0000, 0001, 0010, 0100 and
       1000 through the chain and read each bit's step in IQ; copies with
       TRIM0 and TRIM1 swapped and with TRIM1 tied to VSS miss it at tt
       (design notes 7.10)
     - project row trim_bit_steps at every corner, beside trim_bus_ratio,
       in the sign-off run on commit c2504a9
   * - V4
     - model_open_loop is a closed-loop gain error with a ceiling
     - medium
     - the model stores the closed-loop gain at each ladder level in both
       gains with no ceiling, and the row model_gain_error replaces
       model_open_loop, within 0.1 % of Cs/Cf at every corner; the planted
       fault cf_column_side is aimed at it (design notes 7.12)
     - rows model_gain_error and model_agreement in both gains, and the
       fault cf_column_side, in the sign-off run on commit c2504a9
   * - V6
     - the enabled current leaves out I(VDDD), and the noise estimate adds
       kT/C that the reset-phase .noise already holds
     - low
     - idd_enabled counts I(VDDD) with ctrl's; the estimate adds kT/C only
       where the autozero gates' share of the reset-phase .noise falls short
       of it, and its text names the terms it adds (design notes 4.15)
     - rows idd_enabled and noise in the sign-off run on commit c2504a9
   * - N1
     - keeping the trim code twice still uses the power-down budget
     - high
     - not covered yet; the seventh stage holds the code once
     - none yet
   * - N2
     - a row-level INIT leaves a disabled column floating
     - high
     - not covered yet; the seventh stage gates INIT with each column's EN
     - none yet
   * - N4
     - four columns on transistors in the array bench break the CI budget
     - medium
     - the mismatch samples of the column already run on zap_core (design
       notes 4.11); the array bench comes with the seventh stage
     - the time of the whole ``.ci/run`` in the README
   * - N5
     - the noise budget left out the amplify-phase term
     - medium
     - the noise bench prints the amplify-phase, autozero and kT/C terms at
       each corner; three attempts on the autozero term are recorded (design
       notes 1.13 to 1.15), the first adopted, and the row stays pending
       with its best figure
     - noise bench at every corner in the sign-off run on commit c2504a9,
       and noise_stretch on the pending list
