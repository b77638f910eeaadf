// Edge-to-edge delay
#include "cli.hpp"
#include "commands.hpp"

#include <algorithm>
#include <numeric>
#include <ostream>

void run_delay(const std::vector<std::string>& words, std::ostream& out)
{
    const Arguments arguments =
        parse_arguments(words, {{"FILE", "FROM", "TO"}, {"--level", "--vdd", "--from", "--to"}, {}});
    const std::string& path = arguments.positional[0];
    const std::string& start_signal = arguments.positional[1];
    const std::string& end_signal = arguments.positional[2];
    const double level = crossing_level(arguments);
    const Window window = time_window(arguments);

    const Waveforms waves = read_wrdata(path, {start_signal, end_signal});
    require_overlap(window, waves.time);

    // Find rising edges in the window
    const std::vector<double> starts = crossings(waves.time, waves.signals[0], level, Edge::rising, window);

    // Search the whole file for end edges, since the partner of a late start may lie past the window
    const std::vector<double> ends = crossings(waves.time, waves.signals[1], level, Edge::rising);

    // Pair each start with the next end
    std::vector<double> delays;
    for (const double start : starts) {
        const auto end = first_at_or_after(ends, start);
        if (!end)
            break;
        delays.push_back(*end - start);
    }
    if (delays.empty())
        throw InputError("no rising edge of " + start_signal + " in the window is followed by a rising edge of " +
                         end_signal);

    // Sum up
    const double mean = std::accumulate(delays.begin(), delays.end(), 0.0) / delays.size();
    const auto [shortest, longest] = std::minmax_element(delays.begin(), delays.end());
    print_figure(out, "delay_ps", mean / picosecond);
    print_figure(out, "delay_min_ps", *shortest / picosecond);
    print_figure(out, "delay_max_ps", *longest / picosecond);
    print_count(out, "delay_count", static_cast<long>(delays.size()));
}
