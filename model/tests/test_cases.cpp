// ==============================================================================
// test_cases.cpp  -  known answers of the case file and word check
// ==============================================================================
#include <cstdio>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "../logic_cases.h"
#include "../stimulus.h"
#include "expect.h"

namespace {

// ------------------------------------------------------------------------------
// Word check
// ------------------------------------------------------------------------------

std::vector<int> prbs7(int count) {
    Prbs             prbs(7);
    std::vector<int> bits(count);
    for (int& bit : bits)
        bit = prbs.next();
    return bits;
}

uint16_t word_at(const std::vector<int>& bits, int first) {
    uint16_t word = 0;
    for (int i = 0; i < 16; ++i)
        word = static_cast<uint16_t>(word | bits[first + i] << i);
    return word;
}

void words_in_order() {
    std::vector<int> bits = prbs7(2000);
    WordCheck        check;
    for (int first = 37; first + 16 <= 1000; first += 16)
        check.check(word_at(bits, first));
    expect(check.words == 60 && check.wrong == 0, "60 words in order from bit 37 pass");

    // the same words with bit 0 taken as the newest are a different sequence
    WordCheck reversed;
    for (int first = 0; first + 16 <= 320; first += 16) {
        uint16_t word = word_at(bits, first), flipped = 0;
        for (int i = 0; i < 16; ++i)
            flipped = static_cast<uint16_t>(flipped | ((word >> i) & 1) << (15 - i));
        reversed.check(flipped);
    }
    expect(reversed.wrong >= 19, "words with rx_word[0] newest fail");
}

void slip_and_error() {
    std::vector<int> bits = prbs7(2000);

    WordCheck dropped;
    dropped.check(word_at(bits, 0));
    dropped.check(word_at(bits, 16));
    dropped.check(word_at(bits, 33));   // one bit lost
    dropped.check(word_at(bits, 49));
    expect(dropped.wrong == 1 && dropped.slipped == 1, "a lost bit is one slipped word, then the new phase holds");

    WordCheck repeated;
    repeated.check(word_at(bits, 100));
    repeated.check(word_at(bits, 115));   // one bit twice
    expect(repeated.wrong == 1 && repeated.slipped == 1, "a repeated bit is one slipped word");

    WordCheck flipped;
    flipped.check(word_at(bits, 0));
    flipped.check(static_cast<uint16_t>(word_at(bits, 16) ^ 0x0100));
    flipped.check(word_at(bits, 32));
    expect(flipped.wrong == 1 && flipped.slipped == 0, "one wrong bit is a wrong word, not a slip");

    WordCheck restarted;
    restarted.check(word_at(bits, 0));
    restarted.restart();
    restarted.check(word_at(bits, 70));
    restarted.check(word_at(bits, 86));
    expect(restarted.wrong == 0, "a new run may start at any phase");

    WordCheck constant;
    constant.check(0x0000);
    constant.check(0xFFFF);
    expect(constant.wrong == 2, "all zeros and all ones are no PRBS7 window");
}

// ------------------------------------------------------------------------------
// Case file
// ------------------------------------------------------------------------------

bool parses(const std::string& text, std::string& message) {
    std::istringstream in(text);
    try {
        CaseFile::parse(in, "folder/x.case");
        return true;
    } catch (const CaseError& error) {
        message = error.what();
        return false;
    }
}

void case_file() {
    const std::string good = "case a\nscenario train   # from reset\nparams p.params\nexpect lock\nwithin_us 50\n";
    std::istringstream in(good);
    CaseFile           c = CaseFile::parse(in, "folder/x.case");
    expect(c.name() == "a" && c.scenario() == "train", "name and scenario");
    expect(c.file("params") == "folder/p.params", "files are taken beside the case file");
    expect(c.number("within_us") == 50, "a number");

    struct Bad {
        std::string text;
        std::string says;
    };
    const std::vector<Bad> bad = {
        {good + "pin_v 1.2\n", "unknown key"},
        {good + "expect lock\n", "given twice"},
        {"case a\nscenario train\nparams p.params\nexpect lock\n", "needs within_us"},
        {"case a\nscenario warm\nparams p.params\n", "unknown scenario"},
        {"scenario train\nparams p.params\nexpect lock\nwithin_us 50\n", "no case"},
        {"case a\nscenario train\nparams\nexpect lock\nwithin_us 50\n", "no value"},
    };
    for (const Bad& b : bad) {
        std::string message;
        expect(!parses(b.text, message) && message.find(b.says) != std::string::npos,
               "refused with '" + b.says + "': " + message);
    }

    std::istringstream garbled("case a\nscenario train\nparams p.params\nexpect lock\nwithin_us 5O\n");
    CaseFile           g = CaseFile::parse(garbled, "x.case");
    bool               refused = false;
    try {
        g.number("within_us");
    } catch (const CaseError&) {
        refused = true;
    }
    expect(refused, "a garbled number is refused when read");
}

// ------------------------------------------------------------------------------
// Probe between the lane and the logic
// ------------------------------------------------------------------------------

// remembers what it was given and counts its reference rises
class Recorder : public Logic {
public:
    void eval(const LogicInputs& in, LogicOutputs&) override {
        if (in.ref_clk && !last.ref_clk)
            ++ref_rises;
        last = in;
    }
    LogicInputs last;
    long        ref_rises = 0;
};

void probe() {
    auto         owned    = std::make_unique<Recorder>();
    Recorder&    recorder = *owned;
    LogicProbe   probe(std::move(owned));
    LogicInputs  in;
    LogicOutputs out;

    // ten reference cycles with rclk at twice the rate, the hold asked for at a rise
    for (int half = 0; half < 40; ++half) {
        in.rclk = !in.rclk;
        if (half % 2 == 0)
            in.ref_clk = !in.ref_clk;
        if (half == 20)
            probe.hold_reference(true);
        probe.eval(in, out);
    }
    expect(recorder.ref_rises == 6, "the hold starts at the next fall: 6 rises, got " + std::to_string(recorder.ref_rises));
    expect(probe.reference_held() && !recorder.last.ref_clk, "the reference stays low while held");
    expect(probe.rclk_rises() == 20, "20 rclk rises counted, got " + std::to_string(probe.rclk_rises()));

    probe.hold_reference(false);
    in.ref_clk = true;
    probe.eval(in, out);
    expect(!probe.reference_held() && recorder.last.ref_clk && recorder.ref_rises == 7, "released at once");

    in.vhigh = true;
    probe.eval(in, out);
    in.vhigh = false;
    in.vlow  = true;
    probe.eval(in, out);
    expect(probe.window_changes() == 3, "vhigh up, down and vlow up are 3 changes, got " +
                                            std::to_string(probe.window_changes()));
}

}  // namespace

int main() {
    words_in_order();
    slip_and_error();
    case_file();
    probe();
    return summary();
}
