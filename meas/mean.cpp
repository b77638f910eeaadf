// Window mean
#include "mean.hpp"

#include "cli.hpp"
#include "commands.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ostream>

double window_mean(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    double area = 0.0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double t0 = time[i - 1], t1 = time[i];
        const double a = std::max(t0, from), b = std::min(t1, to);
        if (b <= a)
            continue;

        // Clip the segment to the window
        const double slope = (value[i] - value[i - 1]) / (t1 - t0);
        const double va = value[i - 1] + slope * (a - t0);
        const double vb = value[i - 1] + slope * (b - t0);
        area += (va + vb) / 2 * (b - a);
    }
    return area / (to - from);
}

void check_window_inside(const Waveforms& waves, double from, double to)
{
    const double start = waves.time.front(), stop = waves.time.back();
    const double slack = 1e-8 * std::max(std::fabs(start), std::fabs(stop));
    if (from < start - slack || to > stop + slack)
        throw InputError("window " + format_number(from) + " to " + format_number(to) +
                         " s is not inside the data, which runs from " + format_number(start) + " to " +
                         format_number(stop) + " s");
}

void run_mean(const std::vector<std::string>& words, std::ostream& out)
{
    const Arguments arguments = parse_arguments(words, {{"FILE", "SIGNAL"}, {"--from", "--to"}, {"--snap"}});
    const std::string& path = arguments.positional[0];
    const std::string& signal = arguments.positional[1];
    const double from = arguments.required_number("--from");
    const double to = arguments.required_number("--to");
    if (!(from < to))
        throw UsageError("empty window: --from must come before --to");

    const Waveforms waves = read_wrdata(path, {signal});
    check_window_inside(waves, from, to);
    const double start = waves.time.front(), stop = waves.time.back();

    // Move the ends to the nearest samples on request
    // The trapezoid rule then integrates exactly the charge that a trapezoidal simulator integrated,
    // even where its currents ring from sample to sample, which a window cut between samples does not.
    double first = std::max(from, start), last = std::min(to, stop);
    if (arguments.has("--snap")) {
        const auto nearest = [&](double t) {
            const auto after = std::lower_bound(waves.time.begin(), waves.time.end(), t);
            if (after == waves.time.end())
                return waves.time.back();
            if (after == waves.time.begin() || *after - t <= t - *(after - 1))
                return *after;
            return *(after - 1);
        };
        first = nearest(first);
        last = nearest(last);
        if (!(first < last))
            throw InputError("the window holds no whole step between samples");
    }

    // Print with six significant digits, since a current can be a few nanoamperes
    const double mean = window_mean(waves.time, waves.signals[0], first, last);
    char text[64];
    std::snprintf(text, sizeof text, "%.6e", mean);
    out << "mean = " << text << "\n";
}
