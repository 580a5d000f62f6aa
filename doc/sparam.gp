# S-parameter plot

set terminal pngcairo size 720,760 font "sans,10" noenhanced
set output output
set datafile commentschars "#"
set logscale x
set xrange [0.1:20]
set grid
set key outside right top
set lmargin at screen 0.1
set rmargin at screen 0.78
set multiplot layout 3,1

# Gain
set ylabel "S21 (dB)"
set format x ""
set yrange [-30:25]
set key title "corner"
plot for [i=1:words(corners)] data index (i - 1) using 1:2 with lines linecolor i linewidth 1.5 \
    title word(corners, i)

# Group delay, read only below the lines' cut-off
set ylabel "Group delay (ps)"
set yrange [0:400]
unset key
plot for [i=1:words(corners)] data index (i - 1) using 1:5 with lines linecolor i linewidth 1.5 \
    title word(corners, i)
set key outside right top

# Match, S11 solid and S22 dashed
set xlabel "Frequency (GHz)"
set format x "%g"
set ylabel "S11 and S22 (dB)"
set yrange [-40:0]
set key title "port"
plot for [i=1:words(corners)] data index (i - 1) using 1:3 with lines linecolor i linewidth 1.5 \
        title (i == 1 ? "S11" : ""), \
    for [i=1:words(corners)] data index (i - 1) using 1:4 with lines linecolor i dashtype 2 \
        linewidth 1.5 title (i == 1 ? "S22" : "")
unset multiplot
