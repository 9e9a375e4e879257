// ==============================================================================
// logic_cases.cpp  -  logic bench cases closed around the model
// ==============================================================================
#include "logic_cases.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <set>

namespace {

constexpr double kRefCycle   = 1 / kRefHz;
constexpr double kPoll       = 1e-6;
constexpr long   kMinWords   = 200;
constexpr int    kLockCounts = 2;       // 0.1 % of a 1024-cycle count

std::string us(double seconds) { return format("%.2f us", seconds * 1e6); }

// ------------------------------------------------------------------------------
// Checks and status
// ------------------------------------------------------------------------------

class Checks {
public:
    explicit Checks(Report& report) : report_(report) {}

    bool operator()(const std::string& name, bool good, const std::string& detail) {
        ++count_;
        if (!good)
            ++failed_;
        char head[64];
        std::snprintf(head, sizeof head, "check %-28s %s", name.c_str(), good ? "pass" : "FAIL");
        report_.note(std::string(head) + "  " + detail);
        return good;
    }

    int count() const { return count_; }
    int failed() const { return failed_; }

private:
    Report& report_;
    int     count_  = 0;
    int     failed_ = 0;
};

struct Status {
    bool lock, cal_done, no_band, fll_timeout, lost_lock, prbs_sync, cal_fail, ref_lost;
};

Status read_status(LaneModel& lane) {
    uint32_t word = lane.apb_read(reg::kAddrStatus);
    auto asserted = [word](uint32_t bit) { return (word & bit) != 0; };
    return {asserted(reg::kStatusLock),      asserted(reg::kStatusCalDone),  asserted(reg::kStatusNoBand),
            asserted(reg::kStatusFllTimeout), asserted(reg::kStatusLostLock), asserted(reg::kStatusPrbsSync),
            asserted(reg::kStatusCalFail),    asserted(reg::kStatusRefLost)};
}

std::string describe(const Status& s) {
    std::string text;
    auto put = [&](const char* name, bool bit) { text += std::string(text.empty() ? "" : ", ") + name + (bit ? " 1" : " 0"); };
    put("lock", s.lock);
    put("cal_done", s.cal_done);
    put("no_band", s.no_band);
    put("fll_timeout", s.fll_timeout);
    put("lost_lock", s.lost_lock);
    put("prbs_sync", s.prbs_sync);
    put("cal_fail", s.cal_fail);
    put("ref_lost", s.ref_lost);
    return "STATUS " + text;
}

// the bands whose span between vwin's assert levels holds the target
std::vector<int> covering_bands(const Params& p, double target_hz, double supply_delta_v = 0) {
    Vco              vco(p);
    std::vector<int> bands;
    for (int band = 0; band < kBands; ++band)
        if (vco.freq_hz(band, p.vwin_low_assert_v, supply_delta_v) <= target_hz &&
            target_hz <= vco.freq_hz(band, p.vwin_high_assert_v, supply_delta_v))
            bands.push_back(band);
    return bands;
}

std::string reach(const Params& p, int band) {
    Vco vco(p);
    return "band " + std::to_string(band) + format(" spans %.1f", vco.freq_hz(band, p.vwin_low_assert_v) / 1e6) +
           format(" to %.1f MHz", vco.freq_hz(band, p.vwin_high_assert_v) / 1e6) +
           format(" between vwin's assert levels (%.1f MHz", vco.freq_hz(band, kParkV) / 1e6) +
           format(" at %.2f V)", kParkV);
}

// the premise of a no-band case: no band spans the target inside vwin's window
void no_band_covers_target(const Params& p, const std::vector<int>& covering, Checks& check) {
    check("no_band_covers_target", covering.empty(),
          covering.empty() ? "no band spans 625 MHz between vwin's assert levels"
                           : std::to_string(covering.size()) + " bands span 625 MHz, the first " + reach(p, covering[0]));
}

// where each covering band meets the target, by bisection of its table
std::string covering_note(const Params& p, double supply_delta_v = 0) {
    Vco         vco(p);
    std::string text;
    for (int band : covering_bands(p, kTargetHz, supply_delta_v)) {
        double low = p.vwin_low_assert_v, high = p.vwin_high_assert_v;
        for (int i = 0; i < 30; ++i) {
            double middle = (low + high) / 2;
            (vco.freq_hz(band, middle, supply_delta_v) < kTargetHz ? low : high) = middle;
        }
        text += (text.empty() ? "" : ", ") + std::string("band ") + std::to_string(band) + format(" at %.3f V", low);
    }
    return text.empty() ? "no band reaches 625 MHz between vwin's assert levels"
                        : "625 MHz is reached between vwin's assert levels on " + text;
}

// ------------------------------------------------------------------------------
// Monitor of the logic's outputs
// ------------------------------------------------------------------------------

// A word counts when rx_word_clk rises with rx_valid high, so a word that
// rx_valid drops at the same edge is never judged.
class Monitor {
public:
    explicit Monitor(LaneModel& lane) : lane_(lane), previous_(lane.outputs()) {
        lane_.on_outputs = [this](const LogicOutputs& out) { observe(out); };
    }
    ~Monitor() { lane_.on_outputs = nullptr; }

    std::vector<double> lock_rises, lock_falls, valid_falls, cp_en_rises, cp_en_falls, en_rises, en_falls, park_rises;

    long      valid_without_lock = 0;
    long      half_moves         = 0;
    long      half_moves_enabled = 0;
    long      valid_highs        = 0;
    WordCheck words;
    double    first_bad_word_s   = -1;
    double    last_valid_word_s  = -1;

    std::string words_detail() const {
        std::string text = std::to_string(words.words) + " valid words checked against the PRBS7 sent, " +
                           std::to_string(words.wrong) + " wrong, " + std::to_string(words.slipped) +
                           " of them slipped";
        if (first_bad_word_s >= 0)
            text += ", the first at " + us(first_bad_word_s);
        return text;
    }

private:
    static void edge(bool now, bool before, double t, std::vector<double>* rises, std::vector<double>* falls) {
        if (now && !before && rises)
            rises->push_back(t);
        if (!now && before && falls)
            falls->push_back(t);
    }

    void observe(const LogicOutputs& out) {
        double t = lane_.now_s();
        edge(out.lock, previous_.lock, t, &lock_rises, &lock_falls);
        edge(out.rx_valid, previous_.rx_valid, t, nullptr, &valid_falls);
        edge(out.cp_en, previous_.cp_en, t, &cp_en_rises, &cp_en_falls);
        edge(out.en, previous_.en, t, &en_rises, &en_falls);
        edge(out.park, previous_.park, t, &park_rises, nullptr);
        if (out.rx_valid && !previous_.rx_valid)
            ++valid_highs;
        if (out.rx_valid && !out.lock)
            ++valid_without_lock;
        if (out.half != previous_.half) {
            ++half_moves;
            if (out.en || previous_.en)
                ++half_moves_enabled;
        }

        if (!out.rx_valid)
            words.restart();
        if (out.rx_word_clk && !previous_.rx_word_clk && out.rx_valid) {
            last_valid_word_s = t;
            if (!words.check(out.rx_word) && first_bad_word_s < 0)
                first_bad_word_s = t;
        }
        previous_ = out;
    }

    LaneModel&   lane_;
    LogicOutputs previous_;
};

// events in list inside [from, to)
long count_between(const std::vector<double>& list, double from, double to) {
    return std::count_if(list.begin(), list.end(), [&](double t) { return t >= from && t < to; });
}

// ------------------------------------------------------------------------------
// Shared steps
// ------------------------------------------------------------------------------

struct Run {
    Run(const Params& params, const LogicFactory& factory, const Stimulus& stimulus)
        : p(params), s(stimulus), session(p, probed(factory), s), lane(*session.lane), monitor(lane) {}

    LogicFactory probed(const LogicFactory& factory) {
        return [this, factory] {
            auto logic = std::make_unique<LogicProbe>(factory());
            probe      = logic.get();
            return std::unique_ptr<Logic>(std::move(logic));
        };
    }

    Params      p;
    Stimulus    s;
    LogicProbe* probe = nullptr;
    Session     session;
    LaneModel&  lane;
    Monitor     monitor;
};

// A missed lock is waited for up to the lock timeout from its start, so that
// the miss is printed with the time the lock did come.
std::string late_lock(LaneModel& lane, double from_s) {
    double left = from_s + kLockTimeout - lane.now_s();
    auto   rise = left > 0 ? await_stable_lock(lane, left) : std::nullopt;
    return rise ? "; a lock that held came " + us(*rise - from_s) : "; none that held within " + us(kLockTimeout);
}

// a lock that held, awaited from from_s (reset release or a request) within bound_s
bool lock_check(Run& run, const std::string& name, std::optional<double> rise, double from_s, double bound_s,
                const std::string& since, Checks& check) {
    return check(name, rise.has_value(),
                 rise ? "lock " + us(*rise - from_s) + " after " + since + ", held " + us(kLockHold) + ", bound " + us(bound_s)
                      : "no lock that held " + us(kLockHold) + " within " + us(bound_s) + " of " + since +
                            late_lock(run.lane, from_s));
}

bool first_lock(Run& run, double bound_s, Checks& check) {
    auto rise = lock_from_reset(run.lane, bound_s);
    return lock_check(run, "lock_from_reset", rise, run.lane.release_s(), bound_s, "reset release", check);
}

bool relock(Run& run, const std::string& name, double request_s, double bound_s, Checks& check) {
    double left = request_s + bound_s - run.lane.now_s();
    auto   rise = left > 0 ? await_stable_lock(run.lane, left) : std::nullopt;
    return lock_check(run, name, rise, request_s, bound_s, "the request", check);
}

void words_clean(Run& run, Checks& check, long at_least) {
    const Monitor& m = run.monitor;
    check("valid_words", m.words.words >= at_least && m.words.wrong == 0,
          m.words_detail() + ", at least " + std::to_string(at_least) + " needed");
}

void invariants(Run& run, Checks& check) {
    const Monitor& m = run.monitor;
    check("valid_only_with_lock", m.valid_without_lock == 0,
          std::to_string(m.valid_without_lock) + " evaluations with rx_valid high and lock low");
    check("half_still_while_enabled", m.half_moves_enabled == 0,
          std::to_string(m.half_moves_enabled) + " of " + std::to_string(m.half_moves) +
              " changes of half_o came with en_o high");
}

// the first lock for a case that cannot go on without it; a miss ends the
// case after its invariants are checked
bool start_locked(Run& run, double bound_s, Checks& check) {
    if (first_lock(run, bound_s, check))
        return true;
    invariants(run, check);
    return false;
}

// the logic's own PRBS checker over a locked stretch
void logic_prbs(Run& run, double span_s, Checks& check) {
    run.lane.apb_write(reg::kAddrPrbsErrors, 0);
    run.lane.run_for(span_s);
    uint32_t errors = run.lane.apb_read(reg::kAddrPrbsErrors);
    Status   status = read_status(run.lane);
    check("logic_prbs_checker", status.prbs_sync && errors == 0,
          "prbs_sync " + std::to_string(status.prbs_sync) + ", PRBS_ERRORS " + std::to_string(errors) + " over " +
              us(span_s) + " after a clear");
}

// polls STATUS until pick holds, for at most bound_s; the time found or none
std::optional<double> poll_status(Run& run, double bound_s, const std::function<bool(const Status&)>& pick) {
    double end = run.lane.now_s() + bound_s;
    while (run.lane.now_s() < end) {
        if (pick(read_status(run.lane)))
            return run.lane.now_s();
        run.lane.run_for(std::min(kPoll, end - run.lane.now_s()));
    }
    if (pick(read_status(run.lane)))
        return run.lane.now_s();
    return std::nullopt;
}

bool run_until_output(Run& run, const std::function<bool(const LogicOutputs&)>& done, double bound_s) {
    if (done(run.lane.outputs()))
        return true;
    return run.lane.run_until([&] { return done(run.lane.outputs()); }, bound_s);
}

// ------------------------------------------------------------------------------
// Training from reset: lock, or no-band where no band covers the target
// ------------------------------------------------------------------------------

void locked_checks(Run& run, Checks& check) {
    LaneModel& lane   = run.lane;
    Status     status = read_status(lane);
    check("status_locked", status.lock && status.cal_done, describe(status));
    check("no_sticky_bit", !status.no_band && !status.fll_timeout && !status.lost_lock, describe(status));

    int      band          = lane.outputs().band;
    uint32_t register_band = lane.apb_read(reg::kAddrBand);
    check("band_register", register_band == static_cast<uint32_t>(band),
          "BAND " + std::to_string(register_band) + ", band_o " + std::to_string(band) + "; " + reach(run.p, band));

    double v = lane.vctrl_v();
    check("vctrl_inside_window", run.p.vwin_low_assert_v < v && v < run.p.vwin_high_assert_v,
          format("vctrl %.3f V", v) + format(", window %.3f", run.p.vwin_low_assert_v) +
              format(" to %.3f V", run.p.vwin_high_assert_v));

    uint32_t cycles   = lane.apb_read(reg::kAddrLockTime);
    double   measured = lane.lock_rise_s() - lane.release_s();
    check("lock_time_register", std::fabs(cycles * kRefCycle - measured) <= 0.1e-6,
          "LOCK_TIME " + std::to_string(cycles) + " cycles (" + us(cycles * kRefCycle) + ") against " + us(measured) +
              " seen from reset release, within 0.1 us");
}

void train_case(const CaseFile& c, const Params& p, const LogicFactory& factory, Checks& check, Report& report, bool& no_band_case) {
    std::string expect = c.word("expect");
    double      bound  = c.seconds("within_us");
    if (expect != "lock" && expect != "no_band")
        throw CaseError(c.path() + ": expect must be lock or no_band, not " + expect);

    std::vector<int> covering = covering_bands(p, kTargetHz);
    report.note(reach(p, 0) + "; " + reach(p, kBands - 1) + "; " + covering_note(p));

    Run run(p, factory, Stimulus());
    if (expect == "lock") {
        if (first_lock(run, bound, check)) {
            locked_checks(run, check);
            logic_prbs(run, 10e-6, check);
            words_clean(run, check, kMinWords);
        }
    } else {
        no_band_case = true;
        no_band_covers_target(p, covering, check);
        run.lane.reset(kResetHold);
        auto flagged = poll_status(run, bound, [](const Status& s) { return s.no_band; });
        check("no_band_raised", flagged.has_value(),
              flagged ? "STATUS no_band set " + us(*flagged - run.lane.release_s()) + " after reset release, bound " + us(bound)
                      : "STATUS no_band not set within " + us(bound));
        double after = run.lane.now_s();
        run.lane.run_for(kLockHold);
        const LogicOutputs& out    = run.lane.outputs();
        Status              status = read_status(run.lane);
        long                pumps  = count_between(run.monitor.cp_en_rises, after, run.lane.now_s());
        check("pump_off", flagged && !out.cp_en && !out.sel && pumps == 0,
              "cp_en " + std::to_string(out.cp_en) + ", sel " + std::to_string(out.sel) + ", " + std::to_string(pumps) +
                  " cp_en rises in the " + us(kLockHold) + " after the flag");
        check("lock_never", run.monitor.lock_rises.empty() && run.monitor.valid_highs == 0 && !status.lock,
              std::to_string(run.monitor.lock_rises.size()) + " lock rises, " + std::to_string(run.monitor.valid_highs) +
                  " rx_valid rises; " + describe(status));
        check("no_band_sticky", status.no_band, describe(status));
    }
    invariants(run, check);
    report.figure("bits", run.lane.bits());
}

// ------------------------------------------------------------------------------
// FLL that times out on a band that covers the target
// ------------------------------------------------------------------------------

void fll_timeout_case(const CaseFile& c, const Params& p, const LogicFactory& factory, Checks& check, Report& report) {
    double bound = c.seconds("within_us");
    double span  = c.seconds("run_us");

    std::vector<int> covering = covering_bands(p, kTargetHz);
    check("band_covers_target", !covering.empty(),
          covering.empty() ? "no band spans 625 MHz between vwin's assert levels" : reach(p, covering[0]));

    Run run(p, factory, Stimulus());
    run.lane.reset(kResetHold);
    double release = run.lane.release_s();
    auto   flagged = poll_status(run, bound, [](const Status& s) { return s.fll_timeout; });
    check("fll_timeout_raised", flagged.has_value(),
          flagged ? "STATUS fll_timeout set " + us(*flagged - release) + " after reset release, bound " + us(bound)
                  : "STATUS fll_timeout not set within " + us(bound));

    run.lane.run_for(release + span - run.lane.now_s());
    Status status = read_status(run.lane);
    check("search_reruns", !run.monitor.park_rises.empty(),
          std::to_string(run.monitor.park_rises.size()) + " band searches after an FLL in " + us(span));
    check("lock_never", run.monitor.lock_rises.empty() && run.monitor.valid_highs == 0 && !status.lock,
          std::to_string(run.monitor.lock_rises.size()) + " lock rises, " + std::to_string(run.monitor.valid_highs) +
              " rx_valid rises in " + us(span));
    check("no_band_clear", !status.no_band, describe(status) + format("; vctrl %.3f V", run.lane.vctrl_v()));
    const LogicOutputs& out = run.lane.outputs();
    check("training_stops", status.cal_fail && !out.cp_en && !out.sel,
          "cal_fail " + std::to_string(status.cal_fail) + ", cp_en " + std::to_string(out.cp_en) + ", sel " +
              std::to_string(out.sel) + " after " + std::to_string(run.monitor.park_rises.size()) + " band searches");
    invariants(run, check);
    report.figure("bits", run.lane.bits());
}

// ------------------------------------------------------------------------------
// A gap in the band table
// ------------------------------------------------------------------------------

// No band reaches the target, and the bands either side of it are interior,
// so no-band's end-band rule cannot apply and the failed-band rule must stop
// training.
void gap_case(const CaseFile& c, const Params& p, const LogicFactory& factory, Checks& check, Report& report, bool& no_band_case) {
    double bound = c.seconds("within_us");
    double hold  = c.seconds("hold_us");
    no_band_case = true;

    std::vector<int> covering = covering_bands(p, kTargetHz);
    report.note(reach(p, 7) + "; " + reach(p, 8));
    no_band_covers_target(p, covering, check);

    Run run(p, factory, Stimulus());
    run.lane.reset(kResetHold);
    double release = run.lane.release_s();
    auto   stopped = poll_status(run, bound, [](const Status& s) { return s.cal_fail; });
    check("training_stops", stopped.has_value(),
          stopped ? "STATUS cal_fail set " + us(*stopped - release) + " after reset release, bound " + us(bound)
                  : "STATUS cal_fail not set within " + us(bound));

    double after = run.lane.now_s();
    run.lane.run_for(hold);
    const LogicOutputs& out    = run.lane.outputs();
    Status              status = read_status(run.lane);
    long                pumps  = count_between(run.monitor.cp_en_rises, after, run.lane.now_s());
    check("pump_off", stopped && !out.cp_en && !out.sel && pumps == 0,
          "cp_en " + std::to_string(out.cp_en) + ", sel " + std::to_string(out.sel) + ", " + std::to_string(pumps) +
              " cp_en rises in the " + us(hold) + " after the flag, band " + std::to_string(out.band));
    check("lock_never", run.monitor.lock_rises.empty() && run.monitor.valid_highs == 0 && !status.lock,
          std::to_string(run.monitor.lock_rises.size()) + " lock rises, " + std::to_string(run.monitor.valid_highs) +
              " rx_valid rises; " + describe(status));
    check("cal_fail_sticky", status.cal_fail, describe(status));
    invariants(run, check);
    if (stopped)
        report.figure("stop_us", (*stopped - release) * 1e6);
    report.figure("bits", run.lane.bits());
}

// ------------------------------------------------------------------------------
// Drift after lock from one VCO table to another, with the supply
// ------------------------------------------------------------------------------

double ramp(double t, double start_s, double span_s) { return std::clamp((t - start_s) / span_s, 0.0, 1.0); }

void drift_case(const CaseFile& c, const Params& p, const LogicFactory& factory, Checks& check, Report& report) {
    Params              q       = read_params(c.file("drift_params"));
    std::vector<double> supply  = c.numbers("supply_v");
    double              span    = c.seconds("ramp_us");
    double              bound   = c.seconds("lock_within_us");
    double              rebound = c.seconds("relock_within_us");
    if (supply.size() != 2)
        throw CaseError(c.path() + ": supply_v takes a start and an end");

    // the filter, pump and vwin keep the first corner's values throughout
    Run    run(p, factory, Stimulus());
    Vco    from(p), to(q);
    double start = 1e300;
    run.lane.ring_hz_at = [&](int band, double vctrl_v, double t) {
        double x  = ramp(t, start, span);
        double v  = supply[0] + (supply[1] - supply[0]) * x + run.s.ripple_v(t);
        double fa = from.freq_hz(band, vctrl_v, v - p.vdd_v);
        double fb = to.freq_hz(band, vctrl_v, v - q.vdd_v);
        return fa * std::pow(fb / fa, x);
    };
    report.note("drift: " + p.corner + format(" at %.2f V", supply[0]) + " to " + q.corner + format(" at %.2f V", supply[1]) +
                " over " + us(span) + "; before, " + covering_note(p, supply[0] - p.vdd_v) + "; after, " +
                covering_note(q, supply[1] - q.vdd_v));

    if (!start_locked(run, bound, check))
        return;
    int first_band = run.lane.outputs().band;
    start          = run.lane.now_s();
    run.lane.run_for(span + rebound + kLockHold);
    double end = run.lane.now_s();

    const Monitor& m     = run.monitor;
    long           falls = count_between(m.lock_falls, start, end);
    check("lock_falls_in_drift", falls >= 1,
          std::to_string(falls) + " lock falls during the drift, from band " + std::to_string(first_band) + " to band " +
              std::to_string(run.lane.outputs().band));

    double worst = 0;
    bool   all   = true;
    for (double fall : m.lock_falls) {
        if (fall < start)
            continue;
        auto rise = std::upper_bound(m.lock_rises.begin(), m.lock_rises.end(), fall);
        if (rise == m.lock_rises.end()) {
            all = false;
            continue;
        }
        worst = std::max(worst, *rise - fall);
        all   = all && *rise - fall <= rebound;
    }
    check("relock_after_each_fall", falls >= 1 && all,
          falls >= 1 ? "longest relock " + us(worst) + " from a lock fall to the next rise, bound " + us(rebound)
                     : std::string("no lock fell, so no relock was timed"));

    bool   held   = run.lane.outputs().lock && run.lane.lock_rise_s() <= end - kLockHold;
    Status status = read_status(run.lane);
    check("locked_at_end", held, "lock " + std::to_string(run.lane.outputs().lock) + ", last rise " +
                                     us(run.lane.lock_rise_s() - start) + " into the drift, held " + us(kLockHold) + " at the end");
    check("lost_lock_sticky", status.lost_lock && !status.no_band, describe(status));
    check("valid_fell_with_lock", count_between(m.valid_falls, start, end) >= falls,
          std::to_string(count_between(m.valid_falls, start, end)) + " rx_valid falls for " + std::to_string(falls) +
              " lock falls");
    words_clean(run, check, kMinWords);
    invariants(run, check);
    report.figure("lock_falls", falls);
    report.figure("relock_us_worst", worst * 1e6);
    report.figure("bits", run.lane.bits());
}

// ------------------------------------------------------------------------------
// vctrl held at the end of its range while the data runs off
// ------------------------------------------------------------------------------

// The ring is set to run at the reference rate with vctrl held, so the
// counts stay in tolerance while the data, offset by data_ppm, slips past
// the clock. Only the window monitor can clear lock.
void pinned_case(const CaseFile& c, const Params& p, const LogicFactory& factory, Checks& check, Report& report) {
    double pin_v   = c.number("pin_v");
    double ppm     = c.number("data_ppm");
    double clear   = c.seconds("clear_within_us");
    double rebound = c.seconds("relock_within_us");

    Stimulus s;
    s.data_ui_s = kUi / (1 + ppm * 1e-6);
    Run run(p, factory, s);
    if (!start_locked(run, c.seconds("lock_within_us"), check))
        return;

    Vco    vco(p);
    int    band  = run.lane.outputs().band;
    double scale = kTargetHz / vco.freq_hz(band, pin_v);
    run.lane.ring_hz_at = [&](int b, double vctrl_v, double t) { return scale * vco.freq_hz(b, vctrl_v, run.s.ripple_v(t)); };
    run.lane.vctrl_pin_v = pin_v;
    double pinned        = run.lane.now_s();
    long   words_before  = run.monitor.words.words;
    long   bad_before    = run.monitor.words.wrong;
    report.note(format("vctrl held at %.3f V", pin_v) + " on band " + std::to_string(band) +
                format(", ring at the reference rate, data %+.0f ppm", ppm));

    bool   cleared = run_until_output(run, [](const LogicOutputs& out) { return !out.lock; }, clear + 10e-6);
    double after   = run.lane.now_s() - pinned;
    check("lock_clears", cleared && after <= clear,
          cleared ? "lock fell " + us(after) + " after vctrl was held, bound " + us(clear)
                  : "lock still high " + us(clear + 10e-6) + " after vctrl was held");
    check("valid_clears", !run.lane.outputs().rx_valid, "rx_valid " + std::to_string(run.lane.outputs().rx_valid) +
                                                            " when lock fell");

    // the search's first window ends well after this read, so FREQ_ERROR
    // still holds the lock check's last count
    auto error = static_cast<int32_t>(run.lane.apb_read(reg::kAddrFreqError));
    check("count_in_tolerance", cleared && std::abs(error) <= kLockCounts,
          "FREQ_ERROR " + std::to_string(error) + " counts of 2048 when lock fell, tolerance " +
              std::to_string(kLockCounts) + ", so the window monitor cleared lock");
    Status status = read_status(run.lane);
    check("lost_lock_sticky", status.lost_lock, describe(status));

    // Wrong words between the pin and the lock fall are printed, not judged:
    // vctrl jumps to the rail here, where a drift would first cross the window
    // threshold with the loop still tracking, as the drift cases show.
    const Monitor& m     = run.monitor;
    long           wrong = m.words.wrong - bad_before;
    check("valid_words_before_pin", words_before >= kMinWords && bad_before == 0,
          std::to_string(words_before) + " valid words before vctrl was held, " + std::to_string(bad_before) + " wrong");
    report.note(std::to_string(wrong) + " of the " + std::to_string(m.words.words - words_before) +
                " valid words between the pin and the lock fall were wrong");
    report.figure("clear_us", after * 1e6);
    report.figure("wrong_words_after_pin", wrong);

    run.lane.vctrl_pin_v.reset();
    run.lane.ring_hz_at = nullptr;
    long words_pinned = m.words.words;
    long bad_pinned   = m.words.wrong;
    relock(run, "relock_after_release", run.lane.now_s(), rebound, check);
    check("valid_words_after_relock", m.words.words - words_pinned >= kMinWords && m.words.wrong == bad_pinned,
          std::to_string(m.words.words - words_pinned) + " valid words after the relock, " +
              std::to_string(m.words.wrong - bad_pinned) + " wrong");
    invariants(run, check);
    report.figure("bits", run.lane.bits());
}

// ------------------------------------------------------------------------------
// Idle and wake
// ------------------------------------------------------------------------------

bool enter_idle(Run& run, double bound_s, uint32_t control = reg::kCtrlEnable | reg::kCtrlIdle) {
    run.lane.apb_write(reg::kAddrCtrl, control);
    return run_until_output(run, [](const LogicOutputs& out) { return !out.en; }, bound_s);
}

void wake_in_refresh_case(const CaseFile& c, const Params& p, const LogicFactory& factory, Checks& check, Report& report) {
    std::vector<double> fractions = c.numbers("wake_fractions");
    double              rebound   = c.seconds("relock_within_us");

    Run run(p, factory, Stimulus());
    if (!start_locked(run, c.seconds("lock_within_us"), check))
        return;

    // one whole refresh gives its length
    LaneModel& lane    = run.lane;
    double     refresh = 0;
    if (enter_idle(run, 2e-6) && run_until_output(run, [](const LogicOutputs& o) { return o.en; }, 1e-3)) {
        double rose = lane.now_s();
        if (run_until_output(run, [](const LogicOutputs& o) { return !o.en; }, 50e-6))
            refresh = lane.now_s() - rose;
    }
    if (!check("refresh_seen", refresh > 0, refresh > 0 ? "an idle refresh lasts " + us(refresh)
                                                        : "no whole idle refresh within 1 ms of idle entry")) {
        invariants(run, check);
        return;
    }
    lane.apb_write(reg::kAddrCtrl, reg::kCtrlEnable);
    relock(run, "relock_after_refresh", lane.now_s(), rebound, check);

    double worst = 0;
    for (double fraction : fractions) {
        std::string name = format("wake_at_%.0fpct_of_refresh", fraction * 100);
        bool        in   = enter_idle(run, 2e-6) &&
                    run_until_output(run, [](const LogicOutputs& o) { return o.en; }, 1e-3);
        lane.run_for(fraction * refresh);
        if (!in || !lane.outputs().en) {
            check(name, false, "no refresh was running at the wake request");
            continue;
        }
        lane.apb_write(reg::kAddrCtrl, reg::kCtrlEnable);
        double request = lane.now_s();
        auto   rise    = await_stable_lock(lane, rebound);
        if (rise)
            worst = std::max(worst, *rise - request);
        check(name, rise.has_value(),
              rise ? "lock " + us(*rise - request) + " after the wake request, held " + us(kLockHold) + ", bound " + us(rebound)
                   : "no lock that held " + us(kLockHold) + " within " + us(rebound) + " of the wake request");
        if (!rise && !await_stable_lock(lane, 60e-6))
            break;
    }
    words_clean(run, check, kMinWords);
    invariants(run, check);
    report.figure("refresh_us", refresh * 1e6);
    report.figure("relock_us_worst", worst * 1e6);
    report.figure("bits", lane.bits());
}

using Pick = std::function<bool(const LogicOutputs&)>;

// idle requested in the training step that pick finds, then a wake that must lock
void idle_in_step(Run& run, const std::string& phase, const Pick& pick, double idle, double bound, Checks& check) {
    LaneModel& lane = run.lane;
    lane.reset(kResetHold);
    if (phase == "search")
        lane.run_for(2e-6);
    bool reached = run_until_output(run, pick, 60e-6);
    lane.run_for(1e-6);
    if (!check("idle_in_" + phase, reached && pick(lane.outputs()) && !lane.outputs().lock,
               reached ? "idle requested " + us(lane.now_s() - lane.release_s()) + " after reset release"
                       : "the training never reached its " + phase + " step"))
        return;

    double request = lane.now_s();
    bool   down    = enter_idle(run, 1e-6);
    double entered = lane.now_s();
    lane.run_for(idle);
    const Monitor& m     = run.monitor;
    bool           quiet = count_between(m.cp_en_rises, entered, lane.now_s()) == 0 &&
                 count_between(m.en_rises, entered, lane.now_s()) == 0 && !lane.outputs().lock;
    check("idle_entered_from_" + phase, down && quiet,
          down ? "en fell " + us(entered - request) + " after the request, then " + us(idle) +
                     " with en, cp_en and lock low"
               : "en still high 1 us after the idle request");

    lane.apb_write(reg::kAddrCtrl, reg::kCtrlEnable);
    relock(run, "lock_after_wake_from_" + phase, lane.now_s(), bound, check);
    Status status = read_status(lane);
    check("no_band_clear_after_" + phase, !status.no_band, describe(status));
    check("valid_words_after_" + phase, m.words.words >= kMinWords && m.words.wrong == 0, m.words_detail());
    invariants(run, check);
}

void idle_in_training_case(const CaseFile& c, const Params& p, const LogicFactory& factory, Checks& check, Report& report) {
    std::vector<std::string> phases = c.words("idle_during");
    double                   idle   = c.seconds("idle_us");
    double                   bound  = c.seconds("lock_within_us");
    long                     bits   = 0;

    const std::map<std::string, Pick> picks = {
        {"search", [](const LogicOutputs& o) { return o.en && o.park; }},
        {"fll", [](const LogicOutputs& o) { return o.en && o.sel; }},
        {"lock_check", [](const LogicOutputs& o) { return o.en && o.cp_en && !o.sel && !o.lock; }},
    };
    for (const std::string& phase : phases) {
        auto pick = picks.find(phase);
        if (pick == picks.end())
            throw CaseError(c.path() + ": idle_during: no training step " + phase);
        Run run(p, factory, Stimulus());
        idle_in_step(run, phase, pick->second, idle, bound, check);
        bits += run.lane.bits();
    }
    report.figure("bits", bits);
}

void half_while_enabled_case(const CaseFile& c, const Params& p, const LogicFactory& factory, Checks& check, Report& report) {
    double idle    = c.seconds("idle_us");
    double bound   = c.seconds("lock_within_us");
    double rebound = c.seconds("relock_within_us");

    Run        run(p, factory, Stimulus());
    LaneModel& lane = run.lane;
    lane.reset(kResetHold);
    lane.run_for(3e-6);
    lane.apb_write(reg::kAddrCtrl, reg::kCtrlEnable | reg::kCtrlHalf);
    bool trained = relock(run, "lock_with_half_requested", lane.release_s(), bound, check);
    check("half_held_in_training", !lane.outputs().half && run.monitor.half_moves == 0,
          "half_o " + std::to_string(lane.outputs().half) + " with half requested from 3 us after reset release");

    if (trained) {
        lane.run_for(5e-6);
        bool steady = lane.outputs().lock && !lane.outputs().half;
        check("half_held_while_locked", steady, "half_o " + std::to_string(lane.outputs().half) + ", lock " +
                                                    std::to_string(lane.outputs().lock) + " with half still requested");

        bool down = enter_idle(run, 2e-6, reg::kCtrlEnable | reg::kCtrlHalf | reg::kCtrlIdle);
        lane.run_for(idle);
        check("half_follows_in_idle", down && lane.outputs().half && !lane.outputs().en,
              "half_o " + std::to_string(lane.outputs().half) + " after " + us(idle) + " of idle");
        lane.apb_write(reg::kAddrCtrl, reg::kCtrlEnable | reg::kCtrlIdle);
        lane.run_for(1e-6);
        check("half_returns_in_idle", !lane.outputs().half && !lane.outputs().en,
              "half_o " + std::to_string(lane.outputs().half) + " 1 us after half was cleared");
        lane.apb_write(reg::kAddrCtrl, reg::kCtrlEnable);
        relock(run, "relock_at_full_rate", lane.now_s(), rebound, check);
        words_clean(run, check, kMinWords);
    }
    invariants(run, check);
    report.figure("bits", lane.bits());
}

void idle_entry_case(const CaseFile& c, const Params& p, const LogicFactory& factory, Checks& check, Report& report) {
    double idle    = c.seconds("idle_us");
    double rebound = c.seconds("relock_within_us");

    Run        run(p, factory, Stimulus());
    LaneModel& lane = run.lane;
    if (!start_locked(run, c.seconds("lock_within_us"), check))
        return;
    int    band    = lane.outputs().band;
    double request = lane.now_s();
    bool   down    = enter_idle(run, 2e-6);
    bool   valid   = lane.outputs().rx_valid;

    const Monitor& m = run.monitor;
    auto first_after = [&](const std::vector<double>& list) {
        auto it = std::lower_bound(list.begin(), list.end(), request);
        return it == list.end() ? -1.0 : *it;
    };
    double lock_fall  = first_after(m.lock_falls);
    double valid_fall = first_after(m.valid_falls);
    double pump_fall  = first_after(m.cp_en_falls);
    double en_fall    = first_after(m.en_falls);
    auto   since      = [&](double t) { return t < 0 ? std::string("never") : us(t - request); };

    check("valid_low_before_rclk_stops", down && !valid && valid_fall >= 0 && valid_fall < en_fall,
          "after the idle request rx_valid fell at " + since(valid_fall) + " and en (which stops rclk) at " +
              since(en_fall));
    check("idle_entry_order", lock_fall >= 0 && valid_fall == lock_fall && lock_fall < pump_fall && pump_fall < en_fall,
          "lock fell at " + since(lock_fall) + ", rx_valid at " + since(valid_fall) + ", cp_en at " + since(pump_fall) +
              ", en at " + since(en_fall));
    check("no_valid_word_after_lock_fell", lock_fall >= 0 && m.last_valid_word_s < lock_fall,
          "last valid word at " + since(m.last_valid_word_s));

    lane.run_for(idle);
    check("band_held_in_idle", lane.outputs().band == band && !lane.outputs().en,
          "band " + std::to_string(band) + " before idle, " + std::to_string(lane.outputs().band) + " after " + us(idle));
    lane.apb_write(reg::kAddrCtrl, reg::kCtrlEnable);
    relock(run, "relock_after_idle", lane.now_s(), rebound, check);
    words_clean(run, check, kMinWords);
    invariants(run, check);
    report.figure("bits", lane.bits());
}

// Idle entered during the first lock check, with data too far off to lock.
// Only a lane that was locked at idle entry may be refreshed or skip
// training at its wake, so lock must stay low whenever the wake comes.
void idle_in_first_check(Run& run, double ppm, double wake_us, double watch, Checks& check) {
    std::string name     = format("after_%.0fus", wake_us);
    LaneModel&  lane     = run.lane;
    auto        in_check = [](const LogicOutputs& o) { return o.en && o.cp_en && !o.sel && !o.lock; };
    lane.reset(kResetHold);

    // the handover lasts 1 us, so 2 us later the lock check is counting
    bool reached = run_until_output(run, in_check, 60e-6);
    if (reached)
        lane.run_for(2e-6);
    if (!check("idle_in_first_check_" + name, reached && in_check(lane.outputs()),
               reached ? "idle requested " + us(lane.now_s() - lane.release_s()) + " after reset release" +
                             format(", data %+.0f ppm", ppm)
                       : "the training never reached its lock check"))
        return;

    bool   down    = enter_idle(run, 1e-6);
    double entered = lane.now_s();
    lane.run_for(wake_us * 1e-6);
    const Monitor& m         = run.monitor;
    long           refreshes = count_between(m.en_rises, entered, lane.now_s());
    check("no_refresh_" + name, down && refreshes == 0 && !lane.outputs().en,
          std::to_string(refreshes) + " refreshes in " + us(lane.now_s() - entered) + " of idle");

    lane.apb_write(reg::kAddrCtrl, reg::kCtrlEnable);
    double woke = lane.now_s();
    lane.run_for(watch);
    long   rises  = count_between(m.lock_rises, woke, lane.now_s());
    Status status = read_status(lane);
    check("lock_stays_low_" + name, rises == 0 && m.valid_highs == 0 && !status.lock,
          std::to_string(rises) + " lock rises and " + std::to_string(m.valid_highs) + " rx_valid rises in the " +
              us(watch) + " after the wake; " + describe(status));
    invariants(run, check);
}

void idle_in_lock_check_case(const CaseFile& c, const Params& p, const LogicFactory& factory, Checks& check, Report& report) {
    double              ppm   = c.number("data_ppm");
    std::vector<double> wakes = c.numbers("wake_after_us");
    double              watch = c.seconds("watch_us");
    long                bits  = 0;

    Stimulus s;
    s.data_ui_s = kUi / (1 + ppm * 1e-6);
    for (double wake_us : wakes) {
        Run run(p, factory, s);
        idle_in_first_check(run, ppm, wake_us, watch, check);
        bits += run.lane.bits();
    }
    report.figure("bits", bits);
}

// ------------------------------------------------------------------------------
// Reference stopped while locked
// ------------------------------------------------------------------------------

void ref_stop_case(const CaseFile& c, const Params& p, const LogicFactory& factory, Checks& check, Report& report) {
    double stop    = c.seconds("stop_us");
    double cycles  = c.number("valid_within_cycles");
    double rebound = c.seconds("relock_within_us");

    Run run(p, factory, Stimulus());
    if (!start_locked(run, c.seconds("lock_within_us"), check))
        return;
    LaneModel&     lane  = run.lane;
    LogicProbe&    probe = *run.probe;
    const Monitor& m     = run.monitor;

    probe.hold_reference(true);
    lane.run_until([&] { return probe.reference_held(); }, 1e-6);
    double stopped = lane.now_s();
    long   start   = probe.rclk_rises();
    long   highs   = m.valid_highs;
    bool   fell    = run_until_output(run, [](const LogicOutputs& o) { return !o.rx_valid; }, 1e-6);
    long   taken   = probe.rclk_rises() - start;
    check("valid_clears", fell && taken <= cycles,
          fell ? "rx_valid fell " + std::to_string(taken) + " rclk cycles after the reference's last edge, bound " +
                     format("%.0f", cycles)
               : "rx_valid still high 1 us after the reference stopped");

    lane.run_for(stopped + stop - lane.now_s());
    bool frozen = lane.outputs().lock;
    check("valid_stays_low", m.valid_highs == highs && !lane.outputs().rx_valid,
          std::to_string(m.valid_highs - highs) + " rx_valid rises in " + us(stop) + " with the reference stopped, lock " +
              std::to_string(frozen) + " (a ref_clk register, held while ref_clk is stopped)");

    probe.hold_reference(false);
    double restarted = lane.now_s();
    bool   dropped   = run_until_output(run, [](const LogicOutputs& o) { return !o.lock; }, 1e-6);
    check("lock_checked_again", dropped, dropped ? "lock fell " + us(lane.now_s() - restarted) + " after the restart"
                                                 : "lock still high 1 us after the reference restarted");
    Status status = read_status(lane);
    check("ref_lost_sticky", status.ref_lost && !status.lost_lock, describe(status));
    relock(run, "relock_after_restart", restarted, rebound, check);
    words_clean(run, check, kMinWords);
    invariants(run, check);
    report.figure("valid_clear_cycles", taken);
    report.figure("bits", lane.bits());
}

// ------------------------------------------------------------------------------
// vctrl rippling across a window edge while locked
// ------------------------------------------------------------------------------

// vctrl is held to a sinusoid about the middle of one of vwin's hysteresis
// bands, while the ring runs at exactly the data rate, so only the window
// monitor sees the ripple. Lock must hold through it.
void window_ripple_case(const CaseFile& c, const Params& p, const LogicFactory& factory, Checks& check, Report& report) {
    std::vector<double> swings    = c.numbers("ripple_mv_pp");
    double              ripple_hz = c.number("ripple_mhz") * 1e6;
    double              hold      = c.seconds("hold_us");
    constexpr double    kStep     = 1e-9;

    Run run(p, factory, Stimulus());
    if (!start_locked(run, c.seconds("lock_within_us"), check))
        return;
    LaneModel&     lane     = run.lane;
    const Monitor& m        = run.monitor;
    double         locked_v = lane.vctrl_v();
    lane.ring_hz_at         = [](int, double, double) { return kTargetHz; };

    struct Edge {
        const char* name;
        double      assert_v;
        double      release_v;
    };
    const Edge edges[] = {{"high", p.vwin_high_assert_v, p.vwin_high_release_v},
                          {"low", p.vwin_low_assert_v, p.vwin_low_release_v}};
    for (const Edge& edge : edges) {
        double centre = (edge.assert_v + edge.release_v) / 2;
        for (double swing_mv : swings) {
            std::string name    = "ripple_" + std::string(edge.name) + format("_%.0fmv", swing_mv);
            double      start   = lane.now_s();
            long        changes = run.probe->window_changes();
            while (lane.now_s() < start + hold) {
                double t         = lane.now_s() - start;
                lane.vctrl_pin_v = centre + swing_mv * 1e-3 / 2 * std::sin(2 * M_PI * ripple_hz * t);
                lane.run_for(kStep);
            }
            changes = run.probe->window_changes() - changes;
            long falls = count_between(m.lock_falls, start, lane.now_s());
            check(name, changes >= hold * ripple_hz && falls == 0 && lane.outputs().lock,
                  format("vctrl %.3f V", centre) + format(" +- %.0f mV", swing_mv / 2) +
                      format(" at %.2f MHz", ripple_hz / 1e6) + " for " + us(hold) + ", " + std::to_string(changes) +
                      " changes of vwin's outputs, " + std::to_string(falls) + " lock falls");
        }
    }

    // C1 goes back to its locked voltage before the loop takes over again
    lane.vctrl_pin_v = locked_v;
    lane.run_for(0.2e-6);
    lane.vctrl_pin_v.reset();
    lane.ring_hz_at = nullptr;
    double released = lane.now_s();
    lane.run_for(kLockHold);
    long falls = count_between(m.lock_falls, released, lane.now_s());
    check("lock_after_ripple", falls == 0 && lane.outputs().lock,
          std::to_string(falls) + format(" lock falls in the %.0f us after vctrl was released", kLockHold * 1e6));
    words_clean(run, check, kMinWords);
    invariants(run, check);
    report.figure("bits", lane.bits());
}

// ------------------------------------------------------------------------------
// Scenario table
// ------------------------------------------------------------------------------

using Runner = std::function<void(const CaseFile&, const Params&, const LogicFactory&, Checks&, Report&, bool&)>;

struct Scenario {
    std::set<std::string> keys;
    Runner                run;
};

template <typename F>
Runner plain(F f) {
    return [f](const CaseFile& c, const Params& p, const LogicFactory& factory, Checks& check, Report& report, bool&) {
        f(c, p, factory, check, report);
    };
}

// each scenario's keys beside case, scenario and params
const std::map<std::string, Scenario>& scenarios() {
    static const std::map<std::string, Scenario> table = {
        {"train", {{"expect", "within_us"}, train_case}},
        {"fll_timeout", {{"within_us", "run_us"}, plain(fll_timeout_case)}},
        {"drift",
         {{"drift_params", "supply_v", "ramp_us", "lock_within_us", "relock_within_us"}, plain(drift_case)}},
        {"pinned",
         {{"pin_v", "data_ppm", "clear_within_us", "lock_within_us", "relock_within_us"}, plain(pinned_case)}},
        {"wake_in_refresh", {{"wake_fractions", "lock_within_us", "relock_within_us"}, plain(wake_in_refresh_case)}},
        {"idle_in_training", {{"idle_during", "idle_us", "lock_within_us"}, plain(idle_in_training_case)}},
        {"half_while_enabled",
         {{"idle_us", "lock_within_us", "relock_within_us"}, plain(half_while_enabled_case)}},
        {"idle_entry", {{"idle_us", "lock_within_us", "relock_within_us"}, plain(idle_entry_case)}},
        {"gap", {{"within_us", "hold_us"}, gap_case}},
        {"idle_in_lock_check", {{"data_ppm", "wake_after_us", "watch_us"}, plain(idle_in_lock_check_case)}},
        {"ref_stop",
         {{"stop_us", "valid_within_cycles", "lock_within_us", "relock_within_us"}, plain(ref_stop_case)}},
        {"window_ripple",
         {{"ripple_mv_pp", "ripple_mhz", "hold_us", "lock_within_us"}, plain(window_ripple_case)}},
    };
    return table;
}

}  // namespace

// ------------------------------------------------------------------------------
// Probe between the lane and the logic
// ------------------------------------------------------------------------------

void LogicProbe::hold_reference(bool hold) {
    hold_ = hold;
    if (!hold)
        held_ = false;
}

void LogicProbe::eval(const LogicInputs& in, LogicOutputs& out) {
    LogicInputs seen = in;
    if (hold_ && !in.ref_clk)
        held_ = true;
    if (held_)
        seen.ref_clk = false;
    if (seen.rclk && !last_.rclk)
        ++rclk_rises_;
    window_changes_ += (seen.vlow != last_.vlow) + (seen.vhigh != last_.vhigh);
    last_ = seen;
    inner_->eval(seen, out);
}

// ------------------------------------------------------------------------------
// Words against the PRBS7 sent
// ------------------------------------------------------------------------------

WordCheck::WordCheck() {
    Prbs             prbs(7);
    std::vector<int> bits(kPeriod);
    for (int& bit : bits)
        bit = prbs.next();
    phase_of_.fill(-1);
    for (int phase = 0; phase < kPeriod; ++phase) {
        uint16_t word = 0;
        for (int i = 0; i < 16; ++i)
            word = static_cast<uint16_t>(word | bits[(phase + i) % kPeriod] << i);
        window_[phase]  = word;
        phase_of_[word] = phase;
    }
}

bool WordCheck::check(uint16_t word) {
    ++words;
    int  found = phase_of_[word];
    bool good  = expected_ >= 0 ? word == window_[expected_] : found >= 0;
    if (!good) {
        ++wrong;
        if (expected_ >= 0 && found >= 0)
            ++slipped;
    }
    expected_ = found >= 0 ? (found + 16) % kPeriod : -1;
    return good;
}

// ------------------------------------------------------------------------------
// Case file
// ------------------------------------------------------------------------------

CaseFile CaseFile::read(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw CaseError(path + ": cannot be opened");
    return parse(file, path);
}

CaseFile CaseFile::parse(std::istream& text, const std::string& path) {
    CaseFile c;
    c.path_         = path;
    size_t slash    = path.find_last_of('/');
    c.folder_       = slash == std::string::npos ? "" : path.substr(0, slash + 1);
    for (const Record& record : split_records(text)) {
        const std::string&       key = record.words[0];
        std::vector<std::string> values(record.words.begin() + 1, record.words.end());
        std::string              where = path + ":" + std::to_string(record.line) + ": " + key;
        if (values.empty())
            throw CaseError(where + ": no value");
        if (!c.records_.emplace(key, values).second)
            throw CaseError(where + ": given twice");
    }

    for (const char* key : {"case", "scenario", "params"})
        if (!c.records_.count(key))
            throw CaseError(path + ": no " + key);
    auto found = scenarios().find(c.scenario());
    if (found == scenarios().end())
        throw CaseError(path + ": unknown scenario " + c.scenario());
    std::set<std::string> allowed = found->second.keys;
    allowed.insert({"case", "scenario", "params"});
    for (const auto& [key, values] : c.records_)
        if (!allowed.count(key))
            throw CaseError(path + ": " + key + ": unknown key for scenario " + c.scenario());
    for (const std::string& key : allowed)
        if (!c.records_.count(key))
            throw CaseError(path + ": scenario " + c.scenario() + " needs " + key);
    return c;
}

void CaseFile::fail(const std::string& key, const std::string& what) const {
    throw CaseError(path_ + ": " + key + ": " + what);
}

const std::vector<std::string>& CaseFile::values(const std::string& key) const {
    auto found = records_.find(key);
    if (found == records_.end())
        fail(key, "missing");
    return found->second;
}

std::string CaseFile::word(const std::string& key) const {
    const auto& v = values(key);
    if (v.size() != 1)
        fail(key, "takes one value");
    return v[0];
}

std::vector<std::string> CaseFile::words(const std::string& key) const { return values(key); }

std::string CaseFile::file(const std::string& key) const { return folder_ + word(key); }

std::vector<double> CaseFile::numbers(const std::string& key) const {
    std::vector<double> out;
    for (const std::string& w : values(key)) {
        char*  end = nullptr;
        double x   = std::strtod(w.c_str(), &end);
        if (end == w.c_str() || *end != '\0' || !std::isfinite(x))
            fail(key, "'" + w + "' is not a finite number");
        out.push_back(x);
    }
    return out;
}

double CaseFile::number(const std::string& key) const {
    std::vector<double> v = numbers(key);
    if (v.size() != 1)
        fail(key, "takes one value");
    return v[0];
}

double CaseFile::seconds(const std::string& key) const { return number(key) * 1e-6; }

// ------------------------------------------------------------------------------
// Running a case
// ------------------------------------------------------------------------------

int run_case(const CaseFile& c, const LogicFactory& factory, Report& report) {
    Checks check(report);
    bool   no_band_case = false;
    Stimulus s;
    Params   p = read_params(c.file("params"));
    report.note("case " + c.name() + ", scenario " + c.scenario() + ", model with " + assumptions(p, s));
    scenarios().at(c.scenario()).run(c, p, factory, check, report, no_band_case);
    if (check.count() == 0)
        throw CaseError(c.path() + ": the case made no check");
    report.figure("checks", check.count());
    report.figure("failures", check.failed());
    report.figure("no_band_case", no_band_case ? 1 : 0);
    return check.failed();
}
