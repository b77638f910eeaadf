// Phase error trace
#include "chain.hpp"
#include "cli.hpp"
#include "commands.hpp"

#include <cstdio>
#include <ostream>
#include <sstream>

void run_trace(const std::vector<std::string>& words, std::ostream& out)
{
    const Arguments arguments = parse_arguments(
        words, {{"FILE"}, {"--phases", "--period", "--level", "--vdd", "--from", "--to", "--input", "--via"}, {}});
    const std::string& path = arguments.positional[0];
    const std::vector<std::string> phases = split_names(arguments.required_text("--phases"), "--phases");
    const double period = arguments.required_number("--period") * picosecond;
    const double level = crossing_level(arguments);
    const Window window = time_window(arguments);
    if (phases.size() != 2)
        throw UsageError("--phases needs two names P0,P8, got " + std::to_string(phases.size()));
    if (!(period > 0))
        throw UsageError("--period must be positive");

    // Follow every cycle down the line
    const Line line = line_signals(arguments, phases[0], phases[1]);
    const Waveforms waves = read_wrdata(path, line.names);
    require_overlap(window, waves.time);
    const std::vector<Cycle> cycles = follow_cycles(rising_edges(waves, level));

    // Take each cycle's P8 edge against the next cycle's P0 edge
    // The trace ends quietly where the data ends, but a cycle lost inside the window is an error.
    std::ostringstream rows;
    long count = 0;
    char text[96];
    for (std::size_t n = 0; n + 1 < cycles.size(); ++n) {
        const Cycle& cycle = cycles[n];
        const Cycle& next = cycles[n + 1];
        if (next.reached <= line.first) {
            if (next.reach == Reach::cut)
                break;
            if (next.times[0] >= window.from && next.times[0] <= window.to)
                throw InputError("the pairing breaks inside the window: " + describe_loss(next, line.names));
            continue;
        }
        const double reference = next.times[line.first];
        if (reference < window.from || reference > window.to)
            continue;
        if (cycle.reach == Reach::cut)
            break;
        if (cycle.reach == Reach::lost)
            throw InputError("the pairing breaks inside the window: " + describe_loss(cycle, line.names));

        // Check that the two P0 edges are one cycle apart
        const double step = reference - cycle.times[line.first];
        if (step < 0.5 * period || step > 1.5 * period)
            throw InputError("the pairing breaks inside the window: " + phases[0] + " steps " +
                             format_number(step / picosecond) + " ps to its edge at " +
                             format_number(reference * 1e9) + " ns, not one period of " +
                             format_number(period / picosecond) + " ps");

        std::snprintf(text, sizeof text, "%ld %.6f %.4f\n", count, reference * 1e9,
                      (cycle.times[line.last] - reference) / picosecond);
        rows << text;
        ++count;
    }
    if (count == 0)
        throw InputError("no complete cycle from " + phases[0] + " to " + phases[1] + " in the window");

    out << "n time_ns error_ps\n" << rows.str();
}
