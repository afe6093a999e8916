# SNDR and SFDR after correction across the band, from the table of make band
#   gnuplot -c scripts/band.gp TABLE PNG LEVEL_DBFS

table = ARG1
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output ARG2
set title sprintf("Transistors, tt, fast mode: one tone at %s dBFS over 256 samples, after correction", ARG3)
set xlabel "Input frequency (MHz)"
set ylabel "dB"
set grid
set key top right
set xrange [0:6.25]
plot table using 1:3 with linespoints pt 7 ps 0.8 title "SNDR", \
     table using 1:4 with linespoints pt 5 ps 0.8 title "SFDR", \
     46 with lines dt 2 lc rgb "black" title "46 dB, the specification's SNDR limit"
