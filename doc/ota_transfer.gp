# ==============================================================================
# ota_transfer.gp: OTA output-stage DC transfer, PNG from openloop
# ==============================================================================

# Generates doc/ota_transfer.png from ota_transfer.dat, which the openloop
# bench writes into its run folder: sweep, input from balance in uV, OUTP and
# OUTN currents in multiples of IQ, GATEP and GATEN.

if (!exists("data")) data = "build/plots/tt/spec/openloop/tt/ota_transfer.dat"
if (!exists("out"))  out  = "doc/ota_transfer.png"

set terminal png size 640,400 font ",9" noenhanced
set output out
set title noenhanced "Output current against differential input, openloop bench, tt\n\
ota and cmfb extracted from layout, bias schematic"
set xlabel "differential input from balance (uV)"
set ylabel "output current / IQ, push positive"
set grid
set key right center
set xrange [-3000:3000]
set xzeroaxis

plot data using 2:3 with lines linewidth 2 title "OUTP", \
     data using 2:4 with lines linewidth 2 title "OUTN"
