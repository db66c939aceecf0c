#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace amphora {

// One file a run, one `key value...` line each, `#` starts a comment.
//
//   corner NAME
//   ref_hz HZ
//   band B F0 F128 F255            32 lines, Hz at fine codes 0, 128 and 255
//   fine_point B CODE HZ           optional, Hz at a further fine code of band B, 1 to 254
//   dac_weight K HZ                8 lines, fine bit K at the band nearest 1.0 GHz
//   tempco_ppm_per_c X
//   pushing_pct_per_v X
//   carry_kick_ps X                ckv edge shift when fine bit 7 toggles (positive is later)
//   tdc_step_ps X
//   duty X                         ckv high time over its period
//   retimer_delay_ps X             ckv fall to ckr
//   dac_settle_ps X                ckr to where the ckv phase lines before and after a code change meet,
//                                  the pure delay of the new fine code in the ring
//   ring_pn_dbc_1mhz X             open-loop phase noise at 1 MHz offset, ring devices
//   ring_flicker_corner_hz X       1/f^3 corner of the same
//   mirror_pn_dbc_1mhz X           header and bias mirror, after the header filter
//   mirror_flicker_corner_hz X
//   refrx_jitter_fs X              rms edge jitter of fref
//   temp_c X                       the corner's temperature
//   gate_tau_closed_ns X           header gate's time constant through the closed bypass
//   gate_tau_open_us X             the same through the filter resistor, bypass open
//   gate_kick_mv X                 gate offset from its running value at park's release
//   gate_hz_per_mv X               DCO frequency change for a gate offset of 1 mV
//   gate_coupling X                share of each fine step that the gate takes back at once through the
//                                  header's gate-drain capacitance, relaxing with the gate's time constant;
//                                  negative where the first response is larger than the settled one
struct BandRow {
    double f0 = 0.0;
    double f128 = 0.0;
    double f255 = 0.0;
};

struct FinePoint {
    int code = 0;
    double hz = 0.0;
};

struct Params {
    std::string corner;
    double ref_hz = 0.0;
    std::array<BandRow, 32> bands{};
    // sorted by code
    std::array<std::vector<FinePoint>, 32> fine_points{};
    std::array<double, 8> dac_weights{};
    double tempco_ppm_per_c = 0.0;
    double pushing_pct_per_v = 0.0;
    double carry_kick_ps = 0.0;
    double tdc_step_ps = 0.0;
    double duty = 0.0;
    double retimer_delay_ps = 0.0;
    double dac_settle_ps = 0.0;
    double ring_pn_dbc_1mhz = 0.0;
    double ring_flicker_corner_hz = 0.0;
    double mirror_pn_dbc_1mhz = 0.0;
    double mirror_flicker_corner_hz = 0.0;
    double refrx_jitter_fs = 0.0;
    double temp_c = 0.0;
    double gate_tau_closed_ns = 0.0;
    double gate_tau_open_us = 0.0;
    double gate_kick_mv = 0.0;
    double gate_hz_per_mv = 0.0;
    double gate_coupling = 0.0;
};

class ParamError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

Params parse_params(const std::string& text, const std::string& source);
Params read_params(const std::string& path);

}
