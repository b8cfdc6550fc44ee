# Noise figure plot at low gain: NF at every corner, lowgain high
# gnuplot -e "data='build/plots'; corners='tt ss_hot'; run='...'; out='doc/plots/nf_low.png'" plots/nf_low.gp
load "plots/style.gp"

# Axes and title
set title "Thurn noise figure, low gain (290 K source, 50 ohm)\n".run
set xlabel "Frequency (GHz)"
set ylabel "NF (dB)"
set xrange [3:9]
set xtics 1
set mxtics 2
set yrange [0:16<*]
set key top center

# Draw the limit at 5.9 GHz: 14 dB at every corner
set arrow 1 from graph 0, first 14 to graph 1, first 14 nohead ls 9 front
set arrow 3 from 5.9, graph 0 to 5.9, graph 1 nohead ls 10 back
set label 1 "limit at 5.9 GHz: 14 dB every corner" at graph 0.02, first 14 offset 0, 0.7 front

# Plot NF at each corner
plot for [i=1:ncorners] cfile("nf_low", i) using ($1/1e9):2 with lines ls i title ctitle(i)
