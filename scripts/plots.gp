# Datasheet plots from tt runs
# gnuplot -e "run='FOLDER'; step='STEP_DATA'; out='doc/img'; commit='COMMIT'" scripts/plots.gp

set terminal pngcairo size 800,480 font ",10" noenhanced
set grid
set key top right
label_run = "signoff/notaf_ldo.toml benches at tt, extracted core, commit ".commit

# Wake-up
set output out."/wake_tt.png"
set title "Wake-up at 1 mA, whole circuit with the sequencer as logic\n".label_run
set xlabel "time (us)"
set ylabel "voltage (V)"
set y2label "VIN current (mA)"
set y2tics
set ytics nomirror
set xrange [3:40]
plot run."/wake/tt/wake.dat" using ($1*1e6):2 with lines lw 2 title "VOUT", \
     "" using ($1*1e6):3 with lines title "PGOOD", \
     "" using ($1*1e6):4 with lines title "EN", \
     "" using ($1*1e6):(-$5*1e3) axes x1y2 with lines title "I(VIN)"
unset y2label
unset y2tics
set ytics mirror

# Loop gain
set output out."/loop_tt.png"
unset title
set multiplot layout 2,1 title "Loop gain by Tian injection between VOUT and VSENSE\n".label_run
set logscale x
set xrange [10:1e9]
set format x "1e%L"
set xlabel ""
set ylabel "|T| (dB)"
plot run."/loop/tt_iload_1e-05/loop_gain.dat" using 1:2 every ::1 with lines lw 2 title "10 uA", \
     run."/loop/tt_iload_0.0002/loop_gain.dat" using 1:2 every ::1 with lines lw 2 title "200 uA", \
     run."/loop/tt_iload_0.002/loop_gain.dat" using 1:2 every ::1 with lines lw 2 title "2 mA"
set xlabel "frequency (Hz)"
set ylabel "phase of T (deg)"
plot run."/loop/tt_iload_1e-05/loop_gain.dat" using 1:3 every ::1 with lines lw 2 title "10 uA", \
     run."/loop/tt_iload_0.0002/loop_gain.dat" using 1:3 every ::1 with lines lw 2 title "200 uA", \
     run."/loop/tt_iload_0.002/loop_gain.dat" using 1:3 every ::1 with lines lw 2 title "2 mA"
unset multiplot

# Supply rejection and reference gain
set output out."/psrr_tt.png"
set title "VIN rejection and VREF gain at 1 mA\n".label_run
set xrange [10:1e7]
set ylabel "dB"
set key bottom left
plot run."/psrr/tt/psrr_vin.dat" using 1:(-20*log10(sqrt($2**2+$3**2))) every ::1 with lines lw 2 title "PSRR", \
     run."/psrr/tt/psrr_vref.dat" using 1:(20*log10(sqrt($2**2+$3**2))) every ::1 with lines lw 2 title "VOUT/VREF"

# Load step
set output out."/step_tt.png"
set title "Load step 10 uA to 1 mA and back, 5 us edges\n".label_run
unset logscale x
set format x "%g"
set xrange [10:100]
set autoscale y
set xlabel "time (us)"
set ylabel "VOUT (V)"
set key top right
plot step using ($1*1e6):2 with lines lw 2 title "VOUT"

# Power-on, brown-out and dip
set output out."/por_tt.png"
set title "VIN ramped with EN high, brown-out to 1.8 V and dip to 2.5 V, 1 mA load\n".label_run
set xrange [0:86]
set ylabel "voltage (V)"
set key bottom right
plot run."/por/tt/por.dat" using ($1*1e6):2 with lines lw 2 title "VIN", \
     "" using ($1*1e6):3 with lines lw 2 title "VOUT", \
     "" using ($1*1e6):4 with lines title "PGOOD", \
     "" using ($1*1e6):5 with lines title "FAULT"

# Model against transistors
set output out."/model_wake_tt.png"
set title "Wake-up at 1 mA: real-number model against the transistors\n".label_run
set xrange [3:40]
set key bottom right
plot run."/model/tt/wake.dat" using ($1*1e6):2 with lines lw 2 title "VOUT, transistors", \
     run."/model/tt/model_wake.dat" using ($1*1e6):3 with lines lw 2 dt 2 title "VOUT, model", \
     run."/model/tt/wake.dat" using ($1*1e6):3 with lines title "PGOOD, transistors", \
     run."/model/tt/model_wake.dat" using ($1*1e6):4 with lines dt 2 title "PGOOD, model"
