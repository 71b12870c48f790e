array colours[6] = ["#b8322a", "#1f5fa8", "#2e8b57", "#d98c00", "#8a4fbf", "#7f7f7f"]
set title "Output noise density, 10 nA, range L, tt, extracted"
set logscale xy
set xrange [10:1e5]
set format x "%.0s %cHz"
set format y "%.0s %cV"
set xlabel "Frequency"
set ylabel "Noise density (per sqrt(Hz))"
set grid xtics mxtics ytics lc rgb "#e0e0e0"
set key top right box opaque
set key autotitle columnheader
set bmargin 6
set rmargin 5

noise = sprintf("%s/noise.dat", data)
plot noise using 1:2 with lines lw 3 lc rgb "black", \
     for [i=1:columns] noise using 1:(column(i + 2)) with lines lw 1.5 lc rgb colours[(i - 1) % 6 + 1] title columnheader(i + 2)
