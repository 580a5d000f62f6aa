# Compression plot

set terminal pngcairo size 640,440 font "sans,10" noenhanced
set output output
set xlabel "Available input power at 1 GHz (dBm)"
set ylabel "Output power at 1 GHz (dBm)"
set grid
set key inside left top title "corner, at 1.62 V"
count = words(corners)

# Steps, then each corner's 1 dB point from the last block
plot for [i=1:count] data index (i - 1) using 1:2 with linespoints linecolor i pointtype 7 \
        pointsize 0.6 linewidth 1.5 title word(corners, i), \
    for [i=1:count] data index count every ::(i - 1)::(i - 1) using 1:2 with points \
        linecolor i pointtype 6 pointsize 2.5 linewidth 2 \
        title (i == 1 ? "1 dB point" : "")
