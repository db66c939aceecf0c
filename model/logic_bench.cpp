#include "logic_bench.hpp"

#include "experiments.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>

namespace amphora {

namespace {

const double BandwidthLow = 5.25e6;
const double BandwidthHigh = 8.75e6;
const double PeakingMax = 2.0;
const double Rho = 1.0 / 128.0;
// the dco bench's longest wake settling over the corners, ss_hot, with the 15.7 pF filter in place
const double WakeSettleWorstUs = 0.30;
const double BandStepPheLimit = 0.1;
const double RelockLimitUs = 2.0;
const double RelockErrorPs = 100.0;
const std::int64_t RelockRunCycles = 300;
const int BypassHoldReset = 48;

class Bench {
public:
    explicit Bench(std::string folder) : folder_(std::move(folder)) {}

    const Params& params(const std::string& name)
    {
        auto found = params_.find(name);
        if (found == params_.end())
            found = params_.emplace(name, read_params(folder_ + "/" + name + ".params")).first;
        return found->second;
    }

    void check(const std::string& name, bool condition, const std::string& detail)
    {
        std::string line = (condition ? "PASS " : "FAIL ") + name + ": " + detail;
        std::replace(line.begin(), line.end(), '=', ':');
        std::printf("%s\n", line.c_str());
        std::fflush(stdout);
        (condition ? passed_ : failed_)++;
    }

    // a case that throws is a failed check, never a skip
    void run(const std::string& name, const std::function<void()>& body)
    {
        try {
            body();
        } catch (const std::exception& error) {
            check(name, false, std::string("could not run: ") + error.what());
        }
    }

    int passed() const { return passed_; }
    int failed() const { return failed_; }

private:
    std::string folder_;
    std::map<std::string, Params> params_;
    int passed_ = 0;
    int failed_ = 0;
};

std::string format(const char* pattern, double a, double b = 0.0, double c = 0.0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

// excess phase by reference index over the records from a given one on
std::map<std::int64_t, double> excess_from(const Simulator& simulator, int fcw, std::size_t from)
{
    std::map<std::int64_t, double> excess;
    const double period = simulator.reference_period();
    const auto& records = simulator.records();
    for (std::size_t i = from; i < records.size(); ++i) {
        std::int64_t index = std::llround((records[i].fref_time - 0.25 * period) / period);
        excess[index] = records[i].dco_phase - fcw * records[i].fref_time / period;
    }
    return excess;
}

double mean_over(const std::map<std::int64_t, double>& excess, std::int64_t from, std::int64_t to)
{
    double sum = 0.0;
    int count = 0;
    for (auto k = from; k < to; ++k) {
        auto found = excess.find(k);
        if (found == excess.end())
            throw std::runtime_error("no sample at reference cycle " + std::to_string(k));
        sum += found->second;
        ++count;
    }
    return sum / count;
}

void cold_start_case(Bench& bench, const std::string& corner, int fcw, double start_phase, const std::string& name)
{
    bench.run(name, [&] {
        LoopSetup setup;
        setup.fcw = fcw;
        setup.start_phase = start_phase;
        ColdStart start = cold_start(bench.params(corner), setup);
        if (!start.result.locked) {
            bench.check(name, false, start.result.failed ? "calibration reported failure" : "no lock within 4000 reference cycles");
            return;
        }

        // after lock the ckv edges must hold their place against the reference
        Simulator& simulator = *start.simulator;
        std::size_t from = simulator.records().size();
        simulator.run(200);
        auto excess = excess_from(simulator, fcw, from);
        auto first = excess.begin()->first;
        double early = mean_over(excess, first + 10, first + 50);
        double late = mean_over(excess, first + 150, first + 190);
        bool held = std::fabs(late - early) < 0.1;
        bool still = simulator.records().back().locked;
        bench.check(name, held && still,
                    format("locked after %.2f us, phase moved %.3f UI over 140 cycles after lock, lock held %.0f",
                           start.result.microseconds, late - early, still ? 1.0 : 0.0));
    });
}

void bandwidth_case(Bench& bench, const std::string& corner, int fcw, double gain_scale, const std::string& name)
{
    bench.run(name, [&] {
        LoopSetup setup;
        setup.fcw = fcw;
        setup.gain_scale = gain_scale;
        LoopFigures figures = loop_figures(bench.params(corner), setup);
        double bw = figures.band.bandwidth_hz;
        double peaking = figures.band.peaking_db;
        bench.check(name, bw >= BandwidthLow && bw <= BandwidthHigh && peaking <= PeakingMax,
                    format("bandwidth %.2f MHz, peaking %.2f dB", bw / 1e6, peaking));
    });
}

// Under a frequency ramp of r Hz a cycle a type-II loop holds a phase error
// of r / (rho f_R) UI whatever K_DCO is, but only while rho is scaled by the
// measured gain.
void integral_case(Bench& bench, const std::string& corner, int fcw, const std::string& name)
{
    bench.run(name, [&] {
        const Params& params = bench.params(corner);
        LoopSetup setup;
        setup.fcw = fcw;
        LockedLoop loop = start_loop(params, setup);
        Simulator& simulator = *loop.simulator;
        const double carrier = fcw * params.ref_hz;
        const double expected = 0.08;
        const double ramp_hz = expected * Rho * params.ref_hz;
        std::size_t from = simulator.records().size();
        simulator.run(100);
        std::int64_t ramp_start = simulator.next_reference_index();
        simulator.set_offset(0.0, -ramp_hz / carrier);
        simulator.run(260);
        auto excess = excess_from(simulator, fcw, from);
        double before = mean_over(excess, ramp_start - 60, ramp_start);
        double held = mean_over(excess, ramp_start + 150, ramp_start + 250);
        double error = before - held;
        bench.check(name, std::fabs(error / expected - 1.0) <= 0.25,
                    format("phase error under a %.1f kHz a cycle ramp %.3f UI, expected %.3f UI", ramp_hz / 1e3, error,
                           expected));
    });
}

void saturation_case(Bench& bench, const std::string& name)
{
    bench.run(name, [&] {
        const Params& params = bench.params("tt");
        const int fcw = 11;
        LoopSetup setup;
        setup.fcw = fcw;
        // the target sits mid code in the fastest band, so no band step can
        // take over and the integrator must saturate under a falling ramp
        DcoTable table(params);
        setup.frequency_offset = fcw * params.ref_hz / table.frequency(0, 128) - 1.0;
        LockedLoop loop = start_loop(params, setup);
        Simulator& simulator = *loop.simulator;
        simulator.run(60);
        const double ramp_hz = 0.04 * Rho * params.ref_hz;
        simulator.set_offset(0.0, -ramp_hz / (fcw * params.ref_hz));
        bool dropped = simulator.run(6000, [](const CycleRecord& record) { return !record.locked; });
        if (!dropped) {
            bench.check(name, false, "lock held through 6000 cycles of ramp");
            return;
        }

        // the 4-cycle rule needs four samples outside 0.25 UI in a row
        int outside = 0;
        const auto& records = simulator.records();
        for (auto record = records.rbegin() + 1; record != records.rend(); ++record) {
            if (std::fabs(static_cast<std::int16_t>(record->read_data) / 4096.0) <= 0.25)
                break;
            ++outside;
        }
        const CycleRecord& last = records.back();
        bench.check(name, outside < 4 && (last.fine == 255 || last.fine == 0),
                    format("lock lost at fine code %.0f after %.0f samples outside 0.25 UI", last.fine, outside));
    });
}

void carry_case(Bench& bench, const std::string& name)
{
    bench.run(name, [&] {
        Params params = bench.params("tt");
        params.carry_kick_ps = -5.0;
        const int fcw = 10;
        DcoTable table(params);
        const double target = fcw * params.ref_hz;
        int band = table.band_nearest_middle(target);
        LoopSetup setup;
        setup.fcw = fcw;
        setup.noise = false;
        setup.frequency_offset = target / table.frequency(band, 127.5) - 1.0;
        LockedLoop loop = start_loop(params, setup);
        Simulator& simulator = *loop.simulator;
        simulator.run(500);
        std::size_t from = simulator.records().size();
        simulator.run(1500);
        auto excess = excess_from(simulator, fcw, from);
        double low = 1e9, high = -1e9;
        for (const auto& entry : excess) {
            low = std::min(low, entry.second);
            high = std::max(high, entry.second);
        }
        int fine_low = 255, fine_high = 0;
        bool held = true;
        const auto& records = simulator.records();
        for (std::size_t i = from; i < records.size(); ++i) {
            fine_low = std::min(fine_low, records[i].fine);
            fine_high = std::max(fine_high, records[i].fine);
            if (!records[i].locked)
                held = false;
        }
        bool quiet = high - low <= 0.1 && fine_high - fine_low <= 4 && held;
        bench.check(name, quiet,
                    format("phase wanders %.3f UI peak to peak, fine code %.0f to %.0f", high - low, fine_low, fine_high) +
                        (held ? "" : ", lock dropped"));
    });
}

// The bypass must stay closed from the last code change for the worst wake
// settling, and open before acquisition takes its first sample.
std::string bypass_verdict(const BypassTiming& timing, bool& good)
{
    good = timing.opened && timing.closed_us >= WakeSettleWorstUs && timing.open_before_acquisition;
    if (!timing.opened)
        return "the bypass never opened";
    return format("closed %.3f us from the last code change against %.2f us", timing.closed_us, WakeSettleWorstUs) +
           (timing.open_before_acquisition ? ", open before acquisition" : ", still closed in acquisition");
}

void bypass_case(Bench& bench, const std::string& corner, const std::string& name)
{
    bench.run(name, [&] {
        const Params& params = bench.params(corner);
        LoopSetup setup;
        setup.idle_register = "State";
        ColdStart start = cold_start(params, setup);
        bool good = false;
        std::string detail = bypass_verdict(bypass_timing(*start.simulator), good);
        double settle_us = params.gate_kick_mv != 0 && params.gate_tau_closed_ns > 0
                               ? params.gate_tau_closed_ns * 1e-3 * std::log(std::fabs(params.gate_kick_mv) / 0.5)
                               : 0.0;
        bench.check(name, good && start.result.locked,
                    detail + format(", this corner's gate within 0.5 mV after %.3f us", settle_us) +
                        (start.result.locked ? "" : ", no lock"));
    });
}

// the same check must fail on a hold shorter than the settling
void bypass_short_case(Bench& bench, const std::string& name)
{
    bench.run(name, [&] {
        LoopSetup setup;
        setup.idle_register = "State";
        setup.writes = {{"BypassHold", 8}};
        ColdStart start = cold_start(bench.params("ss_hot"), setup);
        bool good = true;
        std::string detail = bypass_verdict(bypass_timing(*start.simulator), good);
        bench.check(name, !good, "a hold of 8 cycles: " + detail);
    });
}

void band_step_case(Bench& bench, const std::string& corner, int fcw, const std::string& name)
{
    bench.run(name, [&] {
        LoopSetup setup;
        setup.fcw = fcw;
        setup.noise = false;
        bool good = true;
        std::string detail;
        for (int direction : {1, -1}) {
            BandStep step = band_step(bench.params(corner), setup, direction);
            good = good && step.stepped && step.held && step.peak_phe_ui < BandStepPheLimit;
            detail += std::string(detail.empty() ? "band " : ", band ") +
                      format("%.0f to %.0f", step.band_before, step.band_after) +
                      format(" peak PHE %.3f UI", step.peak_phe_ui) + (step.held ? "" : " lock dropped") +
                      (step.stepped ? "" : " no step");
        }
        bench.check(name, good, detail);
    });
}

void temperature_case(Bench& bench, const std::string& corner, int fcw, const std::string& name)
{
    bench.run(name, [&] {
        LoopSetup setup;
        setup.fcw = fcw;
        TemperatureRamp ramp = temperature_ramp(bench.params(corner), setup, 50000);
        bench.check(name, ramp.losses == 0 && ramp.saturated_cycles == 0,
                    format("-40 to 125 C and back: %.0f band steps, %.0f lock losses", ramp.band_steps, ramp.losses) +
                        format(", %.0f cycles saturated", ramp.saturated_cycles));
    });
}

std::string relock_detail(const Relock& wakes)
{
    return format("%.0f wakes, worst relock %.3f us, peak phase error %.3f UI", wakes.wakes, wakes.worst_us,
                  wakes.peak_phe_ui) +
           format(", %.0f unsettled, %.0f losses of lock", wakes.unsettled, wakes.losses) +
           format(", bypass closed %.0f and first sample %.0f cycles after park's release", wakes.closed_cycles,
                  wakes.first_sample_cycles);
}

// 16 ring phases after each sign of a 20 C drift
void relock_case(Bench& bench, const std::string& corner, int fcw, const std::string& name)
{
    bench.run(name, [&] {
        LoopSetup setup;
        setup.fcw = fcw;
        Relock wakes = relock(bench.params(corner), setup, 16, 20.0, RelockErrorPs, RelockRunCycles);
        bench.check(name,
                    wakes.worst_us < RelockLimitUs && wakes.unsettled == 0 && wakes.losses == 0 &&
                        wakes.closed_cycles >= BypassHoldReset && wakes.first_sample_cycles >= 2,
                    relock_detail(wakes));
    });
}

// a drift of 3% of the frequency holds PHE above 0.25 UI for tens of cycles, and must not drop lock
void relock_drift_case(Bench& bench, const std::string& name)
{
    bench.run(name, [&] {
        const Params& params = bench.params("tt_rework");
        LoopSetup setup;
        setup.fcw = 11;
        double drift_c = 0.03 / (params.tempco_ppm_per_c * 1e-6);
        Relock wakes = relock(params, setup, 2, drift_c, RelockErrorPs, RelockRunCycles);
        bench.check(name, wakes.losses == 0 && wakes.unsettled == 0,
                    format("-+%.1f C: ", drift_c) + relock_detail(wakes));
    });
}

// Known answers of the relock measure: with any error allowed it reads the wake's own timing (write, 24 cycles
// of park, 48 of closed bypass and the alignment), with none allowed nothing settles, and a short hold reads short.
void relock_measure_cases(Bench& bench)
{
    LoopSetup setup;
    setup.fcw = 7;
    bench.run("relock_measure_loose", [&] {
        Relock wakes = relock(bench.params("tt_rework"), setup, 2, 20.0, 1e6, RelockRunCycles);
        bench.check("relock_measure_loose", wakes.unsettled == 0 && wakes.worst_us > 0.72 && wakes.worst_us < 0.95,
                    relock_detail(wakes));
    });
    bench.run("relock_measure_tight", [&] {
        Relock wakes = relock(bench.params("tt_rework"), setup, 2, 20.0, 1e-3, RelockRunCycles);
        bench.check("relock_measure_tight", wakes.unsettled == wakes.wakes && wakes.worst_us >= 2.9,
                    relock_detail(wakes));
    });
    bench.run("relock_hold_short_caught", [&] {
        LoopSetup short_hold = setup;
        short_hold.writes = {{"BypassHold", 8}};
        Relock wakes = relock(bench.params("tt_rework"), short_hold, 2, 20.0, RelockErrorPs, RelockRunCycles);
        bench.check("relock_hold_short_caught", wakes.closed_cycles >= 8 && wakes.closed_cycles < 10,
                    "a hold of 8 cycles: " + relock_detail(wakes));
    });
}

}

int run_logic_bench(const std::string& case_folder)
{
    Bench bench(case_folder);

    // cold start at every corner
    for (const std::string corner : {"tt", "ss_hot", "ff_cold"})
        for (int fcw : {7, 11})
            cold_start_case(bench, corner, fcw, 0.5, "cold_start_" + corner + "_fcw" + std::to_string(fcw));
    for (int phase = 0; phase < 16; ++phase)
        cold_start_case(bench, "ff_cold", 7, phase / 16.0, "cold_start_ff_cold_fcw7_phase" + std::to_string(phase));

    // calibration that cannot succeed
    bench.run("no_band_fails", [&] {
        LoopSetup setup;
        setup.fcw = 11;
        ColdStart start = cold_start(bench.params("no_band"), setup);
        bench.check("no_band_fails", start.result.failed && !start.result.locked,
                    start.result.failed ? format("failure reported after %.2f us", start.result.microseconds)
                                        : start.result.locked ? "lock reported" : "neither lock nor failure in 4000 cycles");
    });

    // K_DCO misread by 10% either way
    for (int fcw : {7, 11}) {
        bandwidth_case(bench, "tt", fcw, 1.0 / 1.1, "gain_high_fcw" + std::to_string(fcw));
        bandwidth_case(bench, "tt", fcw, 1.0 / 0.9, "gain_low_fcw" + std::to_string(fcw));
    }

    // the integral path at a slow and a fast DCO
    bandwidth_case(bench, "ss_hot", 7, 1.0, "bandwidth_ss_hot_fcw7");
    bandwidth_case(bench, "ff_cold", 11, 1.0, "bandwidth_ff_cold_fcw11");
    integral_case(bench, "ss_hot", 7, "integral_ss_hot_fcw7");
    integral_case(bench, "ff_cold", 11, "integral_ff_cold_fcw11");

    saturation_case(bench, "saturation_unlocks");

    // header gate's bypass, band steps in lock and the temperature ramp at every corner
    for (const std::string corner : {"tt", "ss_hot", "ff_cold"}) {
        bypass_case(bench, corner, "bypass_hold_" + corner);
        for (int fcw : {7, 11}) {
            band_step_case(bench, corner, fcw, "band_step_" + corner + "_fcw" + std::to_string(fcw));
            temperature_case(bench, corner, fcw, "temperature_ramp_" + corner + "_fcw" + std::to_string(fcw));
        }
    }
    bypass_short_case(bench, "bypass_hold_short_caught");

    // standby and wake
    // tt's case file carries the first loop's 78 ps carry kick, so its relock is judged on the reworked dco
    for (const std::string corner : {"tt_rework", "ss_hot", "ff_cold"})
        for (int fcw : {7, 11})
            relock_case(bench, corner, fcw, "relock_" + corner + "_fcw" + std::to_string(fcw));
    relock_drift_case(bench, "relock_drift_3pct_holds_lock");
    relock_measure_cases(bench);
    carry_case(bench, "carry_no_limit_cycle");

    std::printf("%d passed, %d failed\n", bench.passed(), bench.failed());
    return 0;
}

}
