// ==============================================================================
// standin_logic.h  -  small training sequencer for the harness tests
// ==============================================================================
#pragma once

#include <cstdlib>

#include "../logic.h"

// Band search, FLL, handover and lock check on fixed windows, and idle and
// wake with no refresh. It stands in for incleva_logic so that the harness
// can be tested without Verilator.
class StandinLogic : public Logic {
public:
    void eval(const LogicInputs& in, LogicOutputs& out) override {
        if (in.fbclk && !fbclk_)
            ++fb_count_;
        fbclk_ = in.fbclk;

        bool rising = in.ref_clk && !ref_clk_;
        ref_clk_    = in.ref_clk;
        if (!in.rst_n) {
            *this = StandinLogic();
            out   = LogicOutputs();
            return;
        }
        if (!rising)
            return;

        if (in.psel && in.penable && in.pwrite && in.paddr == reg::kAddrCtrl)
            idle_ = in.pwdata & reg::kCtrlIdle;
        out.pready = true;
        out.prdata = 0;
        step(out);
    }

private:
    enum class State { Park, Search, Fll, Handover, Check, Locked, Idle, Wake };

    // ref_clk cycles since the state or window began
    void enter(State state) {
        state_  = state;
        cycles_ = 0;
        fb_start_ = fb_count_;
    }
    long window() const { return fb_count_ - fb_start_; }

    void step(LogicOutputs& out) {
        ++cycles_;
        out.fll_up = out.fll_dn = false;
        if (idle_ && state_ != State::Idle) {
            out.lock = out.rx_valid = out.cp_en = out.en = false;
            enter(State::Idle);
            return;
        }
        switch (state_) {
        case State::Park:
            out.en = out.park = true;
            out.band          = 8;
            if (cycles_ == 64) {
                bit_ = 3;
                out.band = 1 << bit_;
                enter(State::Search);
            }
            break;
        case State::Search:
            if (cycles_ == 16)
                fb_start_ = fb_count_;
            if (cycles_ == 16 + 128) {
                if (window() > 256)
                    out.band &= ~(1 << bit_);
                if (bit_ == 0) {
                    out.park = false;
                    out.sel = out.cp_en = true;
                    enter(State::Fll);
                } else {
                    --bit_;
                    out.band |= 1 << bit_;
                    enter(State::Search);
                }
            }
            break;
        case State::Fll:
            if (burst_ > 0) {
                --burst_;
                (up_ ? out.fll_up : out.fll_dn) = true;
                fb_start_ = fb_count_;
                cycles_   = 0;
            } else if (cycles_ == 256) {
                long error = window() - 512;
                if (std::labs(error) <= 1) {
                    out.sel = false;
                    enter(State::Handover);
                } else {
                    up_    = error < 0;
                    burst_ = std::labs(error) * 5;
                }
                cycles_   = 0;
                fb_start_ = fb_count_;
            }
            break;
        case State::Handover:
            if (cycles_ == 78)
                enter(State::Check);
            break;
        case State::Check:
            if (cycles_ == 1024) {
                if (std::labs(window() - 2048) <= 2) {
                    out.lock = out.rx_valid = true;
                    enter(State::Locked);
                } else {
                    enter(State::Check);
                }
            }
            break;
        case State::Locked:
            break;
        case State::Idle:
            if (!idle_) {
                out.en = true;
                enter(State::Wake);
            }
            break;
        case State::Wake:
            if (cycles_ == 24)
                out.cp_en = true;
            if (cycles_ == 64) {
                out.lock = out.rx_valid = true;
                enter(State::Locked);
            }
            break;
        }
    }

    State state_    = State::Park;
    long  cycles_   = 0;
    long  fb_count_ = 0;
    long  fb_start_ = 0;
    int   bit_      = 3;
    long  burst_    = 0;
    bool  up_       = false;
    bool  idle_     = false;
    bool  fbclk_    = false;
    bool  ref_clk_  = false;
};
