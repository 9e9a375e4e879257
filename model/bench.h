// ==============================================================================
// bench.h  -  report, session and lock steps of the model's drivers
// ==============================================================================
#pragma once

#include <memory>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include "lane_model.h"

constexpr double kResetHold   = 4 / kRefHz;
constexpr double kLockTimeout = 150e-6;
constexpr double kLockHold    = 30e-6;    // two 1024-cycle lock checks and margin

class Report {
public:
    void figure(const std::string& name, double value);
    void note(const std::string& text);
    void print(std::ostream& out) const;

private:
    struct Line {
        bool        is_figure;
        std::string name;
        double      value;
    };
    std::vector<Line> lines_;
};

struct Session {
    Session(const Params& p, const LogicFactory& factory, const Stimulus& s)
        : lane(std::make_unique<LaneModel>(p, factory(), s)) {}
    std::unique_ptr<LaneModel> lane;
};

// printf of one number
std::string format(const char* pattern, double value);

// noise, jitter, ripple and seed as every figure's note prints them
std::string assumptions(const Params& p, const Stimulus& s);

// time of the lock rise that then held for kLockHold, or none within timeout_s
std::optional<double> await_stable_lock(LaneModel& lane, double timeout_s);

// reset, then the first lock that held
std::optional<double> lock_from_reset(LaneModel& lane, double timeout_s = kLockTimeout);

// band whose 0.6 to 1.1 V span holds freq_hz, nearest its park point
int band_holding(const Vco& vco, double freq_hz);

// recovered clock phase over data phase for a small sinusoid, from lock
double transfer_gain(LaneModel& lane, double freq_hz, double amplitude_ui_pp, long& bits);
