file(index) = sprintf("%s/response_model_%d.dat", data, index)
extracted(index) = sprintf("%s/response_extracted_%d.dat", data, index)
labels = "'1 nA, range L' '10 nA, range L' '100 nA, range L' '1 uA, range H'"
array colours[4] = ["#7fb2e5", "#1f5fa8", "#0b2d55", "#b8322a"]

set multiplot
set logscale x
set xrange [10:1e8]
set grid xtics mxtics ytics lc rgb "#e0e0e0"
set lmargin 10
set rmargin 5

# MAGNITUDE
set title "OUT response to photocurrent modulation, model at tt, points extracted"
set size 1, 0.48
set origin 0, 0.50
set bmargin 0
set format x ""
set ylabel "Gain (dB, from 10 Hz)"
set yrange [-40:6]
set ytics -30, 10, 0
set key at graph 0.02, graph 0.04 left bottom Left reverse box opaque font ",8" spacing 0.9
plot for [i=0:3] file(i) using 1:2 with lines lw 2 lc rgb colours[i + 1] title word(labels, i + 1), \
     extracted(0) every 4 using 1:2 with points pt 7 ps 0.5 lc rgb "black" title "10 nA, range L, extracted", \
     extracted(1) every 4 using 1:2 with points pt 9 ps 0.6 lc rgb "black" title "1 uA, range H, extracted"

# PHASE
unset title
unset label
set size 1, 0.30
set origin 0, 0.20
set tmargin 0
set bmargin 1.5
set format x "%.0s %cHz"
set ylabel "Phase (deg)"
set yrange [-200:20]
set ytics -180, 45, 0
unset key
plot for [i=0:3] file(i) using 1:3 with lines lw 2 lc rgb colours[i + 1], \
     extracted(0) every 4 using 1:3 with points pt 7 ps 0.5 lc rgb "black", \
     extracted(1) every 4 using 1:3 with points pt 9 ps 0.6 lc rgb "black"
unset multiplot
