set terminal pngcairo noenhanced size 1000,700 font "DejaVu Sans,10"
set output output
set multiplot layout 2,1 title sprintf("Buffer loop gain and phase with 2 pF, Middlebrook probe at fb, %s, extracted core", corner) font ",12"
set grid
set logscale x
set format x "10^{%L}"
set xrange [1e3:1e10]
set key top right

# GAIN
set termoption enhanced
unset xlabel
set ylabel "loop gain (dB)"
set yrange [-80:80]
set title sprintf("unity gain at %.2f MHz (0.15 V) and %.2f MHz (0.40 V), gain margin %.1f dB and %.1f dB", \
    fu_low_mhz, fu_high_mhz, gm_low_db, gm_high_db) noenhanced
plot data skip 1 using 1:2 with lines lw 2 lc rgb "#0060ad" title "in at 0.15 V" noenhanced, \
     data skip 1 using 1:4 with lines lw 2 lc rgb "#dd181f" title "in at 0.40 V" noenhanced, \
     0 with lines dt 2 lc rgb "#606060" notitle

# PHASE
set xlabel "frequency (Hz)"
set ylabel "loop phase (deg)"
set yrange [-720:0]
set ytics 90
set title sprintf("phase margin %.1f deg (0.15 V) and %.1f deg (0.40 V)", pm_low, pm_high) noenhanced
plot data skip 1 using 1:3 with lines lw 2 lc rgb "#0060ad" title "in at 0.15 V" noenhanced, \
     data skip 1 using 1:5 with lines lw 2 lc rgb "#dd181f" title "in at 0.40 V" noenhanced, \
     -180 with lines dt 2 lc rgb "#606060" notitle
unset multiplot
