# zap-column

zap-column is the column readout macro of an image sensor on IHP SG13G2. A
fully differential switched-capacitor correlated double sampling stage with a
gain of 4 reads one pixel column and drives the column ADC's 1 pF sampling
capacitors. Its amplifier is a two-stage class-AB OTA, a folded-cascode first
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
             col_isrc Cf 0.25pF │  └─ cmfb ◄┘
                 ▲   (ref. Cs   │      ▲
                 │    on VSS)   │      │
                 └───────── bias ──────┴─── VCM, currents, trimmed IB
                             ▲ EN, TRIM[3:0]          ▲ phases, INIT
 ROWCLK, EN ──► clkgen (VDDD gating, level shift, non-overlap)
 EN, INIT, TRIM[3:0] ──► lvlshift
```

## Results

The table below gives the figures of the last whole sign-off run
(`signoff run signoff/zap_column.toml` on 2026-12-25, verdict SIGNOFF OPEN),
all from the schematic netlists with estimated wire loads. Each is the worst
value over the corners tt, ss_cold, ss_hot and ff_hot, or over the 80 trim
samples, unless a corner is named. No layout has been drawn yet, and the
noise figure is an estimate from .noise plus sampled kT/C.

| Row | Limit | Result | Source |
|---|---|---|---|
| CDS error, tt | within 16 mV | -1.81 mV | schematic |
| CDS error, every corner | within 16 mV | -3.09 mV (ff_hot) | schematic |
| Wake-up error 3 us after EN | within 1.5 mV | 0.021 mV (tt) | schematic |
| Enabled supply current, tt | at most 300 uA | 214 uA | schematic |
| Power-down current, ff_hot | at most 200 nA | 57 nA | schematic |
| Settling error at 300 ns | within 1.5 mV | -0.05 mV (ss_hot) | schematic |
| Open-loop DC gain | at least 60 dB | 98.8 dB (ff_hot) | schematic |
| Amplify-phase phase margin | at least 55 deg | 87.4 deg (ff_hot) | schematic |
| Autozero-loop phase margin | at least 45 deg | 61.3 deg (ff_hot) | schematic |
| CMFB phase margin | at least 45 deg | 73.8 deg (ff_hot) | schematic |
| Bias start-up | at most 1.0 us | 0.36 us (ss_cold) | schematic |
| IQ after trim, 20 samples | within 15 % | -9.9 to +6.5 % | schematic |
| IQ at the reset code, 20 samples | reported | -20.1 to +19.8 % | schematic |
| Slew rate (stretch) | at least 200 V/us | 9.5 V/us (ss_cold), unmet | schematic |
| Input noise estimate (stretch) | at most 150 uV | 21.5 mV (ff_hot), unmet and not trusted | schematic, .noise estimate |

The model, the controller and its flow are not built yet, so their rows stand
in `signoff/pending` with every other open item. The whole sign-off run,
planted fault included, took about 7 minutes on 8 cores.

## Commands

```
make column     # whole column at typical, prints its figures
make test       # netlists, measurement-code tests and the whole sign-off
```

`make column` runs `signoff sim signoff/zap_column.toml column --corner tt`.
`make test` is what `.ci/run` runs, and `.ci/run` then prints
`signoff/pending`.

## Tools

The flow needs xschem with the PDK's xschemrc (netlisting), ngspice 45 with the
PDK's OSDI models, Tcl 8.6, GNU make and the
IHP SG13G2 PDK under `$PDK_ROOT`. Sign-off is the installed `signoff` command.
Its last line is the verdict, and only SIGNOFF PASS is signed off. A run that
ends in SIGNOFF OPEN has every failure on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | leaf schematics, edited as the sources |
| `spice/zap_core.spice` | hand-written core that wires the leaves |
| `benches/` | ngspice decks, the trim command bench and its measurement code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their cases and the planted faults |
| `doc/` | design review findings and design notes |
