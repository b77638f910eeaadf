// Loop model unit tests
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

#include "bandwidth.hpp"
#include "loop.hpp"
#include "tables.hpp"

using namespace dll;

namespace {

const std::string cases = CASES;
const std::string logic_cases = LOGIC_CASES;
const Stamp stamp{"tt", "hand-written"};
int passed = 0;
int failed = 0;

void report(bool good, const std::string& name, const std::string& detail)
{
    std::printf("%s %s: %s\n", good ? "PASS" : "FAIL", name.c_str(), detail.c_str());
    std::fflush(stdout);
    (good ? passed : failed)++;
}

// Start in a band as if a search had ended there, from the slow end of the window
Scenario forced_start(int band, double f_ghz)
{
    Scenario start;
    start.period_ps = 1000 / f_ghz;
    start.start = Start::forced_once;
    start.band = band;
    start.vctrl_start_v = window_slow_v;
    start.end_ps = 10e6;
    return start;
}

// Trim of a uniform 0.4 ps step, the largest that the trim may have
TrimTable uniform_trim()
{
    TrimTable::Column delays{};
    for (int code = 0; code < TrimTable::code_count; ++code)
        delays[code] = 0.4 * code;
    TrimTable trim;
    trim.assign(delays);
    return trim;
}

Tables load(const std::string& folder, const std::string& line_file = "line.tab")
{
    Tables tables;
    tables.line.load(cases + "/" + folder + "/" + line_file, stamp);
    tables.pump.load(cases + "/" + folder + "/pump.tab", stamp);
    tables.blocks.load(cases + "/" + folder + "/blocks.txt", stamp);
    tables.trim = uniform_trim();
    return tables;
}

// Extend every band of a straight hand-written line to 0 V and vdd, so that a loop that rails
// stays on the grid
void extend_to_rails(Tables& tables)
{
    for (int band = 0; band < band_count; ++band) {
        auto& grid = tables.line.points(band);
        const LinePoint low = grid.front(), next = grid[1];
        const LinePoint high = grid.back(), before = grid[grid.size() - 2];
        const double slope_low = (next.delay_ps - low.delay_ps) / (next.vctrl_v - low.vctrl_v);
        const double slope_high = (high.delay_ps - before.delay_ps) / (high.vctrl_v - before.vctrl_v);
        grid.insert(grid.begin(), {0.0, low.delay_ps - slope_low * low.vctrl_v, low.passes});
        const double vdd = tables.blocks.vdd_v;
        grid.push_back({vdd, high.delay_ps + slope_high * (vdd - high.vctrl_v), high.passes});
    }
}

// Hold every band's end delays out to 0 V and vdd, as the model did before it refused points off
// the grid
void hold_to_rails(Tables& tables)
{
    for (int band = 0; band < band_count; ++band) {
        auto& grid = tables.line.points(band);
        const LinePoint low = grid.front(), high = grid.back();
        grid.insert(grid.begin(), {0.0, low.delay_ps, low.passes});
        grid.push_back({tables.blocks.vdd_v, high.delay_ps, high.passes});
    }
}

// Start band 0 of the typical tables at the period of its delay at lock_v
Scenario band0_start(const Tables& tables, double lock_v, double start_v)
{
    Scenario scenario;
    scenario.period_ps = tables.line.delay(0, lock_v);
    scenario.start = Start::forced_once;
    scenario.band = 0;
    scenario.vctrl_start_v = start_v;
    scenario.end_ps = 10e6;
    return scenario;
}

std::string summary(const Outcome& outcome)
{
    char text[200];
    std::snprintf(text, sizeof text, "lock %d, band %d, code %d, error %.2f ps, vctrl %.3f V, first lock %.3f us%s",
                  outcome.lock, outcome.band, outcome.offset_code, outcome.error_ps, outcome.vctrl_v,
                  outcome.first_lock_ps * 1e-6, outcome.refused ? ", refused" : "");
    return text;
}

struct Decay {
    bool good;
    double measured_ps;
    double expected_ps;
};

// Step the loop from a displaced vctrl and compare the decay with Icp, delay gain and C
Decay check_decay(const Tables& tables)
{
    const double lock_v = 0.35;
    const double period_ps = 300;

    // Expected: the charge of cycle n moves the delay of edge n + 2
    const double icp_ua = (tables.pump.up(0, lock_v) + tables.pump.dn(0, lock_v)) / 2;
    const double gain = icp_ua * -tables.line.slope(0, lock_v) / tables.blocks.cloop_pf * 1e-6;
    double expected_ps = -1;
    if (gain > 0 && gain < 0.25)
        expected_ps = -period_ps / std::log((1 + std::sqrt(1 - 4 * gain)) / 2);

    Scenario scenario;
    scenario.period_ps = period_ps;
    scenario.start = Start::forced_held;
    scenario.band = 0;
    scenario.vctrl_start_v = lock_v + 0.05;
    scenario.offset_override = true;
    scenario.end_ps = 600 * period_ps;
    scenario.keep_errors = true;
    Loop loop(tables, scenario);
    const Outcome outcome = loop.run();

    const double measured_ps = fit_decay_ps(outcome.errors, period_ps);
    const bool good = expected_ps > 0 && measured_ps > 0 && std::fabs(measured_ps / expected_ps - 1) < 0.05;
    return {good, measured_ps, expected_ps};
}

std::string decay_text(const Decay& decay)
{
    char text[120];
    std::snprintf(text, sizeof text, "tau %.0f ps against %.0f ps expected", decay.measured_ps, decay.expected_ps);
    return text;
}

void expect_refused(const std::string& name, const std::function<void()>& load_table)
{
    try {
        load_table();
        report(false, name, "loaded without an error");
    } catch (const TableError& error) {
        report(true, name, error.what());
    }
}

// The slowest band whose delay at the hold level is below one period
int expected_band(const Tables& tables, double period_ps)
{
    int found = 0;
    for (int band = 0; band < band_count; ++band)
        if (tables.line.delay(band, tables.blocks.hold_level_v) < period_ps)
            found = band;
    return found;
}

}  // namespace

int main()
{
    // Check the first-order decay
    std::printf("decay tests\n");
    const Decay good = check_decay(load("decay"));
    report(good.good, "decay follows Icp, gain and C", decay_text(good));

    const Decay wrong_sign = check_decay(load("decay", "line_wrong_sign.tab"));
    report(!wrong_sign.good, "decay check catches a wrong sign", decay_text(wrong_sign));

    const Decay zero_gain = check_decay(load("decay", "line_zero_gain.tab"));
    report(!zero_gain.good, "decay check catches zero gain", decay_text(zero_gain));

    // Work out the bandwidth by hand: 25 uA, 400 ps/V, 0.5 pF, D from 340 ps (0.25 V) to 260 ps (0.45 V)
    {
        const Bandwidth bandwidth = loop_bandwidth(load("decay"), 2.4, 4.8);
        const double low = 25 * 400 / (2 * M_PI * 0.5 * 340);
        const double high = 25 * 400 / (2 * M_PI * 0.5 * 260);
        const double ratio = 25e-6 * 400e-12 / (2 * M_PI * 0.5e-12);
        char text[200];
        std::snprintf(text, sizeof text, "%.3f to %.3f MHz, ratio %.5f, against %.3f to %.3f MHz, ratio %.5f",
                      bandwidth.min_mhz, bandwidth.max_mhz, bandwidth.ratio, low, high, ratio);
        const bool good = std::fabs(bandwidth.min_mhz / low - 1) < 0.01 && std::fabs(bandwidth.max_mhz / high - 1) < 0.01 &&
                          std::fabs(bandwidth.ratio / ratio - 1) < 0.01 &&
                          bandwidth.where_min.find("0.250 V") != std::string::npos &&
                          bandwidth.where_max.find("0.450 V") != std::string::npos;
        report(good, "bandwidth from Icp, gain, C and D", text);
    }

    // Start in the slowest band
    std::printf("harmonic start tests\n");
    const Tables typical = load("typical");
    Tables railing = typical;
    extend_to_rails(railing);
    for (double f_ghz : {4.8, 2.4}) {
        const Scenario start = forced_start(15, f_ghz);
        Loop loop(railing, start);
        const Outcome outcome = loop.run();
        const int band = expected_band(typical, start.period_ps);
        char text[160];
        std::snprintf(text, sizeof text, "band %d (expected %d), lock %d, error %.2f ps, searches %d", outcome.band,
                      band, outcome.lock, outcome.error_ps, outcome.searches);
        report(outcome.locked_one_period(typical.blocks) && outcome.band == band,
               "band 15 start at " + std::to_string(f_ghz).substr(0, 3) + " GHz ends in the right band", text);
    }

    // Start on the harmonic that the ff tables once read as one period
    // Band 11 rails vctrl at 1.6 periods, where the eight period samples can count two edges. The
    // band's end delays are held to the rails so that the run stays on the grid while it rails.
    {
        Tables measured;
        const std::string folder = cases + "/ff_measured/";
        const Stamp ff{"ff", "ff-measured"};
        measured.line.load(folder + "line.tab", ff);
        measured.pump.load(folder + "pump.tab", ff);
        measured.blocks.load(folder + "blocks.txt", ff);
        measured.trim = uniform_trim();
        hold_to_rails(measured);
        Loop loop(measured, forced_start(11, 4.8));
        const Outcome outcome = loop.run();
        char text[160];
        std::snprintf(text, sizeof text, "band %d, lock %d, cal_fail %d, error %.2f ps, searches %d%s", outcome.band,
                      outcome.lock, outcome.cal_fail, outcome.error_ps, outcome.searches,
                      outcome.refused ? ", refused" : "");
        report(outcome.locked_one_period(measured.blocks) && !outcome.cal_fail,
               "band 11 start at 4.8 GHz on the ff tables ends in lock to one period", text);
    }

    // Stop the clock
    {
        Scenario dead;
        dead.dead_clock = true;
        dead.end_ps = 1e6;
        Loop loop(typical, dead);
        const Outcome outcome = loop.run();
        report(outcome.clk_edges == 0 && !outcome.lock && !outcome.events_exhausted, "dead clock runs no logic",
               std::to_string(outcome.clk_edges) + " clk_lg edges, " + std::to_string(outcome.events) + " events");
    }

    // Interpolate the line
    {
        const double delay = typical.line.delay(3, 0.2625);
        const double mean = (typical.line.delay(3, 0.25) + typical.line.delay(3, 0.275)) / 2;
        report(std::fabs(delay - mean) < 0.01 && typical.line.slope(3, 0.3) < 0, "line interpolation",
               std::to_string(delay) + " ps at 0.2625 V");
    }

    // Read the pump currents of each band
    {
        PumpTable banded;
        banded.load(cases + "/banded/pump.tab", stamp);
        const bool good = banded.banded() && banded.up(5, 0.3) == 120 && banded.dn(5, 0.3) == 110 &&
                          banded.up(15, 0.45) == 160 && banded.dn(0, 0.25) == 90;
        char text[120];
        std::snprintf(text, sizeof text, "band 5 up %.1f dn %.1f uA, band 15 up %.1f uA", banded.up(5, 0.3),
                      banded.dn(5, 0.3), banded.up(15, 0.45));
        report(good, "pump currents by band", text);
    }

    // Scale the dc currents to transient gains given in bands 0 and 15
    {
        PumpTable scaled;
        scaled.load(cases + "/banded/pump.tab", stamp);
        scaled.set_gain(0.3, 80, 145);
        const double expected = (80 + 65 * (115.0 - 95) / (155 - 95)) / 115;
        const bool good = std::fabs(scaled.share(5, 0.3) - expected) < 1e-9 &&
                          std::fabs(scaled.up(5, 0.3) - 120 * expected) < 1e-9 && scaled.dc_up(5, 0.3) == 120 &&
                          std::fabs(scaled.dn(0, 0.3) - 90 * 80.0 / 95) < 1e-9;
        char text[120];
        std::snprintf(text, sizeof text, "band 5 share %.4f, up %.2f uA", scaled.share(5, 0.3), scaled.up(5, 0.3));
        report(good, "pump transient gain", text);
    }

    // Read a table that holds some bands: equal delays where it has them, MissingBand elsewhere
    std::printf("measured band tests\n");
    {
        LineTable whole, some;
        whole.load(cases + "/typical/line.tab", stamp);
        some.load(cases + "/bad/line_missing_band.tab", stamp, true);
        const int absent = 7;
        bool equal = !some.holds(absent) && some.holds(6) && some.holds(8);
        for (int band : {6, 8})
            for (double vctrl : {0.25, 0.31, 0.35, 0.44})
                equal = equal && some.delay(band, vctrl) == whole.delay(band, vctrl);
        int thrown = -1;
        try {
            some.delay(absent, 0.35);
        } catch (const MissingBand& missing) {
            thrown = missing.band;
        }
        char text[120];
        std::snprintf(text, sizeof text, "bands 6 and 8 equal to the whole table: %s, band %d read throws for band %d",
                      equal ? "yes" : "no", absent, thrown);
        report(equal && thrown == absent, "line table of measured bands", text);
    }

    // Ask for bands as a cold start reaches them, as the lock bench does, and end where the whole
    // table ends
    {
        const Tables whole = load("typical");
        Tables some = whole;
        for (int band = 1; band < 15; ++band)
            some.line.points(band).clear();
        Scenario cold;
        cold.period_ps = 1000 / 4.8;
        cold.end_ps = 10e6;
        cold.keep_trace = true;
        std::string asked;
        int last_band = -1;
        for (int round = 0; round < 15 && last_band < 0; ++round) {
            try {
                Loop loop(some, cold);
                const Outcome outcome = loop.run();
                last_band = outcome.trace.empty() ? -2 : outcome.trace.back().band;
            } catch (const MissingBand& missing) {
                some.line.points(missing.band) = whole.line.points(missing.band);
                asked += (asked.empty() ? "" : " ") + std::to_string(missing.band);
            }
        }
        Loop loop(whole, cold);
        const Outcome reference = loop.run();
        const int whole_band = reference.trace.empty() ? -2 : reference.trace.back().band;
        char text[160];
        std::snprintf(text, sizeof text, "bands asked %s, ends in band %d, on the whole table in band %d",
                      asked.c_str(), last_band, whole_band);
        report(last_band >= 0 && last_band == whole_band && asked == "8 4 2 1",
               "cold start at 4.8 GHz on the bands that it reaches", text);
    }

    // Calibrate an offset of 8 ps less the table's detector offset, in 0.4 ps steps
    std::printf("offset calibration tests\n");
    const double step_ps = 0.4;
    {
        Scenario scenario = band0_start(typical, 0.35, 0.35);
        scenario.static_error_ps = 8;
        Loop loop(typical, scenario);
        const Outcome outcome = loop.run();
        const int expected = static_cast<int>(std::floor((8 - typical.blocks.detector_offset_ps) / step_ps));
        report(outcome.locked_one_period(typical.blocks) && std::abs(outcome.offset_code - expected) <= 1 &&
                   std::fabs(outcome.error_ps) <= step_ps,
               "offset of 8 ps calibrated to code " + std::to_string(expected) + " or a neighbour", summary(outcome));
    }

    // Move the arbiter's threshold by 1 ps: the loop must settle there instead
    {
        Scenario scenario = band0_start(typical, 0.35, 0.35);
        scenario.arbiter_offset_ps = 1;
        Loop loop(typical, scenario);
        const Outcome outcome = loop.run();
        report(outcome.locked_one_period(typical.blocks) && std::fabs(outcome.error_ps - 1) <= step_ps,
               "arbiter offset of 1 ps sets the lock point", summary(outcome));
    }

    // Start from a forced code
    {
        Scenario scenario = band0_start(typical, 0.35, 0.35);
        scenario.static_error_ps = 8;
        scenario.offset_override = true;
        scenario.offset_code = 19;
        Loop loop(typical, scenario);
        const Outcome outcome = loop.run();
        const double read_ps = 8 * scenario.period_ps;
        report(outcome.locked_one_period(typical.blocks) && std::abs(outcome.offset_code - 19) <= 1 &&
                   outcome.first_lock_ps > 0 && outcome.first_lock_ps < 30 * read_ps,
               "forced code 19 skips the search", summary(outcome));
    }

    // Lock at 0.26 V, inside near_lo at 0.27 V and then with the threshold moved below it
    // The near flag steps nothing and shows only in the status.
    std::printf("rail comparator tests\n");
    for (double offset_v : {0.0, -0.02}) {
        Scenario scenario = band0_start(typical, 0.26, 0.30);
        scenario.near_lo_offset_v = offset_v;
        Loop loop(typical, scenario);
        const Outcome outcome = loop.run();
        const bool flagged = offset_v == 0;
        char name[120];
        std::snprintf(name, sizeof name, "lock point at 0.26 V with near_lo at %.2f V stays in band 0, near_lo %s",
                      typical.blocks.near_lo_v + offset_v, flagged ? "set" : "clear");
        report(outcome.locked_one_period(typical.blocks) && outcome.band == 0 && outcome.status_near_lo == flagged &&
                   !outcome.status_near_hi,
               name, summary(outcome));
    }

    // Drift the line faster after lock until vctrl passes rail_lo, moved to 0.23 V inside the grid
    {
        Scenario scenario = band0_start(typical, 0.35, 0.35);
        scenario.rail_lo_offset_v = 0.03;
        scenario.temp_factor = 0.8;
        scenario.temp_from_ps = 2e6;
        scenario.temp_to_ps = 4e6;
        Loop loop(typical, scenario);
        const Outcome outcome = loop.run();
        report(outcome.locked_one_period(typical.blocks) && outcome.band == 1 && outcome.lock_losses == 1,
               "rail_lo at 0.23 V steps a drifting loop to band 1", summary(outcome));
    }

    // A period beyond band 0's slowest delay takes vctrl off the grid
    {
        Scenario scenario = band0_start(typical, 0.35, 0.35);
        scenario.period_ps = 400;
        scenario.start = Start::forced_held;
        Loop loop(typical, scenario);
        const Outcome outcome = loop.run();
        report(outcome.refused && !outcome.locked_one_period(typical.blocks), "vctrl beyond the grid is refused",
               summary(outcome) + (outcome.refused ? ": " + outcome.refusal : ""));
    }

    // A lock bit with vctrl past a rail is not lock
    {
        Outcome railed;
        railed.lock = true;
        railed.error_valid = true;
        railed.error_ps = 0;
        railed.vctrl_v = typical.blocks.rail_lo_v - 0.01;
        Outcome inside = railed;
        inside.vctrl_v = 0.35;
        report(!railed.locked_one_period(typical.blocks) && inside.locked_one_period(typical.blocks),
               "a railed end never counts as lock", "vctrl 0.19 V refused, 0.35 V accepted");
    }

    // Read the trim table and the rail thresholds
    {
        TrimTable trim;
        trim.load(logic_cases + "/trim.tab", {"tt", "tests/cases/logic"});
        char text[80];
        std::snprintf(text, sizeof text, "largest step %.3f ps, code 255 at %.2f ps", trim.largest_step(),
                      trim.delay(255, 300));
        report(std::fabs(trim.largest_step() - 0.4) < 1e-9 && std::fabs(trim.delay(255, 300) - 102.0) < 1e-9,
               "trim table of the logic bench", text);
    }
    {
        // Columns at 2.4 and 4.8 GHz, 0.3 and 0.2 ps a code: 0.25 ps a code at 3.6 GHz
        TrimTable trim;
        trim.load(logic_cases + "/trim_two_frequencies.tab", stamp);
        const double middle = trim.delay(100, 1000 / 3.6), low = trim.delay(100, 1000 / 2.0);
        char text[120];
        std::snprintf(text, sizeof text, "code 100 at %.2f ps at 3.6 GHz and %.2f ps at 2.0 GHz, largest step %.2f ps",
                      middle, low, trim.largest_step());
        report(std::fabs(middle - 25) < 1e-9 && std::fabs(low - 30) < 1e-9 &&
                   std::fabs(trim.largest_step() - 0.3) < 1e-9,
               "trim table of two frequencies", text);
    }
    {
        const Blocks& blocks = typical.blocks;
        const bool good = blocks.defaulted.size() == 5 && blocks.rail_lo_v == RailDefaults::rail_lo_v &&
                          blocks.near_lo_v == RailDefaults::near_lo_v && blocks.near_hi_v == RailDefaults::near_hi_v &&
                          blocks.rail_hi_v == RailDefaults::rail_hi_v &&
                          blocks.rail_hysteresis_v == RailDefaults::hysteresis_v;
        report(good, "rail thresholds default where blocks.txt lacks them",
               std::to_string(blocks.defaulted.size()) + " names defaulted");
    }

    // Refuse garbled and missing tables
    std::printf("table tests\n");
    const std::string bad = cases + "/bad/";
    LineTable line;
    PumpTable pump;
    Blocks blocks;
    expect_refused("wrong corner", [&] { line.load(bad + "line_wrong_corner.tab", stamp); });
    expect_refused("wrong run", [&] { line.load(bad + "line_wrong_run.tab", stamp); });
    expect_refused("missing column", [&] { line.load(bad + "line_missing_column.tab", stamp); });
    expect_refused("unparsed line", [&] { line.load(bad + "line_unparsed.tab", stamp); });
    expect_refused("line grid short of the window", [&] { line.load(bad + "line_short_grid.tab", stamp); });
    expect_refused("no corner line", [&] { line.load(bad + "line_no_stamp.tab", stamp); });
    expect_refused("missing band", [&] { line.load(bad + "line_missing_band.tab", stamp); });
    expect_refused("missing line table", [&] { line.load(bad + "line.tab", stamp); });
    expect_refused("pump grid short of the window", [&] { pump.load(bad + "pump_short_grid.tab", stamp); });
    expect_refused("pump unparsed line", [&] { pump.load(bad + "pump_unparsed.tab", stamp); });
    expect_refused("pump with some bands' columns", [&] { pump.load(bad + "pump_partial_bands.tab", stamp); });
    expect_refused("blocks missing a value", [&] { blocks.load(bad + "blocks_missing.txt", stamp); });
    expect_refused("blocks unparsed line", [&] { blocks.load(bad + "blocks_unparsed.txt", stamp); });
    expect_refused("line table with no band", [&] { line.load(bad + "line_no_band.tab", stamp, true); });
    TrimTable trim;
    expect_refused("trim table missing a code", [&] { trim.load(logic_cases + "/bad/trim_missing_code.tab", stamp); });
    expect_refused("rail thresholds out of order",
                   [&] { blocks.load(logic_cases + "/bad/blocks_rail_order.txt", stamp); });
    expect_refused("tables of another corner", [&] {
        Tables tables;
        tables.load(cases + "/typical", {"ss", "hand-written"});
    });

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
