// ==============================================================================
// blocks.cpp  -  front end, pump, filter, VCO and window monitor
// ==============================================================================
#include "blocks.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

#include "stimulus.h"

namespace {

double lerp(double a, double b, double fraction) { return a + (b - a) * fraction; }

}  // namespace

// ------------------------------------------------------------------------------
// Step response
// ------------------------------------------------------------------------------

StepResponse::StepResponse(const std::vector<double>& pulse_v, double step_s) : step_s_(step_s) {
    if (pulse_v.empty())
        throw std::invalid_argument("empty pulse response");
    auto pulse = [&](double t) {
        double x = t / step_s;
        long   i = static_cast<long>(std::floor(x));
        if (i < 0 || i >= static_cast<long>(pulse_v.size()))
            return 0.0;
        double next = i + 1 < static_cast<long>(pulse_v.size()) ? pulse_v[i + 1] : 0.0;
        return lerp(pulse_v[i], next, x - i);
    };

    // past the pulse's end h repeats with the bit period; one period is kept
    // and h is taken as its mean beyond it
    long per_ui = static_cast<long>(std::ceil(kPulseUi / step_s));
    long count  = static_cast<long>(pulse_v.size()) + per_ui + 1;
    h_v_.resize(count);
    for (long i = 0; i < count; ++i) {
        double t = i * step_s;
        double h = 0;
        for (double tau = t; tau >= 0; tau -= kPulseUi)
            h += pulse(tau);
        h_v_[i] = h;
    }
    length_s_  = (count - 1) * step_s;
    double sum = 0;
    for (long i = count - per_ui; i < count; ++i)
        sum += h_v_[i];
    settled_v_ = sum / per_ui;
}

double StepResponse::operator()(double t) const {
    if (t <= 0)
        return 0;
    if (t >= length_s_)
        return settled_v_;
    double x = t / step_s_;
    size_t i = static_cast<size_t>(x);
    return lerp(h_v_[i], h_v_[i + 1], x - i);
}

double StepResponse::half_rise_s() const {
    double peak = *std::max_element(h_v_.begin(), h_v_.end());
    for (size_t i = 1; i < h_v_.size(); ++i)
        if (h_v_[i] >= peak / 2)
            return (i - 1 + (peak / 2 - h_v_[i - 1]) / (h_v_[i] - h_v_[i - 1])) * step_s_;
    return 0;
}

// ------------------------------------------------------------------------------
// Front end
// ------------------------------------------------------------------------------

FrontEnd::FrontEnd(const Params& p)
    : victim_(p.pulse_v, p.pulse_step_s),
      aggressor_(p.xtalk_v, p.pulse_step_s),
      limit_v_(p.limit_v),
      delay_s_(victim_.half_rise_s()) {}

void FrontEnd::gather(BitStream& bits, const StepResponse& response, double first_s, double last_s,
                      Terms& terms) const {
    terms.step.clear();
    terms.edge_s.clear();
    terms.settled_v = 0;
    long last       = bits.index_at(last_s) + 2;
    if (last < 0)
        return;
    long first      = std::max(0L, bits.index_at(first_s - response.length_s()) - 2);
    terms.settled_v = bits.level(first - 1) * response.settled_v();
    for (long k = first; k <= last; ++k) {
        int step = bits.level(k) - bits.level(k - 1);
        if (step) {
            terms.step.push_back(step);
            terms.edge_s.push_back(bits.edge_s(k));
        }
    }
}

double FrontEnd::evaluate(const Terms& terms, const StepResponse& response, double t) const {
    double v = terms.settled_v;
    for (size_t i = 0; i < terms.step.size(); ++i)
        v += terms.step[i] * response(t - terms.edge_s[i]);
    return v;
}

double FrontEnd::window_v(double t) const {
    return evaluate(victim_terms_, victim_, t) + evaluate(aggressor_terms_, aggressor_, t);
}

double FrontEnd::linear_v(BitStream& victim, BitStream& aggressor, double t) const {
    gather(victim, victim_, t, t, victim_terms_);
    gather(aggressor, aggressor_, t, t, aggressor_terms_);
    return window_v(t);
}

double FrontEnd::front_end_v(BitStream& victim, BitStream& aggressor, double t, double noise_v) const {
    return limit_v_ * std::tanh(linear_v(victim, aggressor, t) / limit_v_) + noise_v;
}

std::optional<FrontEnd::Crossing> FrontEnd::crossing(BitStream& victim, BitStream& aggressor, long k) const {
    int before = victim.level(k - 1);
    int after  = victim.level(k);
    if (before == 0 || before == after)
        return std::nullopt;

    // scan 1.2 UI about the step's half-rise point for a crossing towards the
    // new level, then narrow the nearest one by false position
    constexpr int kScan   = 6;
    double        centre  = victim.edge_s(k) + delay_s_;
    double        span    = 0.6 * victim.ui_s();
    double        spacing = 2 * span / kScan;
    gather(victim, victim_, centre - span, centre + span, victim_terms_);
    gather(aggressor, aggressor_, centre - span, centre + span, aggressor_terms_);

    double low = 0, high = 0, v_low = 0, v_high = 0;
    bool   found  = false;
    double t_prev = centre - span;
    double v_prev = after * window_v(t_prev);
    for (int i = 1; i <= kScan; ++i) {
        double t = centre - span + i * spacing;
        double v = after * window_v(t);
        if (v_prev <= 0 && v > 0 && (!found || std::fabs(t_prev - centre) < std::fabs(low - centre))) {
            low = t_prev, high = t, v_low = v_prev, v_high = v;
            found = true;
        }
        t_prev = t;
        v_prev = v;
    }
    if (!found)
        return std::nullopt;

    // Illinois steps: an end kept twice running has its value halved, so a
    // curved bracket still closes from both sides
    int    moved = 0;
    double t     = low;
    for (int i = 0; i < 8 && high - low > 0.2e-12; ++i) {
        t        = low - v_low * (high - low) / (v_high - v_low);
        double v = after * window_v(t);
        if (v == 0)
            break;
        if (v > 0) {
            high = t, v_high = v;
            v_low /= moved == 1 ? 2 : 1;
            moved = 1;
        } else {
            low = t, v_low = v;
            v_high /= moved == -1 ? 2 : 1;
            moved = -1;
        }
    }
    constexpr double kDelta = 1e-12;
    double           slope  = (window_v(t + kDelta) - window_v(t - kDelta)) / (2 * kDelta);
    return Crossing{t - window_v(t) / slope, slope};
}

// ------------------------------------------------------------------------------
// Detector and pump, FLL legs, leakage
// ------------------------------------------------------------------------------

double DetectorPump::charge_c(double phase_ui) const {
    if (phase_ui <= curve_.front().phase_ui)
        return curve_.front().charge_c;
    if (phase_ui >= curve_.back().phase_ui)
        return curve_.back().charge_c;
    auto upper = std::upper_bound(curve_.begin(), curve_.end(), phase_ui,
                                  [](double x, const PdPoint& point) { return x < point.phase_ui; });
    auto lower = upper - 1;
    return lerp(lower->charge_c, upper->charge_c,
                (phase_ui - lower->phase_ui) / (upper->phase_ui - lower->phase_ui));
}

double fll_legs_a(const Params& p, bool fll_up, bool fll_dn) {
    double i_up = fll_up ? p.fll_up_a : 0.0;
    double i_dn = fll_dn ? p.fll_dn_a : 0.0;
    return i_up - i_dn;
}

double idle_droop_a(const Params& p) { return p.idle_droop_v_per_s * (p.filter_c1_f + p.filter_c2_f); }

// ------------------------------------------------------------------------------
// Loop filter
// ------------------------------------------------------------------------------

LoopFilter::LoopFilter(double r_ohm, double c1_f, double c2_f)
    : r_ohm_(r_ohm), c1_f_(c1_f), c2_f_(c2_f), tau_s_(r_ohm * c1_f * c2_f / (c1_f + c2_f)) {}

void LoopFilter::step(double dt_s, double i_a) {
    if (dt_s <= 0)
        return;
    double q_c     = c1_f_ * vc1_v_ + c2_f_ * vctrl_v_ + i_a * dt_s;
    double v_r     = vctrl_v_ - vc1_v_;
    double v_r_end = i_a * tau_s_ / c2_f_;
    v_r            = v_r_end + (v_r - v_r_end) * std::exp(-dt_s / tau_s_);
    vc1_v_         = (q_c - c2_f_ * v_r) / (c1_f_ + c2_f_);
    vctrl_v_       = vc1_v_ + v_r;
}

void LoopFilter::inject(double q_c) { vctrl_v_ += q_c / c2_f_; }

void LoopFilter::park(double dt_s, double vpark_v) {
    vctrl_v_ = vpark_v;
    vc1_v_   = vpark_v + (vc1_v_ - vpark_v) * std::exp(-dt_s / (r_ohm_ * c1_f_));
}

void LoopFilter::clamp(double low_v, double high_v) {
    vctrl_v_ = std::clamp(vctrl_v_, low_v, high_v);
    vc1_v_   = std::clamp(vc1_v_, low_v, high_v);
}

// ------------------------------------------------------------------------------
// VCO
// ------------------------------------------------------------------------------

Vco::Vco(const Params& p) {
    for (const VcoPoint& point : p.vco) {
        Curve& c = curves_[point.band];
        auto   at = std::upper_bound(c.vctrl_v.begin(), c.vctrl_v.end(), point.vctrl_v);
        c.freq_hz.insert(c.freq_hz.begin() + (at - c.vctrl_v.begin()), point.freq_hz);
        c.vctrl_v.insert(at, point.vctrl_v);
    }
    for (int band = 0; band < kBands; ++band) {
        if (curves_[band].vctrl_v.size() < 2 || !p.vco_pushing_pct_per_100mv.count(band))
            throw std::invalid_argument("vco: band " + std::to_string(band) + " has no measured curve and pushing");
        pushing_[band] = p.vco_pushing_pct_per_100mv.at(band);
    }
}

// Outside its measured points a curve is held at its end values. Below the
// lowest point the control transconductor is off, and the ring's tuning there
// is nearly flat; extrapolating the first segment would reach frequencies that
// the ring never gives.
double Vco::interpolate(const Curve& curve, double vctrl_v) {
    const auto& v = curve.vctrl_v;
    const auto& f = curve.freq_hz;
    if (vctrl_v <= v.front())
        return f.front();
    if (vctrl_v >= v.back())
        return f.back();
    size_t upper = std::upper_bound(v.begin(), v.end(), vctrl_v) - v.begin();
    return lerp(f[upper - 1], f[upper], (vctrl_v - v[upper - 1]) / (v[upper] - v[upper - 1]));
}

double Vco::freq_hz(int band, double vctrl_v) const {
    band = std::clamp(band, 0, kBands - 1);
    return std::max(1e6, interpolate(curves_[band], vctrl_v));
}

double Vco::freq_hz(int band, double vctrl_v, double supply_delta_v) const {
    band = std::clamp(band, 0, kBands - 1);
    return freq_hz(band, vctrl_v) * (1.0 + pushing_[band] / 100.0 * supply_delta_v / 0.1);
}

double Vco::pushing_pct_per_100mv(int band) const { return pushing_[std::clamp(band, 0, kBands - 1)]; }

double Vco::kvco_hz_per_v(int band, double vctrl_v) const {
    return (freq_hz(band, vctrl_v + 1e-3) - freq_hz(band, vctrl_v - 1e-3)) / 2e-3;
}

// ------------------------------------------------------------------------------
// Window monitor
// ------------------------------------------------------------------------------

Vwin::Vwin(const Params& p)
    : low_assert_v_(p.vwin_low_assert_v),
      low_release_v_(p.vwin_low_release_v),
      high_assert_v_(p.vwin_high_assert_v),
      high_release_v_(p.vwin_high_release_v) {}

void Vwin::update(double vctrl_v, bool en) {
    if (!en) {
        vlow_ = vhigh_ = false;
        return;
    }
    vlow_  = vlow_ ? vctrl_v < low_release_v_ : vctrl_v < low_assert_v_;
    vhigh_ = vhigh_ ? vctrl_v > high_release_v_ : vctrl_v > high_assert_v_;
}
