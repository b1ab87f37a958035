# zap-column

zap-column is the column readout macro of an image sensor on IHP SG13G2. A
fully differential switched-capacitor correlated double sampling stage with a
gain of 4, or 1 for a full 1 V column swing (pin GAIN), reads one pixel column
and drives the column ADC's 1 pF sampling capacitors. Its amplifier is a two-stage class-AB OTA, a folded-cascode first
stage with an output stage whose NMOS devices are driven by flipped-voltage
follower nonlinear current mirrors, so a large step boosts the output current
while the quiescent current stays set by a trimmed boost bias. A switched
capacitor CMFB, a bias generator with start-up, power-down and a 4-bit trim,
a phase generator and level shifters complete the core. The macro runs from
3.0 to 3.6 V over -20 to 85 C with a 1 MHz row clock.

## Block diagram

```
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
 ROWCLK, EN, RST_N, TSCK, TSI, TLD ──► ctrl (sg13g2 cells) ──► INIT, TRIM[3:0], RDY, TSO
```

## Results

The table below gives the figures of a whole sign-off run on a clean
clone (`.ci/run` on commit c2504a9, 2026-12-26, the run that the datasheet
names). The run on commit de1bd7c, which changed only documents, read the
same figures.
In the column configuration ota and cmfb are simulated from their extracted
layouts (capacitance only), ctrl from its synthesised netlist of the PDK's
standard cells at transistor level, and the other leaves from their schematics.
The column corner rows come from the column bench on zap_column, with the trim code shifted in and
INIT and TRIM driven by ctrl, and its mismatch samples from zap_core with
INIT and TRIM driven by the bench. Each figure is the worst value over the
corners tt, ss_cold, ss_hot and ff_hot, or over the mismatch samples, unless
a corner is named. The model rows come from the real-number model in Icarus
against the transistors, and the controller rows from its RTL and its routed
layout. The noise figure is an estimate from .noise plus sampled kT/C.

| Row | Limit | Result | Source |
|---|---|---|---|
| CDS error, tt | within 16 mV | -1.62 mV | extracted ota and cmfb |
| CDS error, every corner | within 16 mV | -2.97 mV (ff_hot) | extracted ota and cmfb |
| CDS error, 10 mismatch samples at tt | within 16 mV | -6.40 to +2.87 mV | extracted ota and cmfb |
| Wake-up error 3 us after EN | within 1.5 mV | -0.026 mV (ff_hot) | extracted ota and cmfb |
| Enabled supply current with VDDD, tt | at most 300 uA | 238.6 uA | extracted ota and cmfb |
| Power-down current of the five analog blocks, ff_hot | at most 200 nA | 63.7 nA | extracted ota and cmfb |
| CDS error in gain 1, three levels up to 0.9 V of step, first row after a gain change included (own row) | within 16 mV | -4.70 mV (ss_cold) | extracted ota and cmfb |
| Column line residual at the end of PHA, gain-4 rows | within 50 uV | 18 uV (ss_hot) | extracted ota and cmfb |
| Column line residual at the end of PHA, gain-1 rows (own row) | reported | 2.74 mV (ss_cold) | extracted ota and cmfb |
| IQ ratio of codes 1000 and 0001 through the trim chain | 1.413 to 1.727 | 1.526 (ss_cold) to 1.546 | extracted ota and cmfb |
| IQ step of trim bits 1 to 3 over 2^k times bit 0, codes loaded through the chain (own row) | 0.9 to 1.1 | 0.989 (ff_hot) to 0.998 | extracted ota and cmfb |
| Pattern read back at TSO | no bit wrong | 0 | transistor-level ctrl |
| Settling error of the 1.6 V step at 300 ns, COL stepped 0.4 V through 1 kohm | within 1.5 mV | -0.083 mV (ss_hot) | extracted ota and cmfb |
| Settling error of the 1.0 V step in gain 1 at 300 ns, COL stepped 1.0 V through 1 kohm (own row) | within 1.5 mV | -0.0014 mV (ss_cold) | extracted ota and cmfb |
| Open-loop DC gain | at least 60 dB | 97.5 dB (ff_hot) | extracted ota and cmfb |
| Amplify-phase phase margin | at least 55 deg | 89.5 deg (ff_hot) | extracted ota and cmfb |
| Amplify-phase phase margin in gain 1 (own row) | at least 55 deg | 84.6 deg (ff_hot) | extracted ota and cmfb |
| Autozero-loop phase margin | at least 45 deg, own row 55 deg | 57.9 deg (ff_hot) | extracted ota and cmfb |
| CMFB phase margin, both phases | at least 45 deg | 77.3 deg (ff_hot) | extracted ota and cmfb |
| VCM buffer loop margin | at least 45 deg | 73.4 deg (ff_hot, boost on) | extracted ota and cmfb as load |
| Bias start-up | at most 1.0 us | 0.35 us (ss_cold) | extracted ota as load |
| IQ after trim, 20 samples | within 15 %, own row 10 % | -6.8 to +6.8 % | extracted ota and cmfb |
| IQ at the reset code, 20 samples | reported | -18.7 to +29.7 % | extracted ota and cmfb |
| Effective FVF ratio m / n, codes 0 and 15 | at most 0.4 (own row) | 0.381 (ss_cold) | extracted ota and cmfb |
| Model against transistors at the end of PHA, both gains | within 3 mV | -0.378 mV (ss_cold, gain 1) | model, against extracted ota and cmfb |
| Closed-loop gain of each block-run level against Cs/Cf, both gains (own row) | within 0.1 % | -0.009 % (ff_hot, gain 4) | model fit of the extracted ota and cmfb |
| Controller bench failures | 0 | 0 | ctrl RTL with the model |
| Unknown outputs after reset | 0 | 0 | ctrl RTL in Icarus |
| Controller slack, slow and fast, 5 % derate | at least 0 ns | 0.499 ns and 0.093 ns (hold) | routed ctrl |
| Routing and DRC violations of ctrl | 0 | 0, density rules left out | routed ctrl |
| Drawn core DC gain (zap_ota) | at least 60 dB | 99.5 dB (ff_hot) | extracted ota and cmfb, bench bias |
| Partner-net wiring imbalance (zap_ota) | at most 3 % (own row) | 0.56 % | extracted ota and cmfb |
| DRC and LVS of ota and cmfb (zap_ota) | zero errors, match | pass | layout |
| Slew rate (stretch) | at least 200 V/us | 9.5 V/us (ss_cold), unmet | extracted ota and cmfb |
| Input noise estimate (stretch) | at most 150 uV | 285.6 uV (ff_hot), unmet | extracted ota and cmfb, .noise estimate |
| Input noise estimate in gain 1 (own row) | reported | 490.6 uV (ff_hot) | extracted ota and cmfb, .noise estimate |

In the open-loop step the output stage peaks at 3.5 to 4.2 times IQ and
I(VDDO) at 2.5 to 3.6 times its rest value, while the output-stage transfer
reaches 41 to 62 times IQ, so the first stage still limits the slew. Three
attempts at a boosted first stage are recorded in the design notes, and
three on the autozero term of the noise estimate, of which the first, a
damped load switched across the outputs in the reset phase, was taken. In
power-down the macro with ctrl draws 428.2 nA at ff_hot with the row clock
running and 315.9 nA with it stopped, above the 200 nA that the row ipd
judges on the five analog blocks; the leakage of ctrl's 11 flip-flops sets
it, and no row judges it yet (datasheet, section 4.4). The two stretch rows
stand in `signoff/pending` with their figures, and so do the macro's
power-down current, the gain-1 rows' step of about 0.9 V, the folding
sources' uneven split about their diode, the PDK's chip-level
density and coverage rules, which the routed 100 um controller cannot meet
and which ctrl_flow.violations leaves out until the chip's fill, and a
statement of the plan on the drift of IQ that the trim bench contradicts.
The planted faults (an ungated row clock, a column-side Cf drawn too large,
INIT released one edge early, and the layout fault of zap_ota) are each
caught. The gain-1 rows step the column by about 0.9 V, not 1.0 V, because
the bench pixel's reset level spreads by 0.1 V between corners and the line
stays within 1.4 to 2.4 V, and at ss_cold the line ends the largest gain-1
row 2.74 mV from its held level, inside the CDS row's -4.70 mV (datasheet,
section 5.2). The whole `.ci/run` on c2504a9 took 28.6 minutes and 210.6
CPU-minutes on 8 cores, 5 % above the plan's 200. The run on de1bd7c took
42.7 minutes and 310.6 CPU-minutes on 8 cores, above the plan's 30 minutes,
on a host where a bench alone takes about 1.3 times its budget (design
notes, section 8). The miss stands on the pending list. Both runs ended in
SIGNOFF PASS on both configurations.

The drawn core is shown below (ota left, cmfb right), as `make plots` draws it
from the layout script's GDS.

![Drawn ota and cmfb](doc/core_layout.png)

## Commands

```
make column     # whole column at typical, prints its figures
make test       # netlists, layout, tests, own rule check and the whole sign-off
```

`make column` runs `signoff sim signoff/zap_column.toml column --corner tt`,
the whole column with its controller at typical.
`make test` is what `.ci/run` runs: it builds the netlists (the leaf
schematics and the synthesised controller) and the layout, runs the
measurement-code and rule-check tests, the project's own LU.b and wide-metal
check on the drawn cells (`make rules`), and `signoff run` on both
configurations, signoff/zap_column.toml and signoff/zap_ota.toml. `.ci/run`
then prints `signoff/pending`. Three targets stay outside CI: `make crossings`
runs each block's shortest bench at the corner crossings, `make linearity`
runs the model bench at tt and sweeps the fitted model over 64 levels in each
gain into build/linearity/linearity.txt, and `make plots` redraws the PNG files in doc/
(it installs Debian's gnuplot-nox when gnuplot is missing).

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). The production trim
procedure is `tclsh trim/trim_procedure.tcl FILE`, described in section 7 of
the datasheet.

## Tools

The flow needs xschem with the PDK's xschemrc (netlisting), ngspice 45 with
the PDK's OSDI models, Magic 8.3 with the PDK's magicrc (layout), Yosys with
read_slang (synthesis of ctrl), Icarus Verilog 13 (model and controller
benches), the stock OpenROAD flow under `$FLOW_HOME` with OpenROAD and
KLayout (ctrl_flow), Tcl 8.6, GNU make and the IHP SG13G2 PDK under
`$PDK_ROOT`. gnuplot draws the plots. Sign-off is the installed `signoff`
command. Its last line is the verdict, and only SIGNOFF PASS is signed off. A
run that ends in SIGNOFF OPEN has every failure on the pending list.

## Layout of the repository

The table below lists the folders.

| Path | Contents |
|---|---|
| `cells/` | leaf schematics, edited as the sources |
| `rtl/` | controller ctrl in SystemVerilog, its Yosys script and the SPICE writer of the mapped netlist |
| `flow/` | configuration, constraints and hooks of ctrl in the stock OpenROAD flow |
| `model/` | real-number model of the clocked stage and its Icarus testbenches |
| `layout/` | Magic script of the drawn ota and cmfb, the own rule check and the layout plot |
| `spice/` | hand-written core (zap_core) and top level with ctrl (zap_column) |
| `benches/` | ngspice decks, command benches (trim, model, ctrl, ctrl_flow) and their measurement code |
| `trim/` | production trim procedure, run by a tester and by the trim bench |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, the trim procedure and the rule check, their cases and the planted faults |
| `doc/` | datasheet, design review findings, design notes, the trim plot deck, the plot script and the plots |
