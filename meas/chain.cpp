// Edge chains
#include "chain.hpp"

#include <algorithm>
#include <cstdio>
#include <limits>

Line line_signals(const Arguments& arguments, const std::string& first, const std::string& last)
{
    Line line;
    if (arguments.has("--input"))
        line.names.push_back(arguments.required_text("--input"));
    line.first = line.names.size();
    line.names.push_back(first);
    if (arguments.has("--via"))
        for (const std::string& name : split_names(arguments.required_text("--via"), "--via"))
            line.names.push_back(name);
    line.names.push_back(last);
    line.last = line.names.size() - 1;
    return line;
}

std::vector<std::vector<double>> rising_edges(const Waveforms& waves, double level)
{
    std::vector<std::vector<double>> rising;
    for (const std::vector<double>& signal : waves.signals)
        rising.push_back(crossings(waves.time, signal, level, Edge::rising));
    return rising;
}

std::vector<Cycle> follow_cycles(const std::vector<std::vector<double>>& edges)
{
    std::vector<Cycle> cycles;
    if (edges.empty())
        return cycles;
    const double never = std::numeric_limits<double>::infinity();

    for (std::size_t n = 0; n < edges[0].size(); ++n) {
        Cycle cycle;
        cycle.times.assign(edges.size(), never);
        cycle.times[0] = edges[0][n];
        cycle.reached = 1;
        std::size_t index = n;

        for (std::size_t k = 1; k < edges.size(); ++k) {
            const std::vector<double>& before = edges[k - 1];
            const std::vector<double>& after = edges[k];
            const double bound = index + 1 < before.size() ? before[index + 1] : never;

            // Take the first edge at or after the last one
            const auto next = std::lower_bound(after.begin(), after.end(), cycle.times[k - 1]);
            if (next == after.end()) {
                cycle.reach = Reach::cut;
                break;
            }
            if (*next >= bound) {
                cycle.reach = Reach::lost;
                break;
            }
            index = static_cast<std::size_t>(next - after.begin());
            cycle.times[k] = *next;
            cycle.reached = k + 1;
        }
        cycles.push_back(cycle);
    }
    return cycles;
}

std::string describe_loss(const Cycle& cycle, const std::vector<std::string>& names)
{
    const std::size_t last = cycle.reached - 1;
    char time[32];
    std::snprintf(time, sizeof time, "%.4f", cycle.times[last] * 1e9);
    return "the edge of " + names[last] + " at " + time + " ns has no edge of " + names[cycle.reached] +
           " before the next cycle's";
}
