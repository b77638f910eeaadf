// Logic bench around the loop model
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <map>
#include <iostream>
#include <string>
#include <vector>

#include "Vdll_logic.h"
#include "loop.hpp"
#include "options.hpp"
#include "tables.hpp"
#include "verilated.h"

using namespace dll;

namespace {

int passed = 0;
int failed = 0;
int listed_misses = 0;
std::map<std::string, std::string> misses;

// Read the cases that are known to fail, one a line as "name | reason"
void read_misses(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open the list of misses " + path);
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        const auto bar = line.find(" | ");
        if (bar == std::string::npos || bar == 0 || bar + 3 >= line.size())
            throw std::runtime_error(path + ": expected 'case name | reason', got '" + line + "'");
        misses[line.substr(0, bar)] = line.substr(bar + 3);
    }
}

// Report a case; a listed miss that fails is counted apart, and one that passes must leave the list
void report(bool good, const std::string& name, const std::string& figures)
{
    const auto listed = misses.find(name);
    if (listed != misses.end() && !good) {
        std::printf("MISS %s: %s (listed: %s)\n", name.c_str(), figures.c_str(), listed->second.c_str());
        listed_misses++;
    } else if (listed != misses.end()) {
        std::printf("FAIL %s: passes, so take it off the list of misses: %s\n", name.c_str(), figures.c_str());
        failed++;
    } else {
        std::printf("%s %s: %s\n", good ? "PASS" : "FAIL", name.c_str(), figures.c_str());
        (good ? passed : failed)++;
    }
    std::fflush(stdout);
}

std::string describe(const Outcome& outcome)
{
    char text[260];
    std::snprintf(text, sizeof text,
                  "lock %d at %.3f us, losses %d, cal_fail %d, searches %d, band %d, code %d, error %.2f ps, "
                  "vctrl %.3f V%s",
                  outcome.lock, outcome.first_lock_ps * 1e-6, outcome.lock_losses, outcome.cal_fail,
                  outcome.searches, outcome.band, outcome.offset_code, outcome.error_valid ? outcome.error_ps : NAN,
                  outcome.vctrl_v, outcome.rail_lo ? ", rail_lo" : (outcome.rail_hi ? ", rail_hi" : ""));
    return outcome.refused ? std::string(text) + ", refused: " + outcome.refusal : std::string(text);
}

std::string ghz(double f_ghz)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.2f GHz", f_ghz);
    return text;
}

Outcome simulate(const Tables& tables, const Scenario& scenario)
{
    Loop loop(tables, scenario);
    const Outcome outcome = loop.run();
    if (outcome.events_exhausted)
        throw std::runtime_error("event bound reached before the end of a case");
    return outcome;
}

Scenario cold_start(double f_ghz, double end_ps = 10e6)
{
    Scenario scenario;
    scenario.period_ps = 1000 / f_ghz;
    scenario.end_ps = end_ps;
    return scenario;
}

// Must end locked to one period, having locked once and stayed locked
// locked_one_period already fails a refusal and a railed end.
bool held(const Outcome& outcome, const Blocks& blocks)
{
    return outcome.locked_one_period(blocks) && outcome.lock_losses == 0;
}

bool inside_window(const Outcome& outcome)
{
    return outcome.vctrl_v >= window_slow_v && outcome.vctrl_v <= window_fast_v;
}

// Band at the first rise of lock, from the trace
int band_at_first_lock(const Outcome& outcome)
{
    for (const auto& point : outcome.trace)
        if (point.lock)
            return point.band;
    return -1;
}

// Offset of one comparator, three sigma, with sigma such that rail_lo sits three sigma outside the
// window's slow end
double comparator_three_sigma(const Blocks& blocks)
{
    return window_slow_v - blocks.rail_lo_v;
}

// Offset sigma of the near comparators, the largest of the rail bench's runs at every corner,
// both temperature ends and the supply's ends (seeds 1 to 20, 2026-12-23, doc/notes/rail-check.md)
constexpr double near_lo_sigma_v = 0.0146;
constexpr double near_hi_sigma_v = 0.0156;

// Delay range of the line over every band inside the window
std::pair<double, double> delay_range(const Tables& tables)
{
    double shortest = INFINITY, longest = 0;
    for (int band = 0; band < band_count; ++band)
        for (double vctrl = window_slow_v; vctrl <= window_fast_v + 1e-9; vctrl += 0.005) {
            const double delay = tables.line.delay(band, vctrl);
            if (delay <= 0)
                continue;
            shortest = std::min(shortest, delay);
            longest = std::max(longest, delay);
        }
    return {shortest, longest};
}

// Register port of dll_logic
constexpr std::uint8_t address_ctrl = 0;
constexpr std::uint8_t address_status = 2;
constexpr std::uint8_t status_lock = 0x01;
constexpr std::uint8_t status_cal_fail = 0x04;
constexpr std::uint8_t status_clock_lost = 0x20;

// ClockTimeout is 256 reg_clk cycles, and the crossings and the poll add a few more
constexpr int dead_clock_limit = 300;

struct DeadClock {
    std::uint8_t status = 0;
    int cycles = -1;
    bool hold = false;
    bool en = false;
};

// Run dll_logic with reg_clk only, enable it through the register port and poll STATUS
DeadClock dead_clock()
{
    // Start every flop at 1 so that rst_n gives each reset synchroniser a falling edge. Verilator
    // acts on the edge of an asynchronous clear, and a synchroniser that starts at 0 would leave
    // dll_ctrl out of reset while clk_lg is dead.
    VerilatedContext context;
    context.randReset(1);
    Vdll_logic logic(&context, "dll_logic");

    const auto reg_cycle = [&logic] {
        logic.reg_clk = 0;
        logic.eval();
        logic.reg_clk = 1;
        logic.eval();
    };

    // Reset with clk_lg held low
    logic.clk = 0;
    logic.reg_clk = 0;
    logic.addr = 0;
    logic.write = 0;
    logic.write_data = 0;
    logic.sample = 0;
    logic.early_late = 0;
    logic.win_lo = 0;
    logic.win_hi = 0;
    logic.early = 0;
    logic.rail_lo = 0;
    logic.rail_hi = 0;
    logic.near_lo = 0;
    logic.near_hi = 0;
    logic.rst_n = 1;
    logic.eval();
    logic.rst_n = 0;
    logic.eval();
    for (int n = 0; n < 4; ++n)
        reg_cycle();
    logic.rst_n = 1;
    for (int n = 0; n < 4; ++n)
        reg_cycle();

    // Write enable
    logic.addr = address_ctrl;
    logic.write_data = 1;
    logic.write = 1;
    reg_cycle();
    logic.write = 0;

    // Poll STATUS
    DeadClock result;
    logic.addr = address_status;
    for (int n = 1; n <= dead_clock_limit; ++n) {
        reg_cycle();
        result.status = logic.read_data;
        if ((result.status & status_cal_fail) && (result.status & status_clock_lost)) {
            result.cycles = n;
            break;
        }
    }
    result.hold = logic.hold;
    result.en = logic.en;
    logic.final();
    return result;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        const Options options(argc, argv, 1, {"tables", "corner", "run", "supply-factor", "temp-factor", "misses"});
        read_misses(options.text("misses"));
        Tables tables;
        tables.load(options.text("tables"), {options.text("corner"), options.text("run")});
        const double supply_factor = options.number("supply-factor");
        const double temp_factor = options.number("temp-factor");
        const Blocks& blocks = tables.blocks;

        // Start cold at three frequencies
        for (double f_ghz : {2.4, 3.6, 4.8}) {
            const Outcome outcome = simulate(tables, cold_start(f_ghz));
            report(held(outcome, blocks), "cold start at " + ghz(f_ghz), describe(outcome));
        }

        // Start in every band as if a search had ended there
        for (int band = 0; band < band_count; ++band) {
            Scenario scenario = cold_start(3.6);
            scenario.start = Start::forced_once;
            scenario.band = band;
            scenario.vctrl_start_v = window_slow_v;
            const Outcome outcome = simulate(tables, scenario);
            report(outcome.locked_one_period(blocks), "start in band " + std::to_string(band) + " at 3.60 GHz",
                   describe(outcome));
        }

        // Start on harmonics of 1.55 to 1.65 periods, where the eight period samples may count two edges
        // Every delay is scaled so that one band's fast end, where the loop rails, sits at the
        // given multiple of the period.
        for (double multiple : {1.55, 1.6, 1.65}) {
            const double period_ps = 1000 / 4.8;
            int band = 0;
            for (int trial = 1; trial < band_count; ++trial)
                if (std::abs(tables.line.delay(trial, window_fast_v) - multiple * period_ps) <
                    std::abs(tables.line.delay(band, window_fast_v) - multiple * period_ps))
                    band = trial;
            const double scale = multiple * period_ps / tables.line.delay(band, window_fast_v);
            Tables scaled = tables;
            for (int each = 0; each < band_count; ++each)
                for (auto& point : scaled.line.points(each))
                    point.delay_ps *= scale;
            Scenario scenario = cold_start(4.8);
            scenario.start = Start::forced_once;
            scenario.band = band;
            scenario.vctrl_start_v = window_slow_v;
            const Outcome outcome = simulate(scaled, scenario);
            char name[120];
            std::snprintf(name, sizeof name, "harmonic start in band %d at %.2f periods (delays x%.3f) at 4.80 GHz",
                          band, multiple, scale);
            report(outcome.locked_one_period(scaled.blocks), name, describe(outcome));
        }

        // Run calibrations that cannot succeed
        const auto [shortest_ps, longest_ps] = delay_range(tables);
        const double below_ghz = 0.8 * 1000 / longest_ps;
        const double above_ghz = 1.25 * 1000 / shortest_ps;
        for (double f_ghz : {below_ghz, above_ghz}) {
            const Outcome outcome = simulate(tables, cold_start(f_ghz, 40e6));
            report(outcome.cal_fail && !outcome.lock && outcome.first_lock_ps < 0 && !outcome.refused,
                   "calibration fails at " + ghz(f_ghz) + (f_ghz < 2.4 ? " (below the line)" : " (above the line)"),
                   describe(outcome));
        }
        {
            const DeadClock outcome = dead_clock();
            char text[160];
            std::snprintf(text, sizeof text,
                          "STATUS 0x%02x after %d reg_clk cycles (limit %d), cal_fail %d, clock_lost %d, lock %d, "
                          "hold %d, en %d",
                          outcome.status, outcome.cycles, dead_clock_limit, (outcome.status & status_cal_fail) != 0,
                          (outcome.status & status_clock_lost) != 0, (outcome.status & status_lock) != 0,
                          outcome.hold, outcome.en);
            report(outcome.cycles > 0 && !(outcome.status & status_lock) && outcome.hold && !outcome.en,
                   "calibration fails with a dead clock", text);
        }

        // Step from 4.8 to 2.4 GHz after lock
        {
            Scenario scenario = cold_start(4.8, 15e6);
            scenario.change_at_ps = 3e6;
            scenario.new_period_ps = 1000 / 2.4;
            const Outcome outcome = simulate(tables, scenario);
            const bool good = outcome.locked_one_period(blocks) && outcome.last_lock_ps > scenario.change_at_ps;
            char text[80];
            std::snprintf(text, sizeof text, ", relocked %.3f us after the step",
                          (outcome.last_lock_ps - scenario.change_at_ps) * 1e-6);
            report(good, "relock after 4.80 to 2.40 GHz", describe(outcome) + text);
        }

        // Hold a static error of 2 ps either way
        for (double offset_ps : {2.0, -2.0}) {
            Tables offset = tables;
            offset.blocks.detector_offset_ps = offset_ps;
            for (double f_ghz : {4.8, 2.4}) {
                const Outcome outcome = simulate(offset, cold_start(f_ghz));
                char name[80];
                std::snprintf(name, sizeof name, "static error of %+.0f ps keeps lock at ", -offset_ps);
                report(held(outcome, offset.blocks), name + ghz(f_ghz), describe(outcome));
            }
        }

        // Sweep the clk_lg skew over one input period
        {
            const double period_ps = 1000 / 4.8;
            int locked = 0, total = 0;
            std::string misses;
            for (double skew_ps = 0; skew_ps < period_ps; skew_ps += 1, ++total) {
                Scenario scenario = cold_start(4.8);
                scenario.divider_skew_ps = skew_ps;
                const Outcome outcome = simulate(tables, scenario);
                if (outcome.locked_one_period(blocks))
                    ++locked;
                else if (misses.size() < 200)
                    misses += " " + std::to_string(static_cast<int>(skew_ps));
                if (total % 50 == 49)
                    std::printf("  clk_lg skew %.0f ps: %d of %d locked\n", skew_ps, locked, total + 1);
            }
            report(locked == total, "clk_lg skew sweep at 4.80 GHz",
                   std::to_string(locked) + " of " + std::to_string(total) + " skews lock to one period" +
                       (misses.empty() ? "" : ", misses at" + misses + " ps"));
        }

        // Sweep the clk_lg skew across the gap between ph0 and ph8 at a static error of 3 ps either way
        // The sample sees ph0 and ph8 apart only inside that gap, about 0.1 ps wide at the clean
        // lock point, so the loop is held off it and the skew is stepped through the gap at both
        // edges of ph0.
        for (double static_error_ps : {3.0, -3.0}) {
            const double period_ps = 1000 / 4.8;
            char name[120];
            std::snprintf(name, sizeof name, "clk_lg skew across ph0 to ph8 at a static error of %+.0f ps at 4.80 GHz",
                          static_error_ps);
            Scenario centre = cold_start(4.8);
            centre.static_error_ps = static_error_ps;
            const Outcome reference = simulate(tables, centre);
            if (!held(reference, blocks)) {
                report(false, name, "no lock at zero skew to place the gap: " + describe(reference));
                continue;
            }

            // Skew that puts the sample on the rise of ph0
            const double on_ph0_ps = blocks.ph0_latency_ps - blocks.divider_delay_ps - blocks.sample_delay_ps;
            const double gap_from_ps = std::min(0.0, reference.error_ps) - 1;
            const double gap_to_ps = std::max(0.0, reference.error_ps) + 1;

            int locked = 0, total = 0, inside = 0;
            std::string misses;
            for (double edge_ps : {0.0, period_ps / 2})
                for (int step = 0; gap_from_ps + 0.25 * step <= gap_to_ps; ++step, ++total) {
                    const double place_ps = gap_from_ps + 0.25 * step;
                    double skew_ps = std::fmod(on_ph0_ps + edge_ps + place_ps, period_ps);
                    if (skew_ps < 0)
                        skew_ps += period_ps;
                    inside += place_ps > std::min(0.0, reference.error_ps) &&
                              place_ps < std::max(0.0, reference.error_ps);
                    Scenario scenario = centre;
                    scenario.divider_skew_ps = skew_ps;
                    const Outcome outcome = simulate(tables, scenario);
                    if (held(outcome, blocks))
                        ++locked;
                    else if (misses.size() < 200) {
                        char text[16];
                        std::snprintf(text, sizeof text, " %.2f", skew_ps);
                        misses += text;
                    }
                }
            char text[160];
            std::snprintf(text, sizeof text,
                          "%d of %d skews hold lock to one period (%d inside the gap), error at lock %.2f ps", locked,
                          total, inside, reference.error_ps);
            report(locked == total, name, text + (misses.empty() ? std::string() : ", misses at" + misses + " ps"));
        }

        // Blind the slow bands
        for (int first : {8, 2}) {
            Tables blind = tables;
            for (int band = first; band < band_count; ++band)
                for (auto& point : blind.line.points(band)) {
                    point.passes = false;
                    point.delay_ps = 0;
                }
            const Outcome outcome = simulate(blind, cold_start(4.8));
            report(held(outcome, blind.blocks),
                   "bands " + std::to_string(first) + " to 15 pass no edge at 4.80 GHz", describe(outcome));
        }

        // Drop the supply and drift the temperature after lock
        for (double f_ghz : {4.8, 2.4}) {
            Scenario supply = cold_start(f_ghz, 8e6);
            supply.supply_factor = supply_factor;
            supply.supply_at_ps = 3e6;
            const Outcome outcome = simulate(tables, supply);
            char name[80];
            std::snprintf(name, sizeof name, "supply drop (delay x%.3f) after lock at ", supply_factor);
            report(outcome.locked_one_period(blocks), name + ghz(f_ghz), describe(outcome));

            for (double factor : {temp_factor, 1 / temp_factor}) {
                Scenario drift = cold_start(f_ghz, 12e6);
                drift.temp_factor = factor;
                drift.temp_from_ps = 3e6;
                drift.temp_to_ps = 8e6;
                const Outcome drifted = simulate(tables, drift);
                std::snprintf(name, sizeof name, "temperature drift (delay x%.3f) after lock at ", factor);
                report(drifted.locked_one_period(blocks), name + ghz(f_ghz), describe(drifted));
            }
        }

        // Calibrate detector offsets without noise
        const double step_ps = tables.trim.largest_step();
        for (double f_ghz : {2.4, 3.6, 4.8})
            for (double offset_ps : {0.0, 4.0, -4.0, 8.0, -8.0, 12.0, -12.0, 20.0, -20.0}) {
                Scenario scenario = cold_start(f_ghz);
                scenario.static_error_ps = offset_ps;
                const Outcome outcome = simulate(tables, scenario);
                const double residual_ps = outcome.error_ps - scenario.arbiter_offset_ps;
                char name[80], text[80];
                std::snprintf(name, sizeof name, "detector offset of %+.0f ps at ", offset_ps);
                std::snprintf(text, sizeof text, ", residual %.2f ps against a step of %.2f ps", residual_ps, step_ps);
                report(held(outcome, blocks) && std::fabs(residual_ps) <= step_ps, name + ghz(f_ghz),
                       describe(outcome) + text);
            }

        // Hold the code still after lock, apart from the short tests of its neighbour
        // Without noise the code must stay on the kept code and its neighbour. With 0.25 ps rms on
        // the arbiter, as much as its own offset's sigma, a search can end one code off, so the
        // kept code may move after lock but must never turn back: a rise to the neighbour followed
        // at once by a fall is a test that returned, and every other change moves the kept code.
        for (double noise_ps : {0.0, 0.25})
        for (double f_ghz : {2.4, 4.8}) {
            Scenario scenario = cold_start(f_ghz);
            scenario.static_error_ps = 8;
            scenario.arbiter_noise_ps = noise_ps;
            scenario.keep_trace = true;
            const Outcome outcome = simulate(tables, scenario);
            int lowest = 255, highest = -255, edges = 0;
            std::vector<int> changes;
            int previous = 0;
            for (const auto& point : outcome.trace)
                if (point.time_ps >= outcome.first_lock_ps && outcome.first_lock_ps >= 0) {
                    if (edges > 0 && point.offset_code != previous)
                        changes.push_back(point.offset_code - previous);
                    previous = point.offset_code;
                    lowest = std::min(lowest, point.offset_code);
                    highest = std::max(highest, point.offset_code);
                    ++edges;
                }
            int ups = 0, downs = 0, tests = 0;
            for (size_t i = 0; i < changes.size(); ++i) {
                if (changes[i] == 1 && i + 1 < changes.size() && changes[i + 1] == -1) {
                    ++tests;
                    ++i;
                } else if (changes[i] > 0) {
                    ups += changes[i];
                } else {
                    downs -= changes[i];
                }
            }
            const bool steady = noise_ps == 0 ? highest - lowest <= 1 : (ups == 0 || downs == 0);
            char text[160];
            std::snprintf(text, sizeof text,
                          ", codes %d to %d over %d clk_lg edges after lock, %d neighbour tests returned, "
                          "kept code up %d and down %d",
                          lowest, highest, edges, tests, ups, downs);
            char name[120];
            std::snprintf(name, sizeof name,
                          "offset code holds after lock at %.2f GHz (offset +8 ps, arbiter noise %.2f ps rms)", f_ghz,
                          noise_ps);
            report(held(outcome, blocks) && edges > 0 && steady, name, describe(outcome) + text);
        }

        // Offsets beyond the trim's range
        for (double offset_ps : {110.0, -110.0}) {
            Scenario scenario = cold_start(3.6, 40e6);
            scenario.static_error_ps = offset_ps;
            const Outcome outcome = simulate(tables, scenario);
            char name[80];
            std::snprintf(name, sizeof name, "detector offset of %+.0f ps beyond the trim's range at 3.60 GHz",
                          offset_ps);
            report(outcome.cal_fail && !outcome.lock && outcome.first_lock_ps < 0 && !outcome.refused, name,
                   describe(outcome));
        }

        // Start from a forced band and code, as the transistor loop does
        {
            Scenario reference = cold_start(3.6);
            reference.static_error_ps = 8;
            reference.stop_on_lock = true;
            const Outcome found = simulate(tables, reference);
            Scenario scenario = cold_start(3.6, 2e6);
            scenario.static_error_ps = 8;
            scenario.start = Start::forced_once;
            scenario.band = found.band;
            scenario.vctrl_start_v = found.vctrl_v;
            scenario.offset_override = true;
            scenario.offset_code = found.offset_code;
            const Outcome outcome = simulate(tables, scenario);
            const double reads_ps = 8 * scenario.period_ps;
            const bool quick = outcome.first_lock_ps >= 0 && outcome.first_lock_ps < 40 * reads_ps;
            char text[80];
            std::snprintf(text, sizeof text, ", started from band %d and code %d", found.band, found.offset_code);
            report(held(outcome, blocks) && quick && std::abs(outcome.offset_code - found.offset_code) <= 1,
                   "forced band and code skip the offset search at 3.60 GHz (offset +8 ps)", describe(outcome) + text);
        }

        // Hold low enough that the search's band is too fast at its slow end
        // With hold at 0.30 V, a period between band b's delay at 0.25 V and band b + 1's at 0.30 V
        // makes the search keep band b, where the loop rails before it can lock.
        {
            Tables low_hold = tables;
            low_hold.blocks.hold_level_v = 0.30;
            int band = -1;
            double period_ps = 0;
            for (int trial = 0; trial + 1 < band_count && band < 0; ++trial) {
                const double fastest_ps = tables.line.delay(trial, window_slow_v);
                const double next_ps = tables.line.delay(trial + 1, low_hold.blocks.hold_level_v);
                period_ps = (fastest_ps + next_ps) / 2;
                if (fastest_ps < next_ps && period_ps >= 1000 / 4.8 && period_ps <= 1000 / 2.4)
                    band = trial;
            }
            if (band < 0) {
                report(false, "band too fast at its slow end (hold at 0.30 V)", "no band pair leaves such a period");
            } else {
                Scenario scenario = cold_start(1000 / period_ps);
                const Outcome outcome = simulate(low_hold, scenario);
                char name[120];
                std::snprintf(name, sizeof name,
                              "band %d too fast at its slow end (hold at 0.30 V) ends in band %d at %.2f GHz", band,
                              band + 1, 1000 / period_ps);
                report(outcome.locked_one_period(blocks) && outcome.band == band + 1 && outcome.searches <= 1, name,
                       describe(outcome));
            }
        }

        // Drift the line after lock until vctrl passes a rail
        // The factor takes the lock band's delay at the window's end 10% beyond the period, so that
        // the loop must leave the window there.
        for (bool toward_slow : {true, false}) {
            const double f_ghz = 4.8;
            Scenario reference = cold_start(f_ghz, 3e6);
            reference.keep_trace = true;
            const Outcome before = simulate(tables, reference);
            const int band = band_at_first_lock(before);
            if (band < 0) {
                report(false, std::string("rail ") + (toward_slow ? "low" : "high") + " after lock at 4.80 GHz",
                       "no lock before the drift: " + describe(before));
                continue;
            }
            const double period_ps = 1000 / f_ghz;
            const double factor = toward_slow ? 0.9 * period_ps / tables.line.delay(band, window_slow_v)
                                              : 1.1 * period_ps / tables.line.delay(band, window_fast_v);
            Scenario drift = cold_start(f_ghz, 14e6);
            drift.temp_factor = factor;
            drift.temp_from_ps = 3e6;
            drift.temp_to_ps = 8e6;
            const Outcome outcome = simulate(tables, drift);
            const int expected = toward_slow ? band + 1 : band - 1;
            char name[120], text[80];
            std::snprintf(name, sizeof name, "rail %s after lock (delay x%.3f) steps the band at 4.80 GHz",
                          toward_slow ? "low" : "high", factor);
            std::snprintf(text, sizeof text, ", locked first in band %d", band);
            report(outcome.locked_one_period(blocks) && outcome.band == expected && inside_window(outcome) &&
                       outcome.last_lock_ps > drift.temp_from_ps,
                   name, describe(outcome) + text);
        }

        // Lock 3 mV inside either end of the window with the near comparator 3 sigma against it
        // The near flags step nothing, so the loop must lock in its band and hold, and the flag
        // must show in the status wherever the lock point lies beyond its threshold.
        const auto near_case = [&](bool slow_end, double three_sigma, const char* source) {
            const int band = 7;
            const double lock_v = slow_end ? window_slow_v + 0.003 : window_fast_v - 0.003;
            Scenario scenario = cold_start(1000 / tables.line.delay(band, lock_v));
            scenario.start = Start::forced_once;
            scenario.band = band;
            scenario.vctrl_start_v = lock_v;
            double threshold_v = 0;
            if (slow_end) {
                scenario.near_lo_offset_v = -three_sigma;
                threshold_v = blocks.near_lo_v - three_sigma;
            } else {
                scenario.near_hi_offset_v = three_sigma;
                threshold_v = blocks.near_hi_v + three_sigma;
            }
            const bool flagged = slow_end ? lock_v < threshold_v : lock_v > threshold_v;
            const Outcome outcome = simulate(tables, scenario);
            const bool status = slow_end ? outcome.status_near_lo : outcome.status_near_hi;
            char name[200], text[80];
            std::snprintf(name, sizeof name, "lock %.3f V in band %d with %s offset by %+.0f mV%s stays in band %d at %.2f GHz",
                          lock_v, band, slow_end ? "near_lo" : "near_hi", (slow_end ? -three_sigma : three_sigma) * 1e3,
                          source, band, 1e3 / scenario.period_ps);
            std::snprintf(text, sizeof text, ", %s at %.3f V reads %d, expected %d", slow_end ? "near_lo" : "near_hi",
                          threshold_v, status, flagged);
            report(held(outcome, blocks) && outcome.band == band && inside_window(outcome) && status == flagged, name,
                   describe(outcome) + text);
        };
        for (bool slow_end : {true, false})
            near_case(slow_end, comparator_three_sigma(blocks), "");

        // The same with the near comparators' own sigma from the rail bench
        for (bool slow_end : {true, false})
            near_case(slow_end, 3 * (slow_end ? near_lo_sigma_v : near_hi_sigma_v), ", 3 sigma of the rail bench,");

        // Test the neighbour code only when the kept code reads no early decision
        // With 0.25 ps rms on the arbiter the kept code at a steady offset of +20 ps reads some
        // early decisions, so no test may move the code after lock.
        for (double f_ghz : {4.8, 2.4}) {
            Scenario scenario = cold_start(f_ghz);
            scenario.static_error_ps = 20;
            scenario.arbiter_noise_ps = 0.25;
            scenario.keep_trace = true;
            const Outcome outcome = simulate(tables, scenario);
            int changes = 0, previous = 0, edges = 0;
            for (const auto& point : outcome.trace)
                if (outcome.first_lock_ps >= 0 && point.time_ps >= outcome.first_lock_ps) {
                    if (edges > 0 && point.offset_code != previous)
                        ++changes;
                    previous = point.offset_code;
                    ++edges;
                }
            char name[120], text[120];
            std::snprintf(name, sizeof name,
                          "no neighbour test after lock at %.2f GHz (offset +20 ps, arbiter noise 0.25 ps rms)", f_ghz);
            std::snprintf(text, sizeof text, ", %d code changes over %d clk_lg edges after lock", changes, edges);
            report(held(outcome, blocks) && edges > 0 && changes == 0, name, describe(outcome) + text);
        }

        // Drift the offset by 4 ps either way after lock
        for (double noise_ps : {0.0, 0.25})
            for (double end_ps : {24.0, 16.0}) {
                Scenario scenario = cold_start(4.8, 20e6);
                scenario.static_error_ps = 20;
                scenario.static_error_end_ps = end_ps;
                scenario.static_from_ps = 5e6;
                scenario.static_to_ps = 12e6;
                scenario.arbiter_noise_ps = noise_ps;
                const Outcome outcome = simulate(tables, scenario);
                const double residual_ps = outcome.error_ps - scenario.arbiter_offset_ps;
                char name[160], text[80];
                std::snprintf(name, sizeof name,
                              "tracking follows the offset from +20 to %+.0f ps over 7 us at 4.80 GHz (arbiter noise "
                              "%.2f ps rms)",
                              end_ps, noise_ps);
                std::snprintf(text, sizeof text, ", residual %.2f ps against two steps of %.2f ps", residual_ps,
                              step_ps);
                report(held(outcome, blocks) && std::fabs(residual_ps) <= 2 * step_ps, name, describe(outcome) + text);
            }
    } catch (const std::exception& error) {
        std::cerr << "logic bench: " << error.what() << "\n";
        return 1;
    }

    std::printf("failures = %d\n", failed);
    std::printf("listed_misses = %d\n", listed_misses);
    std::printf("%d passed, %d failed, %d listed misses\n", passed, failed, listed_misses);
    return 0;
}
