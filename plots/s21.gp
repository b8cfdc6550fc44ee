# Forward gain plot: S21 at every corner
# gnuplot -e "data='build/plots'; corners='tt ss_hot'; out='doc/plots/s21.png'" plots/s21.gp
load "plots/style.gp"

# Axes and title
set title "Thurn forward gain S21, high gain (50 ohm ports, mixer load)\n".run
set xlabel "Frequency (GHz)"
set ylabel "S21 (dB)"
set xrange [3:9]
set xtics 1
set mxtics 2
set yrange [*<0:*]
set key top right

# Limit: 10 dB or more at 5.9 GHz
set arrow 1 from graph 0, first 10 to graph 1, first 10 nohead ls 9 front
set arrow 2 from 5.9, graph 0 to 5.9, graph 1 nohead ls 10 back
set label 1 "limit: ≥ 10 dB at 5.9 GHz" at graph 0.01, first 10 offset 0, 0.7 front

# S21 at each corner
plot for [i=1:ncorners] cfile("sp", i) using ($1/1e9):2 with lines ls i title ctitle(i)
