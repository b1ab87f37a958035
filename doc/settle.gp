# ==============================================================================
# settle.gp: settling in both gains, PNG from the settle bench
# ==============================================================================

# Generates doc/settle.png from settle_wave.dat and settle_wave_gain1.dat
# (time, time from the column step in ns, differential output in V), with
# each gain's final value and error from the run log.

if (!exists("data"))           data           = "build/plots/tt/spec/settle/tt/settle_wave.dat"
if (!exists("data_gain1"))     data_gain1     = "build/plots/tt/spec/settle/tt/settle_wave_gain1.dat"
if (!exists("out"))            out            = "doc/settle.png"
if (!exists("final"))          final          = 1.6
if (!exists("final_gain1"))    final_gain1    = 1.0
if (!exists("error_mv"))       error_mv       = 0
if (!exists("error_gain1_mv")) error_gain1_mv = 0
final = real(final)
final_gain1 = real(final_gain1)

set terminal png size 640,400 font ",9" noenhanced
set output out
set multiplot layout 1,2 title noenhanced \
    "Differential output, 0.4 V column step in gain 4 and 1.0 V in gain 1, settle bench, tt\n\
ota and cmfb extracted from layout, other leaves schematic"

# whole step
set xlabel "time from the column step (ns)"
set ylabel "OUTP - OUTN (V)"
set grid
set key bottom right
set xrange [-100:2100]
set arrow 1 from 300, graph 0 to 300, graph 1 nohead linecolor rgb "gray40"
plot data using 2:3 with lines linewidth 2 title "gain 4", \
     data_gain1 using 2:3 with lines linewidth 2 title "gain 1"

# band at 300 ns
unset arrow 1
set key top right
set xlabel "time from the column step (ns)"
set ylabel "output - value at 2 us (mV)"
set xrange [150:600]
set yrange [-5:5]
set arrow 2 from 300, graph 0 to 300, graph 1 nohead linecolor rgb "gray40"
set label 1 sprintf("300 ns: %.3f mV (gain 4), %.3f mV (gain 1)", \
    real(error_mv), real(error_gain1_mv)) at 160, -4
plot data using 2:(($3 - final)*1000) with lines linewidth 2 title "gain 4", \
     data_gain1 using 2:(($3 - final_gain1)*1000) with lines linewidth 2 title "gain 1", \
     1.5 with lines linecolor rgb "black" title "+/-1.5 mV", \
     -1.5 with lines linecolor rgb "black" notitle

unset multiplot
