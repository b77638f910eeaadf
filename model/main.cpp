// Loop model program
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <utility>
#include <vector>

#include "bandwidth.hpp"
#include "loop.hpp"
#include "options.hpp"
#include "tables.hpp"

using namespace dll;

namespace {

constexpr double f_low_ghz = 2.4;
constexpr double f_high_ghz = 4.8;
constexpr double settle_end_ps = 10e6;

int usage()
{
    std::cerr << "usage: dll_model figures --tables DIR --corner NAME --run RUN_ID --out DIR\n"
                 "       dll_model step --tables DIR --corner NAME --run RUN_ID --band B --vctrl V --freq-ghz F"
                 " [--cycles N] [--offset-code C] [--line-bands all|measured] [--first-clock-ps T]\n"
                 "       dll_model band --tables DIR --corner NAME --run RUN_ID --freq-ghz F\n"
                 "       dll_model starts --tables DIR --corner NAME --run RUN_ID\n";
    return 2;
}

Tables load_tables(const Options& options, bool measured_bands_only = false)
{
    Tables tables;
    tables.load(options.text("tables"), {options.text("corner"), options.text("run")}, measured_bands_only);
    const Blocks& blocks = tables.blocks;
    for (const auto& name : blocks.defaulted)
        std::cerr << "blocks.txt has no " << name << ": the model takes the default\n";
    char text[200];
    std::snprintf(text, sizeof text,
                  "rail comparators at %.3f, %.3f, %.3f and %.3f V with %.1f mV of hysteresis; "
                  "trim step up to %.3f ps\n",
                  blocks.rail_lo_v, blocks.near_lo_v, blocks.near_hi_v, blocks.rail_hi_v,
                  blocks.rail_hysteresis_v * 1e3, tables.trim.largest_step());
    std::cerr << text;
    if (!tables.pump.transient()) {
        std::cerr << "blocks.txt has no pump gains: the model takes the pump's dc currents\n";
    } else {
        std::snprintf(text, sizeof text, "pump transient gain %.3f of the dc current in band 0 and %.3f in band 15 at %.3f V\n",
                      tables.pump.share(0, blocks.pump_gain_vctrl_v),
                      tables.pump.share(band_count - 1, blocks.pump_gain_vctrl_v), blocks.pump_gain_vctrl_v);
        std::cerr << text;
    }
    return tables;
}

bool measured_bands_only(const Options& options)
{
    const std::string bands = options.has("line-bands") ? options.text("line-bands") : "all";
    if (bands != "all" && bands != "measured")
        throw std::invalid_argument("--line-bands takes all or measured, not '" + bands + "'");
    return bands == "measured";
}

void write_trace(const std::string& path, const Outcome& outcome)
{
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error("cannot write " + path);
    file << "time_ns vctrl_v band error_ps lock\n";
    for (const auto& point : outcome.trace) {
        char row[160];
        std::snprintf(row, sizeof row, "%.4f %.5f %d %.3f %d\n", point.time_ps * 1e-3, point.vctrl_v, point.band,
                      point.error_ps, point.lock ? 1 : 0);
        file << row;
    }
}

std::string describe(const Outcome& outcome)
{
    char text[200];
    std::snprintf(text, sizeof text,
                  "lock %d cal_fail %d band %d offset code %d error %.2f ps vctrl %.3f V searches %d",
                  outcome.lock, outcome.cal_fail, outcome.band, outcome.offset_code,
                  outcome.error_valid ? outcome.error_ps : NAN, outcome.vctrl_v, outcome.searches);
    return outcome.refused ? std::string(text) + " (refused: " + outcome.refusal + ")" : std::string(text);
}

Outcome run_case(const Tables& tables, Scenario scenario, const std::string& trace_path)
{
    scenario.keep_trace = true;
    Loop loop(tables, scenario);
    Outcome outcome = loop.run();
    if (outcome.events_exhausted)
        throw std::runtime_error("event bound reached before the end of " + trace_path);
    write_trace(trace_path, outcome);
    return outcome;
}

int figures(const Options& options)
{
    const Tables tables = load_tables(options);
    const std::string out = options.text("out");
    std::filesystem::create_directories(out);
    const Blocks& blocks = tables.blocks;
    bool complete = true;

    // Run the cold start at 2.4 GHz
    Scenario cold;
    cold.period_ps = 1000 / f_low_ghz;
    cold.vctrl_start_v = 0;
    cold.end_ps = settle_end_ps;
    cold.stop_on_lock = true;
    std::cerr << "cold start at 2.4 GHz\n";
    const Outcome cold_outcome = run_case(tables, cold, out + "/cold_2.40GHz.trace");
    std::cerr << "  " << describe(cold_outcome) << "\n";

    // Start in every band as if a search had ended there
    int rejecting = 0;
    for (int band = 0; band < band_count; ++band) {
        bool both = true;
        for (double f_ghz : {f_high_ghz, f_low_ghz}) {
            Scenario start;
            start.period_ps = 1000 / f_ghz;
            start.start = Start::forced_once;
            start.band = band;
            start.vctrl_start_v = window_slow_v;
            start.end_ps = settle_end_ps;
            char name[80];
            std::snprintf(name, sizeof name, "/start_band%02d_%.2fGHz.trace", band, f_ghz);
            const Outcome outcome = run_case(tables, start, out + name);
            const bool good = outcome.locked_one_period(blocks);
            both = both && good;
            std::cerr << "band " << band << " start at " << f_ghz << " GHz: " << describe(outcome)
                      << (good ? "" : " (no lock to one period)") << "\n";
        }
        rejecting += both;
    }

    // Sweep cold starts over the range
    int unlocked = 0;
    for (int step = 0; step <= 48; ++step) {
        const double f_ghz = f_low_ghz + 0.05 * step;
        Scenario sweep;
        sweep.period_ps = 1000 / f_ghz;
        sweep.end_ps = settle_end_ps;
        char name[80];
        std::snprintf(name, sizeof name, "/sweep_%.2fGHz.trace", f_ghz);
        const Outcome outcome = run_case(tables, sweep, out + name);
        const bool good = outcome.locked_one_period(blocks);
        unlocked += !good;
        char line[80];
        std::snprintf(line, sizeof line, "cold start at %.2f GHz: ", f_ghz);
        std::cerr << line << describe(outcome) << (good ? "" : " (no lock to one period)") << "\n";
    }

    // Find the bandwidth at every lock point inside the window
    const Bandwidth bandwidth = loop_bandwidth(tables, f_low_ghz, f_high_ghz);
    if (bandwidth.points > 0)
        std::cerr << "lowest bandwidth in " << bandwidth.where_min << ", highest in " << bandwidth.where_max << "\n";

    if (cold_outcome.first_lock_ps >= 0) {
        std::printf("cold_lock_us = %.4f\n", cold_outcome.first_lock_ps * 1e-6);
    } else {
        // Print the bound, which misses the row, so that the other figures are still judged
        std::cerr << "the cold start at 2.4 GHz did not lock within " << settle_end_ps * 1e-6
                  << " us: cold_lock_us is that bound, not a lock time\n";
        std::printf("cold_lock_us = %.4f\n", settle_end_ps * 1e-6);
    }
    std::printf("bands_rejecting_false_lock = %d\n", rejecting);
    std::printf("unlocked_points = %d\n", unlocked);
    if (bandwidth.points > 0) {
        std::printf("bw_min_mhz = %.2f\n", bandwidth.min_mhz);
        std::printf("bw_max_mhz = %.2f\n", bandwidth.max_mhz);
        std::printf("bw_ratio = %.4f\n", bandwidth.ratio);
    } else {
        std::cerr << "error: no band has a lock point from 2.4 to 4.8 GHz inside the control window\n";
        complete = false;
    }
    return complete ? 0 : 1;
}

// Band where a cold start at one frequency ends, on a line table that may hold only some bands.
// A band that the search reaches and the table lacks is printed as band_needed, with exit code 3,
// so that the bench can measure it and ask again.
int final_band(const Options& options)
{
    const Tables tables = load_tables(options, true);
    const double f_ghz = options.number("freq-ghz");
    if (f_ghz <= 0)
        throw std::invalid_argument("--freq-ghz must be positive");

    Scenario sweep;
    sweep.period_ps = 1000 / f_ghz;
    sweep.end_ps = settle_end_ps;
    sweep.keep_trace = true;
    try {
        Loop loop(tables, sweep);
        const Outcome outcome = loop.run();
        if (outcome.events_exhausted)
            throw std::runtime_error("event bound reached before the end of the cold start");
        if (outcome.trace.empty())
            throw std::runtime_error("the cold start traced no clk_lg edge");
        std::cerr << "cold start at " << f_ghz << " GHz: " << describe(outcome) << "\n";
        if (outcome.refused)
            throw std::runtime_error("the cold start ended in a refusal: " + outcome.refusal);
        std::printf("band = %d\n", outcome.trace.back().band);
        std::printf("cold_offset_code = %d\n", outcome.offset_code);
        return 0;
    } catch (const MissingBand& missing) {
        std::printf("band_needed = %d\n", missing.band);
        return 3;
    }
}

// Zone of a control voltage against the nominal assert thresholds of the rail check
// The codes run from the slow end to the fast end: -2 below rail_lo, -1 below near_lo, 0 clear,
// 1 above near_hi, 2 above rail_hi.
int zone_code(const Blocks& blocks, double vctrl_v)
{
    if (vctrl_v < blocks.rail_lo_v)
        return -2;
    if (vctrl_v < blocks.near_lo_v)
        return -1;
    if (vctrl_v <= blocks.near_hi_v)
        return 0;
    if (vctrl_v <= blocks.rail_hi_v)
        return 1;
    return 2;
}

const char* zone_name(int code)
{
    static const char* const names[] = {"rail_lo", "near_lo", "clear", "near_hi", "rail_hi"};
    return names[code + 2];
}

// Where the nominal cold starts at 2.4, 3.6 and 4.8 GHz end, on a line table that may hold only
// some bands. A band that a search reaches and the table lacks is printed as band_needed, with
// exit code 3, as the band command does.
int starts(const Options& options)
{
    const Tables tables = load_tables(options, true);
    const Blocks& blocks = tables.blocks;
    struct End {
        const char* key;
        int band;
        double vctrl_v;
        int zone;
    };
    std::vector<End> ends;
    try {
        for (const auto& [f_ghz, key] : {std::pair{f_low_ghz, "2p4"}, {3.6, "3p6"}, {f_high_ghz, "4p8"}}) {
            Scenario start;
            start.period_ps = 1000 / f_ghz;
            start.end_ps = settle_end_ps;
            start.keep_trace = true;
            Loop loop(tables, start);
            const Outcome outcome = loop.run();
            if (outcome.events_exhausted)
                throw std::runtime_error("event bound reached before the end of the cold start");
            if (outcome.trace.empty())
                throw std::runtime_error("the cold start traced no clk_lg edge");
            if (outcome.refused)
                throw std::runtime_error("the cold start ended in a refusal: " + outcome.refusal);
            const int zone = zone_code(blocks, outcome.vctrl_v);
            char text[200];
            std::snprintf(text, sizeof text, "cold start at %.1f GHz ends in band %d at %.4f V, zone %s (%d), lock %d",
                          f_ghz, outcome.band, outcome.vctrl_v, zone_name(zone), zone, outcome.lock ? 1 : 0);
            std::cerr << text << "\n";
            ends.push_back({key, outcome.band, outcome.vctrl_v, zone});
        }
    } catch (const MissingBand& missing) {
        std::printf("band_needed = %d\n", missing.band);
        return 3;
    }
    for (const auto& end : ends) {
        std::printf("start_%s_band = %d\n", end.key, end.band);
        std::printf("start_%s_vctrl_v = %.4f\n", end.key, end.vctrl_v);
        std::printf("start_%s_zone = %d\n", end.key, end.zone);
    }
    return 0;
}

int step(const Options& options)
{
    const Tables tables = load_tables(options, measured_bands_only(options));
    const double band = options.number("band");
    const double f_ghz = options.number("freq-ghz");
    const long cycles = static_cast<long>(options.number("cycles", 200));
    const double offset_code = options.number("offset-code", 0);
    if (band < 0 || band > 15 || band != std::floor(band))
        throw std::invalid_argument("--band must be an integer from 0 to 15");
    if (f_ghz <= 0 || cycles <= 0)
        throw std::invalid_argument("--freq-ghz and --cycles must be positive");
    if (offset_code < -255 || offset_code > 255 || offset_code != std::floor(offset_code))
        throw std::invalid_argument("--offset-code must be an integer from -255 to 255");

    Scenario scenario;
    scenario.period_ps = 1000 / f_ghz;
    scenario.start = Start::forced_held;
    scenario.band = static_cast<int>(band);
    scenario.vctrl_start_v = options.number("vctrl");
    scenario.offset_override = true;
    scenario.offset_code = static_cast<int>(offset_code);
    scenario.end_ps = (cycles + 1) * scenario.period_ps;
    scenario.keep_errors = true;

    // Place the first clk_lg edge, which a transistor run takes from its own divider start-up
    if (options.has("first-clock-ps")) {
        const double first_clock_ps = options.number("first-clock-ps");
        if (first_clock_ps < 0 || first_clock_ps >= 8 * scenario.period_ps)
            throw std::invalid_argument("--first-clock-ps must lie from 0 to eight periods");
        scenario.divider_skew_ps = first_clock_ps - tables.blocks.divider_delay_ps;
    }

    Loop loop(tables, scenario);
    const Outcome outcome = loop.run();
    if (outcome.events_exhausted)
        throw std::runtime_error("event bound reached before the last cycle");
    if (outcome.refused)
        throw std::runtime_error("the run ended in a refusal: " + outcome.refusal);
    if (outcome.errors.empty())
        throw std::runtime_error("no edge reached ph8: band " + std::to_string(scenario.band) +
                                 " passes no edge at this vctrl");

    std::printf("# n error_ps\n");
    for (const auto& point : outcome.errors)
        if (point.cycle < cycles)
            std::printf("%ld %.4f\n", point.cycle, point.error_ps);

    // State at the end of the run, as comment lines
    const Blocks& blocks = tables.blocks;
    std::printf("# logic_lock = %d\n", outcome.lock ? 1 : 0);
    std::printf("# lock_one_period = %d\n", outcome.locked_one_period(blocks) ? 1 : 0);
    std::printf("# end_error_ps = %.4f\n", outcome.error_valid ? outcome.error_ps : NAN);
    std::printf("# end_vctrl_v = %.5f\n", outcome.vctrl_v);
    std::printf("# first_lock_ns = %.4f\n", outcome.first_lock_ps < 0 ? -1.0 : outcome.first_lock_ps * 1e-3);
    std::printf("# lock_losses = %d\n", outcome.lock_losses);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2)
        return usage();
    const std::string command = argv[1];
    try {
        if (command == "figures")
            return figures(Options(argc, argv, 2, {"tables", "corner", "run", "out"}));
        if (command == "step")
            return step(Options(argc, argv, 2,
                                {"tables", "corner", "run", "band", "vctrl", "freq-ghz", "cycles", "offset-code",
                                 "line-bands", "first-clock-ps"}));
        if (command == "band")
            return final_band(Options(argc, argv, 2, {"tables", "corner", "run", "freq-ghz"}));
        if (command == "starts")
            return starts(Options(argc, argv, 2, {"tables", "corner", "run"}));
    } catch (const std::exception& error) {
        std::cerr << "dll_model: " << error.what() << "\n";
        return 1;
    }
    return usage();
}
