# Model against transistors plot

set terminal pngcairo size 720,560 font "sans,10" noenhanced
set output output
set datafile commentschars "#"
set logscale x
set xrange [0.1:20]
set grid
set key outside right top
set lmargin at screen 0.1
set rmargin at screen 0.78
set multiplot layout 2,1

# Model lines over transistor points
set ylabel "S21 (dB)"
set format x ""
set yrange [-30:25]
set key title "corner"
plot for [i=1:words(corners)] data index (i - 1) using 1:2 with lines linecolor i linewidth 1.5 \
        title word(corners, i), \
    for [i=1:words(corners)] data index (i - 1) every 8 using 1:3 with points linecolor i \
        pointtype 6 pointsize 0.7 title (i == 1 ? "transistors" : "")

# Difference
set xlabel "Frequency (GHz)"
set format x "%g"
set ylabel "Model - transistors (dB)"
set yrange [-3:3]
unset key
plot for [i=1:words(corners)] data index (i - 1) using 1:4 with lines linecolor i linewidth 1.5
unset multiplot
