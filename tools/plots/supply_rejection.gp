array colours[5] = ["#1f5fa8", "#7fb2e5", "#0b2d55", "#d98c00", "#b8322a"]
set title "Supply rejection, 10 nA, range L, extracted"
set logscale x
set xrange [100:1e6]
set yrange [0:0.6]
set format x "%.0s %cHz"
set xlabel "Ripple frequency"
set ylabel "Contrast imitated (% per mV of ripple)"
set grid xtics mxtics ytics lc rgb "#e0e0e0"
set key top left box opaque
set key autotitle columnheader
set bmargin 6
set rmargin 5

supply = sprintf("%s/supply_rejection.dat", data)
plot 0.5 with lines lw 1 dt 2 lc rgb "black" title "aim", \
     for [i=1:5] supply using 1:(column(i + 1)) with lines lw 2 lc rgb colours[i] title columnheader(i + 1)
