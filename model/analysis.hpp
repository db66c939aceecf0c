#pragma once

#include <complex>
#include <functional>
#include <string>
#include <vector>

namespace amphora {

// Closed-loop phase transfer from a step response sampled once a reference
// period. Samples from settled_from on are replaced by their mean, because
// the quantizers leave a small wander there that is not part of the loop's
// response and would otherwise dominate |H| below 1 MHz.
class Transfer {
public:
    Transfer(std::vector<double> step_response, double sample_hz, std::size_t settled_from = 0);

    std::complex<double> at(double hz) const;
    double magnitude_db(double hz) const;

private:
    std::vector<double> impulse_;
    double sample_hz_;
};

struct BandwidthResult {
    double bandwidth_hz;
    double peaking_db;
};

// -3 dB bandwidth and peaking of |H| between low_hz and high_hz; throws when
// the response never falls to -3 dB inside that span. A response already at
// or below -3 dB at low_hz, which a loop that does not track gives, has a
// bandwidth of zero and the peaking of its highest point.
BandwidthResult bandwidth(const std::function<double(double)>& magnitude_db, double low_hz, double high_hz);

// rms jitter in seconds of a single-sideband phase noise L(f) (linear, 1/Hz)
// integrated from low_hz to high_hz at a carrier of carrier_hz
double integrated_jitter(const std::function<double(double)>& ssb, double low_hz, double high_hz, double carrier_hz);

struct NoiseInputs {
    double carrier_hz;
    double ref_hz;
    double ring_dbc_1mhz;
    double ring_corner_hz;
    double mirror_dbc_1mhz;
    double mirror_corner_hz;
    double tdc_step_s;
    double fine_lsb_hz;
    double refrx_jitter_s;
};

struct NoiseSource {
    std::string name;
    std::function<double(double)> ssb;
};

// Every source as seen at the output of the closed loop with transfer h.
// Below floor_hz the high-pass |1 - H|^2 is continued at 40 dB a decade from
// its value there, as a type-II loop gives, because a measured H leaves a
// residual of about 1% that would otherwise set a floor under it.
std::vector<NoiseSource> loop_noise(const NoiseInputs& inputs, const std::function<std::complex<double>(double)>& h,
                                    double floor_hz = 0.0);

}
