# ============================================================================
# bathtub.gp    estimated error rate against sampling offset
# ============================================================================
# gnuplot -e "folder='FOLDER'; out='doc/img/bathtub_tt.png'; label='...'" doc/plots/bathtub.gp
set terminal pngcairo size 640,420 font ",10" noenhanced
set output out
set datafile separator ","
set grid
set xlabel "sampling offset (ps)"
set ylabel "log10 of the estimated error rate"
set yrange [-30:0]
set title label
set key below
plot folder."/bathtub_7db.csv" every ::1 using 1:2 with lines lw 2 lc rgb "#1f4e9c" title "7 dB channel, nominal slicers", \
     folder."/bathtub_9db.csv" every ::1 using 1:2 with lines lw 2 lc rgb "#b2182b" title "9 dB channel, mismatch sample", \
     -12 with lines dt 2 lc rgb "#555555" title "1e-12"
