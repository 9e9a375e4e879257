// ==============================================================================
// scenarios.h  -  training, tracking and jitter runs of the model
// ==============================================================================
#pragma once

#include <memory>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include "lane_model.h"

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

// time of the lock rise that then held for hold_s, or none within timeout_s
std::optional<double> await_stable_lock(LaneModel& lane, double timeout_s, double hold_s);

// band whose 0.6 to 1.1 V span holds freq_hz, nearest its park point
int band_holding(const Vco& vco, double freq_hz);

// recovered clock phase over data phase for a small sinusoid, from lock
double transfer_gain(LaneModel& lane, double freq_hz, double amplitude_ui_pp, long& bits);

void train(const Params& p, const LogicFactory& factory, Report& report);
void lane(const Params& p, const LogicFactory& factory, const std::string& pattern_path,
          const std::string& out_path, Report& report);
