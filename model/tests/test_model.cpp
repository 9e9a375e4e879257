// ==============================================================================
// test_model.cpp  -  known answers of the model's blocks and harness
// ==============================================================================
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "../bench.h"
#include "../blocks.h"
#include "../lane_model.h"
#include "../params.h"
#include "../stimulus.h"
#include "standin_logic.h"
#include "expect.h"

namespace {

void near(double got, double want, double tolerance, const std::string& what) {
    expect(std::fabs(got - want) <= tolerance,
           what + ": got " + std::to_string(got) + ", want " + std::to_string(want));
}

std::string read_text(const std::string& path) {
    std::ifstream     file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

Params parse(const std::string& text) {
    std::istringstream in(text);
    return parse_params(in, "case");
}

// ------------------------------------------------------------------------------
// Loop filter
// ------------------------------------------------------------------------------

void filter_step_response() {
    // 16 uA from rest for 100 ns: tau = R C1 C2 / (C1 + C2) = 7.843 ns, the
    // voltage across R settles at I tau / C2 = 62.75 mV, and the charge is 1.6 pC
    LoopFilter filter(4000, 100e-12, 2e-12);
    near(filter.tau_s(), 7.8431e-9, 1e-12, "filter time constant");
    filter.step(100e-9, 16e-6);
    near(filter.vctrl_v(), 0.077201, 2e-6, "vctrl after 100 ns of 16 uA");
    near(filter.vc1_v(), 0.014456, 2e-6, "C1 after 100 ns of 16 uA");

    LoopFilter fine(4000, 100e-12, 2e-12);
    for (int i = 0; i < 1000; ++i)
        fine.step(100e-12, 16e-6);
    near(fine.vctrl_v(), filter.vctrl_v(), 1e-9, "1000 short steps against one long one");

    LoopFilter kick(4000, 100e-12, 2e-12);
    kick.inject(40e-15);
    near(kick.vctrl_v(), 0.020, 1e-9, "40 fC lands on C2 alone");
    kick.step(200e-9, 0);
    near(kick.vctrl_v(), 40e-15 / 102e-12, 1e-9, "and spreads over C1 + C2");
    near(kick.vc1_v(), kick.vctrl_v(), 1e-9, "no current left in R");

    LoopFilter parked(4000, 100e-12, 2e-12);
    parked.park(400e-9, 0.85);
    near(parked.vctrl_v(), 0.85, 1e-12, "park holds vctrl");
    near(parked.vc1_v(), 0.85 * (1 - std::exp(-1.0)), 1e-6, "C1 charges with R C1");
}

// ------------------------------------------------------------------------------
// VCO table
// ------------------------------------------------------------------------------

void vco_interpolation(const Params& p) {
    Vco vco(p);
    near(vco.freq_hz(8, kParkV), 640.5e6, 1, "band 8 at its park point");
    near(vco.freq_hz(8, 0.725), (611.7e6 + 640.5e6) / 2, 1, "band 8 midway between 0.6 and 0.85 V");
    near(vco.freq_hz(8, 1.3), 680.0e6, 1, "band 8 held past 1.2 V");
    near(vco.freq_hz(8, 0.4), 599.2e6, 1, "band 8 held below 0.5 V");
    near(vco.freq_hz(5, kParkV), 525.1e6, 1, "band 5 at its park point");
    near(vco.freq_hz(5, 0.975), (525.1e6 + 548.7e6) / 2, 1, "band 5 midway along its own curve");
    near(vco.freq_hz(12, 0.6), 796.0e6, 1, "band 12 at its own 0.6 V point");
    near(vco.freq_hz(8, 0.85, 0.1), 640.5e6 * 1.01017, 1, "pushing for +100 mV");
    near(vco.freq_hz(8, 0.85, -0.05), 640.5e6 * (1 - 0.005085), 1, "pushing for -50 mV");
    near(vco.pushing_pct_per_100mv(2), 0.998, 1e-12, "band 2 has its own pushing");

    // each band reads its own table: moving one band's points moves no other band
    Params moved = p;
    for (VcoPoint& point : moved.vco)
        if (point.band == 12)
            point.freq_hz *= 1.01;
    moved.vco_pushing_pct_per_100mv[12] = 2.0;
    Vco other(moved);
    near(other.freq_hz(12, 0.6), 796.0e6 * 1.01, 1, "band 12 moved by 1 %");
    near(other.freq_hz(11, 0.6), vco.freq_hz(11, 0.6), 1e-6, "band 11 unmoved");
    near(other.freq_hz(13, 1.1), vco.freq_hz(13, 1.1), 1e-6, "band 13 unmoved");
    near(other.pushing_pct_per_100mv(13), vco.pushing_pct_per_100mv(13), 1e-12, "band 13 keeps its pushing");
    near(vco.kvco_hz_per_v(8, 0.7), (640.5e6 - 611.7e6) / 0.25, 1e3, "Kvco on band 8");
    expect(band_holding(vco, kTargetHz) == 8, "625 MHz is held by band 8");
}

// ------------------------------------------------------------------------------
// Detector and pump curve
// ------------------------------------------------------------------------------

void pd_curve(const Params& p) {
    DetectorPump pump(p);
    near(pump.charge_c(0.15), (9.45e-15 + 18.2e-15) / 2, 1e-20, "charge midway between points");
    near(pump.charge_c(-0.25), (-16.8e-15 - 24.0e-15) / 2, 1e-20, "charge for an early clock");
    expect(pump.charge_c(0.1) > 0 && pump.charge_c(-0.1) < 0, "a late clock raises vctrl, an early one lowers it");
    near(pump.charge_c(0.49), 30.0e-15, 1e-20, "held at the sweep's end");
    near(pump.charge_c(-0.49), -28.5e-15, 1e-20, "held at the other end");
    near(pump.charge_c(p.pd_zero_ui), 0, 0.05e-15, "no charge at the detector's zero");
}

// ------------------------------------------------------------------------------
// Front end
// ------------------------------------------------------------------------------

class Fixed : public BitStream {
public:
    Fixed(std::vector<int> bits, double shift_s) : BitStream(0, kUi), bits_(std::move(bits)), shift_s_(shift_s) {}

protected:
    int    draw_level(long k) override { return bits_[k % bits_.size()]; }
    double draw_offset_s(long, double) override { return shift_s_; }

private:
    std::vector<int> bits_;
    double           shift_s_;
};

void front_end() {
    // a pulse of 0.3 V, 800 ps wide at half height with 80 ps ramps, 1 ns late
    Params p;
    p.pulse_step_s = 40e-12;
    p.pulse_v.assign(70, 0.0);
    for (int i = 25; i <= 45; ++i)
        p.pulse_v[i] = 0.3;
    p.pulse_v[25] = p.pulse_v[45] = 0.15;
    p.xtalk_v  = {0.0};
    p.limit_v  = 1.0;
    FrontEnd front(p);
    near(front.delay_s(), 1.0e-9, 1e-12, "step's half rise");

    Fixed victim({1, 0, 1, 1, 0, 0}, 0.0), quiet({0}, 0.0);
    near(front.linear_v(victim, quiet, 1.4e-9), 0.3, 1e-9, "first bit high");
    near(front.linear_v(victim, quiet, 2.2e-9), -0.3, 1e-9, "second bit low");
    near(front.linear_v(victim, quiet, 3.8e-9), 0.3, 1e-9, "a run of ones stays high");
    near(front.front_end_v(victim, quiet, 1.4e-9, 0.01), std::tanh(0.3) + 0.01, 1e-9, "limiting and noise");

    auto falling = front.crossing(victim, quiet, 1);
    expect(falling.has_value(), "a falling crossing is found");
    if (falling) {
        near(falling->time_s, 1.8e-9, 0.5e-12, "falling crossing 1 ns after its edge");
        near(falling->slope_v_per_s, -0.6 / 80e-12, 1e6, "falling slope");
    }
    expect(!front.crossing(victim, quiet, 3).has_value(), "no crossing where the bit repeats");

    Fixed late({1, 0, 1, 1, 0, 0}, 100e-12);
    auto  moved = front.crossing(late, quiet, 2);
    expect(moved.has_value(), "a rising crossing is found");
    if (moved)
        near(moved->time_s, 2.7e-9, 0.5e-12, "an edge 100 ps late crosses 100 ps late");
}

// ------------------------------------------------------------------------------
// Window monitor and PRBS
// ------------------------------------------------------------------------------

void window_and_prbs(const Params& p) {
    Vwin vwin(p);
    vwin.update(0.85, true);
    expect(!vwin.vlow() && !vwin.vhigh(), "inside the window");
    vwin.update(0.59, true);
    expect(vwin.vlow(), "vlow below 0.600 V");
    vwin.update(0.605, true);
    expect(vwin.vlow(), "vlow held inside the hysteresis");
    vwin.update(0.615, true);
    expect(!vwin.vlow(), "vlow released above 0.612 V");
    vwin.update(1.095, true);
    expect(!vwin.vhigh(), "vhigh not yet at 1.095 V");
    vwin.update(1.105, true);
    expect(vwin.vhigh(), "vhigh above 1.100 V");
    vwin.update(1.09, true);
    expect(vwin.vhigh(), "vhigh held inside the hysteresis");
    vwin.update(1.105, false);
    expect(!vwin.vhigh() && !vwin.vlow(), "both low with en low");

    // the same sequences as incleva/prbs.py
    std::vector<int> want7 = {0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0};
    std::vector<int> want9 = {1, 0, 0, 0, 1, 0, 0, 1, 1, 0, 0, 0, 1, 0, 0, 0};
    Prbs             prbs7(7), prbs9(9, 0x1AB);
    std::vector<int> got7, got9;
    for (int i = 0; i < 16; ++i) {
        got7.push_back(prbs7.next());
        got9.push_back(prbs9.next());
    }
    expect(got7 == want7, "PRBS7 from all ones");
    expect(got9 == want9, "PRBS9 from 0x1AB");
}

// ------------------------------------------------------------------------------
// Garbled parameter files
// ------------------------------------------------------------------------------

void garbled(const std::string& good) {
    expect(parse(good).vco.size() == 80, "the good file reads");
    expect(parse(good).park_v == 0.851 && parse(good).park_slew_v_per_us == 1.3, "the park keys read as written");
    auto replace = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        size_t      at   = text.find(from);
        expect(at != std::string::npos, "the good file holds '" + from + "'");
        if (at == std::string::npos)
            return std::string("missing-anchor");
        return text.replace(at, from.size(), to);
    };
    std::vector<std::pair<std::string, std::string>> cases = {
        {"missing key", replace("filter_c2_f        2e-12", "")},
        {"unknown key", good + "\nfilter_c3_f 1e-12\n"},
        {"key twice", good + "\nlimit_v 0.4\n"},
        {"not a number", replace("limit_v            0.35", "limit_v            0.35V")},
        {"band 16", replace("vco 15  0.85", "vco 16  0.85")},
        {"band without its 0.85 V point", replace("vco 12  0.85  833.3e6", "vco 12  0.80  833.3e6")},
        {"band without its 0.6 V point", replace("vco  3  0.60", "vco  3  0.65")},
        {"band without its 1.1 V point", replace("vco 15  1.10", "vco 15  1.15")},
        {"band without its pushing", replace("vco_pushing  4  0.998", "")},
        {"repeated phase", replace("pd_charge   0.1", "pd_charge   0.0")},
        {"negative resistance", replace("filter_r_ohm       4000", "filter_r_ohm       -4000")},
        {"missing value", replace("fll_up_a           16.0e-6", "fll_up_a")},
        {"window inverted", replace("vwin_low_v         0.600  0.612", "vwin_low_v         0.612  0.600")},
        {"no park level", replace("park_v             0.851", "")},
        {"no park slew", replace("park_slew_v_per_us 1.3", "")},
        {"park level below the window", replace("park_v             0.851", "park_v             0.55")},
        {"park level above the window", replace("park_v             0.851", "park_v             1.15")},
        {"park slew not positive", replace("park_slew_v_per_us 1.3", "park_slew_v_per_us 0")},
        {"empty file", ""},
    };
    for (const auto& [name, text] : cases) {
        bool thrown = false;
        try {
            parse(text);
        } catch (const ParamError&) {
            thrown = true;
        }
        expect(thrown, "garbled file fails: " + name);
    }
    bool thrown = false;
    try {
        read_params("/nonexistent/model.params");
    } catch (const ParamError&) {
        thrown = true;
    }
    expect(thrown, "a missing file fails");
}

// ------------------------------------------------------------------------------
// Harness around the stand-in logic
// ------------------------------------------------------------------------------

ErrorCount track(const Params& p, double ppm, long bits, bool& locked) {
    Stimulus s;
    s.data_ui_s = kUi / (1 + ppm * 1e-6);
    LaneModel lane(p, std::make_unique<StandinLogic>(), s);
    lane.reset(kResetHold);
    locked = lane.run_until([&] { return lane.outputs().lock; }, 60e-6);
    lane.start_count();
    lane.run_until([&] { return lane.count().compared >= bits; }, 2 * bits * kUi);
    return lane.count();
}

void harness(const Params& p) {
    bool       locked = false;
    ErrorCount count  = track(p, 300, 40000, locked);
    expect(locked, "the stand-in locks");
    expect(count.compared >= 40000 && count.errors == 0, "no error at +300 ppm, " + std::to_string(count.errors));
    count = track(p, -300, 40000, locked);
    expect(locked && count.errors == 0, "no error at -300 ppm, " + std::to_string(count.errors));

    // a detector with its sign swapped, or with no output, cannot hold 300 ppm
    Params swapped = p;
    for (PdPoint& point : swapped.pd_charge)
        point.charge_c = -point.charge_c;
    count = track(swapped, 300, 40000, locked);
    expect(count.errors > 1000, "a swapped detector makes errors, " + std::to_string(count.errors));
    Params silent = p;
    for (PdPoint& point : silent.pd_charge)
        point.charge_c = 0;
    count = track(silent, 300, 40000, locked);
    expect(count.errors > 100, "a silent detector makes errors, " + std::to_string(count.errors));

    // the loop of the architecture, L = 2 Kpd Kvco Z / s counting 2 UI a VCO
    // cycle, with Kpd the curve's slope at half the transitions and Z the
    // filter; the detector's charge comes about a UI after the data edge
    LaneModel loop(p, std::make_unique<StandinLogic>(), Stimulus());
    loop.reset(kResetHold);
    expect(loop.run_until([&] { return loop.outputs().lock; }, 60e-6), "locks for the transfer");
    loop.run_for(5e-6);
    double kvco = Vco(p).kvco_hz_per_v(loop.outputs().band, loop.vctrl_v());
    double kpd  = (9.45e-15 - (-8.05e-15)) / 0.2 * 0.5 / kUi;
    for (double f : {1e6, 10e6, 20e6}) {
        std::complex<double> s(0, 2 * M_PI * f);
        double               r = p.filter_r_ohm, c1 = p.filter_c1_f, c2 = p.filter_c2_f;
        auto z    = (1.0 + s * r * c1) / (s * (c1 + c2) * (1.0 + s * r * c1 * c2 / (c1 + c2)));
        auto gain = 2 * kpd * kvco * z / s * std::exp(-s * kUi);
        long bits = 0;
        near(20 * std::log10(transfer_gain(loop, f, 0.1, bits)), 20 * std::log10(std::abs(gain / (1.0 + gain))), 0.3,
             "jitter transfer at " + std::to_string(f / 1e6) + " MHz against the linear loop");
    }

    // idle keeps vctrl within the droop, and wake relocks
    LaneModel lane(p, std::make_unique<StandinLogic>(), Stimulus());
    lane.reset(kResetHold);
    expect(lane.run_until([&] { return lane.outputs().lock; }, 60e-6), "locks before idle");
    lane.run_for(5e-6);
    auto held = [&] { return (100e-12 * lane.vc1_v() + 2e-12 * lane.vctrl_v()) / 102e-12; };
    lane.apb_write(reg::kAddrCtrl, reg::kCtrlEnable | reg::kCtrlIdle);
    expect(!lane.outputs().en, "idle stops the tails");
    double before = held();
    lane.run_for(1e-3);
    near(held() - before, -0.5e-3, 0.01e-3, "vctrl droops 0.5 mV in 1 ms");
    lane.apb_write(reg::kAddrCtrl, reg::kCtrlEnable);
    double woke = lane.now_s();
    expect(lane.run_until([&] { return lane.outputs().lock; }, 5e-6), "relocks after idle");
    near(lane.now_s() - woke, 64 / kRefHz, 2 / kRefHz, "wake takes the stand-in's 64 cycles");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::printf("usage: model_test PARAMS\n");
        return 2;
    }
    std::string text;
    Params      p;
    try {
        text = read_text(argv[1]);
        p    = read_params(argv[1]);
    } catch (const std::exception& error) {
        std::printf("FAIL %s\n", error.what());
        return 1;
    }
    filter_step_response();
    vco_interpolation(p);
    pd_curve(p);
    front_end();
    window_and_prbs(p);
    garbled(text);
    harness(p);
    return summary();
}
