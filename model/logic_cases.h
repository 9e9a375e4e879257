// ==============================================================================
// logic_cases.h  -  logic bench cases closed around the model
// ==============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "bench.h"

struct CaseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A case file is a record file in which every case gives the keys case,
// scenario and params, and the scenario names the other keys it needs. File
// names are taken beside the case file, times in microseconds and voltages
// in volts.
class CaseFile {
public:
    static CaseFile read(const std::string& path);
    static CaseFile parse(std::istream& text, const std::string& path);

    const std::string& path() const { return path_; }
    std::string        name() const { return word("case"); }
    std::string        scenario() const { return word("scenario"); }

    std::string         word(const std::string& key) const;
    std::string         file(const std::string& key) const;
    double              number(const std::string& key) const;
    double              seconds(const std::string& key) const;   // given in microseconds
    std::vector<double> numbers(const std::string& key) const;
    std::vector<std::string> words(const std::string& key) const;

private:
    [[noreturn]] void fail(const std::string& key, const std::string& what) const;
    const std::vector<std::string>& values(const std::string& key) const;

    std::string                                     path_;
    std::string                                     folder_;
    std::map<std::string, std::vector<std::string>> records_;
};

// Words against the PRBS7 that the source sends, rx_word[0] oldest. Each word
// of a run must be the next 16 bits after the one before; the first word of a
// run may start anywhere in the sequence.
class WordCheck {
public:
    WordCheck();
    void restart() { expected_ = -1; }
    bool check(uint16_t word);

    long words   = 0;
    long wrong   = 0;
    long slipped = 0;   // wrong words that are the sequence at another phase

private:
    static constexpr int kPeriod = 127;

    std::array<uint16_t, kPeriod> window_{};
    std::array<int, 65536>        phase_of_{};
    int                           expected_ = -1;
};

// The logic as the lane drives it, with the reference that it sees held low
// on request and a count of the rclk edges and vwin changes it was given.
class LogicProbe : public Logic {
public:
    explicit LogicProbe(std::unique_ptr<Logic> inner) : inner_(std::move(inner)) {}
    void eval(const LogicInputs& in, LogicOutputs& out) override;

    // the hold starts at the next evaluation with ref_clk low
    void hold_reference(bool hold);
    bool reference_held() const { return held_; }
    long rclk_rises() const { return rclk_rises_; }
    long window_changes() const { return window_changes_; }

private:
    std::unique_ptr<Logic> inner_;
    LogicInputs            last_;
    bool                   hold_           = false;
    bool                   held_           = false;
    long                   rclk_rises_     = 0;
    long                   window_changes_ = 0;
};

// Runs the case and prints each check; returns the number that failed.
int run_case(const CaseFile& c, const LogicFactory& factory, Report& report);
