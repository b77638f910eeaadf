// Loop model
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "Vdll_ctrl.h"
#include "verilated.h"

namespace dll {

namespace {

// Offset code from its sign-magnitude word
int signed_code(unsigned word)
{
    const int magnitude = static_cast<int>(word & 0xff);
    return (word & 0x100) ? -magnitude : magnitude;
}

}  // namespace

Loop::Loop(const Tables& tables, const Scenario& scenario)
    : tables_(tables), scenario_(scenario), context_(new VerilatedContext), noise_(scenario.noise_seed)
{
    context_->randReset(0);
    logic_.reset(new Vdll_ctrl(context_.get(), "dll_ctrl"));
    if (scenario_.max_events <= 0) {
        const double period = std::min(scenario_.period_ps,
                                       scenario_.new_period_ps > 0 ? scenario_.new_period_ps : scenario_.period_ps);
        scenario_.max_events = static_cast<long>(scenario_.end_ps / period * 16) + 10000;
    }
}

Loop::~Loop()
{
    logic_->final();
}

// Queue an event. One that falls before now runs at once but keeps its own time for level queries.
void Loop::schedule(double time, Kind kind, int detail)
{
    queue_.push({std::max(time, now_), order_++, kind, detail, time});
}

double Loop::period_at(double time) const
{
    if (scenario_.change_at_ps >= 0 && time >= scenario_.change_at_ps)
        return scenario_.new_period_ps;
    return scenario_.period_ps;
}

double Loop::delay_factor(double time) const
{
    double factor = 1;
    if (scenario_.supply_at_ps >= 0 && time >= scenario_.supply_at_ps)
        factor *= scenario_.supply_factor;
    if (scenario_.temp_from_ps >= 0 && time >= scenario_.temp_from_ps) {
        const double span = scenario_.temp_to_ps - scenario_.temp_from_ps;
        const double share = span > 0 ? std::min(1.0, (time - scenario_.temp_from_ps) / span) : 1.0;
        factor *= 1 + share * (scenario_.temp_factor - 1);
    }
    return factor;
}

double Loop::static_error_at(double time) const
{
    if (scenario_.static_from_ps < 0 || time < scenario_.static_from_ps)
        return scenario_.static_error_ps;
    const double span = scenario_.static_to_ps - scenario_.static_from_ps;
    const double share = span > 0 ? std::min(1.0, (time - scenario_.static_from_ps) / span) : 1.0;
    return scenario_.static_error_ps + share * (scenario_.static_error_end_ps - scenario_.static_error_ps);
}

bool Loop::level(int phase, double time) const
{
    const auto& edges = phases_[phase];
    for (auto edge = edges.rbegin(); edge != edges.rend(); ++edge)
        if (edge->rise <= time)
            return time < edge->rise + edge->half;
    return false;
}

// Integrate vctrl up to time: pump charge, or relaxation toward the hold level
void Loop::advance(double time)
{
    const double step = time - now_;
    if (step <= 0)
        return;
    const auto& blocks = tables_.blocks;
    const double current_ua = (up_ ? tables_.pump.up(band_, vctrl_) : 0.0) - (dn_ ? tables_.pump.dn(band_, vctrl_) : 0.0);
    if (hold_) {
        const double tau_ps = blocks.hold_tau_ns * 1e3;
        const double target = blocks.hold_level_v + current_ua * 1e-6 * tau_ps / blocks.cloop_pf;
        vctrl_ = target + (vctrl_ - target) * std::exp(-step / tau_ps);
    } else {
        vctrl_ += current_ua * 1e-6 * step / blocks.cloop_pf;
    }
    vctrl_ = std::clamp(vctrl_, 0.0, blocks.vdd_v);
    now_ = time;
}

void Loop::evaluate()
{
    logic_->eval();
    take_outputs();
}

// Follow hold, en and band from the logic
void Loop::take_outputs()
{
    hold_ = logic_->hold;
    band_ = logic_->band & 0xf;
    trim_ref_ = logic_->trim_ref & 0xff;
    trim_fb_ = logic_->trim_fb & 0xff;

    const bool en = logic_->en;
    if (en && !en_) {
        detector_armed_ = true;
    } else if (!en && en_) {
        detector_armed_ = false;
        detector_open_ = false;
        up_ = dn_ = false;
        reset_pending_ = false;
        ++reset_generation_;
    }
    en_ = en;

    const bool lock = logic_->lock;
    if (lock && !lock_) {
        if (outcome_.first_lock_ps < 0)
            outcome_.first_lock_ps = now_;
        outcome_.last_lock_ps = now_;
    } else if (!lock && lock_) {
        ++outcome_.lock_losses;
    }
    lock_ = lock;
}

void Loop::on_input()
{
    const auto& blocks = tables_.blocks;
    const double period = period_at(now_);
    const double half = period / 2;

    // Launch the nine phase edges of this input edge
    const double base = tables_.line.delay(band_, vctrl_);
    if (base > 0) {
        const double delay = base * delay_factor(now_);
        const double ph0 = now_ + blocks.ph0_latency_ps;
        for (int k = 0; k <= 8; ++k) {
            auto& edges = phases_[k];
            edges.push_back({ph0 + k * delay / 8, half});
            if (edges.size() > 64)
                edges.pop_front();
        }
        const double ph8 = ph0 + delay;
        const auto& trim = tables_.trim;
        schedule(ph0 + trim.delay(trim_ref_, period), Kind::ref);
        schedule(ph0 + delay / 2, Kind::en_ck);
        schedule(ph8 + blocks.detector_offset_ps - static_error_at(now_) + trim.delay(trim_fb_, period), Kind::fb);
        schedule(ph0 + blocks.el_offset_ps, Kind::flag, flag_el);
        schedule(ph0 + blocks.window_lo_ps, Kind::flag, flag_win_lo);
        schedule(ph0 + blocks.window_hi_ps, Kind::flag, flag_win_hi);

        // Compare the previous ph8 with this ph0
        if (last_ph8_valid_) {
            outcome_.error_ps = last_ph8_ - ph0;
            outcome_.error_valid = true;

            // Decide as the arbiter does, in front of the trims
            const double noise = scenario_.arbiter_noise_ps > 0 ? scenario_.arbiter_noise_ps * gauss_(noise_) : 0.0;
            early_ = outcome_.error_ps + noise < scenario_.arbiter_offset_ps;
            if (scenario_.keep_errors)
                outcome_.errors.push_back({input_count_ - 1, outcome_.error_ps});
        }
        last_ph8_ = ph8;
        last_ph8_valid_ = true;
    } else {
        last_ph8_valid_ = false;
        outcome_.error_valid = false;
    }

    // Divide by eight
    if (input_count_ % 8 == 0)
        schedule(now_ + blocks.divider_delay_ps + scenario_.divider_skew_ps, Kind::clk_rise);

    ++input_count_;
    schedule(now_ + period, Kind::input);
}

void Loop::on_clk_rise()
{
    // Present what the latches took at the previous edge
    logic_->sample = latched_samples_;
    logic_->early_late = latched_flags_[flag_el];
    logic_->win_lo = latched_flags_[flag_win_lo];
    logic_->win_hi = latched_flags_[flag_win_hi];
    logic_->early = latched_early_;
    compare_rails();
    logic_->rail_lo = rails_[rail_lo];
    logic_->near_lo = rails_[near_lo];
    logic_->near_hi = rails_[near_hi];
    logic_->rail_hi = rails_[rail_hi];
    logic_->clk = 1;
    evaluate();
    ++clk_count_;

    if (scenario_.start == Start::forced_once && clk_count_ == 1) {
        logic_->band_override = 0;
        logic_->offset_override = 0;
        evaluate();
    }

    if (scenario_.keep_trace)
        outcome_.trace.push_back({now_, vctrl_, band_, outcome_.error_valid ? outcome_.error_ps : NAN,
                                  static_cast<bool>(logic_->lock), signed_code(logic_->offset_code)});

    schedule(now_ + tables_.blocks.sample_delay_ps, Kind::sample);
    schedule(now_ + 4 * period_at(now_), Kind::clk_fall);
    if (scenario_.stop_on_lock && logic_->lock)
        schedule(now_, Kind::stop);
}

void Loop::on_clk_fall()
{
    logic_->clk = 0;
    evaluate();
}

void Loop::on_sample(double when)
{
    unsigned samples = 0;
    for (int k = 0; k <= 8; ++k)
        if (level(k, when))
            samples |= 1u << k;
    latched_samples_ = samples;
    latched_flags_ = flags_;
    latched_early_ = early_;
}

// Compare vctrl with the four thresholds, each with its own offset and hysteresis
void Loop::compare_rails()
{
    const auto& blocks = tables_.blocks;
    const double hysteresis = blocks.rail_hysteresis_v;
    const auto below = [&](bool& flag, double threshold) {
        flag = flag ? vctrl_ < threshold + hysteresis : vctrl_ < threshold;
    };
    const auto above = [&](bool& flag, double threshold) {
        flag = flag ? vctrl_ > threshold - hysteresis : vctrl_ > threshold;
    };
    below(rails_[rail_lo], blocks.rail_lo_v + scenario_.rail_lo_offset_v);
    below(rails_[near_lo], blocks.near_lo_v + scenario_.near_lo_offset_v);
    above(rails_[near_hi], blocks.near_hi_v + scenario_.near_hi_offset_v);
    above(rails_[rail_hi], blocks.rail_hi_v + scenario_.rail_hi_offset_v);
}

// End the run where vctrl has left the line table's grid, since the model would extrapolate there
// While hold is asserted the delay is still taken at the nearest grid point, because a cold start
// begins at 0 V and hold brings vctrl to its level within a few input cycles, long before the
// search reads the samples.
bool Loop::refuse_off_grid()
{
    if (hold_ || tables_.line.covers(band_, vctrl_))
        return false;
    char text[120];
    std::snprintf(text, sizeof text, "vctrl %.4f V in band %d lies beyond the line table's grid at %.3f us", vctrl_,
                  band_, now_ * 1e-6);
    outcome_.refused = true;
    outcome_.refusal = text;
    return true;
}

void Loop::on_ref()
{
    if (!detector_open_ || reset_pending_)
        return;
    up_ = true;
    if (dn_) {
        reset_pending_ = true;
        schedule(now_ + tables_.blocks.reset_pulse_ps, Kind::pfd_reset, reset_generation_);
    }
}

void Loop::on_fb()
{
    if (!detector_open_ || reset_pending_)
        return;
    dn_ = true;
    if (up_) {
        reset_pending_ = true;
        schedule(now_ + tables_.blocks.reset_pulse_ps, Kind::pfd_reset, reset_generation_);
    }
}

void Loop::on_en_ck()
{
    if (detector_armed_ && en_) {
        detector_open_ = true;
        detector_armed_ = false;
    }
}

void Loop::on_pfd_reset(int generation)
{
    if (generation != reset_generation_ || !reset_pending_)
        return;
    up_ = dn_ = false;
    reset_pending_ = false;
}

void Loop::on_flag(int flag, double when)
{
    flags_[flag] = level(8, when);
}

Outcome Loop::run()
{
    // Reset the logic before the first input edge
    logic_->clk = 0;
    logic_->rst_n = 0;
    logic_->enable = 0;
    logic_->restart = 0;
    logic_->band_override = 0;
    logic_->band_forced = 0;
    logic_->sample = 0;
    logic_->early_late = 0;
    logic_->win_lo = 0;
    logic_->win_hi = 0;
    logic_->early = 0;
    logic_->rail_lo = 0;
    logic_->near_lo = 0;
    logic_->near_hi = 0;
    logic_->rail_hi = 0;
    logic_->offset_override = 0;
    logic_->offset_forced = 0;
    logic_->eval();
    for (int pulse = 0; pulse < 2; ++pulse) {
        logic_->clk = 1;
        logic_->eval();
        logic_->clk = 0;
        logic_->eval();
    }

    // Enable at time zero
    vctrl_ = scenario_.vctrl_start_v;
    logic_->rst_n = 1;
    logic_->enable = 1;
    if (scenario_.start != Start::cold) {
        logic_->band_override = 1;
        logic_->band_forced = scenario_.band & 0xf;
    }
    if (scenario_.offset_override) {
        if (scenario_.offset_code < -255 || scenario_.offset_code > 255)
            throw std::invalid_argument("offset code " + std::to_string(scenario_.offset_code) +
                                        " outside -255 to 255");
        const int magnitude = std::abs(scenario_.offset_code);
        logic_->offset_override = 1;
        logic_->offset_forced = static_cast<unsigned>((scenario_.offset_code < 0 ? 0x100 : 0) | magnitude);
    }
    evaluate();

    if (!scenario_.dead_clock)
        schedule(0, Kind::input);
    schedule(scenario_.end_ps, Kind::stop);

    long events = 0;
    while (!queue_.empty()) {
        if (events >= scenario_.max_events) {
            outcome_.events_exhausted = true;
            break;
        }
        const Event event = queue_.top();
        queue_.pop();
        ++events;
        advance(event.time);
        if (event.kind == Kind::stop)
            break;
        if (event.kind == Kind::input && refuse_off_grid())
            break;
        switch (event.kind) {
        case Kind::input: on_input(); break;
        case Kind::clk_rise: on_clk_rise(); break;
        case Kind::clk_fall: on_clk_fall(); break;
        case Kind::sample: on_sample(event.when); break;
        case Kind::ref: on_ref(); break;
        case Kind::fb: on_fb(); break;
        case Kind::en_ck: on_en_ck(); break;
        case Kind::pfd_reset: on_pfd_reset(event.detail); break;
        case Kind::flag: on_flag(event.detail, event.when); break;
        case Kind::stop: break;
        }
    }

    outcome_.lock = logic_->lock;
    outcome_.lol = logic_->lol;
    outcome_.cal_fail = logic_->cal_fail;
    outcome_.band = band_;
    outcome_.searches = logic_->searches;
    outcome_.vctrl_v = vctrl_;
    outcome_.offset_code = signed_code(logic_->offset_code);
    outcome_.rail_lo = rails_[rail_lo];
    outcome_.rail_hi = rails_[rail_hi];
    outcome_.status_near_lo = logic_->status_near_lo;
    outcome_.status_near_hi = logic_->status_near_hi;
    outcome_.end_ps = now_;
    outcome_.events = events;
    outcome_.clk_edges = clk_count_;
    return outcome_;
}

// Fit ln|e| against time over the part of the decay between 80% and 10% of the first error
double fit_decay_ps(const std::vector<ErrorPoint>& errors, double period_ps)
{
    if (errors.size() < 8)
        return -1;
    const double first = errors.front().error_ps;
    if (first == 0)
        return -1;
    double sum_t = 0, sum_y = 0, sum_tt = 0, sum_ty = 0;
    int count = 0;
    for (const auto& point : errors) {
        const double share = point.error_ps / first;
        if (share > 0.8 || share < 0.1)
            continue;
        const double t = point.cycle * period_ps;
        const double y = std::log(share);
        sum_t += t;
        sum_y += y;
        sum_tt += t * t;
        sum_ty += t * y;
        ++count;
    }
    if (count < 5)
        return -1;
    const double slope = (count * sum_ty - sum_t * sum_y) / (count * sum_tt - sum_t * sum_t);
    if (!(slope < 0))
        return -1;

    // Require the error to have decayed by the end of the record
    if (std::fabs(errors.back().error_ps / first) > 0.1)
        return -1;
    return -1 / slope;
}

}  // namespace dll
