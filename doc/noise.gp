# Noise figure plot

set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output output
set xlabel "Frequency (GHz)"
set ylabel "Noise figure (dB)"
set grid
set key inside left top title "corner"
plot for [i=1:words(corners)] data index (i - 1) using 1:2 with lines linecolor i linewidth 1.5 \
    title word(corners, i)
