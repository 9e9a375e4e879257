// ==============================================================================
// bench.cpp  -  report, session and lock steps of the model's drivers
// ==============================================================================
#include "bench.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace {

bool locked(const LaneModel& lane) { return lane.outputs().lock; }

// ------------------------------------------------------------------------------
// Least-squares fit of the clock phase for one jitter frequency
// ------------------------------------------------------------------------------

class SineFit {
public:
    explicit SineFit(double freq_hz) : freq_hz_(freq_hz) {}

    void add(double t, double y) {
        double w = 2 * M_PI * freq_hz_ * t;
        double basis[4] = {1.0, t * freq_hz_, std::sin(w), std::cos(w)};
        for (int i = 0; i < 4; ++i) {
            for (int j = 0; j < 4; ++j)
                normal_[i][j] += basis[i] * basis[j];
            right_[i] += basis[i] * y;
        }
    }

    // amplitude of the fitted sinusoid, with offset and drift removed
    double amplitude() const {
        double a[4][5];
        for (int i = 0; i < 4; ++i) {
            for (int j = 0; j < 4; ++j)
                a[i][j] = normal_[i][j];
            a[i][4] = right_[i];
        }
        for (int col = 0; col < 4; ++col) {
            int pivot = col;
            for (int row = col + 1; row < 4; ++row)
                if (std::fabs(a[row][col]) > std::fabs(a[pivot][col]))
                    pivot = row;
            if (std::fabs(a[pivot][col]) < 1e-300)
                throw std::runtime_error("jitter transfer: singular fit");
            std::swap(a[col], a[pivot]);
            for (int row = 0; row < 4; ++row) {
                if (row == col)
                    continue;
                double factor = a[row][col] / a[col][col];
                for (int k = col; k < 5; ++k)
                    a[row][k] -= factor * a[col][k];
            }
        }
        return std::hypot(a[2][4] / a[2][2], a[3][4] / a[3][3]);
    }

private:
    double freq_hz_;
    double normal_[4][4] = {};
    double right_[4]     = {};
};

}  // namespace

// ------------------------------------------------------------------------------
// Report
// ------------------------------------------------------------------------------

void Report::figure(const std::string& name, double value) { lines_.push_back({true, name, value}); }

void Report::note(const std::string& text) { lines_.push_back({false, text, 0}); }

void Report::print(std::ostream& out) const {
    for (const Line& line : lines_) {
        bool whole = std::fabs(line.value) < 1e15 && line.value == std::floor(line.value);
        if (line.is_figure)
            out << line.name << " = " << format(whole ? "%.0f" : "%.6g", line.value) << "\n";
        else
            out << line.name << "\n";
    }
}

std::string format(const char* pattern, double value) {
    char text[256];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string assumptions(const Params& p, const Stimulus& s) {
    return format("noise %.2f mV rms", p.noise_v_rms * 1e3) + format(", random jitter %.2f ps rms", s.rj_s_rms * 1e12) +
           format(", ripple %.0f mVpp", s.ripple_v_pp * 1e3) + format(" at %.0f MHz", s.ripple_hz / 1e6) +
           format(", seed %.0f", static_cast<double>(s.seed));
}

// ------------------------------------------------------------------------------
// Lock
// ------------------------------------------------------------------------------

std::optional<double> await_stable_lock(LaneModel& lane, double timeout_s) {
    double deadline = lane.now_s() + timeout_s;
    for (;;) {
        if (!locked(lane) && !lane.run_until([&] { return locked(lane); }, deadline - lane.now_s()))
            return std::nullopt;
        double rise = lane.lock_rise_s();
        if (!lane.run_until([&] { return !locked(lane); }, kLockHold))
            return rise;
        if (lane.now_s() >= deadline)
            return std::nullopt;
    }
}

std::optional<double> lock_from_reset(LaneModel& lane, double timeout_s) {
    lane.reset(kResetHold);
    return await_stable_lock(lane, timeout_s);
}

// ------------------------------------------------------------------------------
// Band choice and jitter transfer
// ------------------------------------------------------------------------------

int band_holding(const Vco& vco, double freq_hz) {
    int    best     = 0;
    double distance = 1e300;
    bool   inside   = false;
    for (int band = 0; band < kBands; ++band) {
        bool   holds = vco.freq_hz(band, 0.6) <= freq_hz && freq_hz <= vco.freq_hz(band, 1.1);
        double d     = std::fabs(vco.freq_hz(band, kParkV) - freq_hz);
        if ((holds && !inside) || (holds == inside && d < distance)) {
            best     = band;
            distance = d;
            inside   = holds;
        }
    }
    return best;
}

// The recovered clock's phase is fitted with an offset, a drift and the
// jitter's sinusoid over whole cycles, after at least 2 us of settling.
double transfer_gain(LaneModel& lane, double freq_hz, double amplitude_ui_pp, long& bits) {
    double ui = lane.ui_s();
    lane.set_sinusoid(amplitude_ui_pp, freq_hz);
    double start = lane.now_s();
    lane.run_for(std::ceil(std::max(2.0, 2e-6 * freq_hz)) / freq_hz);

    SineFit fit(freq_hz);
    double  previous = 0;
    bool    first    = true;
    lane.on_clock    = [&](double c) {
        double x = c / ui;
        double y = first ? x - std::round(x) : x - std::round(x - previous);
        first    = false;
        previous = y;
        fit.add(c - start, y);
        ++bits;
    };
    lane.run_for(std::ceil(std::max(5.0, 5e-6 * freq_hz)) / freq_hz);
    lane.on_clock = nullptr;
    lane.set_sinusoid(0, freq_hz);
    lane.run_for(2e-6);
    return fit.amplitude() / (amplitude_ui_pp / 2);
}
