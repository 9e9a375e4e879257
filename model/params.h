// ==============================================================================
// params.h  -  measured block parameters of one corner
// ==============================================================================
#pragma once

#include <istream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct VcoPoint {
    int    band;
    double vctrl_v;
    double freq_hz;
};

struct PdPoint {
    double phase_ui;
    double charge_c;
};

struct Params {
    std::string corner;
    std::string process;
    double      vdd_v  = 0;
    double      temp_c = 0;

    std::vector<VcoPoint> vco;
    std::map<int, double> vco_pushing_pct_per_100mv;

    std::vector<PdPoint> pd_charge;      // sorted by phase
    double               pd_zero_ui = 0;

    double fll_up_a           = 0;
    double fll_dn_a           = 0;
    double idle_droop_v_per_s = 0;

    double filter_r_ohm = 0;
    double filter_c1_f  = 0;
    double filter_c2_f  = 0;

    // stored for the park model, not yet used
    double park_v             = 0;
    double park_slew_v_per_us = 0;

    double vwin_low_assert_v   = 0;
    double vwin_low_release_v  = 0;
    double vwin_high_assert_v  = 0;
    double vwin_high_release_v = 0;

    double              pulse_step_s = 0;
    std::vector<double> pulse_v;
    std::vector<double> xtalk_v;
    double              limit_v       = 0;
    double              noise_v_rms   = 0;
    double              clock_delay_s = 0;
};

constexpr double kTargetHz = 625e6;
constexpr int    kBands    = 16;
constexpr double kParkV    = 0.85;

// every band is measured at these, the ends and middle of vwin's window
constexpr double kSweepV[] = {0.6, kParkV, 1.1};

// A record file holds one record a line, in words split at white space, and
// '#' starts a comment. Parameter, case and pattern files share the form.
struct Record {
    int                      line;
    std::vector<std::string> words;
};

std::vector<Record> split_records(std::istream& text);

Params parse_params(std::istream& text, const std::string& name);
Params read_params(const std::string& path);
