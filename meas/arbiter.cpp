// Arbiter decisions against skew
#include "cli.hpp"
#include "commands.hpp"

#include <algorithm>
#include <cmath>
#include <ostream>

namespace {

struct Decision {
    double source;
    double tap;
    double monitor;
    bool early;
};

// Latest edge at or before a time, within half a period
double edge_before(const std::vector<double>& edges, double time, double period, const std::string& name)
{
    const auto after = std::upper_bound(edges.begin(), edges.end(), time);
    if (after == edges.begin() || time - *(after - 1) > period / 2)
        throw InputError("no rising edge of " + name + " within half a period before " +
                         format_number(time * 1e9) + " ns");
    return *(after - 1);
}

// Nearest edge to a time, within half a period
double edge_near(const std::vector<double>& edges, double time, double period, const std::string& name)
{
    double best = NAN;
    for (const double edge : edges)
        if (std::fabs(edge - time) < period / 2 && (std::isnan(best) || std::fabs(edge - time) < std::fabs(best - time)))
            best = edge;
    if (std::isnan(best))
        throw InputError("no rising edge of " + name + " within half a period of " + format_number(time * 1e9) +
                         " ns");
    return best;
}

double sample(const Waveforms& waves, std::size_t signal, double time)
{
    const auto after = std::lower_bound(waves.time.begin(), waves.time.end(), time);
    if (after == waves.time.begin() || after == waves.time.end())
        throw InputError("the decision is read at " + format_number(time * 1e9) + " ns, outside the data");
    const std::size_t i = after - waves.time.begin();
    const double share = (time - waves.time[i - 1]) / (waves.time[i] - waves.time[i - 1]);
    const std::vector<double>& value = waves.signals[signal];
    return value[i - 1] + share * (value[i] - value[i - 1]);
}

// Flip point of one skew: midway between the latest early decision and the first late one
// Where the two overlap, the flip is still taken midway and the overlap is reported as its width.
void print_flip(std::ostream& out, const std::vector<Decision>& decisions, double Decision::*skew,
                const std::string& name)
{
    double last_early = -INFINITY, first_late = INFINITY;
    for (const Decision& decision : decisions) {
        if (decision.early)
            last_early = std::max(last_early, decision.*skew);
        else
            first_late = std::min(first_late, decision.*skew);
    }
    if (std::isinf(last_early) || std::isinf(first_late))
        throw InputError("every decision is " + std::string(std::isinf(last_early) ? "late" : "early") +
                         ", so the sweep does not hold the flip");
    print_figure(out, name + "_flip_ps", (last_early + first_late) / 2 / picosecond);
    print_figure(out, name + "_gap_ps", (first_late - last_early) / picosecond);
}

}

void run_arbiter(const std::vector<std::string>& words, std::ostream& out)
{
    const Arguments arguments = parse_arguments(
        words, {{"FILE"},
                {"--ref", "--fb", "--ref-tap", "--fb-tap", "--decision", "--output", "--clock", "--skews", "--period", "--from",
                 "--level", "--vdd"},
                {}});
    const std::string& path = arguments.positional[0];
    const double period = arguments.required_number("--period") * picosecond;
    const double from = arguments.required_number("--from");
    const double level = crossing_level(arguments);
    const std::vector<std::string> skew_texts = split_names(arguments.required_text("--skews"), "--skews");
    if (!(period > 0))
        throw UsageError("--period must be positive");
    std::vector<double> skews;
    for (const std::string& text : skew_texts) {
        double value;
        if (!to_number(text, value))
            throw UsageError("--skews needs numbers in ps, got '" + text + "'");
        skews.push_back(value * picosecond);
    }

    // Read the edges
    const std::vector<std::string> names = {
        arguments.required_text("--ref"),    arguments.required_text("--fb"),     arguments.required_text("--ref-tap"),
        arguments.required_text("--fb-tap"), arguments.required_text("--decision"), arguments.required_text("--output"),
        arguments.required_text("--clock")};
    const Waveforms waves = read_wrdata(path, names);
    std::vector<std::vector<double>> edges;
    for (std::size_t i = 0; i < 4; ++i)
        edges.push_back(crossings(waves.time, waves.signals[i], level, Edge::rising));
    std::vector<double> ref_edges;
    for (const double edge : edges[0])
        if (edge >= from)
            ref_edges.push_back(edge);
    if (ref_edges.size() < skews.size())
        throw InputError("only " + std::to_string(ref_edges.size()) + " edges of " + names[0] + " after " +
                         format_number(from * 1e9) + " ns for " + std::to_string(skews.size()) + " skews");

    // Take each cycle's skews and decision
    // The winner is read just ahead of the next cycle's edges, and must sit at a rail by then.
    std::vector<Decision> decisions;
    for (std::size_t k = 0; k < skews.size(); ++k) {
        const double ref_monitor = ref_edges[k];
        const double fb_monitor = edge_near(edges[1], ref_monitor, period, names[1]);
        const double ref_tap = edge_before(edges[2], ref_monitor, period, names[2]);
        const double fb_tap = edge_before(edges[3], fb_monitor, period, names[3]);
        const double won = sample(waves, 4, std::min(ref_monitor, fb_monitor) + 0.85 * period);
        const double vdd = 2 * level;
        if (won > 0.1 * vdd && won < 0.9 * vdd)
            throw InputError("the decision of cycle " + std::to_string(k) + " reads " + format_number(won) +
                             " V, between the rails");
        decisions.push_back({skews[k], fb_tap - ref_tap, fb_monitor - ref_monitor, won > level});
    }

    // Check that the registered output sits at a rail just ahead of every clock edge after the first
    const std::vector<double> clock_edges = crossings(waves.time, waves.signals[6], level, Edge::rising);
    double output_margin = INFINITY;
    long reads = 0;
    for (std::size_t k = 1; k < clock_edges.size(); ++k) {
        if (clock_edges[k] < from)
            continue;
        const double value = sample(waves, 5, clock_edges[k] - 0.05 * period);
        output_margin = std::min(output_margin, std::fabs(value - level) / level);
        ++reads;
    }
    if (reads == 0)
        throw InputError("no edge of " + names[6] + " after " + format_number(from * 1e9) + " ns to read the output at");

    print_flip(out, decisions, &Decision::source, "source");
    print_flip(out, decisions, &Decision::tap, "tap");
    print_flip(out, decisions, &Decision::monitor, "monitor");
    print_count(out, "decisions", static_cast<long>(decisions.size()));
    long early = 0;
    for (const Decision& decision : decisions)
        early += decision.early ? 1 : 0;
    print_count(out, "early_decisions", early);
    print_count(out, "output_reads", reads);
    print_figure(out, "output_rail_margin", output_margin);
}
