labels = "'1 to 1.1 nA, range L' '90.9 to 100 nA, range L' '10 to 11 nA, range H' '909 nA to 1 uA, range H'"
array colours[4] = ["#7fb2e5", "#1f5fa8", "#f08c80", "#b8322a"]
file(source, direction, index) = sprintf("%s/step_%s_%s_%d.dat", data, source, direction, index)

set multiplot title "OUT after 10 % photocurrent steps, model at tt (solid) and extracted (dashed)"
set logscale x
set xrange [1e-8:2e-4]
set xtics ("10 ns" 1e-8, "100 ns" 1e-7, "1 us" 1e-6, "10 us" 1e-5, "100 us" 1e-4)
set yrange [-0.05:1.3]
set grid xtics mxtics ytics lc rgb "#e0e0e0"
set xlabel "Time after the edge"
set tmargin 2
set bmargin 3

set title "Step up"
set size 0.52, 0.72
set origin 0, 0.21
set ylabel "OUT change / settled change"
set key top left Left reverse box opaque font ",8" spacing 0.9
plot for [i=1:4] file("model", "up", i) using 1:2 with lines lw 2 lc rgb colours[i] title word(labels, i), \
     for [i=1:4] file("extracted", "up", i) using 1:2 with lines lw 1.5 dt 2 lc rgb colours[i] notitle

unset label
set title "Step down"
set origin 0.48, 0.21
unset ylabel
unset key
plot for [i=1:4] file("model", "down", i) using 1:2 with lines lw 2 lc rgb colours[i], \
     for [i=1:4] file("extracted", "down", i) using 1:2 with lines lw 1.5 dt 2 lc rgb colours[i]
unset multiplot
