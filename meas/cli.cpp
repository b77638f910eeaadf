// Command-line parsing
#include "cli.hpp"

#include "commands.hpp"

#include <cmath>
#include <cstdio>
#include <ostream>

namespace {

struct Command {
    const char* name;
    const char* usage;
    void (*function)(const std::vector<std::string>&, std::ostream&);
};

const Command commands[] = {
    {"edges", "meas edges FILE SIGNAL (--level V | --vdd V) [--fall] [--from T] [--to T]", run_edges},
    {"delay", "meas delay FILE FROM TO (--level V | --vdd V) [--from T] [--to T]", run_delay},
    {"lock",
     "meas lock FILE --period PS --phases P0,P1,...,P8 (--level V | --vdd V) [--cycles 20] [--window 8] "
     "[--drift 0.5]",
     run_lock},
    {"power", "meas power FILE CURRENT --vdd V --from T --to T", run_power},
};

void print_usage(std::ostream& out)
{
    out << "usage:\n";
    for (const Command& command : commands)
        out << "  " << command.usage << "\n";
}

}

std::string format_number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

bool Arguments::has(const std::string& name) const
{
    return flags.count(name) > 0 || values.count(name) > 0;
}

std::optional<double> Arguments::number(const std::string& name) const
{
    const auto found = values.find(name);
    if (found == values.end())
        return std::nullopt;
    double value;
    if (!to_number(found->second, value))
        throw UsageError(name + " needs a number, got '" + found->second + "'");
    return value;
}

double Arguments::required_number(const std::string& name) const
{
    const auto value = number(name);
    if (!value)
        throw UsageError(name + " is required");
    return *value;
}

std::string Arguments::required_text(const std::string& name) const
{
    const auto found = values.find(name);
    if (found == values.end())
        throw UsageError(name + " is required");
    return found->second;
}

Arguments parse_arguments(const std::vector<std::string>& words, const Syntax& syntax)
{
    Arguments arguments;
    for (std::size_t i = 0; i < words.size(); ++i) {
        const std::string& word = words[i];
        if (word.size() < 2 || word[0] != '-') {
            arguments.positional.push_back(word);
            continue;
        }

        // Take a flag or an option with its value
        if (syntax.flags.count(word)) {
            if (!arguments.flags.insert(word).second)
                throw UsageError(word + " is given twice");
            continue;
        }
        if (!syntax.valued.count(word))
            throw UsageError("unknown option " + word);
        if (i + 1 == words.size())
            throw UsageError(word + " needs a value");
        if (!arguments.values.emplace(word, words[++i]).second)
            throw UsageError(word + " is given twice");
    }

    if (arguments.positional.size() != syntax.positional.size()) {
        std::string expected;
        for (const std::string& name : syntax.positional)
            expected += " " + name;
        throw UsageError("expected" + expected + ", got " + std::to_string(arguments.positional.size()) +
                         " argument(s) besides the options");
    }
    return arguments;
}

double crossing_level(const Arguments& arguments)
{
    const auto level = arguments.number("--level");
    const auto vdd = arguments.number("--vdd");
    if (level && vdd)
        throw UsageError("give --level or --vdd, not both");
    if (level)
        return *level;
    if (vdd) {
        if (*vdd <= 0)
            throw UsageError("--vdd must be positive");
        return *vdd / 2;
    }
    throw UsageError("no crossing level: give --level V or --vdd V");
}

Window time_window(const Arguments& arguments)
{
    Window window;
    if (const auto from = arguments.number("--from"))
        window.from = *from;
    if (const auto to = arguments.number("--to"))
        window.to = *to;
    if (!(window.from < window.to))
        throw UsageError("empty window: --from must come before --to");
    return window;
}

void require_overlap(const Window& window, const std::vector<double>& time)
{
    if (window.from > time.back() || window.to < time.front())
        throw InputError("window lies outside the data, which runs from " + format_number(time.front()) +
                         " to " + format_number(time.back()) + " s");
}

void print_figure(std::ostream& out, const std::string& name, double value, int decimals)
{
    // Print a value that rounds to zero as 0, never as -0
    if (std::fabs(value) < 0.5 * std::pow(10.0, -decimals))
        value = 0.0;
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    out << name << " = " << text << "\n";
}

void print_count(std::ostream& out, const std::string& name, long count)
{
    out << name << " = " << count << "\n";
}

int run(const std::vector<std::string>& words, std::ostream& out, std::ostream& err)
{
    if (words.empty()) {
        print_usage(err);
        return 2;
    }
    if (words[0] == "--help" || words[0] == "-h") {
        print_usage(out);
        return 0;
    }

    // Find the subcommand
    const Command* command = nullptr;
    for (const Command& candidate : commands)
        if (words[0] == candidate.name)
            command = &candidate;
    if (!command) {
        err << "meas: unknown subcommand '" << words[0] << "'\n";
        print_usage(err);
        return 2;
    }

    // Run it and turn failures into exit codes
    const std::vector<std::string> rest(words.begin() + 1, words.end());
    try {
        command->function(rest, out);
        return 0;
    } catch (const UsageError& error) {
        err << "meas " << command->name << ": " << error.what() << "\nusage: " << command->usage << "\n";
        return 2;
    } catch (const InputError& error) {
        err << "meas " << command->name << ": " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        err << "meas " << command->name << ": " << error.what() << "\n";
        return 1;
    }
}
