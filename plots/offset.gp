set terminal pngcairo noenhanced size 800,500 font "DejaVu Sans,10"
set output output
set title sprintf("Buffer input offset, %d mismatch samples, %s, extracted core\nmean %.2f mV, sigma %.2f mV", count, corner, mean, sigma) font ",12"
set grid ytics
set xlabel "offset (mV)"
set ylabel "samples"
width = 0.25
bin(x) = width * (floor(x / width) + 0.5)
stats data using 1 nooutput
reach = 4 * sigma
reach = abs(STATS_min) > reach ? abs(STATS_min) : reach
reach = abs(STATS_max) > reach ? abs(STATS_max) : reach
limit = ceil(reach / width + 0.5) * width
set xrange [-limit:limit]
set yrange [0:*]
set offsets 0, 0, 1, 0
set ytics 1
set boxwidth width
set style fill solid 0.6 border lc rgb "#0060ad"
plot data using (bin($1)):(1.0) smooth frequency with boxes lc rgb "#0060ad" notitle
