// Offset code search
#include "cli.hpp"
#include "commands.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <ostream>
#include <sstream>

namespace {

struct Trial {
    int code;
    bool early;
    double error_ps;
};

std::vector<Trial> read_history(const std::string& path, int range)
{
    std::ifstream file(path);
    if (!file)
        throw InputError("cannot open " + path);
    std::vector<Trial> trials;
    std::map<int, bool> seen;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        Trial trial{};
        int decision = -1;
        std::string rest;
        if (!(words >> trial.code >> decision >> trial.error_ps) || (words >> rest) || (decision != 0 && decision != 1))
            throw InputError(path + ":" + std::to_string(number) + ": expected 'code decision error_ps', got '" + line + "'");
        if (std::abs(trial.code) > range)
            throw InputError(path + ":" + std::to_string(number) + ": code " + std::to_string(trial.code) +
                             " outside plus and minus " + std::to_string(range));
        trial.early = decision == 1;
        const auto found = seen.find(trial.code);
        if (found != seen.end() && found->second != trial.early)
            throw InputError(path + ":" + std::to_string(number) + ": code " + std::to_string(trial.code) +
                             " read both ways");
        seen[trial.code] = trial.early;
        trials.push_back(trial);
    }
    if (trials.empty())
        throw InputError(path + " holds no trial");
    return trials;
}

// Delay of the trim against its code, from a table of 'code delay_ps' lines counting from code 0
std::vector<double> read_table(const std::string& path, int range)
{
    std::ifstream file(path);
    if (!file)
        throw InputError("cannot open " + path);
    std::map<int, double> rows;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.empty() || line[0] == '#' || line.rfind("code", 0) == 0)
            continue;
        std::istringstream words(line);
        int code = -1;
        double delay = 0;
        std::string rest;
        if (!(words >> code >> delay) || (words >> rest))
            throw InputError(path + ":" + std::to_string(number) + ": expected 'code delay_ps', got '" + line + "'");
        if (code < 0 || code > range || !rows.emplace(code, delay).second)
            throw InputError(path + ":" + std::to_string(number) + ": code " + std::to_string(code) +
                             " repeated or outside 0 to " + std::to_string(range));
    }
    std::vector<double> delays;
    for (int code = 0; code <= range; ++code) {
        const auto found = rows.find(code);
        if (found == rows.end())
            throw InputError(path + " has no row for code " + std::to_string(code));
        delays.push_back(found->second - rows.at(0));
    }
    return delays;
}

// Shift of the lock that a signed code gives: a positive code delays fb, a negative one ref
double shift_of(const std::vector<double>& delays, int code)
{
    return code >= 0 ? delays[code] : -delays[-code];
}

}  // namespace

// The search ends, as the logic's does, at the first sign change between adjacent codes, and
// keeps the code that reads late. Each next code is predicted from the last lock's error and the
// step, or with a table from the code whose trim delay cancels that error, and kept strictly
// inside the bracket of codes already read.
void run_calibrate(const std::vector<std::string>& words, std::ostream& out)
{
    const Arguments arguments = parse_arguments(words, {{"FILE"}, {"--step", "--table", "--range"}, {}});
    if (arguments.has("--step") == arguments.has("--table"))
        throw UsageError("give exactly one of --step and --table");
    const double step = arguments.number("--step").value_or(1);
    if (!(step > 0))
        throw UsageError("--step must be a positive number of ps");
    const double range_value = arguments.number("--range").value_or(255);
    if (!(range_value >= 1) || range_value != std::floor(range_value))
        throw UsageError("--range must be a whole number of codes, 1 or more");
    const int range = static_cast<int>(range_value);
    const std::vector<Trial> trials = read_history(arguments.positional[0], range);
    std::vector<double> delays;
    if (arguments.has("--table"))
        delays = read_table(arguments.required_text("--table"), range);

    // Bracket: the highest code that reads late and the lowest that reads early
    int late = -range - 1, early = range + 1;
    for (const Trial& trial : trials) {
        if (trial.early)
            early = std::min(early, trial.code);
        else
            late = std::max(late, trial.code);
    }
    if (late >= early)
        throw InputError("the decisions are not monotonic: code " + std::to_string(late) + " reads late and code " +
                         std::to_string(early) + " early");
    if (late == range || early == -range)
        throw InputError("the search ran off the end of the code range at code " +
                         std::to_string(late == range ? late : early));
    print_count(out, "trials", static_cast<long>(trials.size()));
    if (early == late + 1) {
        print_count(out, "done", 1);
        print_count(out, "code", late);
        return;
    }

    // Predict the flip from the last lock's error, a code moving the lock by one step against it
    const Trial& last = trials.back();
    long next = 0;
    if (delays.empty()) {
        double slope = -step;
        for (auto other = trials.rbegin() + 1; other != trials.rend(); ++other)
            if (other->code != last.code) {
                const double measured = (last.error_ps - other->error_ps) / (last.code - other->code);
                if (measured < 0)
                    slope = measured;
                break;
            }
        next = std::lround(last.code - last.error_ps / slope);
    } else {
        // Take the code whose shift lies nearest the one that cancels the last error
        const double wanted = shift_of(delays, last.code) + last.error_ps;
        next = -range;
        for (int code = -range + 1; code <= range; ++code)
            if (std::fabs(shift_of(delays, code) - wanted) < std::fabs(shift_of(delays, next) - wanted))
                next = code;
    }
    if (last.early)
        next = std::min<long>(next, last.code - 1);
    else
        next = std::max<long>(next, last.code + 1);
    next = std::clamp<long>(next, late + 1, early - 1);
    next = std::clamp<long>(next, -range, range);
    print_count(out, "done", 0);
    print_count(out, "next_code", next);
    if (!delays.empty())
        print_figure(out, "next_shift_ps", shift_of(delays, static_cast<int>(next)) - shift_of(delays, last.code));
}
