# Stability plot: Rollett K and B1 at every corner
# gnuplot -e "data='build/plots'; corners='tt ss_hot'; out='doc/plots/stability.png'" plots/stability.gp
load "plots/style.gp"

# Two panels on one frequency axis
set multiplot title "Thurn stability, high gain: Rollett K and B1, 0.1-20 GHz (50 ohm ports)\n".run
set logscale x
set xrange [0.1:20]
set mxtics 10
set lmargin 11
set rmargin 3

# K on a log axis, limit K > 1
set origin 0, 0.49
set size 1, 0.44
set tmargin 0.5
set bmargin 0.5
set format x ""
unset xlabel
set ylabel "Rollett K"
set logscale y
set format y "%.0e"
# lower end a decade under the limit, or under the least K
kmin = 0.1
do for [i=1:ncorners] {
    stats cfile("stab", i) using 2 name "KS" nooutput
    kmin = (KS_min / 2 < kmin ? KS_min / 2 : kmin)
}
set yrange [kmin:*]
set key top right
set arrow 1 from graph 0, first 1 to graph 1, first 1 nohead ls 9 front
set label 1 "limit: K > 1" at graph 0.02, first 1 offset 0, 0.7 front
plot for [i=1:ncorners] cfile("stab", i) using ($1/1e9):2 with lines ls i title ctitle(i)

# B1 on a linear axis, limit B1 > 0
set origin 0, 0
set size 1, 0.47
set tmargin 0.5
set bmargin 3.5
set format x "%g"
set xlabel "Frequency (GHz)"
set ylabel "B1"
unset logscale y
set format y "%.1f"
set yrange [*<-0.2:1.6<*]
unset key
set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead ls 9 front
set label 1 "limit: B1 > 0" at graph 0.02, first 0 offset 0, 0.7 front
plot for [i=1:ncorners] cfile("stab", i) using ($1/1e9):3 with lines ls i title ctitle(i)
unset multiplot
