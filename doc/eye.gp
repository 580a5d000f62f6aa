# Model eye plot

# Draw with the plain png terminal, because a hundred antialiased traces made a PNG of about 150 kB
set terminal png size 720,360 font "sans,9" noenhanced
set output output
set datafile commentschars "#"
set grid
set xrange [0:250]
set xlabel "Time in two bits (ps)"
set ylabel "Output (mV)"
set multiplot layout 1,words(corners)

# One panel a corner, every trace of the PRBS's second pattern
do for [i=1:words(corners)] {
    set title "model, ".word(corners, i).", 8 Gb/s, 100 mVpp in"
    plot data index (i - 1) using 1:2 with lines linecolor i linewidth 0.5 notitle
}
unset multiplot
