# Plot style shared by the datasheet's plots
# Set before loading: data (folder of NAME_CORNER.dat), corners (names, space-separated),
# out (the PNG to write), run (the run that made the data, for the title).

# Stop when the run is not named: every plot's title carries it
if (!exists("run") || run eq "") { print "plots: run is not set"; exit status 1 }

# Terminal: about 800 x 500, plain text (corner names hold underscores)
set encoding utf8
set terminal pngcairo size 800,500 font "DejaVu Sans,11" noenhanced
set output out

# Grid, border and key
set grid xtics ytics mxtics lc rgb "#d8d8d8" lw 1
set border lw 1
set key box opaque samplen 2 spacing 1.1

# Corner lines: dark colours that hold on white, the first four the sign-off corners
set style line 1 lc rgb "#000000" lw 2
set style line 2 lc rgb "#c00000" lw 2
set style line 3 lc rgb "#0047b3" lw 2
set style line 4 lc rgb "#007a00" lw 2
set style line 5 lc rgb "#8a4b00" lw 2
set style line 6 lc rgb "#7a1fa2" lw 2
set style line 7 lc rgb "#00707a" lw 2
set style line 8 lc rgb "#606060" lw 2
# Limits
set style line 9 lc rgb "#000000" lw 1.5 dt 2
# Marker of the limit's frequency
set style line 10 lc rgb "#505050" lw 1 dt 3

# A corner's file and its key title (written by plots/collect.tcl beside the data)
ncorners = words(corners)
cfile(kind, i) = sprintf("%s/%s_%s.dat", data, kind, word(corners, i))
ctitle(i) = system(sprintf("cat '%s/corner_%s.txt'", data, word(corners, i)))
