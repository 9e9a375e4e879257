// ==============================================================================
// blocks.h  -  analog blocks of the lane as measured equations
// ==============================================================================
#pragma once

#include <optional>
#include <vector>

#include "params.h"

class BitStream;

constexpr double kPulseUi = 800e-12;   // bit width of the measured pulse responses

// ------------------------------------------------------------------------------
// Front end: channel, pads, termination and CTLE to the latch input
// ------------------------------------------------------------------------------

// Step response of a -1 to +1 edge, halved: h(t) = sum_m pulse(t - m * 800 ps), so a
// bit stream of edges at t_k sums to sum_k (b_k - b_k-1) h(t - t_k) at any data rate.
class StepResponse {
public:
    StepResponse(const std::vector<double>& pulse_v, double step_s);
    double operator()(double t) const;
    double settled_v() const { return settled_v_; }
    double length_s() const { return length_s_; }
    double half_rise_s() const;   // first time h reaches half its peak

private:
    std::vector<double> h_v_;
    double              step_s_;
    double              length_s_;
    double              settled_v_;
};

class FrontEnd {
public:
    explicit FrontEnd(const Params& p);

    // limit_v * tanh((sum b_k pulse + sum a_k xtalk) / limit_v) + noise
    double linear_v(BitStream& victim, BitStream& aggressor, double t) const;
    double front_end_v(BitStream& victim, BitStream& aggressor, double t, double noise_v) const;

    struct Crossing {
        double time_s;
        double slope_v_per_s;
    };
    // zero crossing of the latch input for victim edge k, if the waveform makes one
    std::optional<Crossing> crossing(BitStream& victim, BitStream& aggressor, long k) const;

    double delay_s() const { return delay_s_; }

private:
    // the edges that can move the latch input between two times, so that a
    // crossing search reads the bit streams once
    struct Terms {
        double              settled_v = 0;
        std::vector<double> step;
        std::vector<double> edge_s;
    };
    void   gather(BitStream& bits, const StepResponse& response, double first_s, double last_s, Terms& terms) const;
    double evaluate(const Terms& terms, const StepResponse& response, double t) const;
    double window_v(double t) const;

    mutable Terms victim_terms_;
    mutable Terms aggressor_terms_;

    StepResponse victim_;
    StepResponse aggressor_;
    double       limit_v_;
    double       delay_s_;
};

// ------------------------------------------------------------------------------
// Detector and pump, FLL legs, loop filter
// ------------------------------------------------------------------------------

// Net pump charge into vctrl per data transition against data phase, from bench
// pdgain; held at its end values outside the sweep.
class DetectorPump {
public:
    explicit DetectorPump(const Params& p) : curve_(p.pd_charge) {}
    double charge_c(double phase_ui) const;

private:
    std::vector<PdPoint> curve_;
};

double fll_legs_a(const Params& p, bool fll_up, bool fll_dn);
double idle_droop_a(const Params& p);

// Series R with C1 from vctrl, C2 from vctrl to ground.
class LoopFilter {
public:
    LoopFilter(double r_ohm, double c1_f, double c2_f);

    void step(double dt_s, double i_a);          // exact for a constant current
    void inject(double q_c);                      // charge into vctrl at once
    void park(double dt_s, double vpark_v);       // vctrl held, C1 charging through R
    void clamp(double low_v, double high_v);

    double vctrl_v() const { return vctrl_v_; }
    double vc1_v() const { return vc1_v_; }
    double tau_s() const { return tau_s_; }

private:
    double r_ohm_;
    double c1_f_;
    double c2_f_;
    double tau_s_;
    double vctrl_v_ = 0;
    double vc1_v_   = 0;
};

// ------------------------------------------------------------------------------
// VCO and window monitor
// ------------------------------------------------------------------------------

// f(band, vctrl) by interpolation of each band's own measured curve, held at
// its ends, with that band's own pushing.
class Vco {
public:
    explicit Vco(const Params& p);

    double freq_hz(int band, double vctrl_v) const;
    double freq_hz(int band, double vctrl_v, double supply_delta_v) const;
    double pushing_pct_per_100mv(int band) const;
    double kvco_hz_per_v(int band, double vctrl_v) const;

private:
    struct Curve {
        std::vector<double> vctrl_v;
        std::vector<double> freq_hz;
    };
    static double interpolate(const Curve& curve, double vctrl_v);

    Curve  curves_[kBands];
    double pushing_[kBands];
};

class Vwin {
public:
    explicit Vwin(const Params& p);
    void update(double vctrl_v, bool en);
    bool vlow() const { return vlow_; }
    bool vhigh() const { return vhigh_; }

private:
    double low_assert_v_;
    double low_release_v_;
    double high_assert_v_;
    double high_release_v_;
    bool   vlow_  = false;
    bool   vhigh_ = false;
};
