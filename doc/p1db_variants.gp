# Compression plot of the drain line variants

set terminal pngcairo size 640,440 font "sans,10" noenhanced
set output output
set xlabel "Available input power at 1 GHz (dBm)"
set ylabel "Output power at 1 GHz (dBm)"
set grid
set key inside left top title "drain line, slow, 1.62 V"
count = words(variants)

# Steps of each variant, then its 1 dB point from the file's last block
plot for [i=1:count] word(data, i) index 0 using 1:2 with linespoints linecolor i pointtype 7 \
        pointsize 0.6 linewidth 1.5 title word(variants, i), \
    for [i=1:count] word(data, i) index 1 using 1:2 with points linecolor i pointtype 6 \
        pointsize 2.5 linewidth 2 title (i == 1 ? "1 dB point" : "")
