#include "blocks.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

namespace amphora {

DcoTable::DcoTable(const Params& params) : params_(params)
{
    for (double weight : params.dac_weights)
        dac_total_ += weight;
    for (int band = 0; band < 32; ++band) {
        if (params.fine_points[band].empty())
            continue;
        const BandRow& row = params.bands[band];
        auto& nodes = nodes_[band];
        nodes = {{0.0, row.f0}, {shaped_code(128), row.f128}, {255.0, row.f255}};
        for (const FinePoint& point : params.fine_points[band])
            nodes.emplace_back(shaped_code(point.code), point.hz);
        std::sort(nodes.begin(), nodes.end());

        // the DAC's current, not its code, orders the points
        for (std::size_t k = 1; k < nodes.size(); ++k)
            if (!(nodes[k].first > nodes[k - 1].first && nodes[k].second > nodes[k - 1].second))
                throw ParamError("band " + std::to_string(band) + " does not rise with the DAC's current between " +
                                 std::to_string(nodes[k - 1].first) + " and " + std::to_string(nodes[k].first) +
                                 " codes of it");
    }
}

// The DAC's measured bit weights give its INL in codes against a straight
// line between codes 0 and 255. The band curve runs through F0, F128 and
// F255 placed at the current that codes 0, 128 and 255 give, and through a
// band's fine points likewise, and is read at the current of the code.
double DcoTable::shaped_code(double code) const
{
    if (code <= 0)
        return code;
    if (code >= 255)
        return code;
    int whole = static_cast<int>(std::floor(code));
    double fraction = code - whole;
    auto dac = [&](int value) {
        double sum = 0.0;
        for (int bit = 0; bit < 8; ++bit)
            if (value & (1 << bit))
                sum += params_.dac_weights[bit];
        return sum / dac_total_ * 255.0;
    };
    double low = dac(whole);
    double high = whole < 255 ? dac(whole + 1) : low;
    return low + fraction * (high - low);
}

// a quadratic through the band row, or straight lines between the nodes of
// a band with fine points, carried on past the ends
double DcoTable::curve(int band, double code) const
{
    const auto& nodes = nodes_[band];
    if (nodes.empty()) {
        const BandRow& row = params_.bands[band];
        const double x0 = 0.0, x1 = shaped_code(128), x2 = 255.0;
        return row.f0 * (code - x1) * (code - x2) / ((x0 - x1) * (x0 - x2))
             + row.f128 * (code - x0) * (code - x2) / ((x1 - x0) * (x1 - x2))
             + row.f255 * (code - x0) * (code - x1) / ((x2 - x0) * (x2 - x1));
    }
    std::size_t k = 1;
    while (k + 1 < nodes.size() && code > nodes[k].first)
        ++k;
    const auto& [x0, f0] = nodes[k - 1];
    const auto& [x1, f1] = nodes[k];
    return f0 + (f1 - f0) * (code - x0) / (x1 - x0);
}

double DcoTable::frequency(int band, double code) const
{
    return curve(band, shaped_code(code));
}

double DcoTable::gain(int band, double code) const
{
    return curve(band, code + 0.5) - curve(band, code - 0.5);
}

double DcoTable::code_for(int band, double hz) const
{
    double low = -64.0, high = 320.0;
    for (int i = 0; i < 60; ++i) {
        double middle = 0.5 * (low + high);
        if (curve(band, middle) < hz)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

int DcoTable::band_nearest_middle(double hz) const
{
    int best = 0;
    double best_distance = std::numeric_limits<double>::max();
    for (int band = 0; band < 32; ++band) {
        double distance = std::fabs(code_for(band, hz) - 127.5);
        if (distance < best_distance) {
            best_distance = distance;
            best = band;
        }
    }
    return best;
}

double HeaderGate::tau() const
{
    return closed_ ? params_.gate_tau_closed_ns * 1e-9 : params_.gate_tau_open_us * 1e-6;
}

// a time constant of zero settles at once
void HeaderGate::settle(double time)
{
    double elapsed = time - time_;
    if (elapsed > 0) {
        double constant = tau();
        mv_ = constant > 0 ? mv_ * std::exp(-elapsed / constant) : 0.0;
        time_ = time;
    }
}

void HeaderGate::set_bypass(double time, bool closed)
{
    settle(time);
    closed_ = closed;
}

void HeaderGate::release(double time)
{
    settle(time);
    mv_ = params_.gate_kick_mv;
}

// the gate takes back its share of the step at once through the header's gate-drain capacitance
void HeaderGate::fine_step(double time, double step_hz)
{
    settle(time);
    if (params_.gate_coupling != 0)
        mv_ -= params_.gate_coupling * step_hz / params_.gate_hz_per_mv;
}

void HeaderGate::move(double time, double mv)
{
    settle(time);
    mv_ += mv;
}

std::uint32_t tdc_code(const std::deque<Edge>& history, bool level_before, double sample_time, double step)
{
    std::uint32_t code = 0;
    for (int tap = 0; tap < 32; ++tap) {
        double seen = sample_time - tap * step;
        bool level = level_before;
        for (const Edge& edge : history) {
            if (edge.time > seen)
                break;
            level = edge.level;
        }
        if (level)
            code |= 1u << tap;
    }
    return code;
}

// White FM from the 1/f^2 level, flicker FM as a sum of first-order
// processes spaced two a decade, which gives a 1/f spectrum within about
// 0.5 dB between the outer poles.
PhaseNoise::PhaseNoise(double dbc_1mhz, double flicker_corner_hz, double carrier_hz, std::uint64_t seed)
    : random_(seed)
{
    double level = std::pow(10.0, dbc_1mhz / 10.0) * 1e12 / (carrier_hz * carrier_hz);
    white_level_ = level;
    if (flicker_corner_hz > 0) {
        const double ratio = std::sqrt(10.0);
        const double sigma = std::sqrt(2.0 * level * flicker_corner_hz * std::log(ratio));
        for (double corner = 100.0; corner < 0.05 * carrier_hz; corner *= ratio)
            poles_.push_back({1.0 / (2.0 * M_PI * corner), sigma, sigma * normal_(random_)});
    }
}

double PhaseNoise::next(double period)
{
    double value = std::sqrt(white_level_ / period) * normal_(random_);
    for (Pole& pole : poles_) {
        double decay = std::exp(-period / pole.tau);
        pole.state = pole.state * decay + pole.sigma * std::sqrt(1.0 - decay * decay) * normal_(random_);
        value += pole.state;
    }
    return value;
}

}
