# ============================================================================
# training.gp    margin against CTLE code and the threshold walk
# ============================================================================
# gnuplot -e "folder='FOLDER'; out='doc/img/training_tt.png'; label='...'" doc/plots/training.gp
set terminal pngcairo size 900,420 font ",10" noenhanced
set output out
set datafile separator ","
set multiplot layout 1,2 title label

# margin of each CTLE code
set title "eye search"
set xlabel "CTLE code"
set ylabel "margin (DAC codes, narrower side)"
set xrange [-0.5:7.5]
set xtics 1
set grid
set style fill solid 0.6
unset key
plot folder."/training_margin.csv" every ::1 using 1:6 with boxes lc rgb "#1f4e9c"

# threshold walk of phase 0
set title "threshold walk, phase 0"
set xlabel "time (us)"
set ylabel "threshold (mV, nominal curve)"
set autoscale x
set xtics auto
set key bottom right
plot folder."/training_walk.csv" every ::1 using 1:9 with steps lc rgb "#b2182b" title "upper", \
     ""                          every ::1 using 1:8 with steps lc rgb "#333333" title "middle", \
     ""                          every ::1 using 1:7 with steps lc rgb "#2166ac" title "lower"
unset multiplot
