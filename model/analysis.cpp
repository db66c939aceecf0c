#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace amphora {

Transfer::Transfer(std::vector<double> step_response, double sample_hz, std::size_t settled_from)
    : sample_hz_(sample_hz)
{
    if (step_response.size() < 8)
        throw std::runtime_error("step response has fewer than 8 samples");
    if (settled_from > 0) {
        if (settled_from + 8 > step_response.size())
            throw std::runtime_error("step response too short for its settled part");
        double mean = 0.0;
        for (std::size_t k = settled_from; k < step_response.size(); ++k)
            mean += step_response[k];
        mean /= static_cast<double>(step_response.size() - settled_from);
        step_response.resize(settled_from + 1);
        step_response.back() = mean;
    }
    double previous = 0.0;
    for (double value : step_response) {
        impulse_.push_back(value - previous);
        previous = value;
    }
}

std::complex<double> Transfer::at(double hz) const
{
    std::complex<double> sum = 0.0;
    const double omega = 2.0 * M_PI * hz / sample_hz_;
    for (std::size_t k = 0; k < impulse_.size(); ++k)
        sum += impulse_[k] * std::polar(1.0, -omega * static_cast<double>(k));
    return sum;
}

double Transfer::magnitude_db(double hz) const
{
    return 20.0 * std::log10(std::abs(at(hz)));
}

BandwidthResult bandwidth(const std::function<double(double)>& magnitude_db, double low_hz, double high_hz)
{
    const int points = 4000;
    const double ratio = std::pow(high_hz / low_hz, 1.0 / points);
    double peak = magnitude_db(low_hz);

    // a loop that does not hold the reference's phase within 3 dB at low_hz has no bandwidth above it
    if (!(peak > -3.0)) {
        double highest = -std::numeric_limits<double>::infinity();
        for (int i = 0; i <= points; ++i) {
            double db = magnitude_db(low_hz * std::pow(ratio, i));
            if (std::isfinite(db))
                highest = std::max(highest, db);
        }
        return {0.0, std::max(highest, 0.0)};
    }
    double previous_hz = low_hz;
    double previous_db = peak;
    for (int i = 1; i <= points; ++i) {
        double hz = low_hz * std::pow(ratio, i);
        double db = magnitude_db(hz);
        if (db > peak)
            peak = db;
        if (db <= -3.0) {
            double fraction = (previous_db + 3.0) / (previous_db - db);
            double crossing = previous_hz * std::pow(hz / previous_hz, fraction);
            return {crossing, std::max(peak, 0.0)};
        }
        previous_hz = hz;
        previous_db = db;
    }
    throw std::runtime_error("the response does not fall to -3 dB below " + std::to_string(high_hz / 1e6) + " MHz");
}

// trapezoids on a log grid, 200 points a decade
double integrated_jitter(const std::function<double(double)>& ssb, double low_hz, double high_hz, double carrier_hz)
{
    if (!(low_hz > 0 && high_hz > low_hz))
        throw std::runtime_error("integration limits must satisfy 0 < low < high");
    const int points = static_cast<int>(std::ceil(200.0 * std::log10(high_hz / low_hz)));
    const double ratio = std::pow(high_hz / low_hz, 1.0 / points);
    double area = 0.0;
    double previous_hz = low_hz;
    double previous = ssb(low_hz);
    for (int i = 1; i <= points; ++i) {
        double hz = i == points ? high_hz : low_hz * std::pow(ratio, i);
        double value = ssb(hz);
        area += 0.5 * (value + previous) * (hz - previous_hz);
        previous_hz = hz;
        previous = value;
    }
    return std::sqrt(2.0 * area) / (2.0 * M_PI * carrier_hz);
}

std::vector<NoiseSource> loop_noise(const NoiseInputs& in, const std::function<std::complex<double>(double)>& h,
                                    double floor_hz)
{
    const double high_pass_floor = floor_hz > 0 ? std::norm(1.0 - h(floor_hz)) : 0.0;
    auto high_pass = [h, floor_hz, high_pass_floor](double hz) {
        if (hz < floor_hz)
            return high_pass_floor * std::pow(hz / floor_hz, 4);
        return std::norm(1.0 - h(hz));
    };
    auto low_pass = [h](double hz) { return std::norm(h(hz)); };
    auto oscillator = [](double dbc_1mhz, double corner_hz) {
        double level = std::pow(10.0, dbc_1mhz / 10.0);
        return [level, corner_hz](double hz) { return level * (1e6 / hz) * (1e6 / hz) * (1.0 + corner_hz / hz); };
    };
    auto ring = oscillator(in.ring_dbc_1mhz, in.ring_corner_hz);
    auto mirror = oscillator(in.mirror_dbc_1mhz, in.mirror_corner_hz);

    // the TDC floor of the reference's equation (1) and the receiver's white
    // jitter both land on the reference's phase once a cycle
    const double ratio = in.tdc_step_s * in.carrier_hz;
    const double tdc_floor = std::pow(2.0 * M_PI, 2) / 12.0 * ratio * ratio / in.ref_hz;
    const double refrx_floor = std::pow(2.0 * M_PI * in.carrier_hz * in.refrx_jitter_s, 2) / in.ref_hz;

    // fine code held a whole reference period, a zero-order hold
    auto quantization = [in](double hz) {
        double x = M_PI * hz / in.ref_hz;
        double sinc = x == 0 ? 1.0 : std::sin(x) / x;
        return (in.fine_lsb_hz / hz) * (in.fine_lsb_hz / hz) / 12.0 / in.ref_hz * sinc * sinc;
    };

    return {
        {"ring", [=](double hz) { return ring(hz) * high_pass(hz); }},
        {"mirror", [=](double hz) { return mirror(hz) * high_pass(hz); }},
        {"tdc", [=](double hz) { return tdc_floor * low_pass(hz); }},
        {"quantization", [=](double hz) { return quantization(hz) * high_pass(hz); }},
        {"refrx", [=](double hz) { return refrx_floor * low_pass(hz); }},
    };
}

}
