# ============================================================================
# channel_loss.gp    SDD21 of the 7 dB and 9 dB bench channels
# ============================================================================
set terminal pngcairo size 640,400 font ",10" noenhanced
set output "doc/img/channel_loss.png"
set datafile separator ","
set logscale x
set xrange [5e7:2e10]
set yrange [-40:0]
set grid
set xlabel "frequency (Hz)"
set ylabel "SDD21 (dB)"
set key bottom left
set title "Bench channels without pads (rxbench channel)"
plot "build/channel/channel_7db_loss.csv" every ::1 using 1:2 with lines lw 2 title "7 dB channel", \
     "build/channel/channel_9db_loss.csv" every ::1 using 1:2 with lines lw 2 title "9 dB channel"
