#pragma once

#include "params.hpp"

#include <array>
#include <cstdint>
#include <deque>
#include <random>
#include <utility>
#include <vector>

namespace amphora {

class DcoTable {
public:
    explicit DcoTable(const Params& params);

    // frequency at nominal temperature and supply
    double frequency(int band, double code) const;
    // slope of the band's curve over one code of the DAC's current, and the code that the curve puts at hz,
    // both in the DAC's current counted in codes
    double gain(int band, double code) const;
    double code_for(int band, double hz) const;
    int band_nearest_middle(double hz) const;

    // the DAC's current at a fine code, in codes of its whole range
    double shaped_code(double code) const;

private:
    double curve(int band, double code) const;

    const Params& params_;
    double dac_total_ = 0.0;
    // each band's curve as (current in codes, Hz), where it has fine points
    std::array<std::vector<std::pair<double, double>>, 32> nodes_{};
};

// The header gate in mV from its running value, relaxing as dv/dt = -v / tau
// with tau set by the bypass, and moving the ring by gate_hz_per_mv.
class HeaderGate {
public:
    explicit HeaderGate(const Params& params) : params_(params) {}

    void settle(double time);
    void set_bypass(double time, bool closed);
    // park's release, a fine step of step_hz as the band table gives it, and an offset put on from outside
    void release(double time);
    void fine_step(double time, double step_hz);
    void move(double time, double mv);

    double mv() const { return mv_; }
    double shift_hz() const { return params_.gate_hz_per_mv * mv_; }
    double tau() const;

private:
    const Params& params_;
    double mv_ = 0.0;
    double time_ = 0.0;
    bool closed_ = true;
};

struct Edge {
    double time;
    bool level;
};

// Tap i holds the chain input as it was i steps before the sample. The chain
// input is ckv gated by the window, so every edge in history already carries
// the window's effect.
std::uint32_t tdc_code(const std::deque<Edge>& history, bool level_before, double sample_time, double step);

class PhaseNoise {
public:
    PhaseNoise(double dbc_1mhz, double flicker_corner_hz, double carrier_hz, std::uint64_t seed);

    // fractional frequency error averaged over the next cycle of length period
    double next(double period);

private:
    struct Pole {
        double tau;
        double sigma;
        double state;
    };

    double white_level_ = 0.0;
    std::vector<Pole> poles_;
    std::mt19937_64 random_;
    std::normal_distribution<double> normal_{0.0, 1.0};
};

}
