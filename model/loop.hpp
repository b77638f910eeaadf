// Loop model
#pragma once

#include <array>
#include <deque>
#include <memory>
#include <queue>
#include <random>
#include <string>
#include <vector>

#include "tables.hpp"

class Vdll_ctrl;
class VerilatedContext;

namespace dll {

enum class Start {
    cold,           // reset, then enable with the band search
    forced_once,    // band_override at enable, cleared after the first clk_lg edge
    forced_held,    // band_override held for the whole run
};

struct Scenario {
    double period_ps = 1000.0 / 2.4;
    double change_at_ps = -1;
    double new_period_ps = 0;
    bool dead_clock = false;

    Start start = Start::cold;
    int band = 0;
    double vctrl_start_v = 0;
    double divider_skew_ps = 0;

    // Feedback edge moved early, so that the loop holds ph8 this much after the next ph0
    double static_error_ps = 0;

    // Static error ramped linearly to static_error_end_ps between two times
    double static_error_end_ps = 0;
    double static_from_ps = -1;
    double static_to_ps = -1;

    // Arbiter threshold on ph8 - ph0: it reads early below this error
    double arbiter_offset_ps = 0;

    // Gaussian noise on each arbiter decision, rms, from a fixed seed
    double arbiter_noise_ps = 0;
    unsigned noise_seed = 1;

    // Offsets of the rail comparators' thresholds, in volts
    double rail_lo_offset_v = 0;
    double near_lo_offset_v = 0;
    double near_hi_offset_v = 0;
    double rail_hi_offset_v = 0;

    // Forced offset code, set and cleared with band_override
    bool offset_override = false;
    int offset_code = 0;

    // Line delay factors for supply and temperature drift
    double supply_factor = 1;
    double supply_at_ps = -1;
    double temp_factor = 1;
    double temp_from_ps = -1;
    double temp_to_ps = -1;

    double end_ps = 10e6;
    long max_events = 0;        // 0 sizes the bound from end_ps and the period
    bool stop_on_lock = false;
    bool keep_errors = false;
    bool keep_trace = false;
};

struct TracePoint {
    double time_ps;
    double vctrl_v;
    int band;
    double error_ps;
    bool lock;
    int offset_code;
};

struct ErrorPoint {
    long cycle;
    double error_ps;
};

struct Outcome {
    bool refused = false;
    std::string refusal;
    bool lock = false;
    bool lol = false;
    bool cal_fail = false;
    int band = 0;
    int searches = 0;
    double first_lock_ps = -1;
    double last_lock_ps = -1;
    int lock_losses = 0;
    double error_ps = 0;
    bool error_valid = false;
    double vctrl_v = 0;
    int offset_code = 0;
    bool rail_lo = false;
    bool rail_hi = false;
    bool status_near_lo = false;
    bool status_near_hi = false;
    double end_ps = 0;
    long events = 0;
    long clk_edges = 0;
    bool events_exhausted = false;
    std::vector<TracePoint> trace;
    std::vector<ErrorPoint> errors;

    bool in_window(const Blocks& blocks) const
    {
        return error_valid && error_ps > blocks.window_lo_ps && error_ps < blocks.window_hi_ps;
    }
    bool railed(const Blocks& blocks) const { return vctrl_v < blocks.rail_lo_v || vctrl_v > blocks.rail_hi_v; }

    // A refusal or a railed end never counts as lock
    bool locked_one_period(const Blocks& blocks) const
    {
        return lock && in_window(blocks) && !refused && !railed(blocks);
    }
};

class Loop {
public:
    Loop(const Tables& tables, const Scenario& scenario);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    Outcome run();

private:
    enum class Kind { input, clk_rise, clk_fall, sample, ref, fb, en_ck, pfd_reset, flag, stop };
    enum Flag { flag_el, flag_win_lo, flag_win_hi };
    enum Rail { rail_lo, near_lo, near_hi, rail_hi };

    struct Event {
        double time;
        long order;
        Kind kind;
        int detail;
        double when;
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    struct Edge {
        double rise;
        double half;
    };

    void schedule(double time, Kind kind, int detail = 0);
    void advance(double time);
    double period_at(double time) const;
    double delay_factor(double time) const;
    double static_error_at(double time) const;
    bool level(int phase, double time) const;

    void on_input();
    void on_clk_rise();
    void on_clk_fall();
    void on_sample(double when);
    void on_ref();
    void on_fb();
    void on_en_ck();
    void on_pfd_reset(int generation);
    void on_flag(int flag, double when);

    void evaluate();
    void take_outputs();
    void compare_rails();
    bool refuse_off_grid();

    const Tables& tables_;
    Scenario scenario_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vdll_ctrl> logic_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    long order_ = 0;
    double now_ = 0;
    double vctrl_ = 0;
    Outcome outcome_;

    // Line
    long input_count_ = 0;
    std::array<std::deque<Edge>, 9> phases_;
    double last_ph8_ = 0;
    bool last_ph8_valid_ = false;

    // Detector
    bool en_ = false;
    bool detector_armed_ = false;
    bool detector_open_ = false;
    bool up_ = false;
    bool dn_ = false;
    bool reset_pending_ = false;
    int reset_generation_ = 0;

    // Sampler and logic
    bool hold_ = true;
    int band_ = 0;
    std::array<bool, 3> flags_{};
    unsigned latched_samples_ = 0;
    std::array<bool, 3> latched_flags_{};
    bool early_ = false;
    std::mt19937 noise_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
    bool latched_early_ = false;
    std::array<bool, 4> rails_{};
    int trim_ref_ = 0;
    int trim_fb_ = 0;
    long clk_count_ = 0;
    bool lock_ = false;
};

// Decay fit of a step response: time constant in ps, or a negative value when it does not decay
double fit_decay_ps(const std::vector<ErrorPoint>& errors, double period_ps);

}  // namespace dll
