// Interpolator step table
#include "cli.hpp"
#include "commands.hpp"

#include <algorithm>
#include <cmath>
#include <ostream>

namespace {

// Delay of an output's last rising edge in one code slot from the input edge before it, within a period
double slot_delay(const std::vector<double>& output, const std::vector<double>& input, double from, double to,
                  const std::string& name)
{
    const auto after = std::lower_bound(output.begin(), output.end(), to);
    if (after == output.begin() || *(after - 1) < from)
        throw InputError(name + " has no rising edge from " + format_number(from * 1e9) + " to " +
                         format_number(to * 1e9) + " ns");
    const double edge = *(after - 1);
    const auto reference = std::upper_bound(input.begin(), input.end(), edge);
    if (reference == input.begin())
        throw InputError("no input edge before the edge of " + name + " at " + format_number(edge * 1e9) + " ns");
    return edge - *(reference - 1);
}

}

void run_steps(const std::vector<std::string>& words, std::ostream& out)
{
    const Arguments arguments = parse_arguments(
        words, {{"FILE"},
                {"--outputs", "--input", "--period", "--start", "--hold", "--codes", "--resolution", "--level", "--vdd"},
                {}});
    const std::string& path = arguments.positional[0];
    const std::vector<std::string> outputs = split_names(arguments.required_text("--outputs"), "--outputs");
    const std::string input = arguments.required_text("--input");
    const double period = arguments.required_number("--period") * picosecond;
    const std::vector<std::string> start_names = split_names(arguments.required_text("--start"), "--start");
    const double hold = arguments.required_number("--hold");
    const auto codes = whole_number(arguments, "--codes", 2);
    const std::size_t resolution = whole_number(arguments, "--resolution", 2).value_or(64);
    const double level = crossing_level(arguments);
    if (!(period > 0))
        throw UsageError("--period must be positive");
    if (!(hold >= period))
        throw UsageError("--hold must be one period or more, so that every slot holds an edge");
    if (!codes)
        throw UsageError("--codes is required");

    // Take one start for every output, or one for all
    if (start_names.size() != 1 && start_names.size() != outputs.size())
        throw UsageError("--start needs one time or one for each output, got " + std::to_string(start_names.size()));
    std::vector<double> starts;
    for (const std::string& text : start_names) {
        double value;
        if (!to_number(text, value))
            throw UsageError("--start needs times in seconds, got '" + text + "'");
        starts.push_back(value);
    }
    starts.resize(outputs.size(), starts.front());

    // Find the rising edges
    std::vector<std::string> names = {input};
    names.insert(names.end(), outputs.begin(), outputs.end());
    const Waveforms waves = read_wrdata(path, names);
    for (const double start : starts) {
        const double end = start + *codes * hold;
        if (start < waves.time.front() || end > waves.time.back() * (1 + 1e-9))
            throw InputError("a code schedule runs from " + format_number(start * 1e9) + " to " +
                             format_number(end * 1e9) + " ns, outside the data (" +
                             format_number(waves.time.front() * 1e9) + " to " + format_number(waves.time.back() * 1e9) +
                             " ns)");
    }
    const std::vector<double> input_edges = crossings(waves.time, waves.signals[0], level, Edge::rising);

    // Unwrap each output's delay from code to code and take the steps
    // A delay within a period cannot tell its own cycle, so each code's delay is taken nearest the last
    // code's, which holds while every step is under half a period.
    std::vector<double> steps;
    for (std::size_t j = 0; j < outputs.size(); ++j) {
        const std::vector<double> edges = crossings(waves.time, waves.signals[1 + j], level, Edge::rising);
        double previous = 0.0;
        for (std::size_t k = 0; k < *codes; ++k) {
            double delay = slot_delay(edges, input_edges, starts[j] + k * hold, starts[j] + (k + 1) * hold, outputs[j]);
            if (k > 0) {
                delay += period * std::round((previous - delay) / period);
                steps.push_back(delay - previous);
            }
            previous = delay;
        }
    }

    // Judge the steps against period / resolution
    const double unit = period / resolution;
    double largest = steps.front(), smallest = steps.front(), dnl = 0.0, inl = 0.0, position = 0.0;
    bool rising = true, falling = true;
    for (std::size_t i = 0; i < steps.size(); ++i) {
        print_figure(out, "step_" + std::to_string(i) + "_ps", steps[i] / picosecond);
        largest = std::max(largest, steps[i]);
        smallest = std::min(smallest, steps[i]);
        dnl = std::max(dnl, std::fabs(steps[i] / unit - 1));
        position += steps[i] / unit;
        inl = std::max(inl, std::fabs(position - (i + 1)));
        rising = rising && steps[i] > 0;
        falling = falling && steps[i] < 0;
    }
    print_figure(out, "step_max_ps", largest / picosecond);
    print_figure(out, "step_min_ps", smallest / picosecond);
    print_figure(out, "dnl_steps", dnl);
    print_figure(out, "inl_steps", inl);
    print_count(out, "steps", static_cast<long>(steps.size()));
    print_count(out, "monotonic", rising || falling ? 1 : 0);
}
