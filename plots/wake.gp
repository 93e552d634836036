set terminal pngcairo noenhanced size 1000,700 font "DejaVu Sans,10"
set output output
set multiplot layout 2,2 title sprintf("Wake-up from power-down into 2 pF, %s, extracted core", corner_list) font ",12"
set grid
set xrange [-0.2:2]
set key bottom right
colors = "#0060ad #dd181f #2e8b57"
band = 0.1

# OUTPUT
set ylabel "out (V)"
unset xlabel
set yrange [-0.02:0.45]
set title "en rises with in0 selected at 0.15 V"
plot for [i=1:words(files)] word(files, i) skip 1 using (($1 - 1e-6) * 1e6):2 \
     with lines lw 2 lc rgb word(colors, i) title word(corners, i)
set title "en rises with in3 selected at 0.40 V"
plot for [i=1:words(files)] word(files, i) skip 1 using (($1 - 10e-6) * 1e6):2 \
     with lines lw 2 lc rgb word(colors, i) title word(corners, i)

# ERROR AGAINST THE 0.1% BAND
set xlabel "time after en rises (us)"
set ylabel "out / final - 1 (%)"
set yrange [-0.5:0.5]
set key top right
set title "0.15 V: error against 0.1% of the final output"
plot for [i=1:words(files)] word(files, i) skip 1 using (($1 - 1e-6) * 1e6):(($2 / real(word(final_low, i)) - 1) * 100) \
     with lines lw 2 lc rgb word(colors, i) title sprintf("%s, %.2f us", word(corners, i), real(word(wake_low, i))), \
     band with lines dt 2 lc rgb "#606060" title "0.1% band", \
     -band with lines dt 2 lc rgb "#606060" notitle
set title "0.40 V: error against 0.1% of the final output"
plot for [i=1:words(files)] word(files, i) skip 1 using (($1 - 10e-6) * 1e6):(($2 / real(word(final_high, i)) - 1) * 100) \
     with lines lw 2 lc rgb word(colors, i) title sprintf("%s, %.2f us", word(corners, i), real(word(wake_high, i))), \
     band with lines dt 2 lc rgb "#606060" title "0.1% band", \
     -band with lines dt 2 lc rgb "#606060" notitle
unset multiplot
