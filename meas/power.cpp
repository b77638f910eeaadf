// Supply power
#include "cli.hpp"
#include "commands.hpp"
#include "mean.hpp"

#include <algorithm>
#include <cmath>
#include <ostream>

void run_power(const std::vector<std::string>& words, std::ostream& out)
{
    const Arguments arguments = parse_arguments(words, {{"FILE", "CURRENT"}, {"--vdd", "--from", "--to"}, {}});
    const std::string& path = arguments.positional[0];
    const std::string& signal = arguments.positional[1];
    const double vdd = arguments.required_number("--vdd");
    const double from = arguments.required_number("--from");
    const double to = arguments.required_number("--to");
    if (vdd <= 0)
        throw UsageError("--vdd must be positive");
    if (!(from < to))
        throw UsageError("empty window: --from must come before --to");

    const Waveforms waves = read_wrdata(path, {signal});
    check_window_inside(waves, from, to);
    const double start = waves.time.front(), stop = waves.time.back();

    // Take the supply power
    // The source current is positive into its + terminal, so a supply that delivers power reads negative.
    const double first = std::max(from, start), last = std::min(to, stop);
    if (!(first < last))
        throw InputError("window holds no data");
    const double mean_current = window_mean(waves.time, waves.signals[0], first, last);
    const double power = -vdd * mean_current;
    if (power < 0)
        throw InputError("power of " + signal + " comes out negative (" + format_number(power / milliwatt) +
                         " mW); check the sign of the current and the source connection");

    print_figure(out, "power_mw", power / milliwatt, 6);
}
