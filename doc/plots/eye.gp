# ============================================================================
# eye.gp    slicer-input eye of a lane run, folded on the decision instants
# ============================================================================
# gnuplot -e "data='FOLDER/eye.csv'; out='doc/img/eye_tt.png'; label='...'" doc/plots/eye.gp
set terminal pngcairo size 640,420 font ",10" noenhanced
set output out
set datafile separator ","
set xrange [-250:250]
set yrange [-260:260]
set grid
set xlabel "time from the decision instant (ps)"
set ylabel "slicer input, differential (mV)"
set title label
unset key
plot data every ::1 using 1:2 with dots lc rgb "#1f4e9c"
