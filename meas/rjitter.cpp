// Random jitter from kick sensitivities
#include "rjitter.hpp"

#include "crossing.hpp"
#include "wrdata.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <ostream>
#include <set>
#include <sstream>

std::map<int, double> cycle_delays(const std::vector<double>& input_edges, const std::vector<double>& output_edges,
                                   double period)
{
    if (input_edges.size() < 2 || output_edges.empty())
        throw InputError("too few edges to pair");

    // Pair the first output edge with the last input edge ahead of it, then keep the count
    const auto first = std::upper_bound(input_edges.begin(), input_edges.end(), output_edges.front());
    if (first == input_edges.begin())
        throw InputError("the first output edge comes before every input edge");
    const int offset = static_cast<int>(first - input_edges.begin()) - 1;

    std::map<int, double> delays;
    for (std::size_t j = 0; j < output_edges.size(); ++j) {
        const std::size_t k = offset + j;
        if (k >= input_edges.size())
            break;
        const double delay = output_edges[j] - input_edges[k];
        if (delay < 0 || delay > period)
            throw InputError("output edge " + std::to_string(j) + " lost its input cycle");
        delays[static_cast<int>(k)] = delay;
    }
    return delays;
}

double kick_shift(const std::map<int, double>& delays, double reference, int cycle, int span)
{
    if (span < 1)
        throw InputError("the span must be one cycle or more");

    // Sum from the edge already in the line when the kick starts
    double sum = 0;
    for (int c = cycle - 1; c < cycle + span - 1; ++c) {
        const auto found = delays.find(c);
        if (found == delays.end())
            throw InputError("no output edge for input cycle " + std::to_string(c));
        sum += found->second - reference;
    }
    return sum;
}

double integrate_power_law(const std::vector<double>& frequency, const std::vector<double>& density, double low,
                           double high)
{
    if (frequency.size() != density.size() || frequency.size() < 2)
        throw InputError("a spectrum needs two points or more");
    if (frequency.front() > low * (1 + 1e-9) || frequency.back() < high * (1 - 1e-9))
        throw InputError("the spectrum does not cover the band");
    double sum = 0;
    for (std::size_t i = 0; i + 1 < frequency.size(); ++i) {
        double f0 = frequency[i], f1 = frequency[i + 1];
        const double s0 = density[i], s1 = density[i + 1];
        if (!(f1 > f0) || s0 < 0 || s1 < 0)
            throw InputError("the spectrum's frequencies must rise and its densities be positive");
        const double a = std::max(f0, low), b = std::min(f1, high);
        if (b <= a)
            continue;
        if (s0 == 0 || s1 == 0) {
            sum += 0.5 * (s0 + s1) * (b - a);
            continue;
        }

        // Integrate s0 (f/f0)^n in closed form
        const double n = std::log(s1 / s0) / std::log(f1 / f0);
        if (std::abs(n + 1) < 1e-9)
            sum += s0 * f0 * std::log(b / a);
        else
            sum += s0 * f0 / (n + 1) * (std::pow(b / f0, n + 1) - std::pow(a / f0, n + 1));
    }
    return sum;
}

std::vector<GroupResult> group_jitter(const std::vector<Kick>& kicks, const std::map<std::string, double>& shifts,
                                      const std::vector<NoisePoint>& noise, double slice_width, double low,
                                      double high)
{
    std::vector<std::string> order;
    for (const Kick& kick : kicks)
        if (kick.twin.empty() && std::find(order.begin(), order.end(), kick.group) == order.end())
            order.push_back(kick.group);

    std::vector<GroupResult> results;
    for (const std::string& group : order) {
        GroupResult result{group, {}, {}, 0};

        // Collect the frequencies of the group's sources
        std::set<double> frequencies;
        for (const NoisePoint& point : noise)
            if (point.group == group)
                frequencies.insert(point.frequency);
        if (frequencies.size() < 2)
            throw InputError("no noise spectrum for " + group);

        double copies = -1;
        for (double frequency : frequencies) {
            // Sum the slices' sensitivities, each weighted by its own bias point's density
            double amplitude = 0;
            for (const Kick& kick : kicks) {
                if (kick.group != group || !kick.twin.empty())
                    continue;
                if (copies < 0)
                    copies = kick.copies;
                else if (copies != kick.copies)
                    throw InputError("the kicks of " + group + " differ in copies");
                const auto shift = shifts.find(kick.name);
                if (shift == shifts.end())
                    throw InputError("no shift for kick " + kick.name);
                const auto point = std::find_if(noise.begin(), noise.end(), [&](const NoisePoint& p) {
                    return p.group == group && p.slice == kick.slice && p.frequency == frequency;
                });
                if (point == noise.end())
                    throw InputError("no noise for " + group + " in slice " + std::to_string(kick.slice));
                amplitude += shift->second / kick.charge * slice_width * point->density;
            }
            result.frequency.push_back(frequency);
            result.jitter_psd.push_back(copies * amplitude * amplitude);
        }
        result.variance = integrate_power_law(result.frequency, result.jitter_psd, low, high);
        results.push_back(result);
    }
    return results;
}

namespace {

std::vector<std::vector<std::string>> table_rows(const std::string& path, std::size_t columns)
{
    std::ifstream file(path);
    if (!file)
        throw InputError("cannot open " + path);
    std::vector<std::vector<std::string>> rows;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        std::vector<std::string> row;
        std::string word;
        while (words >> word)
            row.push_back(word);
        if (row.size() != columns)
            throw InputError(path + " line " + std::to_string(number) + ": " + std::to_string(columns) +
                             " columns expected");
        rows.push_back(row);
    }
    if (rows.empty())
        throw InputError(path + " holds no rows");
    return rows;
}

double number_of(const std::string& text, const std::string& what)
{
    double value = 0;
    if (!to_number(text, value) || !std::isfinite(value))
        throw InputError("bad " + what + ": '" + text + "'");
    return value;
}

}  // namespace

std::vector<Kick> read_kicks(const std::string& path)
{
    std::vector<Kick> kicks;
    for (const auto& row : table_rows(path, 7)) {
        Kick kick;
        kick.name = row[0];
        kick.group = row[1];
        kick.slice = static_cast<int>(number_of(row[2], "slice"));
        kick.cycle = static_cast<int>(number_of(row[3], "cycle"));
        kick.charge = number_of(row[4], "charge") * 1e-15;
        kick.copies = number_of(row[5], "copies");
        kick.twin = row[6] == "-" ? "" : row[6];
        if (kick.charge == 0 || kick.copies <= 0)
            throw InputError("kick " + kick.name + " needs a charge and a positive count of copies");
        kicks.push_back(kick);
    }
    return kicks;
}

std::vector<NoisePoint> read_noise(const std::string& path)
{
    std::vector<NoisePoint> noise;
    for (const auto& row : table_rows(path, 4)) {
        NoisePoint point{row[0], static_cast<int>(number_of(row[1], "slice")), number_of(row[2], "frequency"),
                         number_of(row[3], "density")};
        if (point.frequency <= 0 || point.density < 0)
            throw InputError("bad noise point for " + point.group);
        noise.push_back(point);
    }
    return noise;
}

int run_rjitter(const std::vector<std::string>& words, std::ostream& out, std::ostream& err)
{
    try {
        std::map<std::string, std::string> options;
        for (std::size_t i = 0; i < words.size(); i += 2) {
            if (words[i].rfind("--", 0) != 0 || i + 1 >= words.size())
                throw InputError("expected --option value pairs, got '" + words[i] + "'");
            options[words[i].substr(2)] = words[i + 1];
        }
        const auto need = [&](const std::string& name) {
            const auto found = options.find(name);
            if (found == options.end())
                throw InputError("--" + name + " is missing");
            return found->second;
        };
        const std::string data = need("data"), kicks_path = need("kicks"), noise_path = need("noise");
        const std::string phase_path = need("phase-noise");
        const double period = number_of(need("period-ps"), "period") * 1e-12;
        const double vdd = number_of(need("vdd"), "vdd");
        const int span = static_cast<int>(number_of(need("span"), "span"));
        const int slices = static_cast<int>(number_of(need("slices"), "slices"));
        const int reference_from = static_cast<int>(number_of(need("reference-from"), "reference cycle"));
        const int reference_to = static_cast<int>(number_of(need("reference-to"), "reference cycle"));
        const double carrier = number_of(need("frequency-ghz"), "frequency") * 1e9;
        const double low = 1e6, high = 1e8;
        if (period <= 0 || slices < 1 || reference_to <= reference_from)
            throw InputError("period, slices and reference cycles must be positive and in order");

        // Pair the far tap's edges with their input cycles
        const Waveforms waves = read_wrdata(data, {"v(ckin_p)", "v(rep8)"});
        const auto input = crossings(waves.time, waves.signals[0], vdd / 2, Edge::rising);
        const auto output = crossings(waves.time, waves.signals[1], vdd / 2, Edge::rising);
        const auto delays = cycle_delays(input, output, period);

        // Take the reference delay from the kick-free cycles
        double reference = 0;
        for (int c = reference_from; c < reference_to; ++c) {
            const auto found = delays.find(c);
            if (found == delays.end())
                throw InputError("no output edge in reference cycle " + std::to_string(c));
            reference += found->second;
        }
        reference /= reference_to - reference_from;
        double spread = 0;
        for (int c = reference_from; c < reference_to; ++c)
            spread = std::max(spread, std::abs(delays.at(c) - reference));
        out << std::setprecision(6);
        out << "reference_delay_ps = " << reference * 1e12 << "\n";
        out << "reference_spread_ps = " << spread * 1e12 << "\n";

        // Shift of every kick
        const auto kicks = read_kicks(kicks_path);
        std::map<std::string, double> shifts;
        for (const Kick& kick : kicks) {
            if (kick.cycle - 1 < reference_to)
                throw InputError("kick " + kick.name + " falls in the reference cycles");
            shifts[kick.name] = kick_shift(delays, reference, kick.cycle, span);
            out << "kick_" << kick.name << "_ps = " << shifts[kick.name] * 1e12 << "\n";
        }

        // Check that halving a kick halves its shift
        int checked = 0;
        for (const Kick& kick : kicks) {
            if (kick.twin.empty())
                continue;
            const auto full = shifts.find(kick.twin);
            if (full == shifts.end())
                throw InputError("kick " + kick.name + " halves the unknown kick " + kick.twin);
            if (std::abs(full->second) < 10 * spread || std::abs(full->second) < 0.01e-12) {
                out << "linearity_" << kick.name << " = unchecked\n";
                continue;
            }
            const double ratio = shifts[kick.name] / full->second;
            out << "linearity_" << kick.name << " = " << ratio << "\n";
            if (ratio < 0.4 || ratio > 0.6)
                throw InputError("kick " + kick.name + " is not linear: half the charge gave " +
                                 std::to_string(ratio) + " of the shift");
            ++checked;
        }
        if (checked == 0)
            throw InputError("no kick's linearity could be checked");

        // Integrate every group's jitter over the band
        const auto groups = group_jitter(kicks, shifts, read_noise(noise_path), period / slices, low, high);
        double total = 0;
        for (const auto& group : groups)
            total += group.variance;
        if (!(total > 0))
            throw InputError("the jitter came to zero");
        out << "rj_rms_ps = " << std::sqrt(total) * 1e12 << "\n";
        for (const auto& group : groups)
            out << "share_" << group.group << "_pct = " << 100 * group.variance / total << "\n";

        // Write the phase noise, dBc/Hz, of every group and the total
        std::ofstream phase(phase_path);
        if (!phase)
            throw InputError("cannot write " + phase_path);
        phase << "# offset_hz";
        for (const auto& group : groups)
            phase << " " << group.group;
        phase << " total\n" << std::setprecision(6);
        const double scale = 2 * M_PI * M_PI * carrier * carrier;
        for (std::size_t i = 0; i < groups.front().frequency.size(); ++i) {
            double sum = 0;
            phase << groups.front().frequency[i];
            for (const auto& group : groups) {
                if (group.frequency.size() != groups.front().frequency.size() ||
                    group.frequency[i] != groups.front().frequency[i])
                    throw InputError("the groups' spectra differ in frequency");
                sum += group.jitter_psd[i];
                phase << " " << 10 * std::log10(std::max(scale * group.jitter_psd[i], 1e-300));
            }
            phase << " " << 10 * std::log10(std::max(scale * sum, 1e-300)) << "\n";
        }
        if (!phase)
            throw InputError("cannot write " + phase_path);
        return 0;
    } catch (const std::exception& error) {
        err << "rjitter: " << error.what() << "\n";
        return 1;
    }
}
