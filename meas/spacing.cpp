// Phase spacing
#include "chain.hpp"
#include "cli.hpp"
#include "commands.hpp"

#include <algorithm>
#include <cmath>
#include <ostream>

namespace {

constexpr std::size_t phase_count = 9;

}

void run_spacing(const std::vector<std::string>& words, std::ostream& out)
{
    const Arguments arguments = parse_arguments(
        words, {{"FILE"}, {"--phases", "--period", "--cycles", "--level", "--vdd", "--input"}, {}});
    const std::string& path = arguments.positional[0];
    const std::vector<std::string> phases = split_names(arguments.required_text("--phases"), "--phases");
    const double period = arguments.required_number("--period") * picosecond;
    const auto cycles_given = whole_number(arguments, "--cycles", 1);
    const double level = crossing_level(arguments);
    if (phases.size() != phase_count)
        throw UsageError("--phases needs nine names P0,...,P8, got " + std::to_string(phases.size()));
    if (!(period > 0))
        throw UsageError("--period must be positive");
    if (!cycles_given)
        throw UsageError("--cycles is required");
    const std::size_t count = *cycles_given;

    // Follow every cycle through the nine phases
    std::vector<std::string> names;
    if (arguments.has("--input"))
        names.push_back(arguments.required_text("--input"));
    const std::size_t first = names.size();
    names.insert(names.end(), phases.begin(), phases.end());
    const Waveforms waves = read_wrdata(path, names);
    const std::vector<Cycle> cycles = follow_cycles(rising_edges(waves, level));

    // Take the last cycles before the end of the data
    std::size_t end = cycles.size();
    while (end > 0 && cycles[end - 1].reach == Reach::cut)
        --end;
    if (end < count)
        throw InputError("too few cycles: " + std::to_string(end) + " reach " + phases[8] + ", --cycles asks for " +
                         std::to_string(count));
    const std::size_t begin = end - count;
    for (std::size_t n = begin; n < end; ++n) {
        if (cycles[n].reach == Reach::lost)
            throw InputError("a cycle is lost among the last " + std::to_string(count) + ": " +
                             describe_loss(cycles[n], names));
        if (n > begin) {
            const double step = cycles[n].times[first] - cycles[n - 1].times[first];
            if (step < 0.5 * period || step > 1.5 * period)
                throw InputError(phases[0] + " steps " + format_number(step / picosecond) + " ps at " +
                                 format_number(cycles[n].times[first] * 1e9) + " ns, not one period of " +
                                 format_number(period / picosecond) + " ps");
        }
    }

    // Average each adjacent spacing
    std::vector<double> spacing(phase_count - 1, 0.0);
    for (std::size_t n = begin; n < end; ++n)
        for (std::size_t k = 0; k + 1 < phase_count; ++k)
            spacing[k] += (cycles[n].times[first + k + 1] - cycles[n].times[first + k]) / count;

    double worst = 0.0;
    for (std::size_t k = 0; k < spacing.size(); ++k) {
        print_figure(out, "spacing_" + std::to_string(k) + "_ps", spacing[k] / picosecond);
        worst = std::max(worst, std::fabs(spacing[k] - period / 8));
    }
    print_figure(out, "worst_spacing_err_ps", worst / picosecond);
}
