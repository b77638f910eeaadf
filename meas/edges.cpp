// Edge times
#include "cli.hpp"
#include "commands.hpp"

#include <cstdio>
#include <ostream>

void run_edges(const std::vector<std::string>& words, std::ostream& out)
{
    const Arguments arguments =
        parse_arguments(words, {{"FILE", "SIGNAL"}, {"--level", "--vdd", "--from", "--to"}, {"--fall"}});
    const std::string& path = arguments.positional[0];
    const std::string& signal = arguments.positional[1];
    const double level = crossing_level(arguments);
    const Window window = time_window(arguments);
    const Edge edge = arguments.has("--fall") ? Edge::falling : Edge::rising;

    const Waveforms waves = read_wrdata(path, {signal});
    require_overlap(window, waves.time);

    // Find the crossings
    const std::vector<double> times = crossings(waves.time, waves.signals[0], level, edge, window);
    if (times.empty())
        throw InputError(std::string("no ") + (edge == Edge::rising ? "rising" : "falling") + " crossing of " +
                         signal + " through " + format_number(level) + " V in the window");

    // Print one time a line
    char text[64];
    for (const double t : times) {
        std::snprintf(text, sizeof text, "%.12e\n", t);
        out << text;
    }
}
