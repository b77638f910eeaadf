// Random jitter from kick sensitivities
#include "rjitter.hpp"

#include "crossing.hpp"
#include "wrdata.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <limits>
#include <ostream>
#include <set>
#include <sstream>

namespace {

const double low_frequency = 1e6, high_frequency = 1e8;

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
        if (row.empty())
            continue;
        if (row.size() != columns)
            throw InputError(path + " line " + std::to_string(number) + ": " + std::to_string(columns) +
                             " columns expected, " + std::to_string(row.size()) + " found");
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

bool yes_no(const std::string& text, const std::string& what)
{
    if (text == "yes")
        return true;
    if (text == "no")
        return false;
    throw InputError("bad " + what + ": '" + text + "' (yes or no)");
}

double wrap(double phase, double period)
{
    return phase - period * std::floor(phase / period);
}

struct Options {
    std::map<std::string, std::string> values;

    Options(const std::vector<std::string>& words, std::size_t first)
    {
        for (std::size_t i = first; i < words.size(); i += 2) {
            if (words[i].rfind("--", 0) != 0 || i + 1 >= words.size())
                throw InputError("expected --option value pairs, got '" + words[i] + "'");
            values[words[i].substr(2)] = words[i + 1];
        }
    }
    std::string text(const std::string& name) const
    {
        const auto found = values.find(name);
        if (found == values.end())
            throw InputError("--" + name + " is missing");
        return found->second;
    }
    double number(const std::string& name) const { return number_of(text(name), "--" + name); }
    int count(const std::string& name) const
    {
        const double value = number(name);
        if (value != std::floor(value))
            throw InputError("--" + name + " must be a whole number");
        return static_cast<int>(value);
    }
};

std::string vector_name(const std::string& node)
{
    return "v(" + node + ")";
}

bool is_rail(const std::string& node)
{
    return node == "vdd" || node == "0";
}

// Linear value of a waveform at time t
double value_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    const auto next = std::lower_bound(time.begin(), time.end(), t);
    if (next == time.begin())
        return value.front();
    if (next == time.end())
        return value.back();
    const std::size_t i = next - time.begin();
    const double t0 = time[i - 1], t1 = time[i];
    return t1 > t0 ? value[i - 1] + (value[i] - value[i - 1]) * (t - t0) / (t1 - t0) : value[i];
}

// A device's noise at its trajectory points, one block of frequencies a point
struct DevicePoint {
    double phase = 0, weight = 0;
    double drain = 0, gate = 0, source = 0, bulk = 0;
    std::string mark;
    std::vector<double> density;  // A/sqrt(Hz) at the run's frequencies
};

std::vector<std::pair<double, double>> read_spectrum_blocks(const std::string& path)
{
    std::vector<std::pair<double, double>> rows;
    for (const auto& row : table_rows(path, 2))
        rows.push_back({number_of(row[0], "frequency"), number_of(row[1], "density")});
    return rows;
}

}  // namespace

std::vector<KickNode> read_kick_nodes(const std::string& path)
{
    std::vector<KickNode> nodes;
    for (const auto& row : table_rows(path, 8)) {
        KickNode node;
        node.node = row[0];
        node.group = row[1];
        node.per_edge = static_cast<int>(number_of(row[2], "kicks an edge"));
        node.edges = row[3];
        node.flat = static_cast<int>(number_of(row[4], "flat kicks"));
        node.span = static_cast<int>(number_of(row[5], "span"));
        // A twin reads as the index of the kick to halve, with an optional charge scale (0x3)
        if (row[6] != "-") {
            const std::size_t times = row[6].find('x');
            node.twin = static_cast<int>(number_of(row[6].substr(0, times), "twin kick"));
            if (times != std::string::npos)
                node.twin_scale = number_of(row[6].substr(times + 1), "twin charge scale");
            if (node.twin < 0 || node.twin_scale < 1)
                throw InputError("node " + node.node + ": bad twin '" + row[6] + "'");
        }
        node.timing = row[7] == "-" ? row[0] : row[7];
        if (node.edges != "both" && node.edges != "rise" && node.edges != "fall" && node.edges != "none")
            throw InputError("node " + node.node + ": edges must be both, rise, fall or none");
        if (node.span < 1 || node.per_edge < 0 || node.flat < 0 || (node.edges == "none" && node.flat < 1) ||
            (node.edges != "none" && node.per_edge < 1))
            throw InputError("node " + node.node + " has no kicks or a bad span");
        nodes.push_back(node);
    }
    return nodes;
}

std::vector<Device> read_devices(const std::string& path)
{
    std::vector<Device> devices;
    for (const auto& row : table_rows(path, 13)) {
        Device device;
        device.name = row[0];
        device.group = row[1];
        device.model = row[2];
        device.length = number_of(row[3], "length") * 1e-9;
        device.fins = static_cast<int>(number_of(row[4], "fins"));
        device.drain = row[5];
        device.gate = row[6];
        device.source = row[7];
        device.bulk = row[8];
        device.copies = number_of(row[9], "copies");
        device.mirrored = yes_no(row[10], "mirrored");
        device.inject_drain = row[11];
        device.inject_source = row[12];
        if (device.length <= 0 || device.fins < 1 || device.copies <= 0)
            throw InputError("device " + device.name + " needs a length, fins and copies");
        if (device.inject_drain == "-" && device.inject_source == "-")
            throw InputError("device " + device.name + " injects into no kicked node");
        devices.push_back(device);
    }
    return devices;
}

std::vector<Kick> read_kicks(const std::string& path)
{
    std::vector<Kick> kicks;
    for (const auto& row : table_rows(path, 8)) {
        Kick kick;
        kick.name = row[0];
        kick.node = row[1];
        kick.phase = number_of(row[2], "phase") * 1e-12;
        kick.width = number_of(row[3], "width") * 1e-12;
        kick.cycle = static_cast<int>(number_of(row[4], "cycle"));
        kick.charge = number_of(row[5], "charge") * 1e-15;
        kick.span = static_cast<int>(number_of(row[6], "span"));
        kick.twin = row[7] == "-" ? "" : row[7];
        kick.linearity_only = kick.twin == "full";
        if (kick.linearity_only)
            kick.twin.clear();
        if (kick.charge == 0 || kick.width <= 0 || kick.span < 1)
            throw InputError("kick " + kick.name + " needs a charge, a width and a span");
        kicks.push_back(kick);
    }
    return kicks;
}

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

double kick_shift(const std::map<int, double>& delays, int cycle, int span)
{
    if (span < 1)
        throw InputError("the span must be one cycle or more");
    const auto at = [&](int c) {
        const auto found = delays.find(c);
        if (found == delays.end())
            throw InputError("no output edge for input cycle " + std::to_string(c));
        return found->second;
    };

    // Sum the edges that reach the output after the kick's own input edge, against a line through
    // the free edges on either side, which takes out the run's slow settling
    const double before = at(cycle - 1), after = at(cycle + span);
    double sum = 0;
    for (int c = cycle; c < cycle + span; ++c)
        sum += at(c) - (before + (after - before) * (c - cycle + 1) / (span + 1));
    return sum;
}

CycleMean cycle_mean(const std::map<int, double>& delays, int from, int to)
{
    if (to <= from)
        throw InputError("an empty range of cycles");
    CycleMean result;
    for (int c = from; c < to; ++c) {
        const auto found = delays.find(c);
        if (found == delays.end())
            throw InputError("no output edge in cycle " + std::to_string(c));
        result.mean += found->second;
    }
    result.mean /= to - from;
    for (int c = from; c < to; ++c)
        result.spread = std::max(result.spread, std::abs(delays.at(c) - result.mean));
    return result;
}

double return_error(const std::map<int, double>& delays, int previous, int cycle, int span)
{
    const auto earlier = delays.find(previous), before = delays.find(cycle - 1), after = delays.find(cycle + span);
    if (earlier == delays.end() || before == delays.end() || after == delays.end() || previous >= cycle - 1)
        throw InputError("no free edges around the kick in cycle " + std::to_string(cycle));

    // Carry the drift of the free edges before the kick across it
    const double rate = (before->second - earlier->second) / (cycle - 1 - previous);
    return after->second - (before->second + rate * (span + 1));
}

void check_return(const std::map<int, double>& delays, int previous, int cycle, int span, double tolerance)
{
    const double error = return_error(delays, previous, cycle, span);
    if (std::abs(error) > tolerance)
        throw InputError("the free edge after the kick in cycle " + std::to_string(cycle) + " sits " +
                         std::to_string(error * 1e12) + " ps off the drift, so the kick did not return");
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

double periodic_interpolate(const std::vector<std::pair<double, double>>& points, double phase, double period)
{
    if (points.empty())
        throw InputError("a sensitivity with no points");
    if (points.size() == 1)
        return points.front().second;
    std::vector<std::pair<double, double>> sorted;
    for (const auto& point : points)
        sorted.push_back({wrap(point.first, period), point.second});
    std::sort(sorted.begin(), sorted.end());
    const double x = wrap(phase, period);
    const auto next = std::upper_bound(sorted.begin(), sorted.end(), std::make_pair(x, -std::numeric_limits<double>::infinity()));
    const auto& after = next == sorted.end() ? sorted.front() : *next;
    const auto& before = next == sorted.begin() ? sorted.back() : *(next - 1);
    double x0 = before.first, x1 = after.first;
    if (next == sorted.begin())
        x0 -= period;
    if (next == sorted.end())
        x1 += period;
    if (x1 - x0 <= 0)
        return before.second;
    return before.second + (after.second - before.second) * (x - x0) / (x1 - x0);
}

std::vector<NodeEdge> node_edges(const std::vector<double>& time, const std::vector<double>& value, double start,
                                 double period, double vdd)
{
    std::vector<NodeEdge> edges;
    for (const Edge sense : {Edge::rising, Edge::falling}) {
        for (const double middle : crossings(time, value, vdd / 2, sense, {start, start + period})) {
            if (middle >= start + period)
                continue;

            // Take the 20% and 80% crossings nearest the middle on either side
            const Window around{middle - period / 2, middle + period / 2};
            const auto low = crossings(time, value, 0.2 * vdd, sense, around);
            const auto high = crossings(time, value, 0.8 * vdd, sense, around);
            const bool rising = sense == Edge::rising;
            const auto& early = rising ? low : high;
            const auto& late = rising ? high : low;
            double first = NAN, last = NAN;
            for (double t : early)
                if (t <= middle)
                    first = t;
            for (double t : late)
                if (t >= middle && std::isnan(last))
                    last = t;
            if (std::isnan(first) || std::isnan(last))
                throw InputError("an edge at " + std::to_string(middle * 1e12) + " ps does not swing 20% to 80%");
            const double width = last - first;
            edges.push_back({middle - start, first - width / 2 - start, last + width / 2 - start, rising});
        }
    }
    std::sort(edges.begin(), edges.end(), [](const NodeEdge& a, const NodeEdge& b) { return a.middle < b.middle; });
    return edges;
}

namespace {

// Place the kicks and the devices' trajectory points from a locked run's waveform
int run_plan(const Options& options, std::ostream& out)
{
    const double vdd = options.number("vdd");
    const double period = options.number("period-ps") * 1e-12;
    const double charge = options.number("charge-fc") * 1e-15;
    const double min_width = options.number("min-width-ps") * 1e-12;
    const int first_cycle = options.count("first-cycle");
    const int grid = options.count("grid");
    const int edge_points = options.count("edge-points");
    const std::string folder = options.text("out");
    const auto nodes = read_kick_nodes(options.text("nodes"));
    const auto devices = read_devices(options.text("devices"));
    if (period <= 0 || charge <= 0 || min_width <= 0 || grid < 4 || edge_points < 2 || first_cycle < 2)
        throw InputError("period, charge, width, grid, edge points and first cycle must be positive");

    // Read every traced node
    std::vector<std::string> names{"v(ckin_p)"};
    std::map<std::string, std::size_t> column;
    const auto want = [&](const std::string& node) {
        if (node == "-" || is_rail(node) || column.count(node))
            return;
        column[node] = names.size();
        names.push_back(vector_name(node));
    };
    std::map<std::string, std::string> timing;
    for (const KickNode& node : nodes) {
        want(node.node);
        want(node.timing);
        timing[node.node] = node.timing;
    }
    for (const Device& device : devices)
        for (const std::string& node :
             {device.drain, device.gate, device.source, device.bulk, device.inject_drain, device.inject_source})
            want(node);
    const Waveforms waves = read_wrdata(options.text("wave"), names);

    // Trace the last whole cycle
    const auto input = crossings(waves.time, waves.signals[0], vdd / 2, Edge::rising);
    double start = NAN;
    for (double t : input)
        if (t + period <= waves.time.back())
            start = t;
    if (std::isnan(start) || input.size() < 3)
        throw InputError("the locked run holds no whole cycle");
    const auto edges_of = [&](const std::string& node) {
        const auto found = timing.find(node);
        const std::string& traced = found == timing.end() ? node : found->second;
        return node_edges(waves.time, waves.signals[column.at(traced)], start, period, vdd);
    };
    const auto level = [&](const std::string& node, double phase) {
        if (node == "vdd")
            return vdd;
        if (node == "0")
            return 0.0;
        return value_at(waves.time, waves.signals[column.at(node)], start + phase);
    };

    // Place each node's kicks across its edges, then any between them
    std::vector<Kick> kicks;
    std::vector<std::pair<std::string, double>> anchors;
    int cycle = first_cycle;
    const auto add = [&](const std::string& node, double phase, double width, int span, double q,
                         const std::string& twin) {
        Kick kick;
        char name[16];
        std::snprintf(name, sizeof name, "k%02zu", kicks.size());
        kick.name = name;
        kick.node = node;
        kick.phase = phase;
        kick.width = width;
        kick.cycle = cycle;
        kick.charge = q;
        kick.span = span;
        kick.twin = twin;
        kicks.push_back(kick);
        cycle += span + 1;
    };
    std::vector<std::pair<std::string, std::pair<Kick, double>>> twins;
    for (const KickNode& node : nodes) {
        const std::size_t first_kick = kicks.size();
        if (node.edges == "none") {
            for (int i = 0; i < node.flat; ++i)
                add(node.node, (i + 0.5) * period / node.flat, period / node.flat - 2e-12, node.span, charge, "");
            continue;
        }
        const auto edges = edges_of(node.node);
        std::vector<NodeEdge> chosen;
        for (const NodeEdge& edge : edges)
            if (node.edges == "both" || (node.edges == "rise") == edge.rising)
                chosen.push_back(edge);
        if (chosen.empty() || (node.edges == "both" && chosen.size() != 2))
            throw InputError("node " + node.node + " does not switch as its kicks need in the traced cycle");
        for (const NodeEdge& edge : chosen) {
            double from = edge.from, to = edge.to;
            double width = (to - from) / node.per_edge;
            if (width < min_width) {
                width = min_width;
                from = edge.middle - width * node.per_edge / 2;
                to = from + width * node.per_edge;
            }
            for (int i = 0; i < node.per_edge; ++i)
                add(node.node, from + (i + 0.5) * width, width, node.span, charge, "");
            if (node.flat == 0) {
                anchors.push_back({node.node, from - width / 2});
                anchors.push_back({node.node, to + width / 2});
            }
        }
        if (node.flat > 0) {
            if (chosen.size() != 2)
                throw InputError("node " + node.node + ": flat kicks need both edges");
            const double gaps[2] = {(chosen[0].to + chosen[1].from) / 2, (chosen[1].to + chosen[0].from + period) / 2};
            for (int i = 0; i < node.flat && i < 2; ++i)
                add(node.node, gaps[i], min_width, node.span, charge, "");
        }
        if (node.twin >= 0) {
            if (first_kick + node.twin >= kicks.size())
                throw InputError("node " + node.node + " has no kick " + std::to_string(node.twin) + " to halve");
            twins.push_back({node.node, {kicks[first_kick + node.twin], node.twin_scale}});
        }
    }
    // Repeat each twin's kick, scaled up where the plain kick is too small to check, then at half charge
    for (const auto& [node, twin] : twins) {
        const auto& [full, scale] = twin;
        std::string name = full.name;
        if (scale != 1) {
            add(node, full.phase, full.width, full.span, full.charge * scale, "full");
            name = kicks.back().name;
        }
        add(node, full.phase, full.width, full.span, full.charge * scale / 2, name);
    }

    // Leave a tail to check the return, then step vctrl and let the line settle
    const int tail_from = cycle - 1, tail_to = cycle + 1;
    const int step_cycle = tail_to;
    const int step_from = step_cycle + 3, step_to = step_cycle + 5;

    // Write the kick table and the kick sources
    std::ofstream table(folder + "/kicks.txt"), sources(folder + "/kicks.inc"), anchor_table(folder + "/anchors.txt");
    if (!table || !sources || !anchor_table)
        throw InputError("cannot write the kick tables in " + folder);
    table << "# name node phase_ps width_ps cycle charge_fc span twin\n" << std::setprecision(8);
    sources << "* charge kicks\n" << std::setprecision(8);
    for (const Kick& kick : kicks) {
        table << kick.name << " " << kick.node << " " << kick.phase * 1e12 << " " << kick.width * 1e12 << " "
              << kick.cycle << " " << kick.charge * 1e15 << " " << kick.span << " "
              << (kick.twin.empty() ? "-" : kick.twin) << "\n";

        // Trapezoid of the kick's charge, ramps a quarter of the width at most
        const double begin = options.number("clock-at-ps") * 1e-12 + kick.cycle * period + kick.phase - kick.width / 2;
        const double ramp = std::min(1e-12, kick.width / 4);
        const double current = kick.charge / (kick.width - ramp);
        sources << "ikick_" << kick.name << " 0 " << kick.node << " pwl(0 0 " << begin << " 0 " << begin + ramp << " "
                << current << " " << begin + kick.width - ramp << " " << current << " " << begin + kick.width
                << " 0)\n";
    }
    anchor_table << "# node phase_ps\n" << std::setprecision(8);
    for (const auto& [node, phase] : anchors)
        anchor_table << node << " " << phase * 1e12 << "\n";

    // Choose each device's points, dense across the edges of the nodes it drives
    std::ofstream points(folder + "/points.txt"), lone(folder + "/devices.inc"), control(folder + "/devices_control.inc");
    if (!points || !lone || !control)
        throw InputError("cannot write the device tables in " + folder);
    points << "# device name point phase_ps weight_ps drain gate source bulk mark\n" << std::setprecision(8);
    lone << "* devices alone, each biased from the traced cycle\n";
    control << ".control\nset wr_singlescale\nset appendwrite\n" << std::setprecision(8);
    std::size_t point_count = 0;
    for (std::size_t d = 0; d < devices.size(); ++d) {
        const Device& device = devices[d];
        std::vector<std::pair<double, std::string>> phases;
        for (int i = 0; i < grid; ++i)
            phases.push_back({(i + 0.5) * period / grid, "-"});
        for (const std::string& node : {device.inject_drain, device.inject_source}) {
            if (node == "-")
                continue;
            for (const NodeEdge& edge : edges_of(node)) {
                for (int i = 0; i < edge_points; ++i)
                    phases.push_back({edge.from + (i + 0.5) * (edge.to - edge.from) / edge_points, "-"});
                phases.push_back({edge.middle, node == device.inject_drain ? (edge.rising ? "mid_rise" : "mid_fall")
                                                                          : "-"});
            }
        }
        for (auto& phase : phases)
            phase.first = wrap(phase.first, period);
        std::sort(phases.begin(), phases.end());
        std::vector<std::pair<double, std::string>> kept;
        for (const auto& phase : phases) {
            if (!kept.empty() && phase.first - kept.back().first < 0.05e-12) {
                if (phase.second != "-")
                    kept.back().second = phase.second;
                continue;
            }
            kept.push_back(phase);
        }

        const std::string k = std::to_string(d);
        lone << "vdrain_" << k << " nd_" << k << " 0 dc 0\n"
             << "vsense_" << k << " nd_" << k << " d_" << k << " dc 0\n"
             << "hout_" << k << " out_" << k << " 0 vsense_" << k << " 1\n"
             << "vgate_" << k << " g_" << k << " 0 dc 0 ac 1\n"
             << "vsource_" << k << " s_" << k << " 0 dc 0\n"
             << "vbulk_" << k << " b_" << k << " 0 dc 0\n"
             << "N" << device.name << "_" << k << " d_" << k << " g_" << k << " s_" << k << " b_" << k << " "
             << device.model << " l=" << device.length * 1e9 << "n nfin=" << device.fins << "\n";
        for (std::size_t j = 0; j < kept.size(); ++j) {
            const double phase = kept[j].first;
            const double before = j == 0 ? kept.back().first - period : kept[j - 1].first;
            const double after = j + 1 == kept.size() ? kept.front().first + period : kept[j + 1].first;
            const double vd = level(device.drain, phase), vg = level(device.gate, phase);
            const double vs = level(device.source, phase), vb = level(device.bulk, phase);
            points << d << " " << device.name << " " << j << " " << phase * 1e12 << " " << (after - before) / 2 * 1e12
                   << " " << vd << " " << vg << " " << vs << " " << vb << " " << kept[j].second << "\n";
            control << "alter vdrain_" << k << " dc=" << vd << "\nalter vgate_" << k << " dc=" << vg
                    << "\nalter vsource_" << k << " dc=" << vs << "\nalter vbulk_" << k << " dc=" << vb << "\n"
                    << "noise v(out_" << k << ") vgate_" << k << " dec 5 1e6 1e10\n"
                    << "setplot previous\nwrdata device_" << k << ".dat onoise_spectrum\ndestroy all\n";
            ++point_count;
        }
    }
    control << "rusage time\necho \"devices run complete\"\nquit\n.endc\n";
    if (!table || !sources || !points || !lone || !control)
        throw InputError("cannot write the plan in " + folder);

    out << "traced_cycle_ps = " << start * 1e12 << "\n";
    out << "kicks = " << kicks.size() << "\n";
    out << "points = " << point_count << "\n";
    out << "first_cycle = " << first_cycle << "\n";
    out << "tail_from = " << tail_from << "\n";
    out << "tail_to = " << tail_to << "\n";
    out << "step_cycle = " << step_cycle << "\n";
    out << "step_from = " << step_from << "\n";
    out << "step_to = " << step_to << "\n";
    return 0;
}

struct Spectrum {
    std::vector<double> frequency;
    std::vector<double> psd;     // s^2/Hz, one-sided
    std::vector<double> flicker; // the part from slow sources added coherently over the cycle
};

void add_to(Spectrum& total, const Spectrum& part)
{
    if (total.frequency.empty()) {
        total = part;
        return;
    }
    if (total.frequency != part.frequency)
        throw InputError("spectra differ in frequency");
    for (std::size_t i = 0; i < part.psd.size(); ++i) {
        total.psd[i] += part.psd[i];
        total.flicker[i] += part.flicker[i];
    }
}

// Split a density into its white floor, its value at the top frequency, and the rest
struct Split {
    std::vector<double> flicker;  // A^2/Hz at the band's frequencies
    double white = 0;             // A^2/Hz
};

Split split_density(const std::vector<std::pair<double, double>>& block, const std::vector<double>& band)
{
    Split split;
    split.white = block.back().second * block.back().second;
    for (double f : band) {
        const auto found = std::find_if(block.begin(), block.end(), [&](const auto& row) {
            return std::abs(row.first / f - 1) < 1e-6;
        });
        if (found == block.end())
            throw InputError("no density at " + std::to_string(f) + " Hz");
        split.flicker.push_back(std::max(found->second * found->second - split.white, 0.0));
    }
    return split;
}

// Combine the kick sensitivities with the sources' densities
int run_combine(const Options& options, std::ostream& out)
{
    const double vdd = options.number("vdd");
    const double period = options.number("period-ps") * 1e-12;
    const double carrier = options.number("frequency-ghz") * 1e9;
    const double step = options.number("vctrl-step");
    const double loop_cap = options.number("loop-cap-f");
    const double duty = options.number("pump-duty");
    const double tolerance = options.number("return-tolerance-ps") * 1e-12;
    if (period <= 0 || step == 0 || loop_cap <= 0 || duty < 0 || duty > 1 || tolerance <= 0)
        throw InputError("period, vctrl step, loop capacitor, pump duty and tolerance must be set");
    const auto kicks = read_kicks(options.text("kicks"));
    const auto devices = read_devices(options.text("devices"));

    // Pair the far tap's rising and falling edges with the input's
    const Waveforms waves = read_wrdata(options.text("data"), {"v(ckin_p)", "v(rep8)"});
    std::map<int, double> delays[2];
    for (int sense = 0; sense < 2; ++sense) {
        const Edge edge = sense == 0 ? Edge::rising : Edge::falling;
        delays[sense] = cycle_delays(crossings(waves.time, waves.signals[0], vdd / 2, edge),
                                     crossings(waves.time, waves.signals[1], vdd / 2, edge), period);
    }

    // Take the reference from the cycles before the first kick
    const int reference_from = options.count("reference-from"), reference_to = options.count("reference-to");
    int first_kick = kicks.front().cycle;
    for (const Kick& kick : kicks)
        first_kick = std::min(first_kick, kick.cycle);
    if (reference_to > first_kick - 1)
        throw InputError("the reference cycles reach the first kick's edges");
    CycleMean reference[2];
    for (int sense = 0; sense < 2; ++sense)
        reference[sense] = cycle_mean(delays[sense], reference_from, reference_to);
    const double spread = reference[0].spread;
    out << std::setprecision(6);
    out << "reference_delay_ps = " << reference[0].mean * 1e12 << "\n";
    out << "reference_spread_ps = " << spread * 1e12 << " rise, " << reference[1].spread * 1e12 << " fall\n";

    // Shift of every kick on both edges, each checked for its return against the drift before it
    std::map<std::string, std::array<double, 2>> shifts;
    double run_spread[2] = {0, 0};
    int previous = reference_to - 2;
    for (const Kick& kick : kicks) {
        for (int sense = 0; sense < 2; ++sense) {
            const double error = return_error(delays[sense], previous, kick.cycle, kick.span);
            run_spread[sense] = std::max(run_spread[sense], std::abs(error));
            check_return(delays[sense], previous, kick.cycle, kick.span, tolerance);
            shifts[kick.name][sense] = kick_shift(delays[sense], kick.cycle, kick.span);
        }
        previous = kick.cycle - 1;
        out << "kick_" << kick.name << "_ps = " << shifts[kick.name][0] * 1e12 << " rise, "
            << shifts[kick.name][1] * 1e12 << " fall, " << kick.node << " at " << kick.phase * 1e12 << " ps\n";
    }
    out << "run_spread_ps = " << run_spread[0] * 1e12 << " rise, " << run_spread[1] * 1e12 << " fall\n";

    // Report the drift over the run
    const int tail_from = options.count("tail-from"), tail_to = options.count("tail-to");
    out << "drift_rise_ps = " << (cycle_mean(delays[0], tail_from, tail_to).mean - reference[0].mean) * 1e12 << "\n";
    out << "drift_fall_ps = " << (cycle_mean(delays[1], tail_from, tail_to).mean - reference[1].mean) * 1e12 << "\n";

    // Check that halving a large kick halves its shift, on the edge it moves most
    int checked = 0;
    for (const Kick& kick : kicks) {
        if (kick.twin.empty())
            continue;
        const auto full = shifts.find(kick.twin);
        if (full == shifts.end())
            throw InputError("kick " + kick.name + " halves the unknown kick " + kick.twin);
        const int sense = std::abs(full->second[0]) >= std::abs(full->second[1]) ? 0 : 1;
        if (std::abs(full->second[sense]) < 5 * run_spread[sense] || std::abs(full->second[sense]) < 0.01e-12) {
            out << "linearity_" << kick.name << " = unchecked, the full kick is within five times the spread\n";
            continue;
        }
        const double ratio = shifts[kick.name][sense] / full->second[sense];
        out << "linearity_" << kick.name << " = " << ratio << " of " << kick.twin << "\n";
        if (ratio < 0.4 || ratio > 0.6)
            throw InputError("kick " + kick.name + " is not linear: half the charge gave " + std::to_string(ratio) +
                             " of the shift");
        ++checked;
    }
    if (checked == 0)
        throw InputError("no kick was large enough against the run's spread to check linearity");

    // Build each node's sensitivity, with zeros where it is resolved
    std::map<std::string, std::vector<std::pair<double, double>>> sensitivity[2];
    for (const Kick& kick : kicks) {
        if (!kick.twin.empty() || kick.linearity_only)
            continue;
        for (int sense = 0; sense < 2; ++sense)
            sensitivity[sense][kick.node].push_back({kick.phase, shifts[kick.name][sense] / kick.charge});
    }
    for (const auto& row : table_rows(options.text("anchors"), 2))
        for (int sense = 0; sense < 2; ++sense)
            sensitivity[sense][row[0]].push_back({number_of(row[1], "anchor phase") * 1e-12, 0.0});
    const auto isf = [&](int sense, const std::string& node, double phase) {
        if (node == "-")
            return 0.0;
        const auto found = sensitivity[sense].find(node);
        if (found == sensitivity[sense].end())
            throw InputError("node " + node + " was never kicked");
        return periodic_interpolate(found->second, phase, period);
    };

    // Read the devices' points and their noise blocks
    std::vector<double> band;
    std::map<std::string, Spectrum> groups;
    std::vector<std::string> order;
    std::vector<std::vector<DevicePoint>> all_points(devices.size());
    for (const auto& row : table_rows(options.text("points"), 10)) {
        const std::size_t d = static_cast<std::size_t>(number_of(row[0], "device"));
        if (d >= devices.size() || row[1] != devices[d].name)
            throw InputError("point of unknown device " + row[1]);
        DevicePoint point;
        point.phase = number_of(row[3], "phase") * 1e-12;
        point.weight = number_of(row[4], "weight") * 1e-12;
        point.drain = number_of(row[5], "drain");
        point.gate = number_of(row[6], "gate");
        point.source = number_of(row[7], "source");
        point.bulk = number_of(row[8], "bulk");
        point.mark = row[9];
        all_points[d].push_back(point);
    }
    const std::string noise_folder = options.text("device-noise");
    for (std::size_t d = 0; d < devices.size(); ++d) {
        const Device& device = devices[d];
        auto& points = all_points[d];
        if (points.empty())
            throw InputError("device " + device.name + " has no points");
        const auto rows = read_spectrum_blocks(noise_folder + "/device_" + std::to_string(d) + ".dat");
        if (rows.size() % points.size() != 0)
            throw InputError("device " + device.name + ": " + std::to_string(rows.size()) + " noise rows for " +
                             std::to_string(points.size()) + " points");
        const std::size_t per_point = rows.size() / points.size();
        for (std::size_t i = 0; i < rows.size(); ++i)
            if ((i % per_point == 0) != (i == 0 || rows[i].first <= rows[i - 1].first))
                throw InputError("device " + device.name + ": the noise file does not hold one sweep a point");
        if (band.empty())
            for (std::size_t i = 0; i < per_point; ++i)
                if (rows[i].first >= low_frequency * (1 - 1e-6) && rows[i].first <= high_frequency * (1 + 1e-6))
                    band.push_back(rows[i].first);
        if (band.size() < 2)
            throw InputError("the device noise does not cover 1 to 100 MHz");

        // Sum the device's sensitivity-weighted noise over the cycle
        Spectrum spectrum{band, std::vector<double>(band.size(), 0), std::vector<double>(band.size(), 0)};
        double weighted[3] = {0, 0, 0}, total_weight = 0;
        for (int sense = 0; sense < (device.mirrored ? 2 : 1); ++sense) {
            std::vector<double> coherent(band.size(), 0);
            double white = 0;
            for (std::size_t j = 0; j < points.size(); ++j) {
                const std::vector<std::pair<double, double>> block(rows.begin() + j * per_point,
                                                                   rows.begin() + (j + 1) * per_point);
                const Split split = split_density(block, band);
                const DevicePoint& point = points[j];
                const double gain = isf(sense, device.inject_source, point.phase) -
                                    isf(sense, device.inject_drain, point.phase);
                const double sign = point.drain > point.source ? 1 : point.drain < point.source ? -1 : 0;
                for (std::size_t i = 0; i < band.size(); ++i)
                    coherent[i] += point.weight * gain * sign * std::sqrt(split.flicker[i]);
                white += point.weight * gain * gain * split.white;
                if (sense == 0) {
                    for (int i = 0; i < 3; ++i)
                        weighted[i] += point.weight * std::abs(gain) * block[5 * i].second;
                    total_weight += point.weight * std::abs(gain);
                    if (point.mark != "-" && device.group == "stage")
                        out << "mid_edge_" << device.name << "_" << point.mark << "_pA = " << block[0].second * 1e12
                            << " " << block[5].second * 1e12 << " " << block[10].second * 1e12
                            << " at 1, 10, 100 MHz\n";
                }
            }
            for (std::size_t i = 0; i < band.size(); ++i) {
                spectrum.flicker[i] += device.copies * coherent[i] * coherent[i];
                spectrum.psd[i] += device.copies * (coherent[i] * coherent[i] + period * white);
            }
        }
        if (device.group == "stage" && total_weight > 0)
            out << "weighted_" << device.name << "_pA = " << weighted[0] / total_weight * 1e12 << " "
                << weighted[1] / total_weight * 1e12 << " " << weighted[2] / total_weight * 1e12
                << " at 1, 10, 100 MHz\n";
        if (!groups.count(device.group))
            order.push_back(device.group);
        add_to(groups[device.group], spectrum);
    }

    // Bias lines, slow against their own settling, both lines taken as one source
    {
        Spectrum spectrum{band, {}, {}};
        double mean[2] = {0, 0};
        for (int line = 0; line < 2; ++line) {
            const std::string node = line == 0 ? "vbn" : "vbp";
            const auto found = sensitivity[0].find(node);
            if (found == sensitivity[0].end())
                throw InputError("the bias line " + node + " was never kicked");
            for (const auto& point : found->second)
                mean[line] += point.second / found->second.size();
            out << "bias_" << node << "_ps_per_fc = " << mean[line] * 1e-15 * 1e12 << "\n";
        }
        const std::vector<std::pair<double, double>> blocks[2] = {
            read_spectrum_blocks(options.text("vbn-noise")), read_spectrum_blocks(options.text("vbp-noise"))};
        const Split splits[2] = {split_density(blocks[0], band), split_density(blocks[1], band)};
        for (std::size_t i = 0; i < band.size(); ++i) {
            double all = 0, white = 0;
            for (int line = 0; line < 2; ++line) {
                all += period * std::abs(mean[line]) * std::sqrt(splits[line].flicker[i] + splits[line].white);
                white += period * std::abs(mean[line]) * std::sqrt(splits[line].white);
            }
            spectrum.psd.push_back(all * all);
            spectrum.flicker.push_back(all * all - white * white);
        }
        order.push_back("bias");
        groups["bias"] = spectrum;
    }

    // vctrl through its transfer, the pump on for its pulse and idle for the rest
    {
        const auto idle = read_spectrum_blocks(options.text("pump-idle-noise"));
        const auto on = read_spectrum_blocks(options.text("pump-on-noise"));
        const Split quiet = split_density(idle, band), pulse = split_density(on, band);
        const CycleMean before = cycle_mean(delays[0], tail_from, tail_to);
        const CycleMean after = cycle_mean(delays[0], options.count("step-from"), options.count("step-to"));
        const double slope = (after.mean - before.mean) / step;
        out << "vctrl_slope_ps_per_v = " << slope * 1e12 << "\n";
        Spectrum spectrum{band, {}, {}};
        for (std::size_t i = 0; i < band.size(); ++i) {
            const double f = band[i];
            const double slow = duty * std::sqrt(pulse.flicker[i]) + (1 - duty) * std::sqrt(quiet.flicker[i]);
            const double current = slow * slow + duty * pulse.white + (1 - duty) * quiet.white;
            const double transfer = slope / (2 * M_PI * f * loop_cap);
            spectrum.psd.push_back(transfer * transfer * current);
            spectrum.flicker.push_back(transfer * transfer * slow * slow);
        }
        order.push_back("vctrl");
        groups["vctrl"] = spectrum;
    }

    // Integrate every group over the band
    double total = 0, flicker = 0;
    std::map<std::string, double> variance;
    for (const std::string& group : order) {
        variance[group] = integrate_power_law(groups[group].frequency, groups[group].psd, low_frequency, high_frequency);
        total += variance[group];
        flicker += integrate_power_law(groups[group].frequency, groups[group].flicker, low_frequency, high_frequency);
    }
    if (!(total > 0))
        throw InputError("the jitter came to zero");
    out << "rj_rms_ps = " << std::sqrt(total) * 1e12 << "\n";
    for (const std::string& group : order)
        out << "share_" << group << "_pct = " << 100 * variance[group] / total << "\n";
    out << "flicker_share_pct = " << 100 * flicker / total << "\n";

    // Write the phase noise, dBc/Hz, of every group and the total
    std::ofstream phase(options.text("phase-noise"));
    if (!phase)
        throw InputError("cannot write " + options.text("phase-noise"));
    phase << "# offset_hz";
    for (const std::string& group : order)
        phase << " " << group;
    phase << " total\n" << std::setprecision(6);
    const double scale = 2 * M_PI * M_PI * carrier * carrier;
    for (std::size_t i = 0; i < band.size(); ++i) {
        double sum = 0;
        phase << band[i];
        for (const std::string& group : order) {
            sum += groups[group].psd[i];
            phase << " " << 10 * std::log10(std::max(scale * groups[group].psd[i], 1e-300));
        }
        phase << " " << 10 * std::log10(std::max(scale * sum, 1e-300)) << "\n";
    }
    if (!phase)
        throw InputError("cannot write " + options.text("phase-noise"));
    return 0;
}

}  // namespace

int run_rjitter(const std::vector<std::string>& words, std::ostream& out, std::ostream& err)
{
    try {
        if (words.empty())
            throw InputError("usage: rjitter plan|combine --option value ...");
        const Options options(words, 1);
        if (words[0] == "plan")
            return run_plan(options, out);
        if (words[0] == "combine")
            return run_combine(options, out);
        throw InputError("unknown command '" + words[0] + "' (plan or combine)");
    } catch (const std::exception& error) {
        err << "rjitter: " << error.what() << "\n";
        return 1;
    }
}
