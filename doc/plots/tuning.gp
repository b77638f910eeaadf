# Line tuning by band
# gnuplot -e "run='RUN/spec/line'; corner='tt'; out='doc/tuning-tt.png'" doc/plots/tuning.gp

if (!exists("run")) { print "tuning.gp: set run to a line bench's folder (spec/line)"; exit status 2 }
if (!exists("corner")) corner = "tt"
if (!exists("out")) out = sprintf("doc/tuning-%s.png", corner)
if (!exists("label")) label = "schematic, line bench"

cold = sprintf("%s/%s_temp_-40/line.log", run, corner)
hot = sprintf("%s/%s_temp_125/line.log", run, corner)

# Check both temperature ends
do for [log in cold." ".hot] {
    if (system(sprintf("test -s '%s' && grep -q '^f_high_ghz' '%s' && echo ok", log, log)) ne "ok") {
        print sprintf("tuning.gp: %s is missing or the run did not finish", log)
        exit status 1
    }
}
print sprintf("tuning.gp: reading %s and %s", cold, hot)

# Keep the band rows alone: band, delay at 0.45 V, delay at 0.25 V
rows(log) = sprintf("< awk 'NF == 4 && $1 ~ /^[0-9]+$/ { print $1, $2, $3 }' '%s'", log)

set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output out

set multiplot layout 1,2 title sprintf("Line tuning by band at %s (%s)", corner, label)
set xrange [0.2:0.5]
set yrange [1:12]
set logscale y
set ytics (1, 1.5, 2, 2.4, 3, 4, 4.8, 6, 8, 10, 12)
set xtics 0.05
set grid ytics
set xlabel "vctrl (V)"
set ylabel "lock frequency (GHz)"
set key off
set style rect fc rgb "#dde8f5" fs solid 1.0 noborder

# Mark the pump's window and the input range
set object 1 rect from 0.25, graph 0 to 0.45, graph 1 behind
set arrow 1 from 0.2, 2.4 to 0.5, 2.4 nohead dt 2 lc rgb "#aa3333"
set arrow 2 from 0.2, 4.8 to 0.5, 4.8 nohead dt 2 lc rgb "#aa3333"

do for [log in cold." ".hot] {
    set title (log eq cold ? "-40 C" : "125 C")

    # Plot each band as a segment across the window, labelled at its slow end
    plot rows(log) using (0.45):(1000 / $2) with points pt 7 ps 0.4 lc rgb "#1f4e99", \
         ''        using (0.25):(1000 / $3) with points pt 7 ps 0.4 lc rgb "#1f4e99", \
         ''        using (0.45):(1000 / $2):(-0.2):(1000 / $3 - 1000 / $2) with vectors nohead lc rgb "#1f4e99", \
         ''        using (0.245):(1000 / $3):(sprintf("%d", $1)) with labels right font ",7"
    unset ylabel
}
unset multiplot
print sprintf("tuning.gp: wrote %s", out)
