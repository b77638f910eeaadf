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
    const char* help;
    void (*function)(const std::vector<std::string>&, std::ostream&);
};

const Command commands[] = {
    {"edges", "meas edges FILE SIGNAL (--level V | --vdd V) [--fall] [--from T] [--to T]",
     "Prints the time in seconds of every rising crossing of SIGNAL, one a line.\n"
     "  --level V         crossing level in volts\n"
     "  --vdd V           cross at half this supply instead\n"
     "  --fall            take falling crossings\n"
     "  --from T --to T   window in seconds\n",
     run_edges},
    {"delay",
     "meas delay FILE FROM TO (--level V | --vdd V) [--input SIGNAL] [--via P1,P2,...] [--from T] [--to T] "
     "[--spread PS]",
     "Prints the mean rising-edge delay from FROM to TO, each TO edge from the same input cycle as its FROM edge.\n"
     "  --input SIGNAL    clock at the line's input, which anchors each cycle\n"
     "  --via P1,P2,...   phases between FROM and TO, each hop shorter than a period\n"
     "  --from T --to T   window on the FROM edges, in seconds\n"
     "  --spread PS       widest spread of the delays in the window (default 3)\n"
     "The first three cycles that reach TO open the window and are not used. A cycle lost inside the\n"
     "window, a window with no complete pair and a spread over the limit are errors.\n"
     "Figures: delay_ps, delay_min_ps, delay_max_ps, delay_count.\n",
     run_delay},
    {"lock",
     "meas lock FILE --period PS --phases P0,P1,...,P8 (--level V | --vdd V) [--cycles 20] [--window 8] "
     "[--drift 0.5]",
     "Judges the lock over the last cycles, with the error e(n) = P8(n) - P0(n+1).\n"
     "  --period PS       input period\n"
     "  --phases ...      the nine phases from P0 to P8\n"
     "  --cycles N        cycles judged, at the end of the data (default 20)\n"
     "  --window PS       largest |e(n)| for a lock (default 8)\n"
     "  --drift PS        largest change of the mean error between the two halves (default 0.5)\n"
     "Figures: phase_err_ps, phase_err_mean_ps, err_pp_ps, err_drift_ps, span_ps, spacing_0_ps to\n"
     "spacing_7_ps, ph7_ph0_ps, locked.\n",
     run_lock},
    {"trace",
     "meas trace FILE --phases P0,P8 --period PS (--level V | --vdd V) [--input SIGNAL] [--via P1,P2,...] "
     "[--from T] [--to T]",
     "Prints the error e(n) = P8(n) - P0(n+1) of every cycle as rows of n, time_ns and error_ps.\n"
     "  --phases P0,P8    first and last phase of the line\n"
     "  --period PS       input period, which every P0 edge must follow by half to one and a half\n"
     "  --input SIGNAL    clock at the line's input, which anchors each cycle\n"
     "  --via P1,P2,...   phases between P0 and P8, each hop shorter than a period\n"
     "  --from T --to T   window on the P0(n+1) edges, in seconds\n"
     "time_ns is the time of P0(n+1) and n counts from 0 at the first cycle in the window. A cycle lost\n"
     "inside the window is an error.\n",
     run_trace},
    {"compare", "meas compare TRANSISTOR MODEL [--cycles N]",
     "Compares the error trace of the transistor loop (rows n time_ns error_ps, from meas trace) with the\n"
     "model's (rows n error_ps), both aligned on their first row.\n"
     "  --cycles N        cycles compared, 10 or more (default all common cycles)\n"
     "step_err_pct is the largest |e_tr(n) - e_model(n)| as a share of |e_tr(0)|. Fewer than 10 common\n"
     "cycles and |e_tr(0)| under 5 ps are errors.\n"
     "Figures: step_err_pct, initial_err_ps, worst_cycle, cycles.\n",
     run_compare},
    {"spacing", "meas spacing FILE --phases P0,P1,...,P8 --period PS --cycles N (--level V | --vdd V) [--input SIGNAL]",
     "Averages the eight adjacent phase spacings over the last N complete cycles.\n"
     "  --phases ...      the nine phases from P0 to P8\n"
     "  --period PS       input period, which sets the nominal spacing of period/8\n"
     "  --cycles N        cycles averaged, at the end of the data\n"
     "  --input SIGNAL    clock at the line's input, which anchors each cycle\n"
     "Figures: spacing_0_ps to spacing_7_ps, worst_spacing_err_ps.\n",
     run_spacing},
    {"power", "meas power FILE CURRENT --vdd V --from T --to T",
     "Prints the mean power drawn from the supply, from its source current over the window.\n"
     "  --vdd V           supply voltage\n"
     "  --from T --to T   window in seconds, inside the data\n"
     "Figure: power_mw.\n",
     run_power},
    {"mean", "meas mean FILE SIGNAL --from T --to T [--snap]",
     "Prints the mean of SIGNAL over the window, in its own unit.\n"
     "  --from T --to T   window in seconds, inside the data\n"
     "  --snap            move the window's ends to the nearest samples\n"
     "Figure: mean.\n",
     run_mean},
    {"skew",
     "meas skew FILE --signals S1,S2,... --input SIGNAL --period PS --cycles N (--level V | --vdd V) [--via P1,P2,...]",
     "Prints the worst spread of the signals' edges within one input cycle over the last N cycles, rising and\n"
     "falling edges each chained from their own input edge.\n"
     "  --signals ...     the signals compared, two or more\n"
     "  --input SIGNAL    clock that anchors each cycle\n"
     "  --via P1,P2,...   phases between the input and the signals, each hop shorter than a period\n"
     "  --period PS       input period\n"
     "  --cycles N        cycles judged, the last that reach every signal\n"
     "A cycle lost among them is an error.\n"
     "Figures: skew_ps, skew_rise_ps, skew_fall_ps.\n",
     run_skew},
    {"steps",
     "meas steps FILE --outputs O1,O2,... --input SIGNAL --period PS --start T[,T2,...] --hold T --codes N "
     "(--level V | --vdd V) [--resolution 64]",
     "Prints the step table of an interpolator whose outputs each step through N codes, one every hold from\n"
     "their start. Each code's delay is its output's last rising edge in the code's slot, from the input edge\n"
     "before it, unwrapped from the code before. The steps of all outputs are taken in order.\n"
     "  --outputs ...     the outputs, in the order of their codes\n"
     "  --input SIGNAL    clock at the input\n"
     "  --period PS       input period\n"
     "  --start T,...     time of each output's first code in seconds, or one time for all\n"
     "  --hold T          time each code is held in seconds, a period or more\n"
     "  --codes N         codes each output steps through\n"
     "  --resolution R    steps in a period, the unit of dnl and inl (default 64)\n"
     "Figures: step_0_ps and on, step_max_ps, step_min_ps, dnl_steps, inl_steps, steps, monotonic.\n",
     run_steps},
    {"arbiter",
     "meas arbiter FILE --ref R --fb F --ref-tap R --fb-tap F --decision D --output O --clock C --skews S1,S2,... "
     "--period PS --from T (--level V | --vdd V)",
     "Prints where an arbiter's decision flips over a sweep of skews, one skew a cycle from the first ref edge\n"
     "after --from. Each cycle's skew is fb's rising edge less ref's, at the arbiter's inputs (R, F) and at the\n"
     "taps (the edges before them), and the decision D (high: fb came first) is read 0.85 periods after the\n"
     "earlier input edge. A decision between 10% and 90% of the supply is an error.\n"
     "  --skews ...       the skew applied at the source in each cycle, ps\n"
     "  --output O        the registered decision, checked 0.05 periods ahead of every rising edge of C\n"
     "  --period PS       input period\n"
     "  --from T          time before the first swept cycle's ref edge, s\n"
     "Figures: source_flip_ps, tap_flip_ps, monitor_flip_ps, each with its _gap_ps, decisions, early_decisions,\n"
     "output_reads, output_rail_margin (the output's least distance from mid-supply at those reads, as a share\n"
     "of half the supply).\n",
     run_arbiter},
    {"calibrate",
     "meas calibrate FILE --step PS | --table TABLE [--range 255]",
     "Chooses the next offset code of a calibration from the trials so far, one a line of FILE as\n"
     "'code decision error_ps' (decision 1: the arbiter read fb first at that code's lock point; error_ps:\n"
     "fb less the next ref at the taps there). The search ends at the first sign change between adjacent\n"
     "codes and keeps the code that reads late. A next code is predicted from the last error and the step\n"
     "(or the slope of the last two codes), or from the table as the code whose delay cancels the last error,\n"
     "at least one code toward the other side, inside the bracket.\n"
     "A search that needs a code beyond the range is an error.\n"
     "  --step PS         trim step, the error that one code moves\n"
     "  --table TABLE     trim delay against code, 'code delay_ps' lines for codes 0 to the range\n"
     "  --range N         largest code magnitude (default 255)\n"
     "Figures: trials, done, and code when done or next_code when not, with next_shift_ps, the table's shift\n"
     "from the last code to the next, when a table is given.\n",
     run_calibrate},
    {"superpose", "meas superpose FILE --out TABLE [--rows FILE]",
     "Superposes every band of the 4-bit bank from bands 0, 1, 2, 4 and 8 of a line table (rows band\n"
     "vctrl_v delay_ps passes): the delay of band b is that of band 0 plus, for each set bit, the bit\n"
     "band's delay less band 0's, at the same vctrl. A superposed point passes where every band it is\n"
     "built from passes. Writes the table to TABLE and compares it with every other band that FILE holds.\n"
     "  --out TABLE       superposed line table, with the stamp line of FILE\n"
     "  --rows FILE       every compared point as band vctrl_v measured_ps superposed_ps error_ps error_pct\n"
     "Figures: superposition_err_ps (signed, largest magnitude), superposition_err_pct, worst_band,\n"
     "worst_vctrl_v, compared, passes_differ.\n",
     run_superpose},
};

void print_usage(std::ostream& out)
{
    out << "usage:\n";
    for (const Command& command : commands)
        out << "  " << command.usage << "\n";
    out << "meas SUBCOMMAND --help describes one subcommand.\n";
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

std::vector<std::string> split_names(const std::string& text, const std::string& option)
{
    std::vector<std::string> names;
    std::size_t start = 0;
    while (true) {
        const std::size_t comma = text.find(',', start);
        names.push_back(text.substr(start, comma - start));
        if (names.back().empty())
            throw UsageError(option + " has an empty name in '" + text + "'");
        if (comma == std::string::npos)
            break;
        start = comma + 1;
    }
    return names;
}

std::optional<std::size_t> whole_number(const Arguments& arguments, const std::string& name, std::size_t least)
{
    const auto value = arguments.number(name);
    if (!value)
        return std::nullopt;
    if (*value < least || *value != std::floor(*value) || *value > 1e9)
        throw UsageError(name + " must be a whole number of " + std::to_string(least) + " or more");
    return static_cast<std::size_t>(*value);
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

    // Describe it on request
    const std::vector<std::string> rest(words.begin() + 1, words.end());
    for (const std::string& word : rest)
        if (word == "--help" || word == "-h") {
            out << "usage: " << command->usage << "\n" << command->help;
            return 0;
        }

    // Run it and turn failures into exit codes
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
