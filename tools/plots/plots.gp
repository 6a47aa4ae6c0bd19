# skaldo datasheet plots from the columns of data.tcl: gnuplot -e "data='DIR'; out='DIR'" plots.gp
set terminal pngcairo size 640,400 font "sans,10"
set grid
set key top right

# Loop gain and phase, broken at FB and at GATE
set output out."/loop_gain.png"
set logscale x
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "loop gain (dB)"
set y2label "phase (deg)"
set ytics nomirror
set y2tics
set xrange [10:1e8]
plot data."/loop_100.dat" using 1:2 with lines lw 2 title "gain, 100 uA", \
     data."/loop_20000.dat" using 1:2 with lines lw 2 title "gain, 20 mA", \
     data."/loop_100.dat" using 1:3 axes x1y2 with lines dt 2 title "phase, 100 uA", \
     data."/loop_20000.dat" using 1:3 axes x1y2 with lines dt 2 title "phase, 20 mA"
set output out."/loop_gain_gate.png"
plot data."/loop_gate_100.dat" using 1:2 with lines lw 2 title "gain, 100 uA", \
     data."/loop_gate_20000.dat" using 1:2 with lines lw 2 title "gain, 20 mA", \
     data."/loop_gate_100.dat" using 1:3 axes x1y2 with lines dt 2 title "phase, 100 uA", \
     data."/loop_gate_20000.dat" using 1:3 axes x1y2 with lines dt 2 title "phase, 20 mA"
unset logscale x
unset y2tics
unset y2label
set ytics mirror
set format x "%g"
set xrange [*:*]

# Load step
set output out."/load_step.png"
set xlabel "time (us)"
set ylabel "VOUT (V)"
plot data."/load_step.dat" using 1:2 with lines lw 2 title "100 uA to 20 mA and back, 1 us edges"

# Dropout
set output out."/dropout.png"
set xlabel "VIN (V)"
set ylabel "VOUT (V)"
set key bottom right
plot data."/dropout.dat" using 1:2 with lines lw 2 title "20 mA"

# DAC transfer
set output out."/dac.png"
set xlabel "code"
set ylabel "I(X) - I(Y) (nA)"
set key top left
plot data."/dac.dat" using 1:2 with linespoints pt 7 ps 0.6 title "trim DAC"

# Calibration and start-up
set output out."/enable.png"
set xlabel "time (us)"
set ylabel "V"
set key center right
plot data."/enable.dat" using 1:2 with lines lw 2 title "VOUT", \
     data."/enable.dat" using 1:3 with lines lw 1 title "DONE"
