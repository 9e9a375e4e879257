// ==============================================================================
// transistor_lane.cpp  -  trained state and waveform for the transistor lane
// ==============================================================================
#include "transistor_lane.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <vector>

namespace {

// A pattern file holds one record a line, and '#' starts a comment.
struct Pattern {
    double           start_phase_ui = 0;
    bool             has_phase      = false;
    std::vector<int> victim;
    std::vector<int> aggressor;
};

Pattern read_pattern(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot be opened");
    Pattern pattern;
    for (const Record& record : split_records(file)) {
        const std::vector<std::string>& words = record.words;
        const std::string&              key   = words[0];
        auto fail = [&](const std::string& what) {
            throw std::runtime_error(path + ":" + std::to_string(record.line) + ": " + what);
        };
        if (key == "start_phase_ui") {
            // data phase at the pattern's start, from the detector's zero
            if (pattern.has_phase || words.size() != 2)
                fail("start_phase_ui takes one value, once");
            char*  end   = nullptr;
            double phase = std::strtod(words[1].c_str(), &end);
            if (*end != '\0' || !std::isfinite(phase) || std::fabs(phase) >= 0.5)
                fail("start_phase_ui must be a number inside +-0.5");
            pattern.start_phase_ui = phase;
            pattern.has_phase      = true;
        } else if (key == "victim" || key == "aggressor") {
            // bits oldest first, in as many lines as needed, with spaces ignored
            auto& bits = key == "victim" ? pattern.victim : pattern.aggressor;
            for (size_t i = 1; i < words.size(); ++i)
                for (char c : words[i]) {
                    if (c != '0' && c != '1')
                        fail(std::string("'") + c + "' is not a bit");
                    bits.push_back(c - '0');
                }
        } else {
            fail("unknown key " + key);
        }
    }
    if (!pattern.has_phase)
        throw std::runtime_error(path + ": no start_phase_ui");
    if (pattern.victim.empty() || pattern.victim.size() != pattern.aggressor.size())
        throw std::runtime_error(path + ": victim and aggressor must have the same number of bits, at least one");
    return pattern;
}

}  // namespace

void transistor_lane(const Params& p, const LogicFactory& factory, const std::string& pattern_path,
                     const std::string& out_path, Report& report) {
    Pattern    pattern = read_pattern(pattern_path);
    Stimulus   s;
    Session    session(p, factory, s);
    LaneModel& lane = *session.lane;

    auto rise = lock_from_reset(lane);
    if (!rise)
        throw std::runtime_error(format("lane: no lock from reset within %.0f us", kLockTimeout * 1e6));

    // state over the last 2 us before the pattern
    double phase_sum = 0, vctrl_sum = 0;
    long   phases = 0, clocks = 0;
    lane.on_phase = [&](double phase) { phase_sum += phase; ++phases; };
    lane.on_clock = [&](double) { vctrl_sum += lane.vctrl_v(); ++clocks; };
    lane.run_for(2e-6);
    lane.on_phase = nullptr;
    if (phases == 0 || clocks == 0)
        throw std::runtime_error("lane: no data transition reached the pump after lock");
    int    band       = lane.outputs().band;
    double vctrl_v    = vctrl_sum / clocks;
    double data_phase = phase_sum / phases - p.pd_zero_ui;
    double lock_us    = (*rise - lane.release_s()) * 1e6;

    // the pattern, from a bit not yet drawn; times are kept from its first
    // victim bit at the far-end source, with the start phase applied
    double ui     = lane.ui_s();
    long   first  = lane.set_pattern(pattern.victim, pattern.aggressor, pattern.start_phase_ui);
    double origin = lane.victim().nominal_s(first) - pattern.start_phase_ui * ui;
    double stop   = origin + pattern.victim.size() * ui + lane.front_end().delay_s() + 2 * ui;
    std::vector<double> instants;
    lane.on_clock = [&](double c) {
        if (c >= origin)
            instants.push_back(c - origin);
    };
    lane.run_for(stop - lane.now_s());
    lane.on_clock = nullptr;

    std::ofstream out(out_path);
    if (!out)
        throw std::runtime_error(out_path + ": cannot be written");
    char line[96];
    auto put = [&](const char* key, double value) {
        std::snprintf(line, sizeof line, "%-15s %.9g\n", key, value);
        out << line;
    };
    out << "# written by incleva_model lane from " << pattern_path << "\n";
    put("band", band);
    put("vctrl_v", vctrl_v);
    put("lock_us", lock_us);
    put("pd_zero_ui", p.pd_zero_ui);
    put("data_phase_ui", data_phase);
    put("start_phase_ui", pattern.start_phase_ui);
    put("ui_s", ui);
    put("bits", static_cast<double>(pattern.victim.size()));
    put("step_s", p.pulse_step_s);

    // the waveform below carries the random jitter but not the noise
    put("noise_v_rms", p.noise_v_rms);
    put("rj_ps_rms", s.rj_s_rms * 1e12);

    // clock crossings, then time and differential latch input
    for (double c : instants)
        put("clock", c);
    for (double t = 0; origin + t <= stop; t += p.pulse_step_s) {
        double v = lane.front_end().front_end_v(lane.victim(), lane.aggressor(), origin + t, 0.0);
        std::snprintf(line, sizeof line, "wave            %.9g %.9g\n", t, v);
        out << line;
    }
    if (!out)
        throw std::runtime_error(out_path + ": write failed");

    report.figure("band", band);
    report.figure("vctrl_v", vctrl_v);
    report.figure("lock_us", lock_us);
    report.figure("data_phase_ui", data_phase);
    report.figure("pattern_bits", static_cast<double>(pattern.victim.size()));
    report.figure("clock_instants", static_cast<double>(instants.size()));
}
