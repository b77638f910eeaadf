// Lock check
#include "cli.hpp"
#include "commands.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <ostream>

namespace {

constexpr std::size_t phase_count = 9;
using Chain = std::array<double, phase_count>;

double mean(const std::vector<double>& values, std::size_t first, std::size_t last)
{
    double sum = 0.0;
    for (std::size_t i = first; i < last; ++i)
        sum += values[i];
    return sum / (last - first);
}

}

void run_lock(const std::vector<std::string>& words, std::ostream& out)
{
    const Arguments arguments = parse_arguments(
        words, {{"FILE"}, {"--period", "--phases", "--cycles", "--level", "--vdd", "--window", "--drift"}, {}});
    const std::string& path = arguments.positional[0];
    const double period = arguments.required_number("--period") * picosecond;
    const std::vector<std::string> phases = split_names(arguments.required_text("--phases"), "--phases");
    const double cycles_given = arguments.number("--cycles").value_or(20);
    const double window = arguments.number("--window").value_or(8) * picosecond;
    const double drift_limit = arguments.number("--drift").value_or(0.5) * picosecond;
    const double level = crossing_level(arguments);

    // Check the options
    if (!(period > 0))
        throw UsageError("--period must be positive");
    if (phases.size() != phase_count)
        throw UsageError("--phases needs nine names P0,...,P8, got " + std::to_string(phases.size()));
    if (cycles_given < 2 || cycles_given != std::floor(cycles_given) || cycles_given > 1e9)
        throw UsageError("--cycles must be a whole number of 2 or more");
    if (window < 0 || drift_limit < 0)
        throw UsageError("--window and --drift must not be negative");
    const std::size_t cycles = static_cast<std::size_t>(cycles_given);

    // Find rising edges of every phase
    const Waveforms waves = read_wrdata(path, phases);
    std::vector<std::vector<double>> rising;
    for (const std::vector<double>& signal : waves.signals)
        rising.push_back(crossings(waves.time, signal, level, Edge::rising));
    const std::vector<double>& ph0 = rising[0];

    // Follow each ph0 edge down the line to ph8
    std::vector<Chain> chains;
    for (const double start : ph0) {
        Chain chain;
        chain[0] = start;
        std::size_t k = 1;
        for (; k < phase_count; ++k) {
            const auto next = first_at_or_after(rising[k], chain[k - 1]);
            if (!next)
                break;
            chain[k] = *next;
        }
        if (k < phase_count)
            break;
        chains.push_back(chain);
    }

    // Keep the last cycles whose ph8 edge has a next ph0 edge
    const std::size_t usable = ph0.empty() ? 0 : std::min(chains.size(), ph0.size() - 1);
    if (usable < cycles)
        throw InputError("too few edges: " + std::to_string(usable) + " complete cycles from " + phases[0] +
                         " to " + phases[8] + ", --cycles asks for " + std::to_string(cycles));
    const std::size_t first = usable - cycles;

    // Take the phase error of each cycle
    std::vector<double> errors;
    for (std::size_t n = first; n < usable; ++n)
        errors.push_back(chains[n][8] - ph0[n + 1]);

    // Average the spacings
    std::array<double, phase_count - 1> spacing{};
    double span = 0.0;
    double ph7_ph0 = 0.0;
    for (std::size_t n = first; n < usable; ++n) {
        for (std::size_t k = 0; k + 1 < phase_count; ++k)
            spacing[k] += (chains[n][k + 1] - chains[n][k]) / cycles;
        span += (chains[n][8] - chains[n][0]) / cycles;
        ph7_ph0 += (ph0[n + 1] - chains[n][7]) / cycles;
    }

    // Sum up the error
    // An odd count leaves its middle cycle out of the drift.
    const double error_mean = mean(errors, 0, cycles);
    const auto [error_low, error_high] = std::minmax_element(errors.begin(), errors.end());
    const std::size_t half = cycles / 2;
    const double drift = mean(errors, cycles - half, cycles) - mean(errors, 0, half);

    // Judge the lock
    const bool within_window =
        std::all_of(errors.begin(), errors.end(), [&](double e) { return std::fabs(e) <= window; });
    const bool steady = std::fabs(drift) <= drift_limit;
    const bool one_period = std::fabs(span - period) <= 0.125 * period;
    const bool locked = within_window && steady && one_period;

    print_figure(out, "phase_err_ps", std::fabs(error_mean) / picosecond);
    print_figure(out, "phase_err_mean_ps", error_mean / picosecond);
    print_figure(out, "err_pp_ps", (*error_high - *error_low) / picosecond);
    print_figure(out, "err_drift_ps", drift / picosecond);
    print_figure(out, "span_ps", span / picosecond);
    for (std::size_t k = 0; k < spacing.size(); ++k)
        print_figure(out, "spacing_" + std::to_string(k) + "_ps", spacing[k] / picosecond);
    print_figure(out, "ph7_ph0_ps", ph7_ph0 / picosecond);
    print_count(out, "locked", locked ? 1 : 0);
}
