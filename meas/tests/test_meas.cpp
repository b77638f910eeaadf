// Tests of meas
#include "cli.hpp"
#include "crossing.hpp"
#include "wrdata.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double vdd = 0.7;
constexpr double pi = 3.14159265358979323846;

int passed = 0;
int failed = 0;
std::string cases;
std::string binary;
std::filesystem::path folder;

// Record a check
void check(const std::string& name, bool condition, const std::string& detail = "")
{
    if (condition) {
        ++passed;
        std::cout << "  ok    " << name << "\n";
    } else {
        ++failed;
        std::cout << "  FAIL  " << name << (detail.empty() ? "" : ": " + detail) << "\n";
    }
    std::cout.flush();
}

void section(const std::string& name)
{
    std::cout << name << "\n";
}

struct Result {
    int status;
    std::string out;
    std::string err;
};

Result meas(const std::vector<std::string>& words)
{
    std::ostringstream out, err;
    const int status = run(words, out, err);
    return {status, out.str(), err.str()};
}

std::map<std::string, double> figures(const std::string& text)
{
    std::map<std::string, double> found;
    std::istringstream lines(text);
    std::string name, equals;
    double value;
    while (lines >> name >> equals >> value)
        found[name] = value;
    return found;
}

std::vector<double> numbers(const std::string& text)
{
    std::vector<double> found;
    std::istringstream lines(text);
    double value;
    while (lines >> value)
        found.push_back(value);
    return found;
}

std::string show(const Result& result)
{
    return "status " + std::to_string(result.status) + ", out [" + result.out + "], err [" + result.err + "]";
}

// Check named figures against expected values
void check_figures(const std::string& name, const Result& result, const std::map<std::string, double>& expected,
                   double tolerance)
{
    const auto found = figures(result.out);
    std::string detail;
    for (const auto& [key, value] : expected) {
        const auto it = found.find(key);
        if (it == found.end())
            detail += key + " missing; ";
        else if (std::fabs(it->second - value) > tolerance)
            detail += key + " = " + std::to_string(it->second) + " not " + std::to_string(value) + "; ";
    }
    check(name, result.status == 0 && detail.empty(), result.status ? show(result) : detail);
}

void check_times(const std::string& name, const Result& result, const std::vector<double>& expected,
                 double tolerance)
{
    const std::vector<double> found = numbers(result.out);
    bool same = result.status == 0 && found.size() == expected.size();
    for (std::size_t i = 0; same && i < found.size(); ++i)
        same = std::fabs(found[i] - expected[i]) <= tolerance;
    check(name, same, show(result));
}

void check_fails(const std::string& name, const std::vector<std::string>& words)
{
    const Result result = meas(words);
    check(name, result.status != 0 && !result.err.empty() && result.out.empty(), show(result));
}

// Write a table as ngspice wrdata does
std::string write_table(const std::string& name, const std::vector<std::string>& names,
                        const std::vector<double>& time, const std::vector<std::vector<double>>& columns)
{
    const std::string path = (folder / name).string();
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error("cannot write " + path);
    for (const std::string& column : names)
        std::fprintf(file, " %-15s", column.c_str());
    std::fprintf(file, "\n");
    for (std::size_t i = 0; i < time.size(); ++i) {
        std::fprintf(file, " % .12e", time[i]);
        for (const std::vector<double>& column : columns)
            std::fprintf(file, " % .12e", column[i]);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
    return path;
}

std::string write_text(const std::string& name, const std::string& text)
{
    const std::string path = (folder / name).string();
    std::ofstream(path) << text;
    return path;
}

// Lay an uneven time grid
std::vector<double> uneven_grid(double start, double stop, double step)
{
    std::vector<double> time;
    for (double t = start; t <= stop; t += (time.size() % 2 ? 1.4 : 0.6) * step)
        time.push_back(t);
    return time;
}

std::vector<double> sample(const std::vector<double>& time, const std::function<double(double)>& wave)
{
    std::vector<double> values;
    for (const double t : time)
        values.push_back(wave(t));
    return values;
}

// Build a train of trapezoid pulses that crosses vdd/2 at each rise + ramp/2
double pulse_train(double t, const std::vector<double>& rises, double high, double ramp)
{
    double v = 0.0;
    for (const double rise : rises) {
        if (t <= rise || t >= rise + high + ramp)
            continue;
        if (t < rise + ramp)
            v += vdd * (t - rise) / ramp;
        else if (t <= rise + high)
            v += vdd;
        else
            v += vdd * (rise + high + ramp - t) / ramp;
    }
    return v;
}

// Write eight phases and ph8 of a line with period 200 ps
constexpr double lock_period = 200 * ps;
constexpr double lock_start = 50 * ps;
constexpr int lock_edges = 30;

std::string write_lock(const std::string& name, const std::vector<double>& offsets_ps,
                       const std::function<double(int)>& ph8_delay_ps)
{
    const std::vector<double> time = uneven_grid(0, lock_start + lock_edges * lock_period + 60 * ps, 1 * ps);
    std::vector<std::string> names = {"time"};
    std::vector<std::vector<double>> columns;
    for (int k = 0; k <= 8; ++k) {
        std::vector<double> rises;
        for (int n = 0; n < lock_edges; ++n)
            rises.push_back(lock_start + n * lock_period + (k < 8 ? offsets_ps[k] : ph8_delay_ps(n)) * ps);
        names.push_back(k < 8 ? "v(xline.ph" + std::to_string(k) + ")" : "v(xreplica.ph8)");
        columns.push_back(sample(time, [&](double t) { return pulse_train(t, rises, lock_period / 2, 20 * ps); }));
    }
    return write_table(name, names, time, columns);
}

std::vector<std::string> lock_words(const std::string& path, std::vector<std::string> extra = {})
{
    std::vector<std::string> words = {"lock", path, "--period", "200", "--vdd", "0.7", "--phases",
                                      "v(xline.ph0),v(xline.ph1),v(xline.ph2),v(xline.ph3),v(xline.ph4),"
                                      "v(xline.ph5),v(xline.ph6),v(xline.ph7),v(xreplica.ph8)"};
    words.insert(words.end(), extra.begin(), extra.end());
    return words;
}

const std::vector<double> uneven_offsets = {0, 24, 50, 74, 100, 124, 150, 174};

// Write pulse trains of period 200 ps, cycle n of signal k rising at 50 ps + n periods + its offset
// An offset of NaN drops that pulse, as a line does with a pulse too narrow to pass.
std::string write_cycles(const std::string& name, const std::vector<std::string>& signals, int cycles,
                         const std::function<double(int, std::size_t)>& offset_ps)
{
    const std::vector<double> time = uneven_grid(0, lock_start + cycles * lock_period + 300 * ps, 1 * ps);
    std::vector<std::string> names = {"time"};
    std::vector<std::vector<double>> columns;
    for (std::size_t k = 0; k < signals.size(); ++k) {
        std::vector<double> rises;
        for (int n = 0; n < cycles; ++n) {
            const double offset = offset_ps(n, k);
            if (!std::isnan(offset))
                rises.push_back(lock_start + n * lock_period + offset * ps);
        }
        names.push_back(signals[k]);
        columns.push_back(sample(time, [&](double t) { return pulse_train(t, rises, lock_period / 2, 20 * ps); }));
    }
    return write_table(name, names, time, columns);
}

// Lay out a line from v(in) through v(ph0) and v(ph4) to v(ph8)
const std::vector<std::string> line_names = {"v(in)", "v(ph0)", "v(ph4)", "v(ph8)"};
const double lost = std::nan("");

std::string write_line(const std::string& name, int cycles, const std::function<double(int)>& delay_ps,
                       const std::function<bool(int, std::size_t)>& dropped = {})
{
    return write_cycles(name, line_names, cycles, [&](int n, std::size_t k) {
        if (dropped && dropped(n, k))
            return lost;
        const double offsets[] = {0, 20, 20 + delay_ps(n) / 2, 20 + delay_ps(n)};
        return offsets[k];
    });
}

std::vector<std::string> delay_words(const std::string& path, std::vector<std::string> extra = {})
{
    std::vector<std::string> words = {"delay", path, "v(ph0)", "v(ph8)", "--vdd", "0.7", "--via", "v(ph4)"};
    words.insert(words.end(), extra.begin(), extra.end());
    return words;
}

// Spoil one field of a file in the middle of its rows
std::string garble(const std::string& path, const std::string& name)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    std::string content = text.str();
    std::size_t end = 0;
    for (int line = 0; line < 200; ++line)
        end = content.find('\n', end + 1);
    content.insert(end, "x");
    return write_text(name, content);
}

void test_reader()
{
    section("reader");
    const std::string sample_file = cases + "/ngspice_format.txt";

    // Read a file in ngspice's own layout
    const Waveforms waves = read_wrdata(sample_file, {"i(vdd)", "v(xcore.ph8)"});
    check("reads subcircuit names and trailing blanks",
          waves.time.size() == 5 && waves.signals[1][2] == 0.5 && waves.signals[0][4] == -1e-3 &&
              waves.time[2] == 2.5e-11);

    // Parse numbers strictly
    double value = 0;
    check("number parser takes exponents and signs", to_number("-1.5e-03", value) && value == -1.5e-3 &&
                                                         to_number("+2e+01", value) && value == 20);
    check("number parser takes subnormal values", to_number("1e-320", value) && value > 0);
    check("number parser refuses junk",
          !to_number("0.35abc", value) && !to_number("nan", value) && !to_number("1e400", value) &&
              !to_number("", value) && !to_number("--1", value));

    // Refuse missing or garbled files
    check_fails("missing file", {"edges", (folder / "absent.txt").string(), "v(a)", "--level", "0.35"});
    check_fails("unknown signal", {"edges", sample_file, "v(ph9)", "--level", "0.35"});
    check_fails("short row", {"edges", cases + "/short_row.txt", "v(ph0)", "--level", "0.35"});
    check_fails("non-numeric field", {"edges", cases + "/bad_field.txt", "v(ph0)", "--level", "0.35"});
    check_fails("long row", {"edges", write_text("long.txt", "time v(a)\n0 0\n1e-9 0.7 0.7\n2e-9 0\n"), "v(a)",
                             "--level", "0.35"});
    check_fails("header only", {"edges", write_text("header.txt", "time v(a)\n"), "v(a)", "--level", "0.35"});
    check_fails("empty file", {"edges", write_text("empty.txt", ""), "v(a)", "--level", "0.35"});
    check_fails("no header", {"edges", write_text("bare.txt", "0 0\n1e-9 0.7\n"), "v(a)", "--level", "0.35"});
    check_fails("first column not time",
                {"edges", write_text("scale.txt", "v(a) v(b)\n0 0\n1 0.7\n"), "v(b)", "--level", "0.35"});
    check_fails("repeated scale columns",
                {"edges", write_text("multi.txt", "time v(a) time v(b)\n0 0 0 0\n1e-9 0.7 1e-9 0.7\n"), "v(a)",
                 "--level", "0.35"});
    check_fails("time going backwards",
                {"edges", write_text("back.txt", "time v(a)\n0 0\n2e-9 0.7\n1e-9 0\n"), "v(a)", "--level", "0.35"});
    check_fails("infinite value",
                {"edges", write_text("inf.txt", "time v(a)\n0 0\n1e-9 inf\n"), "v(a)", "--level", "0.35"});
}

void test_crossings()
{
    section("crossings");

    // Interpolate on an uneven grid
    const std::vector<double> time = {0, 1 * ns, 3 * ns, 7 * ns};
    const auto rising = crossings(time, {0, 0.1, 0.5, 0.9}, 0.35, Edge::rising);
    check("rising ramp on uneven grid crosses at 2.25 ns",
          rising.size() == 1 && std::fabs(rising[0] - 2.25 * ns) < 1e-21);
    const auto falling = crossings({0, 1 * ns, 5 * ns}, {0.7, 0.5, 0.1}, 0.35, Edge::falling);
    check("falling ramp on uneven grid crosses at 2.5 ns",
          falling.size() == 1 && std::fabs(falling[0] - 2.5 * ns) < 1e-21);
    check("rising search ignores a falling ramp",
          crossings({0, 1 * ns, 5 * ns}, {0.7, 0.5, 0.1}, 0.35, Edge::rising).empty());

    // Count a sample at the level as above it
    const auto at_level = crossings({0, 1, 2}, {0, 0.35, 0.7}, 0.35, Edge::rising);
    check("sample at the level is the rising crossing", at_level.size() == 1 && at_level[0] == 1);
    const auto held = crossings({0, 1, 2, 3}, {0, 0.35, 0.35, 0.7}, 0.35, Edge::rising);
    check("held at the level counts once", held.size() == 1 && held[0] == 1);
    const auto leaving = crossings({0, 1, 2, 3}, {0.7, 0.35, 0.35, 0}, 0.35, Edge::falling);
    check("falling edge leaves the level", leaving.size() == 1 && leaving[0] == 2);

    // Keep only crossings in the window
    const std::vector<double> square_time = {0, 1, 2, 3, 4, 5, 6};
    const std::vector<double> square = {0, 1, 0, 1, 0, 1, 0};
    Window window;
    window.from = 1.5;
    window.to = 4.4;
    const auto inside = crossings(square_time, square, 0.5, Edge::rising, window);
    check("window keeps crossings inside it", inside.size() == 1 && inside[0] == 2.5);

    // Find the next edge
    const std::vector<double> edges = {1, 2, 3};
    check("next edge at or after a time", first_at_or_after(edges, 2) == 2.0 &&
                                              first_at_or_after(edges, 2.1) == 3.0 &&
                                              !first_at_or_after(edges, 3.5));
}

void test_edges()
{
    section("edges");
    const std::string sample_file = cases + "/ngspice_format.txt";
    check_times("ngspice file rising edge", meas({"edges", sample_file, "v(xcore.ph8)", "--level", "0.35"}),
                {1.9375e-11}, 1e-22);
    check_times("ngspice file falling edge", meas({"edges", sample_file, "v(ph0)", "--vdd", "0.7", "--fall"}),
                {4e-11}, 1e-22);

    // Write a 1 GHz sine on an uneven grid
    const std::vector<double> time = uneven_grid(0.1 * ns, 3.3 * ns, 1 * ps);
    const double omega = 2 * pi / ns;
    const std::string path = write_table(
        "sine.txt", {"time", "v(sine)"}, time, {sample(time, [&](double t) { return 0.35 + 0.35 * std::sin(omega * t); })});

    check_times("sine rising at mid level", meas({"edges", path, "v(sine)", "--level", "0.35"}),
                {1 * ns, 2 * ns, 3 * ns}, 0.01 * ps);
    check_times("sine rising from --vdd", meas({"edges", path, "v(sine)", "--vdd", "0.7"}),
                {1 * ns, 2 * ns, 3 * ns}, 0.01 * ps);
    check_times("sine falling at mid level", meas({"edges", path, "v(sine)", "--level", "0.35", "--fall"}),
                {0.5 * ns, 1.5 * ns, 2.5 * ns}, 0.01 * ps);

    // Cross above mid level, where rise and fall times differ
    const double shift = std::asin(0.25 / 0.35) / omega;
    check_times("sine rising at 0.6 V", meas({"edges", path, "v(sine)", "--level", "0.6"}),
                {shift, 1 * ns + shift, 2 * ns + shift, 3 * ns + shift}, 0.01 * ps);
    check_times("sine falling at 0.6 V", meas({"edges", path, "v(sine)", "--level", "0.6", "--fall"}),
                {0.5 * ns - shift, 1.5 * ns - shift, 2.5 * ns - shift}, 0.01 * ps);

    // Limit to a window
    check_times("window keeps one rising edge",
                meas({"edges", path, "v(sine)", "--level", "0.35", "--from", "1.2e-9", "--to", "2.6e-9"}), {2 * ns},
                0.01 * ps);
    check_times("window keeps two falling edges",
                meas({"edges", path, "v(sine)", "--level", "0.35", "--fall", "--from", "1.2e-9", "--to", "2.6e-9"}),
                {1.5 * ns, 2.5 * ns}, 0.01 * ps);

    // Refuse bad requests
    check_fails("no level", {"edges", path, "v(sine)"});
    check_fails("both level and vdd", {"edges", path, "v(sine)", "--level", "0.35", "--vdd", "0.7"});
    check_fails("empty window", {"edges", path, "v(sine)", "--level", "0.35", "--from", "2e-9", "--to", "1e-9"});
    check_fails("window without crossings",
                {"edges", path, "v(sine)", "--level", "0.35", "--from", "1.1e-9", "--to", "1.4e-9"});
    check_fails("window outside the data", {"edges", path, "v(sine)", "--level", "0.35", "--from", "5e-9"});
    check_fails("level never crossed", {"edges", path, "v(sine)", "--level", "0.8"});
}

void test_delay()
{
    section("delay");
    check_fails("one edge never opens the window",
                {"delay", cases + "/ngspice_format.txt", "v(ph0)", "v(xcore.ph8)", "--level", "0.35"});

    // Read a settled line of 220 ps, longer than the 200 ps period
    const auto settled = [](int) { return 220.0; };
    const std::string steady = write_line("line_steady.txt", 12, settled);
    check_figures("settled line through ph4", meas(delay_words(steady)),
                  {{"delay_ps", 220}, {"delay_min_ps", 220}, {"delay_max_ps", 220}, {"delay_count", 9}}, 1e-4);
    check_figures("settled line anchored on the input", meas(delay_words(steady, {"--input", "v(in)"})),
                  {{"delay_ps", 220}, {"delay_count", 9}}, 1e-4);
    check_figures("window from 1 ns keeps seven cycles", meas(delay_words(steady, {"--from", "1e-9"})),
                  {{"delay_ps", 220}, {"delay_count", 7}}, 1e-4);
    check_figures("half line from ph0 to ph4", meas({"delay", steady, "v(ph0)", "v(ph4)", "--level", "0.35"}),
                  {{"delay_ps", 110}, {"delay_count", 9}}, 1e-4);
    check_figures("signal to itself is zero", meas({"delay", steady, "v(ph0)", "v(ph0)", "--level", "0.35"}),
                  {{"delay_ps", 0}, {"delay_count", 9}}, 1e-4);

    // Lose the first input pulse between ph0 and ph4, as a narrowed pulse at ss is lost
    const std::string first_lost =
        write_line("line_first_lost.txt", 12, settled, [](int n, std::size_t k) { return n == 0 && k >= 2; });
    Result result = meas({"edges", first_lost, "v(ph0)", "--vdd", "0.7"});
    const std::vector<double> starts = numbers(result.out);
    result = meas({"edges", first_lost, "v(ph4)", "--vdd", "0.7"});
    const std::vector<double> middles = numbers(result.out);
    double old_sum = 0.0;
    for (const double start : starts)
        old_sum += first_at_or_after(middles, start).value_or(start) - start;
    const double old_half = starts.empty() ? 0.0 : old_sum / starts.size() / ps;
    check("next-edge pairing misreads the lost pulse", starts.size() == 12 && std::fabs(old_half - 126.6667) < 1e-3,
          "ph0 to ph4 read " + std::to_string(old_half) + " ps over " + std::to_string(starts.size()) + " edges");
    check_figures("own-cycle pairing reads the settled delay", meas(delay_words(first_lost)),
                  {{"delay_ps", 220}, {"delay_min_ps", 220}, {"delay_max_ps", 220}, {"delay_count", 8}}, 1e-4);
    check_figures("own-cycle pairing from ph0 to ph4", meas({"delay", first_lost, "v(ph0)", "v(ph4)", "--vdd", "0.7"}),
                  {{"delay_ps", 110}, {"delay_count", 8}}, 1e-4);
    check_fails("window before three edges reach ph8 is refused", delay_words(first_lost, {"--to", "0.7e-9"}));

    // Lose the first two pulses before the taps
    const std::string two_lost =
        write_line("line_two_lost.txt", 12, settled, [](int n, std::size_t k) { return n < 2 && k >= 1; });
    check_figures("two pulses lost before ph0", meas(delay_words(two_lost, {"--input", "v(in)"})),
                  {{"delay_ps", 220}, {"delay_count", 7}}, 1e-4);
    check_fails("window up to 1 ns is refused", delay_words(two_lost, {"--input", "v(in)", "--to", "1e-9"}));

    // Refuse a pulse lost inside the window, before or after ph0
    const std::string middle_lost =
        write_line("line_middle_lost.txt", 12, settled, [](int n, std::size_t k) { return n == 6 && k >= 2; });
    check_fails("pulse lost after ph0 inside the window", delay_words(middle_lost));
    check_figures("pulse lost after the window", meas(delay_words(middle_lost, {"--to", "1.1e-9"})),
                  {{"delay_ps", 220}, {"delay_count", 3}}, 1e-4);
    const std::string input_lost =
        write_line("line_input_lost.txt", 12, settled, [](int n, std::size_t k) { return n == 6 && k >= 1; });
    check_fails("pulse lost before ph0 inside the window", delay_words(input_lost, {"--input", "v(in)"}));

    // Refuse delays that spread by more than the limit, in both orders
    const std::vector<double> rising_delays = {221, 221, 221, 221, 222, 223, 224.5};
    const std::vector<double> falling_delays = {224.5, 224.5, 224.5, 224.5, 223, 222, 221};
    const std::vector<double> within_delays = {221, 221, 221, 221, 222, 223, 224};
    const std::string rising_order =
        write_line("line_rising.txt", 7, [&](int n) { return rising_delays[n]; });
    const std::string falling_order =
        write_line("line_falling.txt", 7, [&](int n) { return falling_delays[n]; });
    const std::string within = write_line("line_within.txt", 7, [&](int n) { return within_delays[n]; });
    check_fails("rising delays spread 3.5 ps", delay_words(rising_order));
    check_fails("falling delays spread 3.5 ps", delay_words(falling_order));
    check_figures("rising delays within --spread 4", meas(delay_words(rising_order, {"--spread", "4"})),
                  {{"delay_ps", 222.625}, {"delay_min_ps", 221}, {"delay_max_ps", 224.5}, {"delay_count", 4}},
                  1e-4);
    check_figures("falling delays within --spread 4", meas(delay_words(falling_order, {"--spread", "4"})),
                  {{"delay_ps", 222.625}, {"delay_min_ps", 221}, {"delay_max_ps", 224.5}, {"delay_count", 4}},
                  1e-4);
    check_figures("delays spread exactly 3 ps", meas(delay_words(within)),
                  {{"delay_ps", 222.5}, {"delay_min_ps", 221}, {"delay_max_ps", 224}, {"delay_count", 4}}, 1e-4);
    check_figures("window drops the early delays", meas(delay_words(rising_order, {"--from", "1.0e-9"})),
                  {{"delay_ps", 223.75}, {"delay_count", 2}}, 1e-4);

    // Refuse missing columns, garbled rows and bad options
    check_fails("missing via column", {"delay", steady, "v(ph0)", "v(ph8)", "--vdd", "0.7", "--via", "v(ph5)"});
    check_fails("missing input column", delay_words(steady, {"--input", "v(clk)"}));
    check_fails("missing end column", {"delay", steady, "v(ph0)", "v(ph9)", "--vdd", "0.7"});
    check_fails("garbled row", delay_words(garble(steady, "line_garbled.txt")));
    check_fails("empty via name", {"delay", steady, "v(ph0)", "v(ph8)", "--vdd", "0.7", "--via", "v(ph4),"});
    check_fails("negative spread", delay_words(steady, {"--spread", "-1"}));
    check_fails("missing end signal", {"delay", steady, "v(ph0)", "--vdd", "0.7"});
    const std::vector<double> time = uneven_grid(0, 700 * ps, 1 * ps);
    const std::string flat = write_table("flat.txt", {"time", "v(a)", "v(b)"}, time,
                                         {sample(time, [](double t) { return t > 100 * ps ? vdd : 0.0; }),
                                          sample(time, [](double) { return 0.0; })});
    check_fails("end signal never rises", {"delay", flat, "v(a)", "v(b)", "--level", "0.35"});
}

void test_lock()
{
    section("lock");

    // Lock ph8 late by 3 ps on uneven spacings
    const std::string late = write_lock("lock_late.txt", uneven_offsets, [](int) { return 203.0; });
    check_figures("ph8 late by 3 ps", meas(lock_words(late)),
                  {{"phase_err_ps", 3},
                   {"phase_err_mean_ps", 3},
                   {"err_pp_ps", 0},
                   {"err_drift_ps", 0},
                   {"span_ps", 203},
                   {"spacing_0_ps", 24},
                   {"spacing_1_ps", 26},
                   {"spacing_2_ps", 24},
                   {"spacing_3_ps", 26},
                   {"spacing_4_ps", 24},
                   {"spacing_5_ps", 26},
                   {"spacing_6_ps", 24},
                   {"spacing_7_ps", 29},
                   {"ph7_ph0_ps", 26},
                   {"locked", 1}},
                  1e-3);
    const std::string early = write_lock("lock_early.txt", uneven_offsets, [](int) { return 197.0; });
    check_figures("ph8 early by 3 ps", meas(lock_words(early)),
                  {{"phase_err_ps", 3}, {"phase_err_mean_ps", -3}, {"span_ps", 197}, {"spacing_7_ps", 23},
                   {"locked", 1}},
                  1e-3);

    // Refuse lock to two periods
    std::vector<double> double_offsets;
    for (int k = 0; k < 8; ++k)
        double_offsets.push_back(50.0 * k);
    const std::string two_periods = write_lock("lock_two.txt", double_offsets, [](int) { return 400.0; });
    check_figures("span of two periods is not locked",
                  meas(lock_words(two_periods, {"--window", "1000", "--drift", "100"})),
                  {{"span_ps", 400}, {"spacing_3_ps", 50}, {"phase_err_mean_ps", 200}, {"locked", 0}}, 1e-3);

    // Hold the span to one period +-12.5%
    const std::string span_in = write_lock("lock_span_in.txt", uneven_offsets, [](int) { return 220.0; });
    const std::string span_out = write_lock("lock_span_out.txt", uneven_offsets, [](int) { return 230.0; });
    check_figures("span 1.10 periods locks", meas(lock_words(span_in, {"--window", "40"})),
                  {{"span_ps", 220}, {"locked", 1}}, 1e-3);
    check_figures("span 1.15 periods does not lock", meas(lock_words(span_out, {"--window", "40"})),
                  {{"span_ps", 230}, {"locked", 0}}, 1e-3);

    // Put one bad cycle first, last or just before the last 20
    const int first_counted = lock_edges - 1 - 20;
    const int last_counted = lock_edges - 2;
    auto one_bad = [&](const std::string& name, int cycle, double error_ps) {
        return write_lock(name, uneven_offsets, [=](int n) { return 200.0 + (n == cycle ? error_ps : 0.0); });
    };
    const std::vector<std::string> loose_drift = {"--drift", "100"};
    check_figures("9 ps on the first cycle", meas(lock_words(one_bad("bad_first.txt", first_counted, 9), loose_drift)),
                  {{"err_pp_ps", 9}, {"locked", 0}}, 1e-3);
    check_figures("9 ps on the last cycle", meas(lock_words(one_bad("bad_last.txt", last_counted, 9), loose_drift)),
                  {{"err_pp_ps", 9}, {"locked", 0}}, 1e-3);
    check_figures("-9 ps on the first cycle",
                  meas(lock_words(one_bad("bad_first_early.txt", first_counted, -9), loose_drift)),
                  {{"err_pp_ps", 9}, {"phase_err_mean_ps", -0.45}, {"locked", 0}}, 1e-3);
    check_figures("9 ps just before the last cycles",
                  meas(lock_words(one_bad("bad_before.txt", first_counted - 1, 9), loose_drift)),
                  {{"err_pp_ps", 0}, {"locked", 1}}, 1e-3);
    check_figures("7.9 ps on the first cycle",
                  meas(lock_words(one_bad("near_first.txt", first_counted, 7.9), loose_drift)),
                  {{"err_pp_ps", 7.9}, {"locked", 1}}, 1e-3);
    check_figures("7.9 ps on the last cycle",
                  meas(lock_words(one_bad("near_last.txt", last_counted, 7.9), loose_drift)),
                  {{"err_pp_ps", 7.9}, {"locked", 1}}, 1e-3);

    // Ramp the error up and down
    const std::string ramp_up = write_lock("drift_up.txt", uneven_offsets, [=](int n) {
        return 200.0 + (n >= first_counted ? 0.1 * (n - first_counted) : 0.0);
    });
    const std::string ramp_down = write_lock("drift_down.txt", uneven_offsets, [=](int n) {
        return 200.0 + (n >= first_counted ? 0.1 * (last_counted - n) : 0.0);
    });
    check_figures("rising error drifts +1 ps", meas(lock_words(ramp_up)),
                  {{"err_drift_ps", 1}, {"err_pp_ps", 1.9}, {"phase_err_mean_ps", 0.95}, {"locked", 0}}, 1e-3);
    check_figures("falling error drifts -1 ps", meas(lock_words(ramp_down)),
                  {{"err_drift_ps", -1}, {"err_pp_ps", 1.9}, {"locked", 0}}, 1e-3);
    check_figures("drift within a wider limit locks", meas(lock_words(ramp_down, {"--drift", "1.5"})),
                  {{"err_drift_ps", -1}, {"locked", 1}}, 1e-3);
    check_figures("odd cycle count leaves the middle out", meas(lock_words(ramp_up, {"--cycles", "19"})),
                  {{"err_drift_ps", 1}, {"phase_err_mean_ps", 1}}, 1e-3);

    // Refuse too few cycles and bad options
    check_figures("all 29 complete cycles", meas(lock_words(late, {"--cycles", "29"})), {{"locked", 1}}, 1e-3);
    check_fails("30 cycles from 30 edges", lock_words(late, {"--cycles", "30"}));
    check_fails("fractional cycle count", lock_words(late, {"--cycles", "2.5"}));
    check_fails("missing period", {"lock", late, "--vdd", "0.7", "--phases", "a,b,c,d,e,f,g,h,i"});
    check_fails("eight phases",
                {"lock", late, "--period", "200", "--vdd", "0.7", "--phases",
                 "v(xline.ph0),v(xline.ph1),v(xline.ph2),v(xline.ph3),v(xline.ph4),v(xline.ph5),v(xline.ph6),"
                 "v(xline.ph7)"});
    check_fails("unknown phase",
                {"lock", late, "--period", "200", "--vdd", "0.7", "--phases",
                 "v(xline.ph0),v(xline.ph1),v(xline.ph2),v(xline.ph3),v(xline.ph4),v(xline.ph5),v(xline.ph6),"
                 "v(xline.ph7),v(ph8)"});
}

// Lay a first-order decay of the phase error from 12 ps
double decay_ps(int n)
{
    return 12.0 * std::pow(0.8, n);
}

std::vector<std::string> trace_words(const std::string& path, std::vector<std::string> extra = {})
{
    std::vector<std::string> words = {"trace", path, "--phases", "v(ph0),v(ph8)", "--period", "200",
                                      "--vdd",  "0.7", "--via",   "v(ph4)"};
    words.insert(words.end(), extra.begin(), extra.end());
    return words;
}

// Read the rows of a trace after its header
std::vector<std::vector<double>> trace_rows(const Result& result)
{
    std::vector<std::vector<double>> rows;
    std::istringstream lines(result.out);
    std::string line;
    std::getline(lines, line);
    while (std::getline(lines, line))
        rows.push_back(numbers(line));
    return rows;
}

void test_trace()
{
    section("trace");

    // Let P8 of cycle n trail P0 of cycle n+1 by the decay
    const auto line_delay = [](int n) { return 200.0 + decay_ps(n); };
    const std::string decay = write_line("trace_decay.txt", 16, line_delay);
    Result result = meas(trace_words(decay));
    std::vector<std::vector<double>> rows = trace_rows(result);
    bool right = result.status == 0 && result.out.rfind("n time_ns error_ps\n", 0) == 0 && rows.size() == 15;
    for (std::size_t n = 0; right && n < rows.size(); ++n)
        right = rows[n].size() == 3 && rows[n][0] == n && std::fabs(rows[n][1] - (0.08 + 0.2 * (n + 1))) < 1e-6 &&
                std::fabs(rows[n][2] - decay_ps(n)) < 1e-3;
    check("decay read cycle by cycle", right, show(result));

    result = meas(trace_words(decay, {"--from", "0.5e-9", "--to", "1.5e-9", "--input", "v(in)"}));
    rows = trace_rows(result);
    right = result.status == 0 && rows.size() == 5;
    for (std::size_t n = 0; right && n < rows.size(); ++n)
        right = rows[n][0] == n && std::fabs(rows[n][2] - decay_ps(n + 2)) < 1e-3;
    check("window from 0.5 ns starts at cycle 2", right, show(result));

    // Pass a pulse lost before the window and refuse one inside it
    const std::string early_lost =
        write_line("trace_early_lost.txt", 16, line_delay, [](int n, std::size_t k) { return n < 2 && k >= 2; });
    result = meas(trace_words(early_lost, {"--from", "0.7e-9"}));
    rows = trace_rows(result);
    check("pulses lost before the window", result.status == 0 && rows.size() == 12 &&
                                               std::fabs(rows[0][2] - decay_ps(3)) < 1e-3, show(result));
    check_fails("pulses lost inside the window", trace_words(early_lost));
    const std::string ph0_lost =
        write_line("trace_ph0_lost.txt", 16, line_delay, [](int n, std::size_t k) { return n == 8 && k >= 1; });
    check_fails("P0 edge lost, caught by the period", trace_words(ph0_lost));
    check_fails("P0 edge lost, caught by the input", trace_words(ph0_lost, {"--input", "v(in)"}));

    // Refuse bad input
    check_fails("one phase", {"trace", decay, "--phases", "v(ph0)", "--period", "200", "--vdd", "0.7"});
    check_fails("missing period", {"trace", decay, "--phases", "v(ph0),v(ph8)", "--vdd", "0.7"});
    check_fails("missing column", trace_words(decay, {"--input", "v(clk)"}));
    check_fails("garbled row", trace_words(garble(decay, "trace_garbled.txt")));
    check_fails("window past the data", trace_words(decay, {"--from", "1e-6"}));
}

// Write a trace of the transistor loop and one of the model
std::string transistor_trace(const std::string& name, int cycles, const std::function<double(int)>& error_ps)
{
    std::string text = "n time_ns error_ps\n";
    char row[96];
    for (int n = 0; n < cycles; ++n) {
        std::snprintf(row, sizeof row, "%d %.6f %.4f\n", n, 1.0 + 0.2 * n, error_ps(n));
        text += row;
    }
    return write_text(name, text);
}

std::string model_trace(const std::string& name, int cycles, const std::function<double(int)>& error_ps,
                        bool header = false)
{
    std::string text = header ? "n error_ps\n" : "";
    char row[64];
    for (int n = 0; n < cycles; ++n) {
        std::snprintf(row, sizeof row, "%d %.6f\n", n, error_ps(n));
        text += row;
    }
    return write_text(name, text);
}

void test_compare()
{
    section("compare");
    const double start = 20.0;
    const double tau = 5.0;
    const auto first_order = [=](int n) { return start * std::exp(-n / tau); };
    const std::string transistor = transistor_trace("loop.txt", 40, first_order);

    // Compare against itself, no pump gain, the wrong sign and a time constant 10% long
    const std::string same = model_trace("model_same.txt", 40, first_order, true);
    const std::string no_gain = model_trace("model_flat.txt", 40, [=](int) { return start; });
    const std::string wrong_sign = model_trace("model_sign.txt", 40, [=](int n) { return start * std::pow(1.2, n); });
    const std::string slow = model_trace("model_slow.txt", 40, [=](int n) { return start * std::exp(-n / (1.1 * tau)); });
    double slow_gap = 0.0;
    int slow_cycle = 0;
    for (int n = 0; n < 40; ++n) {
        const double gap = std::fabs(std::exp(-n / tau) - std::exp(-n / (1.1 * tau)));
        if (gap > slow_gap) {
            slow_gap = gap;
            slow_cycle = n;
        }
    }

    check_figures("decay against itself", meas({"compare", transistor, same}),
                  {{"step_err_pct", 0}, {"initial_err_ps", 20}, {"cycles", 40}}, 1e-3);
    Result result = meas({"compare", transistor, no_gain});
    check("no pump gain is far over 20%", result.status == 0 && figures(result.out)["step_err_pct"] > 90,
          show(result));
    result = meas({"compare", transistor, wrong_sign});
    check("wrong sign is far over 20%", result.status == 0 && figures(result.out)["step_err_pct"] > 100,
          show(result));
    check_figures("time constant 10% long", meas({"compare", transistor, slow}),
                  {{"step_err_pct", 100 * slow_gap}, {"worst_cycle", slow_cycle}, {"cycles", 40}}, 2e-3);
    check("time constant 10% long is under 20%", 100 * slow_gap < 20 && 100 * slow_gap > 1,
          std::to_string(100 * slow_gap) + "%");
    check_figures("first 10 cycles of no pump gain", meas({"compare", transistor, no_gain, "--cycles", "10"}),
                  {{"step_err_pct", 100 * (1 - std::exp(-9 / tau))}, {"worst_cycle", 9}, {"cycles", 10}}, 2e-3);
    check_figures("negative start", meas({"compare", transistor_trace("loop_negative.txt", 12, [](int) { return -8.0; }),
                                          model_trace("model_negative.txt", 12, [](int) { return -6.0; })}),
                  {{"step_err_pct", 25}, {"initial_err_ps", -8}, {"cycles", 12}}, 1e-3);

    // Judge a trace written by meas itself
    const std::string decay = write_line("compare_decay.txt", 16, [](int n) { return 200.0 + decay_ps(n); });
    const Result traced = meas(trace_words(decay));
    const std::string traced_path = write_text("traced.txt", traced.out);
    check_figures("meas trace against its own model",
                  meas({"compare", traced_path, model_trace("model_decay.txt", 15, decay_ps)}),
                  {{"step_err_pct", 0}, {"initial_err_ps", 12}, {"cycles", 15}}, 2e-3);

    // Refuse what cannot be judged
    check_fails("nine common cycles", {"compare", transistor, model_trace("model_short.txt", 9, first_order)});
    check_fails("start under 5 ps", {"compare", transistor_trace("loop_small.txt", 40, [](int) { return 4.9; }),
                                     same});
    check_fails("cycles beyond the traces", {"compare", transistor, same, "--cycles", "41"});
    check_fails("fewer than 10 cycles asked", {"compare", transistor, same, "--cycles", "9"});
    check_fails("missing model file", {"compare", transistor, (folder / "absent.txt").string()});
    check_fails("garbled model row", {"compare", transistor, write_text("model_garbled.txt", "0 20\n1 1x.5\n")});
    check_fails("model row with a time column", {"compare", transistor, transistor});
    check_fails("skipped cycle", {"compare", transistor,
                                  write_text("model_skip.txt", "0 20\n1 18\n3 14\n4 12\n5 10\n6 9\n7 8\n8 7\n9 6\n10 5\n11 4\n")});
    check_fails("model trace as the transistor's", {"compare", same, same});
    check_fails("unknown option", {"compare", transistor, same, "--cycle", "10"});
}

// Write the nine phases of a line, P0 to P7 at the uneven offsets and P8 1 ps past a period after P0
const std::vector<std::string> phase_names = {"v(in)",     "v(tap0)",   "v(tap1)",   "v(tap2)",  "v(tap3)",
                                              "v(tap4)",   "v(tap5)",   "v(tap6)",   "v(tap7)",  "v(rep8)"};
const std::string phase_list = "v(tap0),v(tap1),v(tap2),v(tap3),v(tap4),v(tap5),v(tap6),v(tap7),v(rep8)";

std::string write_phases(const std::string& name, const std::function<bool(int, std::size_t)>& dropped = {})
{
    return write_cycles(name, phase_names, 20, [&](int n, std::size_t k) {
        if (dropped && dropped(n, k))
            return lost;
        if (k == 0)
            return 0.0;
        return 20 + (k == 9 ? 201.0 : uneven_offsets[k - 1]);
    });
}

std::vector<std::string> spacing_words(const std::string& path, std::vector<std::string> extra = {},
                                       const std::string& cycles = "10")
{
    std::vector<std::string> words = {"spacing", path, "--phases", phase_list, "--period", "200",
                                      "--cycles", cycles, "--vdd", "0.7"};
    words.insert(words.end(), extra.begin(), extra.end());
    return words;
}

void test_spacing()
{
    section("spacing");
    const std::map<std::string, double> expected = {
        {"spacing_0_ps", 24}, {"spacing_1_ps", 26}, {"spacing_2_ps", 24}, {"spacing_3_ps", 26},
        {"spacing_4_ps", 24}, {"spacing_5_ps", 26}, {"spacing_6_ps", 24}, {"spacing_7_ps", 27},
        {"worst_spacing_err_ps", 2}};
    const std::string uneven = write_phases("spacing_uneven.txt");
    check_figures("uneven spacings", meas(spacing_words(uneven)), expected, 1e-4);
    check_figures("uneven spacings anchored on the input", meas(spacing_words(uneven, {"--input", "v(in)"})),
                  expected, 1e-4);
    check_figures("all 20 cycles", meas(spacing_words(uneven, {}, "20")), expected, 1e-4);

    // Pass losses outside the last cycles and refuse one inside them
    const std::string early_lost =
        write_phases("spacing_early_lost.txt", [](int n, std::size_t k) { return n < 2 && k >= 3; });
    check_figures("pulses lost before the last 10 cycles", meas(spacing_words(early_lost)), expected, 1e-4);
    check_fails("pulses lost among all 20 cycles", spacing_words(early_lost, {}, "20"));
    const std::string late_lost =
        write_phases("spacing_late_lost.txt", [](int n, std::size_t k) { return n == 15 && k >= 6; });
    check_fails("pulse lost among the last 10 cycles", spacing_words(late_lost));
    const std::string tap0_lost =
        write_phases("spacing_tap0_lost.txt", [](int n, std::size_t k) { return n == 15 && k >= 1; });
    check_fails("P0 edge lost, caught by the period", spacing_words(tap0_lost));
    check_fails("P0 edge lost, caught by the input", spacing_words(tap0_lost, {"--input", "v(in)"}));
    const std::string end_cut =
        write_phases("spacing_end_cut.txt", [](int n, std::size_t k) { return n == 19 && k == 9; });
    check_figures("last cycle running off the data", meas(spacing_words(end_cut, {}, "19")), expected,
                  1e-4);

    // Refuse bad input
    check_fails("more cycles than the data", spacing_words(uneven, {}, "21"));
    check_fails("missing cycle count", {"spacing", uneven, "--phases", phase_list, "--period", "200", "--vdd", "0.7"});
    check_fails("eight phases", {"spacing", uneven, "--phases", "v(tap0),v(tap1),v(tap2),v(tap3),v(tap4),v(tap5),"
                                 "v(tap6),v(tap7)", "--period", "200", "--cycles", "10", "--vdd", "0.7"});
    check_fails("missing column", spacing_words(uneven, {"--input", "v(clk)"}));
    check_fails("garbled row", spacing_words(garble(uneven, "spacing_garbled.txt")));
    check_fails("fractional cycle count", {"spacing", uneven, "--phases", phase_list, "--period", "200",
                                           "--cycles", "2.5", "--vdd", "0.7"});
}

void test_power()
{
    section("power");
    check_figures("ngspice file at 1 mA",
                  meas({"power", cases + "/ngspice_format.txt", "i(vdd)", "--vdd", "0.7", "--from", "1.2e-11",
                        "--to", "4.4e-11"}),
                  {{"power_mw", 0.7}}, 1e-6);

    check_figures("window end a rounding step past the data",
                  meas({"power", cases + "/ngspice_format.txt", "i(vdd)", "--vdd", "0.7", "--from", "0", "--to",
                        "5.0000000001e-11"}),
                  {{"power_mw", 0.7}}, 1e-6);
    check_fails("window end 10 fs past the data",
                {"power", cases + "/ngspice_format.txt", "i(vdd)", "--vdd", "0.7", "--from", "0", "--to", "5.001e-11"});

    // Draw a constant 1 mA on an uneven grid
    const std::vector<double> time = uneven_grid(0, 2 * ns, 1 * ps);
    const std::string constant = write_table("constant.txt", {"time", "i(vdd)"}, time,
                                             {sample(time, [](double) { return -1e-3; })});
    check_figures("constant 1 mA at 0.7 V", meas({"power", constant, "i(vdd)", "--vdd", "0.7", "--from", "0",
                                                  "--to", "1.9e-9"}),
                  {{"power_mw", 0.7}}, 1e-6);

    // Weight a ramp by time on a grid dense in its first half
    std::vector<double> skewed;
    for (int i = 0; i < 1000; ++i)
        skewed.push_back(i * ps);
    for (int i = 0; i <= 20; ++i)
        skewed.push_back(1 * ns + i * 50 * ps);
    const std::string ramp = write_table("ramp.txt", {"time", "i(vdd)"}, skewed,
                                         {sample(skewed, [](double t) { return -1e-3 * (1 + t / ns); })});
    check_figures("ramp 1 to 3 mA averages 2 mA",
                  meas({"power", ramp, "i(vdd)", "--vdd", "0.7", "--from", "0", "--to", "2e-9"}),
                  {{"power_mw", 1.4}}, 1e-6);
    check_figures("window between samples",
                  meas({"power", ramp, "i(vdd)", "--vdd", "0.665", "--from", "0.5003e-9", "--to", "1.9237e-9"}),
                  {{"power_mw", 0.665 * 2.212}}, 1e-6);

    // Refuse a sign error and bad windows
    const std::string reversed = write_table("reversed.txt", {"time", "i(vdd)"}, time,
                                             {sample(time, [](double) { return 1e-3; })});
    check_fails("positive current", {"power", reversed, "i(vdd)", "--vdd", "0.7", "--from", "0", "--to", "1e-9"});
    check_fails("window past the data", {"power", constant, "i(vdd)", "--vdd", "0.7", "--from", "0", "--to", "3e-9"});
    check_fails("window before the data",
                {"power", constant, "i(vdd)", "--vdd", "0.7", "--from", "-1e-9", "--to", "1e-9"});
    check_fails("empty window", {"power", constant, "i(vdd)", "--vdd", "0.7", "--from", "1e-9", "--to", "1e-9"});
    check_fails("missing vdd", {"power", constant, "i(vdd)", "--from", "0", "--to", "1e-9"});
    check_fails("missing window end", {"power", constant, "i(vdd)", "--vdd", "0.7", "--from", "0"});
}

void test_mean()
{
    section("mean");

    // Average a ramp and a pulse train
    const std::vector<double> time = uneven_grid(0, 2 * ns, 1 * ps);
    const std::string ramp = write_table("ramp.txt", {"time", "v(ramp)"}, time, {sample(time, [](double t) { return t / ns; })});
    check_figures("ramp from 0.2 to 0.6 ns averages 0.4", meas({"mean", ramp, "v(ramp)", "--from", "0.2e-9", "--to", "0.6e-9"}),
                  {{"mean", 0.4}}, 1e-6);
    std::vector<double> rises;
    for (int n = 0; n < 9; ++n)
        rises.push_back(n * 200 * ps);
    const std::string pulses = write_table("pump.txt", {"time", "i(vcontrol)"}, time, {sample(time, [&](double t) {
        return 8e-6 * pulse_train(t, rises, 50 * ps, 20 * ps) / vdd; })});
    check_figures("pulses of 8 uA a quarter of each period average 2 uA",
                  meas({"mean", pulses, "i(vcontrol)", "--from", "0.2e-9", "--to", "1.4e-9"}), {{"mean", 2e-6}}, 1e-9);

    // Average a current that rings from sample to sample about 1 uA, as trap's currents do
    std::vector<double> ringing;
    for (std::size_t i = 0; i < time.size(); ++i)
        ringing.push_back(1e-6 + (i % 2 ? 20e-6 : -20e-6));
    const std::string ring = write_table("ring.txt", {"time", "i(vcontrol)"}, time, {ringing});
    const double cut = time[500] + 0.3 * (time[501] - time[500]);
    char from_text[32];
    std::snprintf(from_text, sizeof from_text, "%.12e", cut);
    check_figures("ringing current on whole steps", meas({"mean", ring, "i(vcontrol)", "--from", from_text, "--to", "1.5e-9",
                                                           "--snap"}),
                  {{"mean", 1e-6}}, 1e-12);
    const auto cut_result = figures(meas({"mean", ring, "i(vcontrol)", "--from", from_text, "--to", "1.5e-9"}).out);
    check("ringing current cut between samples is off", std::fabs(cut_result.at("mean") - 1e-6) > 5e-9,
          "mean " + std::to_string(cut_result.at("mean")));

    // Refuse a window outside the data or a missing signal
    check_fails("window past the data", {"mean", ramp, "v(ramp)", "--from", "1e-9", "--to", "3e-9"});
    check_fails("missing signal", {"mean", ramp, "v(slope)", "--from", "0", "--to", "1e-9"});
    check_fails("garbled row", {"mean", garble(ramp, "ramp_bad.txt"), "v(ramp)", "--from", "0", "--to", "1e-9"});
    check_fails("empty window", {"mean", ramp, "v(ramp)", "--from", "1e-9", "--to", "1e-9"});
}

// Write an input, a via phase and three signals whose pulses are high for their own widths
// Signal b is 7 ps later at cycle `late`, and signal c's pulses are 5 ps shorter, so its falling
// edges come early.
std::string write_skew(const std::string& name, int late, bool lose = false)
{
    const int cycles = 14;
    const std::vector<double> time = uneven_grid(0, lock_start + cycles * lock_period + 300 * ps, 0.5 * ps);
    const std::vector<std::string> names = {"time", "v(in)", "v(via)", "v(a)", "v(b)", "v(c)"};
    const double offsets[] = {0, 20, 100, 103, 98};
    const double highs[] = {100, 100, 100, 100, 95};
    std::vector<std::vector<double>> columns;
    for (std::size_t k = 0; k < 5; ++k) {
        std::vector<double> rises;
        for (int n = 0; n < cycles; ++n) {
            if (lose && k == 3 && n == cycles - 3)
                continue;
            rises.push_back(lock_start + n * lock_period + (offsets[k] + (k == 3 && n == late ? 7 : 0)) * ps);
        }
        columns.push_back(sample(time, [&](double t) { return pulse_train(t, rises, highs[k] * ps, 20 * ps); }));
    }
    return write_table(name, names, time, columns);
}

void test_skew()
{
    section("skew");
    const std::vector<std::string> options = {"--input", "v(in)", "--via", "v(via)", "--period", "200", "--cycles", "6",
                                              "--vdd", "0.7"};
    auto words = [&](const std::string& path, const std::string& signals) {
        std::vector<std::string> list = {"skew", path, "--signals", signals};
        list.insert(list.end(), options.begin(), options.end());
        return list;
    };

    // Rising spread 5 ps, falling 10 ps, and 7 ps more in one cycle
    const std::string late = write_skew("skew_late.txt", 10);
    check_figures("late edge in the window", meas(words(late, "v(a),v(b),v(c)")),
                  {{"skew_rise_ps", 12}, {"skew_fall_ps", 17}, {"skew_ps", 17}}, 0.05);
    check_figures("signals in the other order", meas(words(late, "v(c),v(b),v(a)")),
                  {{"skew_rise_ps", 12}, {"skew_fall_ps", 17}, {"skew_ps", 17}}, 0.05);
    check_figures("late edge before the window is not counted", meas(words(write_skew("skew_early.txt", 3), "v(a),v(b),v(c)")),
                  {{"skew_rise_ps", 5}, {"skew_fall_ps", 10}, {"skew_ps", 10}}, 0.05);
    check_figures("two signals", meas(words(late, "v(a),v(c)")), {{"skew_rise_ps", 2}, {"skew_fall_ps", 7}}, 0.05);

    // Refuse a lost pulse, one signal, a missing signal and a garbled file
    check_fails("pulse lost in the window", words(write_skew("skew_lost.txt", 10, true), "v(a),v(b),v(c)"));
    check_fails("one signal", words(late, "v(a)"));
    check_fails("missing signal", words(late, "v(a),v(d)"));
    check_fails("garbled row", words(garble(late, "skew_bad.txt"), "v(a),v(b),v(c)"));
    check_fails("more cycles than the data", {"skew", late, "--signals", "v(a),v(b)", "--input", "v(in)", "--period", "200",
                                              "--cycles", "40", "--vdd", "0.7"});
}

// Write an input and outputs that step through codes, one every period from start
// An output's edge in slot k lies delay + the sum of its first k steps after the input edge of its
// cycle, wrapping into the next cycle past a period.
std::string write_steps(const std::string& name, const std::vector<std::vector<double>>& steps, double delay,
                        double start)
{
    const int cycles = 24;
    const std::vector<double> time = uneven_grid(0, lock_start + cycles * lock_period + 400 * ps, 0.5 * ps);
    std::vector<std::string> names = {"time", "v(in)"};
    std::vector<double> input;
    for (int n = 0; n < cycles; ++n)
        input.push_back(lock_start + n * lock_period);
    std::vector<std::vector<double>> columns = {
        sample(time, [&](double t) { return pulse_train(t, input, lock_period / 2, 20 * ps); })};
    for (std::size_t j = 0; j < steps.size(); ++j) {
        std::vector<double> rises;
        double position = delay;
        for (int n = 0; n < cycles; ++n) {
            const double slot = std::floor((lock_start + n * lock_period + delay * ps - start) / lock_period);
            const int k = static_cast<int>(std::min<double>(std::max(slot, 0.0), steps[j].size()));
            position = delay;
            for (int i = 0; i < k; ++i)
                position += steps[j][i];
            rises.push_back(lock_start + n * lock_period + position * ps);
        }
        names.push_back("v(out" + std::to_string(j) + ")");
        columns.push_back(sample(time, [&](double t) { return pulse_train(t, rises, 60 * ps, 20 * ps); }));
    }
    return write_table(name, names, time, columns);
}

void test_steps()
{
    section("steps");
    // The codes change in the middle of a cycle, two periods after the first input edge
    const double start = lock_start + 2 * lock_period - lock_period / 2 + 10 * ps;
    char text[32];
    std::snprintf(text, sizeof text, "%.6e", start);
    const std::string first = text;
    auto words = [&](const std::string& path, const std::string& outputs, int codes) {
        return std::vector<std::string>{"steps", path, "--outputs", outputs, "--input", "v(in)", "--period", "200",
                                        "--start", first, "--hold", "200e-12", "--codes", std::to_string(codes),
                                        "--vdd", "0.7"};
    };

    // One wide and one narrow step, with the delay wrapping past a period
    std::vector<double> uneven(16, 3.125);
    uneven[5] = 6.25;
    uneven[9] = 1.5625;
    const std::string wide = write_steps("steps_wide.txt", {uneven}, 170, start);
    const Result result = meas(words(wide, "v(out0)", 17));
    check_figures("wide and narrow step across the wrap", result,
                  {{"step_max_ps", 6.25}, {"step_min_ps", 1.5625}, {"dnl_steps", 1.0}, {"inl_steps", 1.0},
                   {"monotonic", 1}, {"steps", 16}, {"step_5_ps", 6.25}, {"step_9_ps", 1.5625}},
                  0.01);

    // Two outputs in order, the first with a step back
    std::vector<double> back(8, 3.125);
    back[2] = -1.0;
    const std::string two = write_steps("steps_two.txt", {back, std::vector<double>(8, 3.125)}, 40, start);
    check_figures("a step back is not monotonic", meas(words(two, "v(out0),v(out1)", 9)),
                  {{"monotonic", 0}, {"step_min_ps", -1.0}, {"steps", 16}, {"step_2_ps", -1.0}, {"step_10_ps", 3.125}},
                  0.01);
    check_figures("outputs in the other order", meas(words(two, "v(out1),v(out0)", 9)),
                  {{"monotonic", 0}, {"step_2_ps", 3.125}, {"step_10_ps", -1.0}}, 0.01);
    const std::string falling = write_steps("steps_falling.txt", {std::vector<double>(8, -3.125)}, 100, start);
    check_figures("steps that all fall are monotonic", meas(words(falling, "v(out0)", 9)),
                  {{"monotonic", 1}, {"step_max_ps", -3.125}, {"dnl_steps", 2.0}}, 0.01);

    // Refuse a schedule past the data, a start list of the wrong length, and a garbled file
    check_fails("schedule past the data", words(wide, "v(out0)", 40));
    std::vector<std::string> starts = words(two, "v(out0),v(out1)", 9);
    starts[8] = first + "," + first + "," + first;
    check_fails("three starts for two outputs", starts);
    check_fails("missing output", words(wide, "v(out3)", 17));
    check_fails("garbled row", words(garble(wide, "steps_bad.txt"), "v(out0)", 17));
}

// Write an arbiter sweep: ref edges every period, fb edges skewed by the cycle's skew, taps 30 ps
// ahead with fb's tap 0.2 ps late, and a decision that fb came first below an offset
std::string write_arbiter(const std::string& name, const std::vector<double>& skews, double offset, double level)
{
    const int warm = 2;
    const int cycles = warm + static_cast<int>(skews.size()) + 1;
    const std::vector<double> time = uneven_grid(0, lock_start + cycles * lock_period + 100 * ps, 0.5 * ps);
    std::vector<double> ref, fb, ref_tap, fb_tap, clock;
    for (int n = 0; n < cycles; ++n) {
        const double skew = n < warm ? skews.front() : skews[std::min<std::size_t>(n - warm, skews.size() - 1)];
        ref.push_back(lock_start + 40 * ps + n * lock_period);
        fb.push_back(ref.back() + skew * ps);
        ref_tap.push_back(ref.back() - 30 * ps);
        fb_tap.push_back(fb.back() - 29.8 * ps);
        if (n % 3 == 0)
            clock.push_back(lock_start + n * lock_period + 150 * ps);
    }
    auto decision = [&](double t) {
        double value = 0.0;
        for (int n = 0; n < cycles; ++n)
            if (t >= ref[n] + 20 * ps) {
                const double skew = fb[n] - ref[n];
                value = skew < offset * ps ? level : 0.0;
            }
        return value;
    };
    const std::vector<std::vector<double>> columns = {
        sample(time, [&](double t) { return pulse_train(t, ref, lock_period / 2, 10 * ps); }),
        sample(time, [&](double t) { return pulse_train(t, fb, lock_period / 2, 10 * ps); }),
        sample(time, [&](double t) { return pulse_train(t, ref_tap, lock_period / 2, 10 * ps); }),
        sample(time, [&](double t) { return pulse_train(t, fb_tap, lock_period / 2, 10 * ps); }),
        sample(time, decision),
        sample(time, [&](double) { return vdd; }),
        sample(time, [&](double t) { return pulse_train(t, clock, lock_period, 10 * ps); })};
    return write_table(name, {"time", "v(ref)", "v(fb)", "v(ref_tap)", "v(fb_tap)", "v(won)", "v(early)", "v(clk)"},
                       time, columns);
}

void test_arbiter()
{
    section("arbiter");
    std::vector<double> skews;
    std::string list;
    for (int k = 0; k < 10; ++k) {
        skews.push_back(-1.1 + 2.2 * k / 9);
        list += (k ? "," : "") + format_number(skews.back());
    }
    auto words = [&](const std::string& path, const std::string& skew_list) {
        return std::vector<std::string>{"arbiter", path, "--ref", "v(ref)", "--fb", "v(fb)", "--ref-tap", "v(ref_tap)",
                                        "--fb-tap", "v(fb_tap)", "--decision", "v(won)", "--output", "v(early)",
                                        "--clock", "v(clk)", "--skews", skew_list, "--period", "200",
                                        "--from", "4.3e-10", "--vdd", "0.7"};
    };

    // Flip between the skews either side of the offset, at the arbiter and at the taps
    const std::string sweep = write_arbiter("arbiter.txt", skews, 0.3, vdd);
    check_figures("flip midway between the last early and the first late skew", meas(words(sweep, list)),
                  {{"source_flip_ps", 0.2444}, {"monitor_flip_ps", 0.2444}, {"monitor_gap_ps", 0.2444},
                   {"tap_flip_ps", 0.4444}, {"decisions", 10}, {"early_decisions", 6}, {"output_rail_margin", 1.0}},
                  0.002);

    // Refuse a sweep without a flip, a decision between the rails and a skew list longer than the edges
    check_fails("every decision early", words(write_arbiter("arbiter_early.txt", skews, 5.0, vdd), list));
    check_fails("decision between the rails", words(write_arbiter("arbiter_mid.txt", skews, 0.3, vdd / 2), list));
    check_fails("more skews than cycles", words(sweep, list + ",1,1,1,1"));
    check_fails("garbled skew", words(sweep, "0.1,half"));
}

void test_command_line()
{
    section("command line");
    const std::string sample_file = cases + "/ngspice_format.txt";
    check_fails("no subcommand", {});
    check_fails("unknown subcommand", {"measure", sample_file});
    check_fails("unknown option", {"edges", sample_file, "v(ph0)", "--levle", "0.35"});
    check_fails("option without value", {"edges", sample_file, "v(ph0)", "--level"});
    check_fails("non-numeric option", {"edges", sample_file, "v(ph0)", "--level", "half"});
    check_fails("option given twice", {"edges", sample_file, "v(ph0)", "--level", "0.3", "--level", "0.4"});
    check_fails("extra argument", {"edges", sample_file, "v(ph0)", "v(xcore.ph8)", "--level", "0.35"});

    // Refuse a missing file and an unknown option in every subcommand
    const std::string absent = (folder / "absent.txt").string();
    const std::vector<std::vector<std::string>> commands = {
        {"edges", absent, "v(a)", "--vdd", "0.7"},
        {"delay", absent, "v(a)", "v(b)", "--vdd", "0.7"},
        {"lock", absent, "--period", "200", "--vdd", "0.7", "--phases", "a,b,c,d,e,f,g,h,i"},
        {"trace", absent, "--phases", "a,b", "--period", "200", "--vdd", "0.7"},
        {"compare", absent, absent},
        {"spacing", absent, "--phases", "a,b,c,d,e,f,g,h,i", "--period", "200", "--cycles", "10", "--vdd", "0.7"},
        {"power", absent, "i(vdd)", "--vdd", "0.7", "--from", "0", "--to", "1e-9"},
        {"mean", absent, "i(vdd)", "--from", "0", "--to", "1e-9"},
        {"skew", absent, "--signals", "a,b", "--input", "c", "--period", "200", "--cycles", "2", "--vdd", "0.7"},
        {"steps", absent, "--outputs", "a", "--input", "c", "--period", "200", "--start", "0", "--hold", "2e-10",
         "--codes", "2", "--vdd", "0.7"}};
    for (const std::vector<std::string>& words : commands) {
        check_fails(words[0] + " with a missing file", words);
        std::vector<std::string> unknown = words;
        unknown.push_back("--colour");
        unknown.push_back("1");
        const Result result = meas(unknown);
        check(words[0] + " with an unknown option",
              result.status == 2 && result.err.find("unknown option --colour") != std::string::npos, show(result));
    }

    // Describe each subcommand's options
    const std::map<std::string, std::string> options = {
        {"edges", "--fall"},    {"delay", "--spread"}, {"lock", "--drift"},  {"trace", "--via"},
        {"compare", "--cycles"}, {"spacing", "--input"}, {"power", "--vdd"},
        {"mean", "--snap"},     {"skew", "--via"},     {"steps", "--resolution"},
        {"superpose", "--out"}};
    for (const auto& [command, option] : options) {
        const Result result = meas({command, "--help"});
        check(command + " --help names " + option,
              result.status == 0 && result.out.find(option) != std::string::npos && result.err.empty(), show(result));
    }
}

int run_binary(const std::vector<std::string>& words, const std::string& out, const std::string& err)
{
    std::string command = "'" + binary + "'";
    for (const std::string& word : words)
        command += " '" + word + "'";
    command += " >'" + out + "' 2>'" + err + "'";
    const int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

void test_binary()
{
    section("built tool");
    const std::string out = (folder / "out.txt").string();
    const std::string err = (folder / "err.txt").string();
    const std::string sample_file = cases + "/ngspice_format.txt";

    int status = run_binary({"edges", sample_file, "v(xcore.ph8)", "--level", "0.35"}, out, err);
    check("good run exits 0", status == 0 && numbers(read_text(out)) == std::vector<double>{1.9375e-11},
          "status " + std::to_string(status) + ", " + read_text(out) + read_text(err));

    status = run_binary({"edges", (folder / "absent.txt").string(), "v(a)", "--level", "0.35"}, out, err);
    check("missing file exits non-zero", status != 0 && read_text(err).find("cannot open") != std::string::npos,
          "status " + std::to_string(status));

    status = run_binary({"trace", "--help"}, out, err);
    check("trace --help exits 0", status == 0 && read_text(out).find("time_ns") != std::string::npos,
          "status " + std::to_string(status));

    status = run_binary({"power", sample_file, "i(vdd)", "--vdd", "0.7", "--from", "0", "--to", "5e-11", "--x"}, out,
                        err);
    check("unknown option exits non-zero", status != 0 && read_text(err).find("unknown option") != std::string::npos,
          "status " + std::to_string(status));
}

// Write a line table with an additive bank, plus any errors keyed by band and level index
std::string write_line_table(const std::string& name, const std::map<std::pair<int, int>, double>& errors,
                             const std::vector<int>& bands, int failing_band = -1)
{
    const std::string path = (folder / name).string();
    std::ofstream file(path);
    file << "# corner tt temp 25 run test\nband vctrl_v delay_ps passes\n";
    const double levels[] = {0.45, 0.25};
    for (const int band : bands)
        for (int k = 0; k < 2; ++k) {
            const auto found = errors.find({band, k});
            const double delay = 100 + 40 * k + (10 + 2 * k) * band + (found == errors.end() ? 0.0 : found->second);
            const bool passes = !(band == failing_band && k == 1);
            file << band << " " << levels[k] << " " << (passes ? delay : 0.0) << " " << passes << "\n";
        }
    return path;
}

void test_superpose()
{
    section("superpose");
    std::vector<int> every;
    for (int band = 0; band < 16; ++band)
        every.push_back(band);
    const std::string out = (folder / "superposed.tab").string();

    const std::string exact = write_line_table("line_exact.tab", {}, every);
    const std::string compared = (folder / "compared.txt").string();
    check_figures("an additive bank superposes exactly", meas({"superpose", exact, "--out", out, "--rows", compared}),
                  {{"superposition_err_ps", 0}, {"compared", 22}, {"passes_differ", 0}}, 1e-9);
    check("every compared point has a row", numbers(read_text(compared).substr(read_text(compared).find("pct\n") + 4)).size() == 22 * 6);
    const std::vector<double> rows = numbers(read_text(out).substr(read_text(out).find("passes\n") + 7));
    check("the superposed table holds every band at both levels", rows.size() == 16 * 2 * 4, std::to_string(rows.size()));

    // Band 15 at 0.25 V superposes to 100 + 40 + 12 * 15 = 320 ps
    const std::string late = write_line_table("line_late.tab", {{{7, 0}, 2.0}, {{15, 1}, -6.4}}, every);
    check_figures("the largest error is found, signed from the measured band",
                  meas({"superpose", late, "--out", out}),
                  {{"superposition_err_ps", 6.4}, {"superposition_err_pct", 2.0408}, {"worst_band", 15},
                   {"worst_vctrl_v", 0.25}},
                  1e-3);
    const std::string early = write_line_table("line_early.tab", {{{3, 1}, 5.0}, {{14, 0}, 1.0}}, every);
    check_figures("the largest error wins when it comes first",
                  meas({"superpose", early, "--out", out}),
                  {{"superposition_err_ps", -5.0}, {"worst_band", 3}, {"worst_vctrl_v", 0.25}}, 1e-3);

    // A bit band that fails takes its superposed bands with it
    const std::string failing = write_line_table("line_failing.tab", {}, every, 2);
    check_figures("a failing bit band fails the bands built from it",
                  meas({"superpose", failing, "--out", out}), {{"passes_differ", 7}, {"compared", 15}}, 0);

    const std::string bits = write_line_table("line_bits.tab", {}, {0, 1, 2, 4, 8});
    check_fails("a table of bit bands alone has nothing to compare", {"superpose", bits, "--out", out});
    const std::string no_eight = write_line_table("line_no_eight.tab", {}, {0, 1, 2, 3, 4, 5});
    check_fails("a missing bit band is refused", {"superpose", no_eight, "--out", out});
    std::string garbled = read_text(exact);
    garbled.insert(garbled.find("\n15 0.45") + 6, "x");
    check_fails("a garbled row is refused", {"superpose", write_text("line_garbled.tab", garbled), "--out", out});
    check_fails("a missing table is refused", {"superpose", (folder / "absent.tab").string(), "--out", out});
}

// Write a calibration history, one trial a line
std::string write_history(const std::string& name, const std::string& text)
{
    const std::string path = (folder / name).string();
    std::ofstream file(path);
    file << text;
    return path;
}

void test_calibrate()
{
    section("calibrate");
    const std::string first = write_history("first.txt", "# code decision error_ps\n0 0 2.1\n");
    check_figures("a late read at code 0 predicts the code from the error and the step",
                  meas({"calibrate", first, "--step", "0.4"}), {{"done", 0}, {"next_code", 5}}, 0);
    const std::string slope = write_history("slope.txt", "0 0 2.1\n5 1 -0.4\n");
    check_figures("two codes give the slope, and the next code stays inside the bracket",
                  meas({"calibrate", slope, "--step", "0.4"}), {{"done", 0}, {"next_code", 4}}, 0);
    const std::string near = write_history("near.txt", "0 1 -0.1\n");
    check_figures("an early read moves at least one code down", meas({"calibrate", near, "--step", "0.4"}),
                  {{"done", 0}, {"next_code", -1}}, 0);
    const std::string done = write_history("done.txt", "0 0 2.1\n5 1 -0.4\n4 0 0.05\n");
    check_figures("adjacent codes that disagree end the search at the late one",
                  meas({"calibrate", done, "--step", "0.4"}), {{"done", 1}, {"code", 4}}, 0);
    const std::string pinned = write_history("pinned.txt", "255 0 9.0\n");
    check_fails("a late read at the top code is a failed search", {"calibrate", pinned, "--step", "0.4"});
    const std::string table = write_history("table.txt",
        "# trim\ncode delay_ps\n0 20.0\n1 20.25\n2 20.5\n3 20.75\n4 21.0\n5 21.25\n6 21.5\n7 21.75\n8 22.0\n");
    check_figures("a table predicts the code whose delay cancels the error",
                  meas({"calibrate", first, "--table", table, "--range", "8"}),
                  {{"done", 0}, {"next_code", 8}, {"next_shift_ps", 2.0}}, 1e-9);
    const std::string negative = write_history("negative.txt", "0 1 -0.6\n");
    check_figures("a table predicts a negative code on the ref side",
                  meas({"calibrate", negative, "--table", table, "--range", "8"}),
                  {{"done", 0}, {"next_code", -2}, {"next_shift_ps", -0.5}}, 1e-9);
    const std::string short_table = write_history("short_table.txt", "0 20.0\n1 20.25\n");
    check_fails("a table without every code is refused",
                {"calibrate", negative, "--table", short_table, "--range", "8"});
    check_fails("a step and a table together are refused",
                {"calibrate", negative, "--step", "0.4", "--table", table, "--range", "8"});
    const std::string crossed = write_history("crossed.txt", "3 1 -1.0\n5 0 1.0\n");
    check_fails("decisions that are not monotonic are refused", {"calibrate", crossed, "--step", "0.4"});
    const std::string junk = write_history("junk.txt", "3 early -1.0\n");
    check_fails("an unparsed line is refused", {"calibrate", junk, "--step", "0.4"});
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: test_meas CASES_FOLDER MEAS_BINARY\n";
        return 2;
    }
    cases = argv[1];
    binary = argv[2];

    // Make a scratch folder
    std::string pattern = (std::filesystem::temp_directory_path() / "meas-test-XXXXXX").string();
    if (!mkdtemp(pattern.data())) {
        std::cerr << "test_meas: cannot make a temporary folder\n";
        return 2;
    }
    folder = pattern;

    // Run every group, going on past one that throws
    const std::vector<void (*)()> groups = {test_reader, test_crossings, test_edges,   test_delay,
                                            test_lock,   test_trace,     test_compare, test_spacing,
                                            test_power,  test_mean,      test_skew,    test_steps,
                                            test_arbiter, test_calibrate, test_superpose,
                                            test_command_line, test_binary};
    for (const auto group : groups) {
        try {
            group();
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "  FAIL  group stopped: " << error.what() << "\n";
        }
    }

    std::filesystem::remove_all(folder);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}
