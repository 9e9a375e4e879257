// ==============================================================================
// train.cpp  -  lock, relock, tracking and jitter runs of the model
// ==============================================================================
#include "train.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <stdexcept>

#include "bench.h"

namespace {

constexpr double kWakeTimeout  = 50e-6;
constexpr long   kTrackBits    = 1000000;
constexpr double kPpm          = 300e-6;
constexpr double kJtolHz       = 5e6;
constexpr long   kJtolBits     = 50000;
constexpr double kJtolStart    = 0.1;
constexpr double kJtolStep     = 1.5;
constexpr double kJtolMax      = 4.0;
constexpr int    kJtolHalvings = 4;
constexpr double kJtfUiPp      = 0.1;

constexpr std::array<double, 4> kIdles         = {0.5e-3, 1.5e-3, 3e-3, 10e-3};
constexpr std::array<double, 5> kRefreshPoints = {0.1, 0.3, 0.5, 0.7, 0.9};
constexpr double                kAroundRefresh = 0.5e-6;    // wake before a refresh starts and after it ends
constexpr double                kNoDriftPct    = 100;       // printed when no wake could be run
constexpr std::array<double, 18> kJtfHz        = {0.1e6, 0.3e6, 0.6e6, 1e6, 1.5e6, 2e6, 3e6, 4e6, 5e6,
                                                  6e6,   7e6,   8e6,   10e6, 12e6, 15e6, 20e6, 25e6, 30e6};

struct Tally {
    long bits = 0;
    void add(const Session& session) { bits += session.lane->bits(); }
    std::string since(long start) const { return format(", %.0f bits simulated", static_cast<double>(bits - start)); }
};

bool locked(LaneModel& lane) { return lane.outputs().lock; }

// ------------------------------------------------------------------------------
// Lock from reset
// ------------------------------------------------------------------------------

void lock_times(const Params& p, const LogicFactory& factory, Report& report, Tally& tally) {
    long   start = tally.bits;
    Vco    vco(p);
    int    band = band_holding(vco, kTargetHz);
    double park = vco.freq_hz(band, kParkV);
    struct Target {
        std::string name;
        double      hz;
    };
    std::vector<Target> targets = {{"at_625mhz", kTargetHz},
                                   {"at_0v60", vco.freq_hz(band, 0.6)},
                                   {"at_0v85", park},
                                   {"at_1v10", vco.freq_hz(band, 1.1)}};
    if (band + 1 < kBands)
        targets.push_back({"between_above", (park + vco.freq_hz(band + 1, kParkV)) / 2});
    if (band > 0)
        targets.push_back({"between_below", (park + vco.freq_hz(band - 1, kParkV)) / 2});

    double worst    = 0;
    int    unlocked = 0;
    for (const Target& target : targets) {
        Stimulus s;
        s.ref_hz    = target.hz / 8;
        s.data_ui_s = 1 / (2 * target.hz);
        Session session(p, factory, s);
        auto   rise = lock_from_reset(*session.lane);
        double us   = rise ? (*rise - session.lane->release_s()) * 1e6 : kLockTimeout * 1e6;
        if (!rise) {
            ++unlocked;
            report.note("lock: no lock within " + format("%.0f us", kLockTimeout * 1e6) + " for the target " +
                        target.name + format(" (%.3f MHz); its figure is that bound", target.hz / 1e6));
        }
        report.figure("lock_us_" + target.name, us);
        report.figure("lock_band_" + target.name, session.lane->outputs().band);
        worst = std::max(worst, us);
        tally.add(session);
    }
    report.figure("lock_us", worst);
    report.figure("lock_targets", static_cast<double>(targets.size()));
    report.figure("unlocked_targets", unlocked);
    report.note(format("lock: from reset release to a lock that held %.0f us, worst of the targets 625 MHz, 0.6, 0.85", kLockHold * 1e6) +
                format(" and 1.1 V of band %.0f and midway to its neighbours' park points, the reference at", band) +
                " target/8 and the data at 16 times it, " + assumptions(p, Stimulus()) + tally.since(start) + ", model");
}

// ------------------------------------------------------------------------------
// Idle and wake
// ------------------------------------------------------------------------------

struct Wake {
    std::optional<double> relock_s;
    double                drift_v;     // of C1, which holds the loop's frequency
    double                error_pct;   // ring against the target as the wake count starts
};

// The first refresh of an idle: when it starts after idle entry, and how long it runs.
struct Refresh {
    double start_s  = 0;
    double length_s = 0;
};

Wake wake(LaneModel& lane, const Vco& vco, double vc1_before_v, Report& report) {
    if (locked(lane))
        report.note("relock: lock was still high at the wake request");
    lane.apb_write(reg::kAddrCtrl, reg::kCtrlEnable);
    double requested = lane.now_s();
    double drift_v   = lane.vc1_v() - vc1_before_v;
    double error_pct = (vco.freq_hz(lane.outputs().band, lane.vctrl_v()) / kTargetHz - 1) * 100;
    auto   rise      = await_stable_lock(lane, kWakeTimeout);
    return {rise ? std::optional<double>(*rise - requested) : std::nullopt, drift_v, error_pct};
}

// Idle entry, then the time en falls; none if en stays high.
std::optional<double> enter_idle(LaneModel& lane) {
    lane.apb_write(reg::kAddrCtrl, reg::kCtrlEnable | reg::kCtrlIdle);
    if (!lane.run_until([&] { return !lane.outputs().en; }, 10e-6))
        return std::nullopt;
    return lane.now_s();
}

// Idles for idle_s and wakes; the first whole refresh seen gives the refresh timing.
Wake idle_and_wake(LaneModel& lane, const Vco& vco, double idle_s, Refresh& refresh, Report& report) {
    double vc1_v = lane.vc1_v();
    auto   idle  = enter_idle(lane);
    if (!idle)
        throw std::runtime_error("relock: en stayed high 10 us after idle entry");
    double end  = lane.now_s() + idle_s;
    bool   en   = false;
    double rose = -1;
    while (lane.now_s() < end) {
        if (!lane.run_until([&] { return lane.outputs().en != en; }, end - lane.now_s()))
            break;
        en = lane.outputs().en;
        if (en && rose < 0)
            rose = lane.now_s();
        else if (!en && refresh.length_s == 0) {
            refresh.start_s  = rose - *idle;
            refresh.length_s = lane.now_s() - rose;
        }
    }
    return wake(lane, vco, vc1_v, report);
}

void relock_times(const Params& p, const LogicFactory& factory, Report& report, Tally& tally) {
    long     start = tally.bits;
    Stimulus s;
    Session  session(p, factory, s);
    LaneModel& lane = *session.lane;
    Vco        vco(p);
    if (!lock_from_reset(lane)) {
        report.note("relock: the lane did not lock from reset at 625 MHz, so no wake was run; its figures are the" +
                    format(" %.0f us bound of a wake", kWakeTimeout * 1e6) + format(" and a drift of %.0f %%", kNoDriftPct));
        report.figure("relock_us", kWakeTimeout * 1e6);
        report.figure("idle_drift_pct", kNoDriftPct);
        tally.add(session);
        return;
    }
    report.figure("lock_band", lane.outputs().band);
    report.figure("lock_vctrl_v", lane.vctrl_v());
    report.figure("lock_kvco_mhz_per_v", vco.kvco_hz_per_v(lane.outputs().band, lane.vctrl_v()) / 1e6);

    double  worst = 0, drift = 0, error = 0;
    int     wakes = 0, failed = 0;
    Refresh refresh;
    auto    record = [&](const Wake& w, const std::string& name) {
        ++wakes;
        drift = std::max(drift, std::fabs(w.drift_v));
        error = std::max(error, std::fabs(w.error_pct));
        double us = w.relock_s ? *w.relock_s * 1e6 : kWakeTimeout * 1e6;
        if (!w.relock_s) {
            ++failed;
            report.note("relock: no lock within " + format("%.0f us", kWakeTimeout * 1e6) + " of the wake " + name +
                        "; its figure is that bound");
        }
        worst = std::max(worst, us);
        return us;
    };

    for (double idle_s : kIdles) {
        Wake   w    = idle_and_wake(lane, vco, idle_s, refresh, report);
        double us   = record(w, format("after %.1f ms", idle_s * 1e3));
        report.figure(format("relock_us_idle_%.1fms", idle_s * 1e3), us);
        report.figure(format("idle_drift_pct_idle_%.1fms", idle_s * 1e3), std::fabs(w.error_pct));
    }

    // wakes requested before a refresh starts, at points through it, and after it ends
    int refresh_wakes = 0;
    if (refresh.length_s <= 0) {
        report.note("relock: no idle refresh was seen, so no wake was requested around one");
    } else {
        report.figure("refresh_us", refresh.length_s * 1e6);
        report.figure("refresh_start_us", refresh.start_s * 1e6);
        std::vector<std::pair<std::string, double>> points = {
            {"before_refresh", refresh.start_s - kAroundRefresh}};
        for (double point : kRefreshPoints)
            points.push_back({format("refresh_%.0fpct", point * 100), refresh.start_s + point * refresh.length_s});
        points.push_back({"after_refresh", refresh.start_s + refresh.length_s + kAroundRefresh});
        for (const auto& [name, after_s] : points) {
            double vc1_v = lane.vc1_v();
            auto   idle  = enter_idle(lane);
            if (!idle) {
                report.note("relock: en stayed high 10 us after idle entry");
                break;
            }
            lane.run_for(after_s);
            Wake   w  = wake(lane, vco, vc1_v, report);
            double us = record(w, name);
            report.figure("relock_us_" + name, us);
            report.figure("idle_drift_pct_" + name, std::fabs(w.error_pct));
            ++refresh_wakes;
        }
    }
    report.figure("relock_us", worst);
    report.figure("relock_wakes", wakes);
    report.figure("relock_refresh_wakes", refresh_wakes);
    report.figure("relock_failures", failed);
    report.figure("idle_drift_mv", drift * 1e3);
    report.figure("idle_drift_pct", error);
    tally.add(session);
    report.note("relock: from the write that ends idle to a lock that held " + format("%.0f us", kLockHold * 1e6) +
                ", longest over idles of 0.5, 1.5, 3 and 10 ms and wakes before, through and after a refresh; "
                "idle_drift_pct is the ring's frequency error against the target at each wake request, largest, "
                "from the VCO table at the band and vctrl then, " + assumptions(p, s) + tally.since(start) + ", model");
}

// ------------------------------------------------------------------------------
// Tracking at +-300 ppm
// ------------------------------------------------------------------------------

void tracking(const Params& p, const LogicFactory& factory, Report& report, Tally& tally) {
    long     start   = tally.bits;
    long     tracked = kTrackBits;
    Stimulus s;
    for (int sign : {+1, -1}) {
        std::string name = sign > 0 ? "plus300ppm" : "minus300ppm";
        s.data_ui_s      = kUi / (1 + sign * kPpm);
        s.victim_prbs    = 31;
        Session    session(p, factory, s);
        LaneModel& lane = *session.lane;

        // errors count from the first lock rise, so no held lock is awaited
        lane.reset(kResetHold);
        lane.apb_write(reg::kAddrCtrl, reg::kCtrlEnable | reg::kCtrlPrbs31);
        if (!lane.run_until([&] { return locked(lane); }, kLockTimeout))
            report.note("tracking " + name + ": no lock within " + format("%.0f us", kLockTimeout * 1e6) +
                        ", so the errors are counted from then");

        lane.start_count();
        long falls = lane.lock_falls();
        lane.apb_write(reg::kAddrPrbsErrors, 0);
        lane.run_until([&] { return lane.count().compared >= kTrackBits; }, 2 * kTrackBits * s.data_ui_s);
        ErrorCount count = lane.count();
        lane.stop_count();
        uint32_t logic_errors = lane.apb_read(reg::kAddrPrbsErrors);
        uint32_t status       = lane.apb_read(reg::kAddrStatus);

        report.figure("errors_" + name, count.errors);
        report.figure("slips_" + name, count.slips);
        report.figure("lock_falls_" + name, lane.lock_falls() - falls);
        report.figure("logic_prbs_errors_" + name, logic_errors);
        report.figure("logic_prbs_sync_" + name, (status & reg::kStatusPrbsSync) ? 1 : 0);
        tracked = std::min(tracked, count.compared);
        tally.add(session);
    }
    report.figure("tracked_bits", tracked);
    report.note(format("tracking: model estimate of bit errors over %.0f bits from lock on, PRBS31 data 300 ppm", tracked) +
                " off the reference either way, " + assumptions(p, s) + tally.since(start) +
                "; a slip counts as an error");
}

// ------------------------------------------------------------------------------
// Sinusoidal jitter tolerance at 5 MHz
// ------------------------------------------------------------------------------

void jitter_tolerance(const Params& p, const LogicFactory& factory, Report& report, Tally& tally) {
    long     start = tally.bits;
    Stimulus s;
    s.victim_prbs = 31;
    std::unique_ptr<Session> session;
    long                     fewest = kJtolBits * 2;
    int                      trials = 0;

    auto fresh = [&] {
        if (session)
            tally.add(*session);
        session = std::make_unique<Session>(p, factory, s);
        session->lane->reset(kResetHold);
        bool ok = session->lane->run_until([&] { return locked(*session->lane); }, kLockTimeout);
        session->lane->run_for(5e-6);
        return ok;
    };
    auto trial = [&](double amplitude) {
        if (!session || !locked(*session->lane))
            if (!fresh())
                return false;
        LaneModel& lane   = *session->lane;
        double     cycles = std::ceil(kJtolBits * lane.ui_s() * kJtolHz);
        lane.set_sinusoid(amplitude, kJtolHz);
        lane.start_count();
        lane.run_for(cycles / kJtolHz);
        ErrorCount count = lane.count();
        lane.stop_count();
        lane.set_sinusoid(0, kJtolHz);
        lane.run_for(5e-6);
        ++trials;
        fewest = std::min(fewest, count.compared);
        return count.errors == 0 && count.compared > 0;
    };

    double good = 0, bad = -1;
    for (double a = kJtolStart; a <= kJtolMax; a *= kJtolStep) {
        if (!trial(a)) {
            bad = a;
            break;
        }
        good = a;
    }
    if (bad < 0)
        report.note(format("jitter tolerance: no error up to %.2f UIpp, where the search stops", good));
    else
        for (int i = 0; i < kJtolHalvings; ++i) {
            double middle = (good + bad) / 2;
            (trial(middle) ? good : bad) = middle;
        }
    if (session)
        tally.add(*session);

    report.figure("jtol_5mhz_uipp", good);
    report.figure("jtol_first_failing_uipp", bad);
    report.figure("jtol_bits", fewest);
    report.figure("jtol_trials", trials);
    report.note(format("jitter tolerance: largest 5 MHz sinusoid with no error over %.0f bits, PRBS31, ", fewest) +
                assumptions(p, s) + tally.since(start) + ", model estimate");
}

// ------------------------------------------------------------------------------
// Jitter transfer
// ------------------------------------------------------------------------------

void jitter_transfer(const Params& p, const LogicFactory& factory, Report& report, Tally& tally) {
    long       start = tally.bits;
    Stimulus   s;
    Session    session(p, factory, s);
    LaneModel& lane = *session.lane;
    if (!lock_from_reset(lane)) {
        report.note("jitter transfer: the lane did not lock from reset, so no transfer was measured");
        tally.add(session);
        return;
    }

    std::vector<double> gains;
    long                bits = 0;
    for (double f : kJtfHz)
        gains.push_back(transfer_gain(lane, f, kJtfUiPp, bits));

    std::vector<double> db;
    for (double g : gains)
        db.push_back(20 * std::log10(g / gains.front()));
    double peaking   = *std::max_element(db.begin(), db.end());
    double bandwidth = kJtfHz.back();
    bool   found     = false;
    for (size_t i = 1; i < db.size() && !found; ++i)
        if (db[i] < -3) {
            double fraction = (-3 - db[i - 1]) / (db[i] - db[i - 1]);
            bandwidth       = kJtfHz[i - 1] * std::pow(kJtfHz[i] / kJtfHz[i - 1], fraction);
            found           = true;
        }
    if (!found)
        report.note(format("jitter transfer: no point 3 dB down up to %.0f MHz; the bandwidth is printed as that", bandwidth / 1e6));

    report.figure("jtf_bandwidth_mhz", bandwidth / 1e6);
    report.figure("jtf_peaking_db", peaking);
    report.figure("jtf_low_gain_db", 20 * std::log10(gains.front()));
    for (size_t i = 0; i < db.size(); ++i)
        report.figure(format("jtf_db_%.1fmhz", kJtfHz[i] / 1e6), db[i]);
    report.figure("jtf_bits", bits);
    tally.add(session);
    report.note(format("jitter transfer: data phase to recovered clock phase, %.2f UIpp sinusoids on PRBS7,", kJtfUiPp) +
                format(" gain against the lowest frequency's, %.0f bits fitted, ", bits) + assumptions(p, s) +
                tally.since(start) + ", model");
}

}  // namespace

// ------------------------------------------------------------------------------
// Train bench
// ------------------------------------------------------------------------------

void train(const Params& p, const LogicFactory& factory, Report& report) {
    Tally tally;
    lock_times(p, factory, report, tally);
    relock_times(p, factory, report, tally);
    tracking(p, factory, report, tally);
    jitter_tolerance(p, factory, report, tally);
    jitter_transfer(p, factory, report, tally);

    Stimulus s;
    report.note(format("assumption: random jitter of %.2f ps rms on every data edge, not measured;", s.rj_s_rms * 1e12) +
                format(" 14 times it is %.3f UI, inside the sampling budget's 0.03 UI", 14 * s.rj_s_rms / kUi));
    report.figure("noise_v_rms", p.noise_v_rms);
    report.figure("rj_ps_rms", s.rj_s_rms * 1e12);
    report.figure("ripple_mvpp", s.ripple_v_pp * 1e3);
    report.figure("seed", static_cast<double>(s.seed));
    report.figure("bits", tally.bits);
}
