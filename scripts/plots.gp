# Datasheet plots from the records of `make records`
#   gnuplot -c scripts/plots.gp RECORDS DOC

records = ARG1
doc = ARG2
run(corner) = sprintf("%s/%s/run/spec/model/%s", records, corner, corner)
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set grid
set key top right

# tone spectrum, tt, fast mode
set output doc."/tone_spectrum.png"
set title "Model, tt, fast mode: -3 dBFS tone, 8192 samples"
set xlabel "Frequency (MHz)"
set ylabel "Power (dB below the tone)"
set xrange [0:50]
set yrange [-140:5]
set arrow 1 from 6.25, graph 0 to 6.25, graph 1 nohead dt 2
plot records."/tt/spectrum_fast.txt" using 1:2 with lines lw 1 title "raw, before correction", \
     records."/tt/spectrum_fast.txt" using 1:3 with lines lw 1 title "dout, after correction"
unset arrow 1

# tuning curves
set output doc."/tuning_curves.png"
set title "Tap-clock frequency against vin (transistors, extracted ring and follower)"
set xlabel "vin (V)"
set ylabel "Frequency (MHz)"
set autoscale
set key top left
plot for [corner in "tt slow_cold fast_hot"] run(corner)."/model_ring/levels.txt" using 3:5 with linespoints pt 7 ps 0.6 title corner

# INL
set output doc."/inl.png"
set title "Model, tt, fast mode: fine-ramp INL against the raw line"
set xlabel "vin (V)"
set ylabel "INL (LSB)"
set key top right
plot records."/tt/inl_fast.txt" using 1:3 with lines lw 1.5 title "before correction", \
     records."/tt/inl_fast.txt" using 1:5 with lines lw 1.5 title "after correction"
