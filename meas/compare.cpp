// Model agreement
#include "cli.hpp"
#include "commands.hpp"

#include <cmath>
#include <fstream>
#include <ostream>
#include <sstream>

namespace {

constexpr std::size_t least_cycles = 10;
constexpr double least_initial_error = 5 * picosecond;

// Read the error column of a trace, whose rows hold a cycle number first and the error last
std::vector<double> read_trace(const std::string& path, std::size_t columns)
{
    std::ifstream file(path);
    if (!file)
        throw InputError("cannot open " + path);

    std::vector<double> errors;
    std::string text;
    std::size_t line_number = 0;
    double last_cycle = 0;
    bool header_allowed = true;
    while (std::getline(file, text)) {
        ++line_number;
        std::istringstream line(text);
        std::vector<std::string> fields;
        for (std::string field; line >> field;)
            fields.push_back(field);
        if (fields.empty())
            continue;
        const std::string place = path + ":" + std::to_string(line_number);

        // Take a first line of names as the header
        double value;
        if (header_allowed && !to_number(fields[0], value)) {
            header_allowed = false;
            if (fields.size() != columns)
                throw InputError(place + ": the header has " + std::to_string(fields.size()) +
                                 " names where a trace has " + std::to_string(columns));
            continue;
        }
        header_allowed = false;

        // Check the row
        if (fields.size() != columns)
            throw InputError(place + ": " + std::to_string(fields.size()) + " fields where a trace has " +
                             std::to_string(columns));
        std::vector<double> row(columns);
        for (std::size_t j = 0; j < columns; ++j)
            if (!to_number(fields[j], row[j]))
                throw InputError(place + ": '" + fields[j] + "' is not a number");
        if (row[0] != std::floor(row[0]))
            throw InputError(place + ": cycle number " + fields[0] + " is not whole");
        if (!errors.empty() && row[0] != last_cycle + 1)
            throw InputError(place + ": cycle " + fields[0] + " does not follow cycle " + format_number(last_cycle));
        last_cycle = row[0];
        errors.push_back(row[columns - 1] * picosecond);
    }
    if (file.bad())
        throw InputError("cannot read " + path);
    if (errors.empty())
        throw InputError(path + ": no rows");
    return errors;
}

}

void run_compare(const std::vector<std::string>& words, std::ostream& out)
{
    const Arguments arguments = parse_arguments(words, {{"TRANSISTOR", "MODEL"}, {"--cycles"}, {}});
    const auto cycles_given = whole_number(arguments, "--cycles", least_cycles);
    const std::vector<double> transistor = read_trace(arguments.positional[0], 3);
    const std::vector<double> model = read_trace(arguments.positional[1], 2);

    // Check there is enough to judge
    const std::size_t common = std::min(transistor.size(), model.size());
    if (common < least_cycles)
        throw InputError("only " + std::to_string(common) + " common cycles, fewer than " +
                         std::to_string(least_cycles));
    if (cycles_given && *cycles_given > common)
        throw InputError("--cycles asks for " + std::to_string(*cycles_given) + " cycles but only " +
                         std::to_string(common) + " are common");
    const std::size_t cycles = cycles_given.value_or(common);
    const double initial = transistor[0];
    if (std::fabs(initial) < least_initial_error)
        throw InputError("the transistor loop starts only " + format_number(initial / picosecond) +
                         " ps from lock, too small to judge a step (5 ps or more is needed)");

    // Find the largest gap between the two traces
    double worst = 0.0;
    std::size_t worst_cycle = 0;
    for (std::size_t n = 0; n < cycles; ++n) {
        const double gap = std::fabs(transistor[n] - model[n]);
        if (gap > worst) {
            worst = gap;
            worst_cycle = n;
        }
    }

    print_figure(out, "step_err_pct", 100 * worst / std::fabs(initial), 3);
    print_figure(out, "initial_err_ps", initial / picosecond);
    print_count(out, "worst_cycle", static_cast<long>(worst_cycle));
    print_count(out, "cycles", static_cast<long>(cycles));
}
