// Line table by superposition of the bit bands
#include "cli.hpp"
#include "commands.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <ostream>
#include <sstream>

namespace {

constexpr int band_count = 16;
constexpr int bit_bands[] = {1, 2, 4, 8};

struct Point {
    double delay_ps;
    bool passes;
};

using Band = std::map<long, Point>;

// Key a vctrl level in millivolts, so that equal levels written alike meet
long level_key(double vctrl_v)
{
    return std::lround(vctrl_v * 1e3);
}

struct Table {
    std::string stamp;
    std::map<int, Band> bands;
};

Table read_line_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError("cannot open " + path);
    Table table;
    std::string line;
    int number = 0;
    bool header = false;
    while (std::getline(file, line)) {
        ++number;
        if (line.empty())
            continue;
        if (line[0] == '#') {
            if (table.stamp.empty())
                table.stamp = line;
            continue;
        }
        if (!header) {
            if (line != "band vctrl_v delay_ps passes")
                throw InputError(path + ":" + std::to_string(number) + ": expected the header 'band vctrl_v delay_ps passes'");
            header = true;
            continue;
        }
        std::istringstream words(line);
        int band = -1, passes = -1;
        double vctrl_v = 0, delay_ps = 0;
        std::string rest;
        if (!(words >> band >> vctrl_v >> delay_ps >> passes) || (words >> rest) || band < 0 || band >= band_count ||
            (passes != 0 && passes != 1) || (passes == 1 && !(delay_ps > 0)))
            throw InputError(path + ":" + std::to_string(number) + ": unparsed row '" + line + "'");
        if (!table.bands[band].emplace(level_key(vctrl_v), Point{delay_ps, passes == 1}).second)
            throw InputError(path + ":" + std::to_string(number) + ": band " + std::to_string(band) + " repeats " +
                             format_number(vctrl_v) + " V");
    }
    if (table.stamp.empty() || !header)
        throw InputError(path + " has no stamp line or no header");
    return table;
}

// Superpose band b at one level from band 0 and its set bits
Point superpose(const Table& table, int band, long level)
{
    const Point base = table.bands.at(0).at(level);
    Point sum{base.delay_ps, base.passes};
    for (const int bit : bit_bands)
        if (band & bit) {
            const Point step = table.bands.at(bit).at(level);
            sum.delay_ps += step.delay_ps - base.delay_ps;
            sum.passes = sum.passes && step.passes;
        }
    if (!sum.passes)
        sum.delay_ps = 0;
    return sum;
}

bool is_bit_band(int band)
{
    return band == 0 || band == 1 || band == 2 || band == 4 || band == 8;
}

}  // namespace

void run_superpose(const std::vector<std::string>& words, std::ostream& out)
{
    const Arguments arguments = parse_arguments(words, {{"FILE"}, {"--out", "--rows"}, {}});
    const std::string& path = arguments.positional[0];
    const std::string output = arguments.required_text("--out");
    const Table table = read_line_table(path);

    // Check the bit bands and their grid
    for (const int band : {0, 1, 2, 4, 8})
        if (!table.bands.count(band))
            throw InputError(path + " has no rows of band " + std::to_string(band));
    const Band& base = table.bands.at(0);
    for (const int bit : bit_bands) {
        const Band& step = table.bands.at(bit);
        bool same = step.size() == base.size();
        for (const auto& [level, point] : base)
            same = same && step.count(level);
        if (!same)
            throw InputError("band " + std::to_string(bit) + " does not hold the vctrl levels of band 0 in " + path);
    }

    // Write the superposed table
    std::ofstream file(output);
    if (!file)
        throw InputError("cannot write " + output);
    file << table.stamp << "\n";
    file << "# bands 3, 5, 6, 7 and 9 to 15 superposed from bands 0, 1, 2, 4 and 8 (meas superpose)\n";
    file << "band vctrl_v delay_ps passes\n";
    for (int band = 0; band < band_count; ++band)
        for (auto it = base.rbegin(); it != base.rend(); ++it) {
            const Point point = is_bit_band(band) ? table.bands.at(band).at(it->first) : superpose(table, band, it->first);
            char row[96];
            std::snprintf(row, sizeof row, "%d %.3f %.3f %d\n", band, it->first / 1e3,
                          point.passes ? point.delay_ps : 0.0, point.passes ? 1 : 0);
            file << row;
        }
    file.close();
    if (!file)
        throw InputError("cannot write " + output);

    // Compare with every measured band that is not a bit band
    std::ofstream points;
    if (arguments.has("--rows")) {
        points.open(arguments.required_text("--rows"));
        if (!points)
            throw InputError("cannot write " + arguments.required_text("--rows"));
        points << "band vctrl_v measured_ps superposed_ps error_ps error_pct\n";
    }
    long compared = 0, passes_differ = 0;
    double worst_ps = 0, worst_pct = 0, worst_vctrl_v = 0;
    int worst_band = -1;
    for (const auto& [band, rows] : table.bands) {
        if (is_bit_band(band))
            continue;
        for (const auto& [level, measured] : rows) {
            if (!base.count(level))
                throw InputError("band " + std::to_string(band) + " has a row at " + format_number(level / 1e3) +
                                 " V, which band 0 lacks, in " + path);
            const Point derived = superpose(table, band, level);
            if (derived.passes != measured.passes)
                ++passes_differ;
            if (!derived.passes || !measured.passes)
                continue;
            const double error_ps = derived.delay_ps - measured.delay_ps;
            const double error_pct = 100 * error_ps / measured.delay_ps;
            char row[128];
            std::snprintf(row, sizeof row, "%d %.3f %.3f %.3f %.3f %.3f\n", band, level / 1e3, measured.delay_ps,
                          derived.delay_ps, error_ps, error_pct);
            points << row;
            ++compared;
            if (std::fabs(error_ps) > std::fabs(worst_ps) || worst_band < 0) {
                worst_ps = error_ps;
                worst_band = band;
                worst_vctrl_v = level / 1e3;
            }
            if (std::fabs(error_pct) > std::fabs(worst_pct))
                worst_pct = error_pct;
        }
    }
    points.close();
    if (arguments.has("--rows") && !points)
        throw InputError("cannot write " + arguments.required_text("--rows"));
    if (compared == 0)
        throw InputError(path + " has no passing point of a band other than 0, 1, 2, 4 and 8 to compare");
    print_figure(out, "superposition_err_ps", worst_ps, 3);
    print_figure(out, "superposition_err_pct", worst_pct, 3);
    print_count(out, "worst_band", worst_band);
    print_figure(out, "worst_vctrl_v", worst_vctrl_v, 3);
    print_count(out, "compared", compared);
    print_count(out, "passes_differ", passes_differ);
}
