# Cell Gm plot

set terminal pngcairo size 720,560 font "sans,10" noenhanced
set output output

# Fitted delay from the pole's row
stats data index 1 using 3 nooutput
delay = STATS_min

set logscale x
set xrange [0.1:50]
set grid
set key outside right top
set lmargin at screen 0.1
set rmargin at screen 0.68
set multiplot layout 2,1

# Magnitude
set ylabel "|Gm| (mS)"
set format x ""
plot data index 0 using 1:2 with lines linecolor 1 linewidth 1.5 title "peaked, slow", \
    data index 0 using 1:3 with lines linecolor 2 linewidth 1.5 title "plain, slow"

# Plain cascode's phase, and the same with the fitted delay removed
set xlabel "Frequency (GHz)"
set format x "%g"
set ylabel "Phase of plain Gm (degrees)"
set yrange [-180:0]
set arrow from 0.1,-45 to 50,-45 nohead dashtype 3 linecolor "gray40"
plot data index 0 using 1:4 with lines linecolor 2 linewidth 1.5 title "plain, slow", \
    data index 0 using 1:5 with lines linecolor 2 dashtype 2 linewidth 1.5 \
        title sprintf("plain, slow, less %.2f ps", delay), \
    data index 1 using 1:2 with points linecolor 2 pointtype 6 pointsize 2 linewidth 2 \
        title "pole"
unset multiplot
