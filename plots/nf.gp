# Noise figure plot: NF at every corner
# gnuplot -e "data='build/plots'; corners='tt ss_hot'; out='doc/plots/nf.png'" plots/nf.gp
load "plots/style.gp"

# Axes and title
set title "Thurn noise figure, high gain (290 K source, 50 ohm)\n".run
set xlabel "Frequency (GHz)"
set ylabel "NF (dB)"
set xrange [3:9]
set xtics 1
set mxtics 2
set yrange [0:6<*]
set key top center

# Limits at 5.9 GHz: 3.5 dB typical, 5.0 dB at every corner
set arrow 1 from graph 0, first 3.5 to graph 1, first 3.5 nohead ls 9 front
set arrow 2 from graph 0, first 5.0 to graph 1, first 5.0 nohead ls 9 front
set arrow 3 from 5.9, graph 0 to 5.9, graph 1 nohead ls 10 back
set label 1 "limit at 5.9 GHz: 3.5 dB typical" at graph 0.02, first 3.5 offset 0, 0.7 front
set label 2 "limit at 5.9 GHz: 5.0 dB every corner" at graph 0.02, first 5.0 offset 0, 0.7 front

# NF at each corner
plot for [i=1:ncorners] cfile("nf", i) using ($1/1e9):2 with lines ls i title ctitle(i)
