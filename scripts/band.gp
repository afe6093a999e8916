# SNDR and SFDR after correction across the band at three corners, from the tables of make band
#   gnuplot -c scripts/band.gp TONE_TABLE TWOTONE_TABLE PNG LEVEL_DBFS RUN

tone = ARG1
twotone = ARG2
level = real(ARG4)
corners = "tt slow_cold fast_hot"
set terminal pngcairo size 760,560 font "sans,9" noenhanced
set output ARG3
set title sprintf("Transistors, fast mode, 256 samples, after correction: one tone, and two tones together, at %s dBFS (%s)", ARG4, ARG5)
set xlabel "Input frequency (MHz)"
set ylabel "dB"
set grid
set key outside below center horizontal maxcols 3 width 2
set bmargin 11
set xrange [0:6.25]

# Columns as scripts/band.tcl writes them: tone 1 MHz, 2 level, 3 rate, 4 SNDR, 5 SFDR,
# 8 corner; two tones 1 and 2 MHz, 3 level, 4 rate, 5 SNDR, 13 corner. Two tones are
# drawn at the middle of their pair.
at(corner, column) = strcol(8) eq corner && abs($2 - level) < 0.01 && abs($3 - 100) < 0.01 ? column(column) : NaN
pair(corner) = strcol(13) eq corner && abs($3 - level) < 0.01 && abs($4 - 100) < 0.01 ? $5 : NaN
plot for [index = 1:3] tone using 1:(at(word(corners, index), 4)) with linespoints lc index pt 7 ps 0.8 \
         title sprintf("SNDR, one tone, %s", word(corners, index)), \
     for [index = 1:3] tone using 1:(at(word(corners, index), 5)) with linespoints lc index dt 2 pt 5 ps 0.6 \
         title sprintf("SFDR, one tone, %s", word(corners, index)), \
     for [index = 1:3] twotone using (($1 + $2) / 2):(pair(word(corners, index))) with points lc index pt 9 ps 1.4 \
         title sprintf("SNDR, two tones, %s", word(corners, index)), \
     46 with lines dt 3 lc rgb "black" title "46 dB, the specification's SNDR limit"
