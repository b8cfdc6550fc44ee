# Input match plot: S11 at every corner
# gnuplot -e "data='build/plots'; corners='tt ss_hot'; out='doc/plots/s11.png'" plots/s11.gp
load "plots/style.gp"

# Axes and title
set title "Thurn input match S11, high gain (50 ohm ports, board's Lg)\n".run
set xlabel "Frequency (GHz)"
set ylabel "S11 (dB)"
set xrange [3:9]
set xtics 1
set mxtics 2
set yrange [*<-12:0]
set key bottom right

# Limit: -8 dB or less over 5.85 to 5.925 GHz (shaded band)
set object 1 rect from 5.85, graph 0 to 5.925, graph 1 fc rgb "#c8c8c8" fs solid 1.0 noborder behind
set arrow 1 from graph 0, first -8 to graph 1, first -8 nohead ls 9 front
set label 1 "limit: S11 ≤ -8 dB over 5.85-5.925 GHz (shaded)" at graph 0.02, first -8 offset 0, 0.7 front

# S11 at each corner
plot for [i=1:ncorners] cfile("sp", i) using ($1/1e9):3 with lines ls i title ctitle(i)
