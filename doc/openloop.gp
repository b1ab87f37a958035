# ==============================================================================
# openloop.gp: open-loop gain and phase, PNG from the openloop bench
# ==============================================================================

# Generates doc/openloop.png from openloop_ac.dat (frequency in Hz, gain in
# dB, phase in degrees), with unity_mhz, phase_deg and gain_db from the run log.

if (!exists("data"))      data      = "build/plots/tt/spec/openloop/tt/openloop_ac.dat"
if (!exists("out"))       out       = "doc/openloop.png"
if (!exists("unity_mhz")) unity_mhz = 1
if (!exists("phase_deg")) phase_deg = 0
if (!exists("gain_db"))   gain_db   = 0
unity = real(unity_mhz)*1e6

set terminal png size 640,400 font ",9"
set output out
set multiplot layout 2,1 title noenhanced \
    "Open-loop differential response, openloop bench, tt, 1 pF per output\n\
ota and cmfb extracted from layout, bias schematic"

set logscale x
set format x "10^{%T}"
set xrange [10:1e9]
set grid
set key off
set lmargin 10
set arrow 1 from unity, graph 0 to unity, graph 1 nohead linecolor rgb "gray40"

set ylabel "gain (dB)"
set format x ""
set label 1 sprintf("DC %.1f dB", real(gain_db)) at graph 0.03, graph 0.15
set label 2 sprintf("unity gain %.1f MHz", real(unity_mhz)) at unity, graph 0.85 right offset -1,0
plot data using 1:2 with lines linewidth 2

unset label 1
unset label 2
set ylabel "phase (deg)"
set xlabel "frequency (Hz)"
set format x "10^{%T}"
set label 3 sprintf("%.1f deg at unity gain", real(phase_deg)) at unity, graph 0.2 right offset -1,0
plot data using 1:3 with lines linewidth 2

unset multiplot
