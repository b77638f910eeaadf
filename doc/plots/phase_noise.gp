# Far-tap phase noise by source
# gnuplot -e "run='RUN/spec/noise/tt'; corner='tt'; out='doc/phase-noise.png'" doc/plots/phase_noise.gp

if (!exists("run")) { print "phase_noise.gp: set run to a noise bench's corner folder (spec/noise/tt)"; exit status 2 }
if (!exists("corner")) corner = "tt"
if (!exists("out")) out = "doc/phase-noise.png"
if (!exists("label")) label = "estimate, schematic, noise bench"

data = sprintf("%s/phase_noise.txt", run)
log = sprintf("%s/noise.log", run)

# Check that the run finished with a figure
if (system(sprintf("test -s '%s' && grep -q '^rj_rms_ps' '%s' && echo ok", data, log)) ne "ok") {
    print sprintf("phase_noise.gp: %s or its figure in %s is missing", data, log)
    exit status 1
}
print sprintf("phase_noise.gp: reading %s", data)

# Take the source names from the header and the figure from the log
names = system(sprintf("awk 'NR == 1 { for (i = 3; i <= NF; i++) printf \"%%s \", $i; exit }' '%s'", data))
count = words(names)
figure = system(sprintf("awk '$1 == \"rj_rms_ps\" { print $3 }' '%s'", log))
if (count < 2) { print "phase_noise.gp: the data names no source"; exit status 1 }

set terminal pngcairo size 640,420 font "DejaVu Sans,9"
set output out

set title sprintf("Far-tap phase noise at 4.8 GHz by source, %s (%s)\n%.2f ps rms over 1 to 100 MHz", corner, label, real(figure))
set logscale x
set xrange [1e6:1e8]
set format x "%.0s%cHz"
set xlabel "offset frequency"
set ylabel "L(f) (dBc/Hz)"
set grid xtics ytics mxtics
set key outside right top
set linetype 5 lc rgb "#b8860b"

plot for [i = 1:count] data using 1:(column(i + 1)) with linespoints pt 7 ps 0.4 lw (i == count ? 2.5 : 1.2) \
     title word(names, i)
print sprintf("phase_noise.gp: wrote %s", out)
