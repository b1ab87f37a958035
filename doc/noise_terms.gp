# ==============================================================================
# noise_terms.gp: noise estimate terms in both gains
# ==============================================================================

# Generates doc/noise_terms.png from noise_terms.dat (corner index, the
# amplify-phase, autozero-sample, kT/C and total terms in uV in gain 4, the
# same four in gain 1, and the corner's name), which doc/plots.tcl writes
# from the noise bench.

if (!exists("data")) data = "build/plots/noise_terms.dat"
if (!exists("out"))  out  = "doc/noise_terms.png"
target = 150

set terminal png size 640,400 font ",9" noenhanced
set output out
set multiplot layout 1,2 title noenhanced \
    "Input-referred noise estimate and its terms, noise bench at each corner\n\
ota and cmfb extracted from layout, other leaves schematic, .noise estimate"
set ylabel "referred to the column (uV rms, differential)"
set grid ytics
set key top left box
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set yrange [0:600]
set xtics nomirror

set title "gain 4"
plot data using 2:xtic(10) title "amplify phase", \
     data using 3 title "autozero sample", \
     data using 4 title "kT/C", \
     data using 5 title "total" linecolor rgb "gray30", \
     target with lines linewidth 2 linecolor rgb "black" title "stretch row, 150 uV"

set title "gain 1"
unset key
plot data using 6:xtic(10), data using 7, data using 8, \
     data using 9 linecolor rgb "gray30", \
     target with lines linewidth 2 linecolor rgb "black"

unset multiplot
