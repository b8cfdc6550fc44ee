# Third-order intercept plot: fundamental and IM3 against input power
# Inputs, set with -e before the script:
#   data   data file: column 1 input power per tone (dBm), column 2 fundamental out (dBm),
#          column 3 third-order product out (dBm), rising input power
#   out    the PNG to write
#   nfit   (optional, default 3) how many of the lowest-power points set the slope-1 and slope-3 lines
#   source (optional) what made the data, for the title, e.g. 'model, tt'
#   run    the run that made the data, for the title
# A first line of column names is skipped; lines starting with # too.
# The intercept is where the fitted lines meet: IIP3 = (G - C3) / 2, with fundamental = Pin + G
# and IM3 = 3 Pin + C3 over the first nfit points.
# gnuplot -e "data='build/plots/im3_tt.dat'; out='doc/plots/im3.png'" plots/im3.gp
# For a datasheet PNG, pass it through pngquant 64 as make plots does.

if (!exists("data") || !exists("out") || !exists("run")) {
    print "im3.gp: set data, out and run with -e"
    exit status 1
}
if (!exists("nfit")) nfit = 3
if (!exists("source")) source = ""

# Gain and IM3 offset from the lowest-power points (n counts numeric rows only)
first(expr) = (valid(1) ? (n = n + 1, n <= nfit ? expr : NaN) : NaN)
n = 0
stats data using (first($2 - $1)) name "G" nooutput
n = 0
stats data using (first($3 - 3*$1)) name "C3" nooutput
stats data using 1 name "PIN" nooutput
if (G_records < nfit) {
    print sprintf("im3.gp: %s holds %d points, fewer than nfit = %d", data, G_records, nfit)
    exit status 1
}
gain = G_mean
c3 = C3_mean
iip3 = (gain - c3) / 2
oip3 = iip3 + gain

set encoding utf8
set terminal pngcairo size 800,500 font "DejaVu Sans,11" noenhanced
set output out
set grid xtics ytics lc rgb "#d8d8d8" lw 1
set key box opaque samplen 2 top left

# Axes and title, reaching past the intercept
set title (source eq "" ? "Thurn two-tone test: fundamental and IM3 against input power" : "Thurn two-tone test: fundamental and IM3 against input power, ".source)."\n".run
set xlabel "Input power per tone (dBm)"
set ylabel "Output power per tone (dBm)"
xlo = PIN_min
xhi = (iip3 + 5 > PIN_max ? iip3 + 5 : PIN_max)
set xrange [xlo:xhi]

# Intercept
set arrow 1 from iip3, graph 0 to iip3, first oip3 nohead lc rgb "#505050" lw 1 dt 3
set label 1 sprintf("IIP3 = %.1f dBm, OIP3 = %.1f dBm", iip3, oip3) at iip3, oip3 offset -1, 1 right front
set label 2 "limit: IIP3 ≥ -10 dBm" at -10, graph 0.06 offset -0.5, 0 right front
set arrow 2 from -10, graph 0 to -10, graph 1 nohead lc rgb "#000000" lw 1.5 dt 2 front

# Simulated points and the fitted lines
plot data using 1:2 with linespoints lc rgb "#000000" lw 2 pt 7 ps 0.6 title "fundamental", \
     data using 1:3 with linespoints lc rgb "#c00000" lw 2 pt 5 ps 0.6 title "IM3", \
     x + gain with lines lc rgb "#000000" lw 1 dt 2 title "slope 1", \
     3*x + c3 with lines lc rgb "#c00000" lw 1 dt 2 title "slope 3"
