# Lane interpolator steps
# gnuplot -e "run='RUN/spec/star/tt'; out='doc/steps-tt.png'" doc/plots/steps.gp

if (!exists("run")) { print "steps.gp: set run to a star bench's folder (spec/star/CORNER)"; exit status 2 }
if (!exists("out")) out = "doc/steps-tt.png"
if (!exists("label")) label = "tt, 4.8 GHz, schematic, star bench"

table = run."/nominal/final/steps.meas"

# Check for all 64 steps
if (system(sprintf("test -s '%s' && echo ok", table)) ne "ok") {
    print sprintf("steps.gp: %s is missing or empty", table)
    exit status 1
}
count = int(system(sprintf("grep -c '^step_[0-9]*_ps = ' '%s'", table)))
if (count != 64) {
    print sprintf("steps.gp: %s holds %d steps, 64 are needed", table, count)
    exit status 1
}
print sprintf("steps.gp: reading %s", table)

# Keep the step rows alone: code, step in ps from that code to the next
rows = sprintf("< awk '$1 ~ /^step_[0-9]+_ps$/ { split($1, name, \"_\"); print name[2], $3 }' '%s'", table)

# Take the ideal step from the input period, as the row does
if (!exists("period")) period = 1000.0 / 4.8
ideal = period / 64

set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output out
set multiplot layout 2,1 title sprintf("Lane clock delay against code (%s)", label)
set grid
set xrange [-0.5:63.5]
set xtics 8
set mxtics 8
set lmargin 10
set key top left

# Sum the steps into the delay from code 0
set ylabel "delay from code 0 (ps)"
set format x ""
total = 0
plot rows using 1:(total = ($1 == 0 ? 0 : total), delay = total, total = total + $2, delay) with points pt 7 ps 0.4 lc rgb "#1f4e99" title "measured", \
     x * ideal with lines dt 2 lc rgb "#888888" title sprintf("ideal, %.3f ps a code", ideal)

set format x "%g"
set xlabel "code (step to the next code, 63 wraps to 0)"
set ylabel "DNL (steps)"
set yrange [-0.6:0.6]
set ytics 0.25
set key off
set arrow 1 from -0.5, 0.5 to 63.5, 0.5 nohead dt 2 lc rgb "#aa3333"
set arrow 2 from -0.5, -0.5 to 63.5, -0.5 nohead dt 2 lc rgb "#aa3333"
set style fill solid 0.8 noborder
set boxwidth 0.7
plot rows using 1:($2 / ideal - 1) with boxes lc rgb "#1f4e99"
unset multiplot
print sprintf("steps.gp: wrote %s (period %.2f ps)", out, period)
