# ==============================================================================
# openloop_step.gp: open-loop step with output-stage current, PNG
# ==============================================================================

# Generates doc/openloop_step.png from openloop_step.dat, which the openloop
# bench writes into its run folder: time, OUTP, OUTN, and each side's
# output-stage current in multiples of IQ.

if (!exists("data")) data = "build/plots/tt/spec/openloop/tt/openloop_step.dat"
if (!exists("out"))  out  = "doc/openloop_step.png"

set terminal png size 640,400 font ",9" noenhanced
set output out
set title noenhanced "1 V differential input step in open loop, openloop bench, tt\n\
ota and cmfb extracted from layout, bias schematic"
set xlabel "time (ns)"
set ylabel "output (V)"
set y2label "output-stage current / IQ"
set ytics nomirror
set y2tics
set grid
set key right center
set xrange [0:220]

plot data using ($1*1e9):2 with lines linewidth 2 title "OUTP", \
     data using ($1*1e9):3 with lines linewidth 2 title "OUTN", \
     data using ($1*1e9):4 axes x1y2 with lines dashtype 2 title "OUTP stage current", \
     data using ($1*1e9):5 axes x1y2 with lines dashtype 2 title "OUTN stage current"
