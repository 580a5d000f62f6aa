# Low-frequency response plot

set terminal pngcairo size 720,400 font "sans,10" noenhanced
set output output
set logscale x
set xrange [1e-5:20]
set format x "%g"
set xlabel "Frequency (GHz)"
set ylabel "S21 (dB)"
set yrange [-10:25]
set grid
set key inside left bottom title "corner"
plot for [i=1:words(corners)] data index (i - 1) using 1:2 with lines linecolor i linewidth 1.5 \
    title word(corners, i)
