set title "scarlet_cone OUT against photocurrent, tt, extracted and schematic"
set xlabel "Photocurrent"
set ylabel "OUT (V)"
set logscale x
set format x "%.0s %cA"
set xrange [1e-9:1e-6]
set grid xtics mxtics ytics lc rgb "#e0e0e0"
set key top left box opaque
set bmargin 7

file(view, corner, range) = sprintf("%s/dc_%s_%s_%s.dat", data, view, corner, range)
first(c) = c eq word(corners, 1)

plot for [c in corners] file("extracted", c, "l") using 1:2 with lines lw 1 lc rgb "#a0a0a0" \
        title (first(c) ? "other corners, extracted" : ""), \
     for [c in corners] file("extracted", c, "h") using 1:2 with lines lw 1 lc rgb "#a0a0a0" notitle, \
     file("extracted", "tt", "l") using 1:2 with lines lw 2.5 lc rgb "#1f5fa8" title "range L, extracted", \
     file("schematic", "tt", "l") using 1:2 with lines lw 1.5 dt 2 lc rgb "#7fb2e5" title "range L, schematic", \
     file("extracted", "tt", "h") using 1:2 with lines lw 2.5 lc rgb "#b8322a" title "range H, extracted", \
     file("schematic", "tt", "h") using 1:2 with lines lw 1.5 dt 2 lc rgb "#f08c80" title "range H, schematic"
