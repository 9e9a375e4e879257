// ==============================================================================
// stimulus.h  -  reference, data and aggressor sources of the lane
// ==============================================================================
#pragma once

#include <cstdint>
#include <vector>

constexpr double kRefHz   = 78.125e6;
constexpr double kUi      = 800e-12;
constexpr double kXtalkUi = 0.37;      // aggressor bit start after the victim's, in UI

// Random jitter of the data edges, an assumption rather than a measurement:
// the sampling budget allows 0.03 UI of it at 14 sigma, and 14 times this is
// 21 ps, 0.026 UI. Every figure's printed assumptions read it from here.
constexpr double kRandomJitterS = 1.5e-12;

struct Stimulus {
    double   ref_hz      = kRefHz;
    double   data_ui_s   = kUi;
    int      victim_prbs = 7;
    double   rj_s_rms    = kRandomJitterS;
    double   ripple_v_pp = 0.040;
    double   ripple_hz   = 50e6;
    bool     noise       = true;
    uint64_t seed        = 20261219;

    double ripple_v(double t) const;
};

// ------------------------------------------------------------------------------
// Seeded random numbers and PRBS
// ------------------------------------------------------------------------------

class Rng {
public:
    explicit Rng(uint64_t seed);
    double uniform();
    double gaussian();

private:
    uint64_t next();
    uint64_t state_[4];
    bool     spare_ready_ = false;
    double   spare_       = 0;
};

// Fibonacci LFSR x^a + x^b + 1 from all ones, the same sequence as incleva/prbs.py.
class Prbs {
public:
    explicit Prbs(int order, uint64_t seed = 0);
    int next();

private:
    int      tap_a_;
    int      tap_b_;
    uint64_t mask_;
    uint64_t state_;
};

// ------------------------------------------------------------------------------
// Bit streams
// ------------------------------------------------------------------------------

// Bits of one source with the times of their leading edges, kept in a ring.
class BitStream {
public:
    BitStream(double origin_s, double ui_s);
    virtual ~BitStream() = default;

    double ui_s() const { return ui_s_; }
    double nominal_s(long k) const { return origin_s_ + k * ui_s_; }
    long   index_at(double t) const;   // the nominal bit holding time t

    int    level(long k);             // +1 or -1, 0 before the first bit
    double edge_s(long k);
    long   drawn() const { return generated_; }

protected:
    // the level of bit k and its edge's offset from nominal, drawn once in order
    virtual int    draw_level(long k)                   = 0;
    virtual double draw_offset_s(long k, double nominal) = 0;

private:
    void extend(long k);

    static constexpr long kRing = 1 << 14;
    std::vector<int8_t>   levels_;
    std::vector<double>   edges_;
    long                  generated_ = -1;
    double                origin_s_;
    double                ui_s_;
};

// A given pattern that replaces a source's PRBS from one bit on.
class BitPattern {
public:
    void set(long first, std::vector<int> bits);
    bool started(long k) const { return first_ >= 0 && k >= first_; }
    bool holds(long k) const { return started(k) && k - first_ < static_cast<long>(bits_.size()); }
    int  bit(long k) const { return bits_[k - first_]; }

private:
    long             first_ = -1;
    std::vector<int> bits_;
};

// PRBS data with seeded random jitter, optional sinusoidal jitter, and an
// optional given pattern from one bit on, moved by a phase step.
class VictimStream : public BitStream {
public:
    explicit VictimStream(const Stimulus& s);

    void set_sinusoid(double amplitude_ui_pp, double freq_hz, double start_s);
    void set_pattern(long first, std::vector<int> bits, double shift_s);

protected:
    int    draw_level(long k) override;
    double draw_offset_s(long k, double nominal) override;

private:
    Prbs       prbs_;
    Rng        jitter_;
    double     rj_s_rms_;
    double     sj_amplitude_ui_pp_ = 0;
    double     sj_freq_hz_         = 0;
    double     sj_start_s_         = 0;
    BitPattern pattern_;
    double     shift_s_            = 0;
};

class AggressorStream : public BitStream {
public:
    explicit AggressorStream(double ui_s);
    void set_pattern(long first, std::vector<int> bits);

protected:
    int    draw_level(long k) override;
    double draw_offset_s(long, double) override { return 0; }

private:
    Prbs       prbs_;
    BitPattern pattern_;
};
