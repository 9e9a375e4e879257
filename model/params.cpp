// ==============================================================================
// params.cpp  -  parameter file reader and its checks
// ==============================================================================
#include "params.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace {

// ------------------------------------------------------------------------------
// Tokens
// ------------------------------------------------------------------------------

class Line {
public:
    Line(std::string name, int number, std::vector<std::string> words)
        : name_(std::move(name)), number_(number), words_(std::move(words)) {}

    const std::string& key() const { return words_[0]; }
    size_t             values() const { return words_.size() - 1; }

    [[noreturn]] void fail(const std::string& what) const {
        throw ParamError(name_ + ":" + std::to_string(number_) + ": " + key() + ": " + what);
    }

    void expect(size_t count) const {
        if (values() != count)
            fail("expected " + std::to_string(count) + " values, found " + std::to_string(values()));
    }

    double number(size_t index) const {
        const std::string& word = words_.at(index + 1);
        errno      = 0;
        char*  end = nullptr;
        double x   = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(x))
            fail("'" + word + "' is not a finite number");
        return x;
    }

    int band(size_t index) const {
        double x = number(index);
        if (x != std::floor(x) || x < 0 || x >= kBands)
            fail("band '" + words_.at(index + 1) + "' is not an integer from 0 to 15");
        return static_cast<int>(x);
    }

    std::string word(size_t index) const { return words_.at(index + 1); }

private:
    std::string              name_;
    int                      number_;
    std::vector<std::string> words_;
};

std::vector<double> numbers(const Line& line) {
    if (line.values() == 0)
        line.fail("no values");
    std::vector<double> out;
    for (size_t k = 0; k < line.values(); ++k)
        out.push_back(line.number(k));
    return out;
}

// ------------------------------------------------------------------------------
// Checks of the whole file
// ------------------------------------------------------------------------------

void check(bool good, const std::string& name, const std::string& what) {
    if (!good)
        throw ParamError(name + ": " + what);
}

void check_vco(const Params& p, const std::string& name) {
    std::map<int, std::vector<VcoPoint>> bands;
    for (const VcoPoint& point : p.vco) {
        check(point.freq_hz > 0, name, "vco: a frequency is not positive");
        check(point.vctrl_v > 0 && point.vctrl_v < 2, name, "vco: vctrl outside 0 to 2 V");
        bands[point.band].push_back(point);
    }
    for (int band = 0; band < kBands; ++band) {
        const auto& points = bands[band];
        for (double level : kSweepV) {
            bool held = std::any_of(points.begin(), points.end(),
                                    [&](const VcoPoint& q) { return std::fabs(q.vctrl_v - level) < 1e-3; });
            check(held, name, "vco: band " + std::to_string(band) + " has no " + std::to_string(level).substr(0, 4) +
                                  " V point");
        }
        std::set<double> seen;
        for (const VcoPoint& q : points)
            check(seen.insert(q.vctrl_v).second, name, "vco: band " + std::to_string(band) + " repeats a vctrl");
        check(p.vco_pushing_pct_per_100mv.count(band) == 1, name,
              "vco_pushing: band " + std::to_string(band) + " has no pushing");
    }
}

void check_pd(Params& p, const std::string& name) {
    check(p.pd_charge.size() >= 3, name, "pd_charge: fewer than three points");
    std::sort(p.pd_charge.begin(), p.pd_charge.end(),
              [](const PdPoint& a, const PdPoint& b) { return a.phase_ui < b.phase_ui; });
    for (size_t k = 1; k < p.pd_charge.size(); ++k)
        check(p.pd_charge[k].phase_ui > p.pd_charge[k - 1].phase_ui, name, "pd_charge: repeated phase");
    check(p.pd_charge.front().phase_ui < p.pd_zero_ui && p.pd_zero_ui < p.pd_charge.back().phase_ui, name,
          "pd_zero_ui lies outside the pd_charge sweep");
    check(std::fabs(p.pd_charge.front().phase_ui) <= 0.5 && std::fabs(p.pd_charge.back().phase_ui) <= 0.5, name,
          "pd_charge: a phase beyond 0.5 UI");
}

void check_scalars(const Params& p, const std::string& name) {
    check(p.vdd_v > 1 && p.vdd_v < 2.5, name, "vdd_v outside 1 to 2.5 V");
    check(p.temp_c >= -60 && p.temp_c <= 150, name, "temp_c outside -60 to 150 C");
    check(p.fll_up_a > 0 && p.fll_dn_a > 0, name, "an FLL leg current is not positive");
    check(p.filter_r_ohm > 0 && p.filter_c1_f > 0 && p.filter_c2_f > 0, name, "a filter value is not positive");
    check(p.park_v > kSweepV[0] && p.park_v < kSweepV[2], name, "park_v outside 0.6 to 1.1 V");
    check(p.park_slew_v_per_us > 0, name, "park_slew_v_per_us is not positive");
    check(p.vwin_low_release_v > p.vwin_low_assert_v, name, "vwin_low_v releases below its assert level");
    check(p.vwin_high_release_v < p.vwin_high_assert_v, name, "vwin_high_v releases above its assert level");
    check(p.vwin_low_release_v < p.vwin_high_release_v, name, "vwin_low_v lies above vwin_high_v");
    check(p.pulse_step_s > 0 && p.pulse_step_s < 100e-12, name, "pulse_step_s outside 0 to 100 ps");
    check(p.limit_v > 0, name, "limit_v is not positive");
    check(p.noise_v_rms >= 0, name, "noise_v_rms is negative");
    check(p.clock_delay_s >= 0 && p.clock_delay_s < 1e-9, name, "clock_delay_s outside 0 to 1 ns");
    double peak = 0;
    for (double v : p.pulse_v)
        peak = std::max(peak, v);
    check(peak > 0, name, "pulse_v never rises above 0 V");
}

}  // namespace

// ------------------------------------------------------------------------------
// Reader
// ------------------------------------------------------------------------------

std::vector<Record> split_records(std::istream& text) {
    std::vector<Record> records;
    std::string         raw;
    int                 number = 0;
    while (std::getline(text, raw)) {
        ++number;
        std::istringstream       split(raw.substr(0, raw.find('#')));
        std::vector<std::string> words;
        for (std::string word; split >> word;)
            words.push_back(word);
        if (!words.empty())
            records.push_back({number, std::move(words)});
    }
    return records;
}

Params parse_params(std::istream& text, const std::string& name) {
    Params                p;
    std::set<std::string> found;
    std::set<int>         pushed;

    using Reader = std::function<void(const Line&)>;
    auto scalar  = [](double& slot) { return Reader([&slot](const Line& l) { l.expect(1); slot = l.number(0); }); };
    auto pair    = [](double& first, double& second) {
        return Reader([&first, &second](const Line& l) { l.expect(2); first = l.number(0); second = l.number(1); });
    };
    std::map<std::string, Reader> once = {
        {"corner", [&](const Line& l) { l.expect(1); p.corner = l.word(0); }},
        {"process", [&](const Line& l) { l.expect(1); p.process = l.word(0); }},
        {"vdd_v", scalar(p.vdd_v)},
        {"temp_c", scalar(p.temp_c)},
        {"pd_zero_ui", scalar(p.pd_zero_ui)},
        {"fll_up_a", scalar(p.fll_up_a)},
        {"fll_dn_a", scalar(p.fll_dn_a)},
        {"idle_droop_v_per_s", scalar(p.idle_droop_v_per_s)},
        {"filter_r_ohm", scalar(p.filter_r_ohm)},
        {"filter_c1_f", scalar(p.filter_c1_f)},
        {"filter_c2_f", scalar(p.filter_c2_f)},
        {"park_v", scalar(p.park_v)},
        {"park_slew_v_per_us", scalar(p.park_slew_v_per_us)},
        {"vwin_low_v", pair(p.vwin_low_assert_v, p.vwin_low_release_v)},
        {"vwin_high_v", pair(p.vwin_high_assert_v, p.vwin_high_release_v)},
        {"pulse_step_s", scalar(p.pulse_step_s)},
        {"pulse_v", [&](const Line& l) { p.pulse_v = numbers(l); }},
        {"xtalk_v", [&](const Line& l) { p.xtalk_v = numbers(l); }},
        {"limit_v", scalar(p.limit_v)},
        {"noise_v_rms", scalar(p.noise_v_rms)},
        {"clock_delay_s", scalar(p.clock_delay_s)},
    };
    std::map<std::string, Reader> repeated = {
        {"vco", [&](const Line& l) { l.expect(3); p.vco.push_back({l.band(0), l.number(1), l.number(2)}); }},
        {"vco_pushing",
         [&](const Line& l) {
             l.expect(2);
             if (!pushed.insert(l.band(0)).second)
                 l.fail("band repeated");
             p.vco_pushing_pct_per_100mv[l.band(0)] = l.number(1);
         }},
        {"pd_charge", [&](const Line& l) { l.expect(2); p.pd_charge.push_back({l.number(0), l.number(1)}); }},
    };

    for (const Record& record : split_records(text)) {
        Line line(name, record.line, record.words);
        if (auto it = once.find(line.key()); it != once.end()) {
            if (!found.insert(line.key()).second)
                line.fail("given twice");
            it->second(line);
        } else if (auto again = repeated.find(line.key()); again != repeated.end()) {
            found.insert(line.key());
            again->second(line);
        } else {
            line.fail("unknown key");
        }
    }

    std::string missing;
    for (const auto& [key, reader] : once)
        if (!found.count(key))
            missing += " " + key;
    for (const auto& [key, reader] : repeated)
        if (!found.count(key))
            missing += " " + key;
    check(missing.empty(), name, "missing keys:" + missing);

    check_scalars(p, name);
    check_vco(p, name);
    check_pd(p, name);
    return p;
}

Params read_params(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw ParamError(path + ": cannot be opened");
    return parse_params(file, path);
}
