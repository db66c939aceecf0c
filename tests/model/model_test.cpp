#include "analysis.hpp"
#include "blocks.hpp"
#include "params.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <functional>
#include <limits>
#include <string>

using namespace amphora;

namespace {

int passed = 0;
int failed = 0;
std::string cases;

void check(bool condition, const std::string& what)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void near(double value, double expected, double tolerance, const std::string& what)
{
    check(std::fabs(value - expected) <= tolerance,
          what + ": got " + std::to_string(value) + ", expected " + std::to_string(expected));
}

// the error text of a parse that must fail, or an empty string if it passed
std::string parse_error(const std::string& name)
{
    try {
        read_params(cases + "/" + name);
    } catch (const ParamError& error) {
        return error.what();
    }
    return "";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

void parser_tests()
{
    Params params = read_params(cases + "/tt.params");
    check(params.corner == "tt", "corner name read");
    near(params.ref_hz, 100e6, 0, "ref_hz");
    near(params.tdc_step_ps, 42.7, 1e-12, "tdc_step_ps");
    near(params.duty, 0.38, 1e-12, "duty");
    near(params.carry_kick_ps, -78, 1e-12, "carry_kick_ps keeps its sign");
    near(params.bands[31].f0, 4.460000e8, 1e3, "band 31 F0, the slowest");
    near(params.bands[0].f255, 1.537e9, 1e4, "band 0 F255, the fastest");
    check(params.bands[7].f0 < params.bands[7].f128 && params.bands[7].f128 < params.bands[7].f255, "band 7 rises");
    near(params.dac_weights[7] / params.dac_weights[0], 128.0, 1e-4, "dac weight 7 over weight 0");

    std::string error = parse_error("missing_key.params");
    check(contains(error, "missing key") && contains(error, "tdc_step_ps"), "missing key named: " + error);
    error = parse_error("garbled.params");
    check(contains(error, "garbled.params:57") && contains(error, "0.38x"), "garbled value names its line: " + error);
    error = parse_error("garbled_band.params");
    check(contains(error, "garbled_band.params:17") && contains(error, "band"), "garbled band names its line: " + error);
    error = parse_error("unknown_key.params");
    check(contains(error, "unknown key 'tdc_stepps'"), "unknown key named: " + error);
    near(params.gate_tau_closed_ns, 49.4, 1e-12, "gate_tau_closed_ns");
    near(params.gate_hz_per_mv, -5.4e6, 1e-3, "gate_hz_per_mv keeps its sign");
    near(params.temp_c, 27, 0, "temp_c");
    error = parse_error("missing_gate.params");
    check(contains(error, "missing key") && contains(error, "gate_tau_open_us"), "missing gate key named: " + error);
    error = parse_error("garbled_gate.params");
    check(contains(error, "garbled_gate.params:77") && contains(error, "0.05x"), "garbled gate value names its line: " + error);
    error = parse_error("absent.params");
    check(contains(error, "cannot open"), "absent file fails: " + error);
}

void tdc_tests()
{
    const double step = 42.7e-12;
    const double t = 100e-9;

    // one rise 5.5 steps before the sample: taps 0 to 5 see it high
    std::deque<Edge> rise{{t - 5.5 * step, true}};
    check(tdc_code(rise, false, t, step) == 0x3Fu, "rise at 5.5 steps gives 0x3f");
    check(tdc_code(rise, false, t, 2 * step) == 0x7u, "doubled step gives 0x7");

    // a fall 3.5 steps back after a rise 20.5 steps back
    std::deque<Edge> both{{t - 20.5 * step, true}, {t - 3.5 * step, false}};
    check(tdc_code(both, false, t, step) == 0x001FFFF0u, "rise at 20.5 and fall at 3.5 give 0x001ffff0");

    // the same instants with the edges swapped give the complement
    std::deque<Edge> swapped{{t - 20.5 * step, false}, {t - 3.5 * step, true}};
    check(tdc_code(swapped, true, t, step) == 0xFFE0000Fu, "swapped edges give 0xffe0000f");

    // an edge after the sample is not seen
    std::deque<Edge> late{{t + 0.1 * step, true}};
    check(tdc_code(late, false, t, step) == 0u, "an edge after fref is not seen");
}

void jitter_tests()
{
    // flat -100 dBc/Hz from 10 kHz to 50 MHz at 1 GHz: sqrt(2 L df) / (2 pi f)
    auto flat = [](double) { return 1e-10; };
    double expected = std::sqrt(2.0 * 1e-10 * (50e6 - 10e3)) / (2.0 * M_PI * 1e9);
    near(integrated_jitter(flat, 10e3, 50e6, 1e9) / expected, 1.0, 1e-6, "flat spectrum");

    // 1/f^2 from -100 dBc/Hz at 1 MHz: the area is A (1/f1 - 1/f2)
    auto slope = [](double hz) { return 1e-10 * 1e12 / (hz * hz); };
    expected = std::sqrt(2.0 * 1e2 * (1.0 / 10e3 - 1.0 / 50e6)) / (2.0 * M_PI * 1e9);
    near(integrated_jitter(slope, 10e3, 50e6, 1e9) / expected, 1.0, 2e-3, "1/f^2 spectrum");

    // the TDC floor of equation (1) at 42.5 ps, 1 GHz and 100 MHz is -102.26 dBc/Hz
    NoiseInputs inputs{1e9, 100e6, -200, 0, -200, 0, 42.5e-12, 1.0, 0.0};
    auto sources = loop_noise(inputs, [](double) { return std::complex<double>(1.0, 0.0); });
    bool found = false;
    for (const auto& source : sources)
        if (source.name == "tdc") {
            found = true;
            near(10.0 * std::log10(source.ssb(1e6)), -102.26, 0.01, "TDC floor in dBc/Hz");
            near(integrated_jitter(source.ssb, 10e3, 50e6, 1e9) * 1e12, 12.27, 0.01, "TDC floor integrated, ps");
        }
    check(found, "loop_noise has a tdc source");

    // the oscillator term passes the high-pass: with H = 1 it vanishes
    for (const auto& source : sources)
        if (source.name == "ring")
            check(source.ssb(1e6) == 0.0, "ring noise removed where H is 1");

    check([] {
        try {
            integrated_jitter([](double) { return 1.0; }, 0.0, 1e6, 1e9);
        } catch (const std::exception&) {
            return true;
        }
        return false;
    }(), "zero lower limit fails");
}

void bandwidth_tests()
{
    // analytic first order with its corner at 7 MHz
    auto first = [](double hz) { return -10.0 * std::log10(1.0 + std::pow(hz / 7e6, 2)); };
    BandwidthResult result = bandwidth(first, 0.1e6, 50e6);
    near(result.bandwidth_hz / 7e6, 1.0, 0.01, "first-order -3 dB point");
    near(result.peaking_db, 0.0, 1e-9, "first-order peaking");

    // second order, zeta 0.5: -3 dB at 1.272 fn and 1.249 dB of peaking
    const double fn = 5e6, zeta = 0.5;
    auto second = [&](double hz) {
        std::complex<double> s(0.0, hz / fn);
        return 20.0 * std::log10(std::abs(1.0 / (s * s + 2.0 * zeta * s + 1.0)));
    };
    result = bandwidth(second, 0.1e6, 50e6);
    near(result.bandwidth_hz / (1.2720 * fn), 1.0, 0.002, "second-order -3 dB point");
    near(result.peaking_db, 1.249, 0.005, "second-order peaking");

    // sampled first order from its step response y[k] = 1 - a^k
    const double a = 0.7, rate = 100e6;
    std::vector<double> response;
    for (int k = 0; k < 256; ++k)
        response.push_back(1.0 - std::pow(a, k));
    Transfer transfer(response, rate);
    double omega = std::acos((1.0 + a * a - 2.0 * (1.0 - a) * (1.0 - a)) / (2.0 * a));
    result = bandwidth([&](double hz) { return transfer.magnitude_db(hz); }, 0.1e6, 50e6);
    near(result.bandwidth_hz / (omega * rate / (2.0 * M_PI)), 1.0, 0.005, "sampled first-order -3 dB point");
    near(transfer.magnitude_db(1e3), 0.0, 1e-3, "sampled first order passes DC");

    // a response that never falls to -3 dB must fail
    check([] {
        try {
            bandwidth([](double) { return 0.0; }, 0.1e6, 50e6);
        } catch (const std::exception&) {
            return true;
        }
        return false;
    }(), "flat response fails");
}

void empty_response_tests()
{
    // a loop that does not track: no bandwidth, and the peaking of its highest point
    BandwidthResult result = bandwidth([](double) { return -std::numeric_limits<double>::infinity(); }, 0.1e6, 50e6);
    near(result.bandwidth_hz, 0.0, 0.0, "silent response has no bandwidth");
    near(result.peaking_db, 0.0, 0.0, "silent response has no peaking");
    result = bandwidth([](double hz) { return hz < 5e6 ? -6.0 : 1.5; }, 0.1e6, 50e6);
    near(result.bandwidth_hz, 0.0, 0.0, "response under -3 dB at the low end has no bandwidth");
    near(result.peaking_db, 1.5, 1e-12, "its peaking is its highest point");
    std::vector<double> zero(256, 0.0);
    Transfer still(zero, 100e6);
    result = bandwidth([&](double hz) { return still.magnitude_db(hz); }, 0.1e6, 50e6);
    near(result.bandwidth_hz, 0.0, 0.0, "zero step response has no bandwidth");
}

std::string file_text(const std::string& name)
{
    std::FILE* file = std::fopen((cases + "/" + name).c_str(), "r");
    std::string text;
    if (!file)
        return text;
    char buffer[4096];
    std::size_t count;
    while ((count = std::fread(buffer, 1, sizeof buffer, file)) > 0)
        text.append(buffer, count);
    std::fclose(file);
    return text;
}

std::string table_error(const std::string& text)
{
    try {
        Params params = parse_params(text, "case");
        DcoTable table(params);
    } catch (const ParamError& error) {
        return error.what();
    }
    return "";
}

void gate_tests()
{
    Params params = read_params(cases + "/tt.params");
    params.gate_tau_closed_ns = 50;
    params.gate_tau_open_us = 2;
    params.gate_kick_mv = 30;
    params.gate_hz_per_mv = -5e6;
    params.gate_coupling = 0.05;

    HeaderGate gate(params);
    gate.release(1e-6);
    near(gate.shift_hz(), -150e6, 1, "park's release kicks the ring by the gate gain times the kick");
    gate.settle(1e-6 + 50e-9);
    near(gate.mv(), 30 * std::exp(-1.0), 1e-9, "one closed time constant");
    gate.set_bypass(1e-6 + 50e-9, false);
    gate.settle(1e-6 + 50e-9 + 2e-6);
    near(gate.mv(), 30 * std::exp(-2.0), 1e-9, "then one open time constant");

    HeaderGate coupled(params);
    coupled.set_bypass(0, false);
    coupled.fine_step(0, 10e6);
    near(coupled.shift_hz(), -0.5e6, 1e-3, "a 10 MHz step is taken back by 5% at once");
    coupled.fine_step(0, -10e6);
    near(coupled.shift_hz(), 0.0, 1e-3, "and the step back returns it");
    coupled.move(1e-6, 5);
    near(coupled.mv(), 5, 1e-12, "an offset put on adds to the gate");

    params.gate_tau_closed_ns = 0;
    HeaderGate instant(params);
    instant.release(0);
    instant.settle(1e-12);
    near(instant.mv(), 0.0, 0, "a zero time constant settles at once");
}

void table_tests()
{
    const std::string base = file_text("tt.params");
    check(!base.empty(), "tt.params read");

    // binary weights: the row's codes are its nodes
    Params params = parse_params(base, "tt");
    DcoTable binary(params);
    near(binary.frequency(10, 0), params.bands[10].f0, 1e-3, "binary dac, fine 0");
    near(binary.frequency(10, 128), params.bands[10].f128, 1e-3, "binary dac, fine 128");
    near(binary.frequency(10, 255), params.bands[10].f255, 1e-3, "binary dac, fine 255");

    // the MSB at half weight: 191 units over the range, and the row read at codes 0, 128 (64 units) and 255
    const double unit = 0.65e6, start = 0.95e9;
    Params half = params;
    for (int bit = 0; bit < 7; ++bit)
        half.dac_weights[bit] = unit * (1 << bit);
    half.dac_weights[7] = 64 * unit;
    half.bands[10] = {start, start + 64 * unit, start + 191 * unit};
    DcoTable folded(half);
    near(folded.shaped_code(128), 64.0 / 191.0 * 255.0, 1e-9, "half-weight MSB's current at fine 128");
    near(folded.frequency(10, 128), start + 64 * unit, 1.0, "half-weight MSB, fine 128 on its row");
    near(folded.frequency(10, 127), start + 127 * unit, 2e4, "half-weight MSB, fine 127 above fine 128");
    near(folded.frequency(10, 192), start + 128 * unit, 2e4, "half-weight MSB, fine 192");
    check(folded.frequency(10, 127) > folded.frequency(10, 128) + 60 * unit, "the carry into the MSB falls");

    // fine points: straight lines between them, and the gain of the segment at the code
    const std::string points = base + "fine_point 10 64 9.4e8\nfine_point 10 192 1.03e9\n";
    Params pointed = parse_params(points, "points");
    check(pointed.fine_points[10].size() == 2 && pointed.fine_points[10][0].code == 64, "fine points read in order");
    DcoTable curve(pointed);
    near(curve.frequency(10, 64), 9.4e8, 1.0, "fine point 64");
    near(curve.frequency(10, 192), 1.03e9, 1.0, "fine point 192");
    near(curve.frequency(10, 96), 9.4e8 + (pointed.bands[10].f128 - 9.4e8) / 2, 1.0, "between fine points");
    near(curve.gain(10, 160), (1.03e9 - pointed.bands[10].f128) / 64, 1.0, "gain of the segment at 160");
    near(curve.frequency(9, 64), DcoTable(params).frequency(9, 64), 1e-3, "a band without points keeps its row");

    check(contains(table_error(base + "fine_point 10 128 1e9\n"), "row"), "fine point on the row's code fails");
    check(contains(table_error(base + "fine_point 10 64 9.4e8\nfine_point 10 64 9.5e8\n"), "twice"),
          "fine point given twice fails");
    check(contains(table_error(base + "fine_point 10 64 9.4x8\n"), "not a number"), "garbled fine point fails");
    check(contains(table_error(base + "fine_point 10 300 9.4e8\n"), "index"), "fine point past 255 fails");
    check(contains(table_error(base + "fine_point 10 64 1.2e9\n"), "does not rise"),
          "fine point above the next node fails");
    check(table_error(points).empty(), "rising fine points pass");
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::printf("usage: model_test CASE_FOLDER\n");
        return 2;
    }
    cases = argv[1];
    parser_tests();
    tdc_tests();
    jitter_tests();
    bandwidth_tests();
    empty_response_tests();
    table_tests();
    gate_tests();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 && passed > 0 ? 0 : 1;
}
