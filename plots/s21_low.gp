# Forward gain plot at low gain: S21 at every corner, lowgain high
# gnuplot -e "data='build/plots'; corners='tt ss_hot'; run='...'; out='doc/plots/s21_low.png'" plots/s21_low.gp
load "plots/style.gp"

# Axes and title
set title "Thurn forward gain S21, low gain (50 ohm ports, mixer load)\n".run
set xlabel "Frequency (GHz)"
set ylabel "S21 (dB)"
set xrange [3:9]
set xtics 1
set mxtics 2
set key top right

# Mark 5.9 GHz, where the gain step (12 to 18 dB under high gain) is taken
set arrow 2 from 5.9, graph 0 to 5.9, graph 1 nohead ls 10 back
set label 1 "gain step at 5.9 GHz: 12 to 18 dB under high gain" at graph 0.01, graph 0.05 front

# Plot S21 at each corner
plot for [i=1:ncorners] cfile("sp_low", i) using ($1/1e9):2 with lines ls i title ctitle(i)
