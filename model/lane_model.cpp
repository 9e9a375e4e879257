// ==============================================================================
// lane_model.cpp  -  event stepping of the lane and the logic's clocks
// ==============================================================================
#include "lane_model.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

// ------------------------------------------------------------------------------
// Set-up and running
// ------------------------------------------------------------------------------

LaneModel::LaneModel(const Params& p, std::unique_ptr<Logic> logic, const Stimulus& s)
    : p_(p),
      logic_(std::move(logic)),
      stimulus_(s),
      front_(p),
      pump_(p),
      vco_(p),
      filter_(p.filter_r_ohm, p.filter_c1_f, p.filter_c2_f),
      vwin_(p),
      victim_(s),
      aggressor_(s.data_ui_s),
      noise_(s.seed * 0x9E3779B97F4A7C15ull + 1),
      next_ref_s_(0.5 / s.ref_hz) {
    eval();
}

void LaneModel::run_for(double seconds) {
    double end = now_s_ + seconds;
    while (now_s_ < end)
        event(end);
}

bool LaneModel::run_until(const std::function<bool()>& done, double timeout_s) {
    double end = now_s_ + timeout_s;
    while (now_s_ < end) {
        event(end);
        if (done())
            return true;
    }
    return false;
}

void LaneModel::reset(double hold_s) {
    in_.rst_n = false;
    eval();
    run_for(hold_s);
    in_.rst_n = true;
    eval();
    release_s_ = now_s_;
}

void LaneModel::start_count() {
    counting_ = true;
    count_    = {};
    last_bit_ = -1;
}

// ------------------------------------------------------------------------------
// Bus
// ------------------------------------------------------------------------------

void LaneModel::apb_write(uint8_t address, uint32_t data) {
    transfers_.push_back({true, address, data});
    long target = apb_completed_ + static_cast<long>(transfers_.size());
    if (!run_until([&] { return apb_completed_ >= target; }, 2e-6))
        throw std::runtime_error("APB write to " + std::to_string(address) + " got no pready in 2 us");
}

uint32_t LaneModel::apb_read(uint8_t address) {
    transfers_.push_back({false, address, 0});
    long target = apb_completed_ + static_cast<long>(transfers_.size());
    if (!run_until([&] { return apb_completed_ >= target; }, 2e-6))
        throw std::runtime_error("APB read of " + std::to_string(address) + " got no pready in 2 us");
    return apb_read_;
}

// ------------------------------------------------------------------------------
// Stimulus changes
// ------------------------------------------------------------------------------

void LaneModel::set_sinusoid(double amplitude_ui_pp, double freq_hz) {
    victim_.set_sinusoid(amplitude_ui_pp, freq_hz, now_s_);
}

long LaneModel::set_pattern(const std::vector<int>& victim, const std::vector<int>& aggressor, double shift_ui) {
    long first = std::max(victim_.drawn(), aggressor_.drawn()) + 4;
    victim_.set_pattern(first, victim, shift_ui * victim_.ui_s());
    aggressor_.set_pattern(first, aggressor);
    return first;
}

// ------------------------------------------------------------------------------
// Time step
// ------------------------------------------------------------------------------

double LaneModel::ring_hz(const LoopFilter& filter, double t) const {
    if (ring_hz_at)
        return ring_hz_at(out_.band, filter.vctrl_v(), t);
    return vco_.freq_hz(out_.band, filter.vctrl_v(), stimulus_.ripple_v(t));
}

void LaneModel::limit(LoopFilter& filter) const {
    filter.clamp(0.0, p_.vdd_v);
    if (vctrl_pin_v)
        filter.clamp(*vctrl_pin_v, *vctrl_pin_v);
}

void LaneModel::integrate(LoopFilter& filter, double dt_s) const {
    if (dt_s <= 0)
        return;
    if (out_.park) {
        filter.park(dt_s, kParkV);
        limit(filter);
        return;
    }
    double i_a = 0;
    if (out_.en && out_.cp_en && out_.sel)
        i_a += fll_legs_a(p_, out_.fll_up, out_.fll_dn);
    if (!out_.en)
        i_a += idle_droop_a(p_);
    filter.step(dt_s, i_a);
    limit(filter);
}

// One event: the next ring half cycle or reference edge, whichever comes
// first. The ring's frequency over the step is the mean of its two ends, the
// end taken from a trial step of the filter.
void LaneModel::event(double limit_s) {
    double end = std::min(next_ref_s_, limit_s);
    if (ring_on_) {
        double     f_start = ring_hz(filter_, now_s_);
        double     guess   = std::min((1 - ring_phase_) / (2 * f_start), end - now_s_);
        LoopFilter trial   = filter_;
        integrate(trial, guess);
        double f  = (f_start + ring_hz(trial, now_s_ + guess)) / 2;
        double dt = (1 - ring_phase_) / (2 * f);
        if (now_s_ + dt <= end) {
            integrate(filter_, dt);
            now_s_ += dt;
            ring_phase_ = 0;
            ring_half();
        } else {
            double step = end - now_s_;
            integrate(filter_, step);
            ring_phase_ += 2 * f * step;
            now_s_ = end;
        }
    } else {
        integrate(filter_, end - now_s_);
        now_s_ = end;
    }
    if (now_s_ >= next_ref_s_)
        ref_edge();
}

// ------------------------------------------------------------------------------
// Ring, dividers and detector clock
// ------------------------------------------------------------------------------

void LaneModel::start_ring() {
    ring_on_       = true;
    ring_phase_    = 0;
    fb_halves_     = 0;
    crossings_     = 0;
    in_.fbclk      = false;
    in_.rclk       = false;
    have_crossing_ = false;
    pending_.clear();
}

void LaneModel::ring_half() {
    ++ring_halves_;
    if (++fb_halves_ == 4) {
        fb_halves_ = 0;
        in_.fbclk  = !in_.fbclk;
        eval();
    }
    // at half speed the detector clock is div2's output, one crossing a VCO cycle
    if (!out_.half || (ring_halves_ & 1) == 0)
        clock_crossing(now_s_ + p_.clock_delay_s);
}

void LaneModel::clock_crossing(double c) {
    ++bits_;
    double noise_v = stimulus_.noise ? p_.noise_v_rms * noise_.gaussian() : 0.0;
    int    bit     = front_.front_end_v(victim_, aggressor_, c, noise_v) > 0;
    if (on_clock)
        on_clock(c);

    // errors against the sent bits, a slip counted as an error
    if (counting_) {
        long k = victim_.index_at(c - front_.delay_s());
        if (last_bit_ >= 0 && k <= last_bit_) {
            ++count_.errors;
            ++count_.slips;
        } else {
            if (last_bit_ >= 0 && k > last_bit_ + 1) {
                count_.compared += k - last_bit_ - 1;
                count_.errors += k - last_bit_ - 1;
                ++count_.slips;
            }
            ++count_.compared;
            if (bit != (victim_.level(k) > 0))
                ++count_.errors;
            last_bit_ = k;
        }
    }

    detect(c, out_.en && out_.cp_en && !out_.sel);

    // demultiplexers: rdata[0] oldest, changing on rclk's fall
    word_ = static_cast<uint8_t>((word_ >> 1) | (bit << 7));
    if (++crossings_ % 4 == 0) {
        in_.rclk = !in_.rclk;
        if (!in_.rclk)
            in_.rdata = word_;
        eval();
    }
}

// Each data crossing between two clock crossings gives the pump its measured
// charge at the data phase, positive when the clock samples late.
void LaneModel::detect(double c, bool pump_on) {
    double ui = victim_.ui_s();
    if (!have_crossing_) {
        have_crossing_   = true;
        last_crossing_s_ = c;
        next_edge_       = victim_.index_at(c - front_.delay_s()) + 1;
        pending_.clear();
        return;
    }

    for (;;) {
        double window = victim_.edge_s(next_edge_) + front_.delay_s() - 0.6 * ui;
        if (window > c)
            break;
        if (pump_on) {
            if (auto x = front_.crossing(victim_, aggressor_, next_edge_)) {
                // latch-input noise moves the crossing by its voltage over the slope
                double t = x->time_s;
                if (stimulus_.noise && p_.noise_v_rms > 0)
                    t += std::clamp(-p_.noise_v_rms * noise_.gaussian() / x->slope_v_per_s, -0.25 * ui, 0.25 * ui);
                pending_.insert(std::upper_bound(pending_.begin(), pending_.end(), t), t);
            }
        }
        ++next_edge_;
    }

    while (!pending_.empty() && pending_.front() <= c) {
        double t = pending_.front();
        pending_.pop_front();
        if (t <= last_crossing_s_ || !pump_on)
            continue;
        double phase = ((last_crossing_s_ + c) / 2 - t) / (c - last_crossing_s_);
        if (on_phase)
            on_phase(phase);
        filter_.inject(pump_.charge_c(phase));
        limit(filter_);
    }
    last_crossing_s_ = c;
}

// ------------------------------------------------------------------------------
// Reference edge and the logic
// ------------------------------------------------------------------------------

void LaneModel::ref_edge() {
    ++ref_edges_;
    next_ref_s_ = ref_origin_s_ + (ref_edges_ + 1) * 0.5 / stimulus_.ref_hz;
    bool rising = !in_.ref_clk;

    vwin_.update(filter_.vctrl_v(), out_.en);
    in_.vlow  = vwin_.vlow();
    in_.vhigh = vwin_.vhigh();

    // an APB transfer completes on the rising edge that sees pready in its access phase
    if (rising && apb_phase_ == 2 && out_.pready) {
        apb_read_ = out_.prdata;
        transfers_.pop_front();
        ++apb_completed_;
        apb_phase_ = 0;
    }

    in_.ref_clk = rising;
    eval();

    if (rising) {
        if (apb_phase_ == 1) {
            in_.penable = true;
            apb_phase_  = 2;
        } else if (apb_phase_ == 0 && !transfers_.empty()) {
            const Transfer& t = transfers_.front();
            in_.psel          = true;
            in_.penable       = false;
            in_.pwrite        = t.write;
            in_.paddr         = t.address;
            in_.pwdata        = t.data;
            apb_phase_        = 1;
        } else if (apb_phase_ == 0) {
            in_.psel    = false;
            in_.penable = false;
        }
    }
}

void LaneModel::eval() {
    logic_->eval(in_, out_);
    apply_outputs();
    if (on_outputs)
        on_outputs(out_);
}

void LaneModel::apply_outputs() {
    if (out_.en && !ring_on_) {
        start_ring();
    } else if (!out_.en && ring_on_) {
        ring_on_  = false;
        in_.fbclk = false;
        in_.rclk  = false;
    }
    if (out_.lock && !locked_)
        lock_rise_s_ = now_s_;
    if (!out_.lock && locked_)
        ++lock_falls_;
    locked_ = out_.lock;
}
