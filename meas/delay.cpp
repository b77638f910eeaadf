// Edge-to-edge delay
#include "chain.hpp"
#include "cli.hpp"
#include "commands.hpp"

#include <algorithm>
#include <numeric>
#include <ostream>

namespace {

constexpr std::size_t warm_up_edges = 3;

}

void run_delay(const std::vector<std::string>& words, std::ostream& out)
{
    const Arguments arguments = parse_arguments(
        words, {{"FILE", "FROM", "TO"}, {"--level", "--vdd", "--from", "--to", "--input", "--via", "--spread"}, {}});
    const std::string& path = arguments.positional[0];
    const std::string& start_signal = arguments.positional[1];
    const std::string& end_signal = arguments.positional[2];
    const double level = crossing_level(arguments);
    const Window window = time_window(arguments);
    const double spread_limit = arguments.number("--spread").value_or(3) * picosecond;
    if (spread_limit < 0)
        throw UsageError("--spread must not be negative");

    // Follow every cycle down the line
    const Line line = line_signals(arguments, start_signal, end_signal);
    const Waveforms waves = read_wrdata(path, line.names);
    require_overlap(window, waves.time);
    const std::vector<Cycle> cycles = follow_cycles(rising_edges(waves, level));

    // Open the window after three edges have reached the end signal
    std::size_t opening = 0;
    std::size_t arrived = 0;
    while (opening < cycles.size() && arrived < warm_up_edges) {
        if (cycles[opening].reach == Reach::complete)
            ++arrived;
        ++opening;
    }

    // Pair each start in the window with the end of its own cycle
    // A cycle that ran off the end of the data is left out. One lost inside the window is an error.
    std::vector<double> delays;
    for (std::size_t n = opening; n < cycles.size(); ++n) {
        const Cycle& cycle = cycles[n];
        const double when = cycle.reached > line.first ? cycle.times[line.first] : cycle.times[0];
        if (when < window.from || when > window.to || cycle.reach == Reach::cut)
            continue;
        if (cycle.reach == Reach::lost)
            throw InputError("an edge is lost inside the window: " + describe_loss(cycle, line.names));
        delays.push_back(cycle.times[line.last] - cycle.times[line.first]);
    }
    if (delays.empty())
        throw InputError("no complete pair from " + start_signal + " to " + end_signal +
                         " in the window, which opens once three cycles have reached " + end_signal + " (" +
                         (arrived < warm_up_edges ? "only " + std::to_string(arrived) + " did"
                                                  : std::to_string(cycles.size() - opening) + " cycles follow them") +
                         " in the file)");

    // Refuse a window whose delays do not agree
    const double mean = std::accumulate(delays.begin(), delays.end(), 0.0) / delays.size();
    const auto [shortest, longest] = std::minmax_element(delays.begin(), delays.end());
    const double spread = *longest - *shortest;
    if (spread > spread_limit + 1e-18)
        throw InputError("the delays in the window spread by " + format_number(spread / picosecond) + " ps (" +
                         format_number(*shortest / picosecond) + " to " + format_number(*longest / picosecond) +
                         " ps over " + std::to_string(delays.size()) + " edges), more than the " +
                         format_number(spread_limit / picosecond) + " ps that --spread allows");

    print_figure(out, "delay_ps", mean / picosecond);
    print_figure(out, "delay_min_ps", *shortest / picosecond);
    print_figure(out, "delay_max_ps", *longest / picosecond);
    print_count(out, "delay_count", static_cast<long>(delays.size()));
}
