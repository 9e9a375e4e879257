// ==============================================================================
// lane_model.h  -  bit-by-bit lane around the logic
// ==============================================================================
#pragma once

#include <deque>
#include <functional>
#include <memory>
#include <optional>
#include <vector>

#include "blocks.h"
#include "logic.h"
#include "params.h"
#include "stimulus.h"

struct ErrorCount {
    long compared = 0;
    long errors   = 0;
    long slips    = 0;
};

class LaneModel {
public:
    LaneModel(const Params& p, std::unique_ptr<Logic> logic, const Stimulus& s);

    // time
    double now_s() const { return now_s_; }
    void   run_for(double seconds);
    bool   run_until(const std::function<bool()>& done, double timeout_s);

    // stimulus and bus
    void     reset(double hold_s);
    void     apb_write(uint8_t address, uint32_t data);
    uint32_t apb_read(uint8_t address);
    void     set_sinusoid(double amplitude_ui_pp, double freq_hz);
    long     set_pattern(const std::vector<int>& victim, const std::vector<int>& aggressor, double shift_ui);

    // observation
    const LogicOutputs& outputs() const { return out_; }
    double              vctrl_v() const { return filter_.vctrl_v(); }
    double              vc1_v() const { return filter_.vc1_v(); }
    double              release_s() const { return release_s_; }
    double              lock_rise_s() const { return lock_rise_s_; }
    long                lock_falls() const { return lock_falls_; }
    long                bits() const { return bits_; }
    double              ui_s() const { return victim_.ui_s(); }
    VictimStream&       victim() { return victim_; }
    AggressorStream&    aggressor() { return aggressor_; }
    const FrontEnd&     front_end() const { return front_; }

    void       start_count();
    ErrorCount count() const { return count_; }
    void       stop_count() { counting_ = false; }

    // detector clock crossings, and each data phase that reached the pump
    std::function<void(double)> on_clock;
    std::function<void(double)> on_phase;

    // logic bench hooks: outputs after every evaluation, a ring frequency that
    // replaces the table and the ripple, and vctrl held with C1 at one voltage
    std::function<void(const LogicOutputs&)>                  on_outputs;
    std::function<double(int band, double vctrl_v, double t)> ring_hz_at;
    std::optional<double>                                     vctrl_pin_v;

private:
    void   event(double limit_s);
    void   integrate(LoopFilter& filter, double dt_s) const;
    void   limit(LoopFilter& filter) const;
    double ring_hz(const LoopFilter& filter, double t) const;
    void   ring_half();
    void   clock_crossing(double c);
    void   detect(double c, bool pump_on);
    void   ref_edge();
    void   eval();
    void   apply_outputs();
    void   start_ring();

    const Params&          p_;
    std::unique_ptr<Logic> logic_;
    Stimulus               stimulus_;
    FrontEnd               front_;
    DetectorPump           pump_;
    Vco                    vco_;
    LoopFilter             filter_;
    Vwin                   vwin_;
    VictimStream           victim_;
    AggressorStream        aggressor_;
    Rng                    noise_;

    LogicInputs  in_;
    LogicOutputs out_;

    double now_s_        = 0;
    double ref_origin_s_ = 0;
    long   ref_edges_    = 0;
    double next_ref_s_;

    bool   ring_on_      = false;
    double ring_phase_   = 0;   // of the current half cycle, 0 to 1
    long   ring_halves_  = 0;
    int    fb_halves_    = 0;
    long   crossings_    = 0;
    uint8_t word_        = 0;

    bool               have_crossing_ = false;
    double             last_crossing_s_ = 0;
    long               next_edge_       = 0;
    std::deque<double> pending_;

    struct Transfer {
        bool     write;
        uint8_t  address;
        uint32_t data;
    };
    std::deque<Transfer> transfers_;
    int                  apb_phase_ = 0;   // 0 idle, 1 setup, 2 access
    long                 apb_completed_ = 0;
    uint32_t             apb_read_      = 0;

    bool   locked_      = false;
    double release_s_   = -1;
    double lock_rise_s_ = -1;
    long   lock_falls_  = 0;
    long   bits_        = 0;

    bool       counting_  = false;
    long       last_bit_  = -1;
    ErrorCount count_;
};
