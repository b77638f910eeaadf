// Loop tables
#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace dll {

struct TableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A band that a line table loaded with its measured bands alone does not hold
struct MissingBand : std::runtime_error {
    explicit MissingBand(int band_number)
        : std::runtime_error("band " + std::to_string(band_number) + " is not in the line table"), band(band_number)
    {
    }
    int band;
};

// Control window of the pump, in volts
constexpr double window_slow_v = 0.25;
constexpr double window_fast_v = 0.45;
constexpr int band_count = 16;

struct Stamp {
    std::string corner;
    std::string run;
};

struct LinePoint {
    double vctrl_v;
    double delay_ps;
    bool passes;
};

class LineTable {
public:
    // With measured_only, bands without rows are allowed, and reading one throws MissingBand
    void load(const std::string& path, const Stamp& expected, bool measured_only = false);
    bool holds(int band) const { return !bands_.at(band).empty(); }

    // Whether vctrl lies on the band's grid, ends included
    bool covers(int band, double vctrl_v) const;

    // Delay ph0 to ph8 in ps, or a negative value where no edge passes
    double delay(int band, double vctrl_v) const;
    double slope(int band, double vctrl_v) const;
    bool passes(int band, double vctrl_v) const;

    std::vector<LinePoint>& points(int band) { return bands_.at(band); }
    const std::vector<LinePoint>& points(int band) const { return bands_.at(band); }

private:
    const std::vector<LinePoint>& grid(int band) const;

    std::array<std::vector<LinePoint>, band_count> bands_;
};

struct PumpPoint {
    double vctrl_v;
    double up_ua;
    double dn_ua;
};

// Pump currents of every band, from the up_ua_bandN and dn_ua_bandN columns where the table
// has them, else from up_ua and dn_ua. Once the transient gains are set, up and dn scale the dc
// currents to them.
class PumpTable {
public:
    void load(const std::string& path, const Stamp& expected);
    void set_gain(double vctrl_v, double band0_ua, double band15_ua);
    double up(int band, double vctrl_v) const;
    double dn(int band, double vctrl_v) const;
    double dc_up(int band, double vctrl_v) const;
    double dc_dn(int band, double vctrl_v) const;
    double share(int band, double vctrl_v) const;
    bool banded() const { return banded_; }
    bool transient() const { return transient_; }

private:
    std::array<std::vector<PumpPoint>, band_count> bands_;
    bool banded_ = false;

    // Transient gain as a line in the mean dc current through bands 0 and 15
    bool transient_ = false;
    double low_dc_ua_ = 0;
    double low_gain_ua_ = 0;
    double high_dc_ua_ = 0;
    double high_gain_ua_ = 0;
};

// Delay of one trim cell against its code, 0 to 255, from a delay_ps column, or from columns
// delay_<f>_ps measured at input frequencies f (4p8 for 4.8 GHz) and interpolated in frequency
class TrimTable {
public:
    static constexpr int code_count = 256;
    using Column = std::array<double, code_count>;

    void load(const std::string& path, const Stamp& expected);
    double delay(int code, double period_ps) const;
    double largest_step() const;
    bool loaded() const { return !columns_.empty(); }

    void assign(const Column& delays)
    {
        frequencies_ghz_.assign(1, 0.0);
        columns_.assign(1, delays);
    }

private:
    std::vector<double> frequencies_ghz_;
    std::vector<Column> columns_;
};

// Rail comparator thresholds that blocks.txt may leave out, with their defaults
struct RailDefaults {
    static constexpr double rail_lo_v = 0.20;
    static constexpr double near_lo_v = 0.27;
    static constexpr double near_hi_v = 0.43;
    static constexpr double rail_hi_v = 0.50;
    static constexpr double hysteresis_v = 0.005;
};

struct Blocks {
    double detector_offset_ps = 0;
    double reset_pulse_ps = 0;
    double window_lo_ps = 0;
    double window_hi_ps = 0;
    double el_offset_ps = 0;
    double divider_delay_ps = 0;
    double sample_delay_ps = 0;
    double ph0_latency_ps = 0;
    double hold_level_v = 0;
    double hold_tau_ns = 0;
    double cloop_pf = 0;
    double vdd_v = 0;

    double rail_lo_v = RailDefaults::rail_lo_v;
    double near_lo_v = RailDefaults::near_lo_v;
    double near_hi_v = RailDefaults::near_hi_v;
    double rail_hi_v = RailDefaults::rail_hi_v;
    double rail_hysteresis_v = RailDefaults::hysteresis_v;

    // Names that took their defaults because the file lacks them
    std::vector<std::string> defaulted;

    // Pump's transient gain in bands 0 and 15 at one vctrl, given together or not at all
    bool pump_gain_given = false;
    double pump_gain_vctrl_v = 0;
    double pump_gain_band0_ua = 0;
    double pump_gain_band15_ua = 0;

    void load(const std::string& path, const Stamp& expected);
};

struct Tables {
    LineTable line;
    PumpTable pump;
    Blocks blocks;
    TrimTable trim;

    void load(const std::string& folder, const Stamp& expected, bool measured_bands_only = false);
};

}  // namespace dll
