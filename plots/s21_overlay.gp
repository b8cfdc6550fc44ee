# S21 overlay: the model against the transistors
# Inputs, set with -e before the script:
#   model  data file of the Verilog-A model's run: column 1 frequency (Hz), column 2 S21 (dB)
#   trans  data file of the extracted transistors' run, the same two columns
#   out    the PNG to write
#   corner (optional) the corner's name for the title, e.g. 'tt (1.2 V, 27 C)'
#   run    the run that made the data, for the title
# A first line of column names (wrdata with wr_vecnames) is skipped; lines starting with # too.
# gnuplot -e "model='build/plots/model_tt.dat'; trans='build/plots/sp_tt.dat'; out='doc/plots/s21_model.png'" plots/s21_overlay.gp
# For a datasheet PNG, pass it through pngquant 64 as make plots does.

if (!exists("model") || !exists("trans") || !exists("out") || !exists("run")) {
    print "s21_overlay.gp: set model, trans, out and run with -e"
    exit status 1
}
if (!exists("corner")) corner = ""

set encoding utf8
set terminal pngcairo size 800,500 font "DejaVu Sans,11" noenhanced
set output out
set grid xtics ytics lc rgb "#d8d8d8" lw 1
set key box opaque samplen 2 top right

# Axes and title
set title (corner eq "" ? "Thurn S21: model against transistors" : "Thurn S21: model against transistors, ".corner)."\n".run
set xlabel "Frequency (GHz)"
set ylabel "S21 (dB)"
set mxtics 2

# Marker at 5.9 GHz, where the model must hold within 0.5 dB
set arrow 1 from 5.9, graph 0 to 5.9, graph 1 nohead lc rgb "#505050" lw 1 dt 3 back
set label 1 "5.9 GHz" at 5.9, graph 0.04 offset 0.5, 0 front

# Transistors solid, model dashed
plot trans using ($1/1e9):2 with lines lc rgb "#000000" lw 2 title "extracted transistors", \
     model using ($1/1e9):2 with lines lc rgb "#c00000" lw 2 dt 2 title "Verilog-A model"
