set terminal pngcairo noenhanced size 1000,600 font "DejaVu Sans,10"
set output output
set title sprintf("Current into in0 against its voltage, %s (vdd %.2f V), extracted core", corner, vdd) font ",12"
set grid
set xlabel "in0 voltage (V)"
set ylabel "current into in0 (nA)"
set xrange [0:vdd]
set yrange [-6:6]
set key at first 0.98 * vdd, first -2.2 right top box opaque
plot data skip 1 using 2:3 with lines lw 2 lc rgb "#0060ad" title "selected, in1 to in3 at 0 V", \
     data skip 1 using 2:4 with lines lw 2 lc rgb "#2e8b57" title "unselected, in1 and in2 swept along, selected in3 at 0 V", \
     data skip 1 using 2:5 with lines lw 2 lc rgb "#e08000" title "unselected, in1 and in2 swept along, selected in3 at vdd", \
     data skip 1 using 2:6 with lines lw 2 lc rgb "#dd181f" title "powered down, every pin swept along", \
     5 with lines dt 2 lc rgb "#606060" title "limit, 5 nA", \
     -5 with lines dt 2 lc rgb "#606060" notitle
