// Skew across signals
#include "chain.hpp"
#include "cli.hpp"
#include "commands.hpp"

#include <algorithm>
#include <cmath>
#include <ostream>

namespace {

// Worst spread of the signals' edges over the last cycles, each edge chained from its own input edge
double worst_spread(const Waveforms& waves, std::size_t via_count, std::size_t signal_count, double level, Edge edge,
                    double period, std::size_t count, const std::vector<std::string>& names)
{
    std::vector<std::vector<double>> edges;
    for (const std::vector<double>& signal : waves.signals)
        edges.push_back(crossings(waves.time, signal, level, edge));

    // Follow the input through the via phases to each signal in turn
    std::vector<std::vector<Cycle>> chains;
    std::vector<std::vector<std::string>> chain_names;
    for (std::size_t s = 0; s < signal_count; ++s) {
        std::vector<std::vector<double>> chain(edges.begin(), edges.begin() + 1 + via_count);
        std::vector<std::string> labels(names.begin(), names.begin() + 1 + via_count);
        chain.push_back(edges[1 + via_count + s]);
        labels.push_back(names[1 + via_count + s]);
        chains.push_back(follow_cycles(chain));
        chain_names.push_back(labels);
    }

    // Take the last cycles that every signal completes before the end of the data
    std::size_t end = edges[0].size();
    const auto cut = [&](std::size_t n) {
        for (const std::vector<Cycle>& cycles : chains)
            if (cycles[n].reach == Reach::cut)
                return true;
        return false;
    };
    while (end > 0 && cut(end - 1))
        --end;
    const std::string kind = edge == Edge::rising ? "rising" : "falling";
    if (end < count)
        throw InputError("too few " + kind + " cycles: " + std::to_string(end) + " reach every signal, --cycles asks for " +
                         std::to_string(count));

    double worst = 0.0;
    for (std::size_t n = end - count; n < end; ++n) {
        if (n > end - count) {
            const double step = edges[0][n] - edges[0][n - 1];
            if (step < 0.5 * period || step > 1.5 * period)
                throw InputError(names[0] + " steps " + format_number(step / picosecond) + " ps at " +
                                 format_number(edges[0][n] * 1e9) + " ns, not one period of " +
                                 format_number(period / picosecond) + " ps");
        }
        double first = 0.0, last = 0.0;
        for (std::size_t s = 0; s < signal_count; ++s) {
            const Cycle& cycle = chains[s][n];
            if (cycle.reach != Reach::complete)
                throw InputError("a " + kind + " cycle is lost among the last " + std::to_string(count) + ": " +
                                 describe_loss(cycle, chain_names[s]));
            const double t = cycle.times.back();
            if (s == 0 || t < first)
                first = t;
            if (s == 0 || t > last)
                last = t;
        }
        worst = std::max(worst, last - first);
    }
    return worst;
}

}

void run_skew(const std::vector<std::string>& words, std::ostream& out)
{
    const Arguments arguments = parse_arguments(
        words, {{"FILE"}, {"--signals", "--input", "--via", "--period", "--cycles", "--level", "--vdd"}, {}});
    const std::string& path = arguments.positional[0];
    const std::vector<std::string> signals = split_names(arguments.required_text("--signals"), "--signals");
    const std::string input = arguments.required_text("--input");
    const double period = arguments.required_number("--period") * picosecond;
    const auto cycles_given = whole_number(arguments, "--cycles", 1);
    const double level = crossing_level(arguments);
    if (signals.size() < 2)
        throw UsageError("--signals needs two names or more");
    if (!(period > 0))
        throw UsageError("--period must be positive");
    if (!cycles_given)
        throw UsageError("--cycles is required");

    // Read the input, the via phases and the signals
    std::vector<std::string> names = {input};
    std::size_t via_count = 0;
    if (arguments.has("--via"))
        for (const std::string& name : split_names(arguments.required_text("--via"), "--via")) {
            names.push_back(name);
            ++via_count;
        }
    names.insert(names.end(), signals.begin(), signals.end());
    const Waveforms waves = read_wrdata(path, names);

    // Judge rising and falling edges alike
    const double rise = worst_spread(waves, via_count, signals.size(), level, Edge::rising, period, *cycles_given, names);
    const double fall =
        worst_spread(waves, via_count, signals.size(), level, Edge::falling, period, *cycles_given, names);
    print_figure(out, "skew_ps", std::max(rise, fall) / picosecond);
    print_figure(out, "skew_rise_ps", rise / picosecond);
    print_figure(out, "skew_fall_ps", fall / picosecond);
}
