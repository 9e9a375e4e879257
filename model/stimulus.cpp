// ==============================================================================
// stimulus.cpp  -  reference, data and aggressor sources of the lane
// ==============================================================================
#include "stimulus.h"

#include <cmath>
#include <stdexcept>
#include <string>

namespace {

uint64_t splitmix(uint64_t& x) {
    uint64_t z = (x += 0x9E3779B97F4A7C15ull);
    z          = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ull;
    z          = (z ^ (z >> 27)) * 0x94D049BB133111EBull;
    return z ^ (z >> 31);
}

uint64_t rotl(uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }

}  // namespace

double Stimulus::ripple_v(double t) const { return ripple_v_pp / 2 * std::sin(2 * M_PI * ripple_hz * t); }

// ------------------------------------------------------------------------------
// Random numbers
// ------------------------------------------------------------------------------

Rng::Rng(uint64_t seed) {
    for (uint64_t& word : state_)
        word = splitmix(seed);
}

uint64_t Rng::next() {
    uint64_t result = rotl(state_[1] * 5, 7) * 9;
    uint64_t t      = state_[1] << 17;
    state_[2] ^= state_[0];
    state_[3] ^= state_[1];
    state_[1] ^= state_[2];
    state_[0] ^= state_[3];
    state_[2] ^= t;
    state_[3] = rotl(state_[3], 45);
    return result;
}

double Rng::uniform() { return static_cast<double>(next() >> 11) * 0x1.0p-53; }

double Rng::gaussian() {
    if (spare_ready_) {
        spare_ready_ = false;
        return spare_;
    }
    double radius = std::sqrt(-2.0 * std::log(1.0 - uniform()));
    double angle  = 2.0 * M_PI * uniform();
    spare_        = radius * std::sin(angle);
    spare_ready_  = true;
    return radius * std::cos(angle);
}

// ------------------------------------------------------------------------------
// PRBS
// ------------------------------------------------------------------------------

Prbs::Prbs(int order, uint64_t seed) {
    switch (order) {
    case 7:  tap_a_ = 7;  tap_b_ = 6;  break;
    case 9:  tap_a_ = 9;  tap_b_ = 5;  break;
    case 31: tap_a_ = 31; tap_b_ = 28; break;
    default: throw std::invalid_argument("no PRBS" + std::to_string(order) + " polynomial");
    }
    mask_  = (uint64_t{1} << order) - 1;
    state_ = seed ? (seed & mask_) : mask_;
    if (state_ == 0)
        throw std::invalid_argument("an all-zero LFSR state never leaves zero");
}

int Prbs::next() {
    uint64_t bit = ((state_ >> (tap_a_ - 1)) ^ (state_ >> (tap_b_ - 1))) & 1;
    state_       = ((state_ << 1) | bit) & mask_;
    return static_cast<int>(bit);
}

// ------------------------------------------------------------------------------
// Bit streams
// ------------------------------------------------------------------------------

BitStream::BitStream(double origin_s, double ui_s)
    : levels_(kRing), edges_(kRing), origin_s_(origin_s), ui_s_(ui_s) {}

long BitStream::index_at(double t) const {
    return static_cast<long>(std::floor((t - origin_s_) / ui_s_));
}

void BitStream::extend(long k) {
    if (k <= generated_)
        return;
    // after a long idle nothing behind the ring is wanted again
    if (k - generated_ > kRing / 2)
        generated_ = k - kRing / 4;
    while (generated_ < k) {
        ++generated_;
        long   slot     = generated_ & (kRing - 1);
        double nominal  = nominal_s(generated_);
        levels_[slot]   = draw_level(generated_) ? 1 : -1;
        edges_[slot]    = nominal + draw_offset_s(generated_, nominal);
    }
}

int BitStream::level(long k) {
    if (k < 0)
        return 0;
    extend(k);
    if (k <= generated_ - kRing)
        throw std::logic_error("bit " + std::to_string(k) + " has left the ring");
    return levels_[k & (kRing - 1)];
}

double BitStream::edge_s(long k) {
    level(k);
    return edges_[k & (kRing - 1)];
}

void BitPattern::set(long first, std::vector<int> bits) {
    first_ = first;
    bits_  = std::move(bits);
}

// ------------------------------------------------------------------------------
// Victim and aggressor
// ------------------------------------------------------------------------------

VictimStream::VictimStream(const Stimulus& s)
    : BitStream(0.0, s.data_ui_s), prbs_(s.victim_prbs), jitter_(s.seed ^ 0x6A09E667F3BCC908ull), rj_s_rms_(s.rj_s_rms) {}

void VictimStream::set_sinusoid(double amplitude_ui_pp, double freq_hz, double start_s) {
    sj_amplitude_ui_pp_ = amplitude_ui_pp;
    sj_freq_hz_         = freq_hz;
    sj_start_s_         = start_s;
}

void VictimStream::set_pattern(long first, std::vector<int> bits, double shift_s) {
    pattern_.set(first, std::move(bits));
    shift_s_ = shift_s;
}

int VictimStream::draw_level(long k) { return pattern_.holds(k) ? pattern_.bit(k) : prbs_.next(); }

double VictimStream::draw_offset_s(long k, double nominal) {
    double offset = rj_s_rms_ * jitter_.gaussian();
    if (sj_amplitude_ui_pp_ > 0 && nominal >= sj_start_s_)
        offset += sj_amplitude_ui_pp_ / 2 * ui_s() * std::sin(2 * M_PI * sj_freq_hz_ * (nominal - sj_start_s_));
    // a positive start phase moves the data earlier, so the clock samples late
    if (pattern_.started(k))
        offset -= shift_s_;
    return offset;
}

AggressorStream::AggressorStream(double ui_s) : BitStream(kXtalkUi * ui_s, ui_s), prbs_(9, 0x1AB) {}

void AggressorStream::set_pattern(long first, std::vector<int> bits) { pattern_.set(first, std::move(bits)); }

int AggressorStream::draw_level(long k) { return pattern_.holds(k) ? pattern_.bit(k) : prbs_.next(); }
