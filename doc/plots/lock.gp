# Whole-loop lock transient
# gnuplot -e "run='RUN/spec/lock/tt/lock'; out='doc/lock-tt.png'" doc/plots/lock.gp

if (!exists("run")) { print "lock.gp: set run to a lock bench's whole-loop folder (spec/lock/CORNER/lock)"; exit status 2 }
if (!exists("out")) out = "doc/lock-tt.png"
if (!exists("label")) label = "tt, 4.8 GHz, schematic with the logic"
if (!exists("period")) period = 1000.0 / 4.8

waves = run."/loop.dat"
trace = run."/transistor.trace"
model = run."/model.trace"

# Check the inputs
do for [file in waves." ".trace] {
    if (system(sprintf("test -s '%s' && echo ok", file)) ne "ok") {
        print sprintf("lock.gp: %s is missing or empty", file)
        exit status 1
    }
}
if (system(sprintf("head -1 '%s' | grep -q 'v(vctrl)' && echo ok", waves)) ne "ok") {
    print sprintf("lock.gp: %s has no v(vctrl) column", waves)
    exit status 1
}
has_model = (system(sprintf("test -s '%s' && echo ok", model)) eq "ok")
print sprintf("lock.gp: reading %s%s", run, has_model ? ", model trace included" : ", no model trace")

# Find the columns by name, since the deck may add probes
column_of(name) = int(system(sprintf("head -1 '%s' | awk '{ for (i = 1; i <= NF; i++) if ($i == \"%s\") print i }'", waves, name)))
vctrl = column_of("v(vctrl)")
lock = column_of("v(lock)")

# Take the first traced cycle's time, where the model starts too
stats trace every ::1::1 using 2 nooutput
start_ns = STATS_min

set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output out
set multiplot layout 2,1 title sprintf("Whole-loop lock transient (%s)", label)
set grid
stats waves every ::1 using ($1 * 1e9) nooutput
set xrange [0:STATS_max]
set lmargin 10

set ylabel "vctrl (V)"
set format x ""
set key center right
plot waves every ::1 using ($1 * 1e9):(column(vctrl)) with lines lc rgb "#1f4e99" title "vctrl", \
     waves every ::1 using ($1 * 1e9):(column(lock) > 0.35 ? 0.302 : NaN) with lines lw 3 lc rgb "#2a8a2a" title "lock bit asserted"

set format x "%g"
set key bottom right
set xlabel "time (ns)"
set ylabel "ph0 to ph8 error (ps)"
if (has_model) {
    plot trace every ::1 using 2:3 with linespoints pt 7 ps 0.3 lc rgb "#1f4e99" title "transistor loop", \
         model every ::1 using (start_ns + $1 * period / 1000):2 with lines dt 2 lw 2 lc rgb "#cc5500" title "loop model, same start"
} else {
    plot trace every ::1 using 2:3 with linespoints pt 7 ps 0.3 lc rgb "#1f4e99" title "transistor loop"
}
unset multiplot
print sprintf("lock.gp: wrote %s", out)
