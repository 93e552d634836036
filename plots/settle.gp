set terminal pngcairo noenhanced size 1000,700 font "DejaVu Sans,10"
set output output
set multiplot layout 2,2 title sprintf("Settling after a channel switch into 2 pF, %s, extracted core", corner) font ",12"
set grid
set xrange [-0.2:2]
band = 0.25    # 0.1% of the 0.25 V step, in mV

# OUTPUT
set ylabel "out (V)"
unset xlabel
set yrange [0.1:0.45]
set title "up, in0 at 0.15 V to in1 at 0.40 V"
plot data skip 1 using (($1 - 5e-6) * 1e6):2 with lines lw 2 lc rgb "#0060ad" notitle
set title "down, in1 at 0.40 V to in0 at 0.15 V"
plot data skip 1 using (($1 - 10e-6) * 1e6):2 with lines lw 2 lc rgb "#0060ad" notitle

# ERROR AGAINST THE 0.1% BAND
set xlabel "time after the sel0 edge (us)"
set ylabel "out - final (mV)"
set yrange [-1:1]
set title sprintf("up: within 0.1%% after %.2f us", t_up)
set arrow 1 from t_up, graph 0 to t_up, graph 1 nohead dt 2 lc rgb "#606060"
plot data skip 1 using (($1 - 5e-6) * 1e6):(($2 - final_up) * 1e3) with lines lw 2 lc rgb "#0060ad" notitle, \
     band with lines dt 2 lc rgb "#dd181f" title "0.1% band", \
     -band with lines dt 2 lc rgb "#dd181f" notitle
set title sprintf("down: within 0.1%% after %.2f us", t_down)
set arrow 1 from t_down, graph 0 to t_down, graph 1 nohead dt 2 lc rgb "#606060"
plot data skip 1 using (($1 - 10e-6) * 1e6):(($2 - final_down) * 1e3) with lines lw 2 lc rgb "#0060ad" notitle, \
     band with lines dt 2 lc rgb "#dd181f" title "0.1% band", \
     -band with lines dt 2 lc rgb "#dd181f" notitle
unset multiplot
