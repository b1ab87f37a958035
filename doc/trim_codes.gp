# ==============================================================================
# trim_codes.gp: IQ against trim code at four corners
# ==============================================================================

# Generates doc/trim_codes.png from trim_iq.dat (code, then IQ in uA at tt,
# ss_cold, ss_hot and ff_hot) and trim_picks.dat (code picked by the trim
# bench, IQ at the corner), which doc/plots.tcl writes through the trim
# procedure.

if (!exists("data"))  data  = "build/plots/trim_iq.dat"
if (!exists("picks")) picks = "build/plots/trim_picks.dat"
if (!exists("out"))   out   = "doc/trim_codes.png"
nominal = 64

set terminal png size 640,400 font ",9" noenhanced
set output out
set title noenhanced "Output-stage IQ against trim code, trim_codes deck at each corner's supply and temperature\n\
ota and cmfb extracted from layout, other leaves schematic, no mismatch"
set xlabel "trim code"
set ylabel "IQ, both output stages (uA)"
set grid
set key top left opaque box
set xrange [-0.5:15.5]
set xtics 1

plot data using 1:2 with linespoints linewidth 2 pointtype 7 title "tt, 3.3 V, 27 C", \
     data using 1:3 with linespoints linewidth 2 pointtype 5 title "ss_cold, 3.0 V, -20 C", \
     data using 1:4 with linespoints linewidth 2 pointtype 9 title "ss_hot, 3.0 V, 85 C", \
     data using 1:5 with linespoints linewidth 2 pointtype 11 title "ff_hot, 3.6 V, 85 C", \
     picks using 1:2 with points pointtype 6 pointsize 2.5 linecolor rgb "black" \
         title "code picked at 3.3 V, 27 C", \
     nominal with lines linecolor rgb "black" title "nominal 64 uA", \
     nominal*1.15 with lines linecolor rgb "gray50" title "+/-15 %", \
     nominal*0.85 with lines linecolor rgb "gray50" notitle
