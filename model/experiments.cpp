#include "experiments.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace amphora {

StartResult wait_for_lock(Simulator& simulator, std::int64_t cycle_limit)
{
    StartResult result;
    simulator.run(cycle_limit, [&](const CycleRecord& record) {
        if (record.failed)
            result.failed = true;
        else if (record.locked && !record.park)
            result.locked = true;
        if (result.failed || result.locked) {
            result.cycle = record.cycle;
            result.microseconds = (record.fref_time - simulator.reset_release_time()) * 1e6;
            return true;
        }
        return false;
    });
    return result;
}

namespace {

RunOptions options_for(const LoopSetup& setup)
{
    RunOptions options;
    options.fcw = setup.fcw;
    options.delta_temp_c = setup.delta_temp_c;
    options.delta_vdd_v = setup.delta_vdd_v;
    options.noise = setup.noise;
    options.seed = setup.seed;
    options.start_phase = setup.start_phase;
    options.frequency_offset = setup.frequency_offset;
    return options;
}

}

ColdStart cold_start(const Params& params, const LoopSetup& setup)
{
    ColdStart start;
    start.simulator = std::make_unique<Simulator>(params, options_for(setup));
    Simulator& simulator = *start.simulator;
    simulator.write("Fcw", static_cast<unsigned>(setup.fcw));
    for (const auto& [name, value] : setup.writes)
        simulator.write(name, value);
    simulator.idle_read(setup.idle_register);
    start.result = wait_for_lock(simulator, setup.lock_limit);
    return start;
}

LockedLoop start_loop(const Params& params, const LoopSetup& setup)
{
    ColdStart start = cold_start(params, setup);
    if (!start.result.locked && setup.require_lock)
        throw std::runtime_error(std::string("the loop did not lock from a cold start (") +
                                 (start.result.failed ? "failure reported" : "cycle limit reached") + ")");
    LockedLoop loop;
    loop.simulator = std::move(start.simulator);
    loop.locked = start.result.locked;
    if (setup.gain_scale != 1.0)
        loop.simulator->scale_gain(setup.gain_scale);
    return loop;
}

PhaseTrace phase_trace(const Simulator& simulator, int fcw)
{
    std::map<std::int64_t, double> by_index;
    const double period = simulator.reference_period();
    for (const CycleRecord& record : simulator.records()) {
        if (record.fref_time <= 0)
            continue;
        std::int64_t index = std::llround((record.fref_time - 0.25 * period) / period);
        by_index[index] = record.dco_phase - fcw * record.fref_time / period;
    }
    PhaseTrace trace;
    for (const auto& entry : by_index) {
        trace.index.push_back(entry.first);
        trace.excess.push_back(entry.second);
    }
    return trace;
}

// Each run alternates the reference phase between 0 and +-step_ui every
// response_cycles, and the responses to all its edges are averaged. Operating
// points 2.5 C apart put the fine code's fraction at different places, and
// the noise sources dither both quantizers, so that what remains is the
// loop's own response.
std::vector<double> step_response(const Params& params, const LoopSetup& setup, double step_ui, int settle_cycles,
                                  int response_cycles, int* unlocked)
{
    const int points = response_points;
    if (unlocked)
        *unlocked = 0;
    const int edges = 128;
    const int before = 8;
    std::vector<double> sum(static_cast<std::size_t>(response_cycles), 0.0);
    int count = 0;
    for (int point = 0; point < points; ++point) {
        LoopSetup shifted = setup;
        shifted.delta_temp_c = setup.delta_temp_c + 2.5 * point;
        shifted.seed = setup.seed + static_cast<std::uint64_t>(point);
        shifted.require_lock = setup.require_lock && !unlocked;
        LockedLoop loop = start_loop(params, shifted);
        if (!loop.locked)
            ++*unlocked;
        Simulator& simulator = *loop.simulator;
        const std::int64_t first = simulator.next_reference_index() + settle_cycles;
        std::vector<std::pair<std::int64_t, double>> moves;
        for (int edge = 0; edge < edges; ++edge) {
            double sign = (edge / 2) % 2 == 0 ? 1.0 : -1.0;
            double move = (edge % 2 == 0 ? 1.0 : -1.0) * sign * step_ui;
            std::int64_t index = first + static_cast<std::int64_t>(edge) * response_cycles;
            simulator.schedule_step(index, move);
            moves.emplace_back(index, move);
        }
        simulator.run(settle_cycles + static_cast<std::int64_t>(edges + 1) * response_cycles + 8);

        PhaseTrace trace = phase_trace(simulator, setup.fcw);
        std::map<std::int64_t, double> excess;
        for (std::size_t i = 0; i < trace.index.size(); ++i)
            excess[trace.index[i]] = trace.excess[i];
        for (const auto& [index, move] : moves) {
            double baseline = 0.0;
            for (std::int64_t k = index - before; k < index; ++k) {
                if (!excess.count(k))
                    throw std::runtime_error("step response has no sample at reference cycle " + std::to_string(k));
                baseline += excess[k] / before;
            }
            for (int k = 0; k < response_cycles; ++k) {
                if (!excess.count(index + k))
                    throw std::runtime_error("step response has no sample at reference cycle " + std::to_string(index + k));
                sum[static_cast<std::size_t>(k)] += -(excess[index + k] - baseline) / move;
            }
            ++count;
        }
    }
    for (double& value : sum)
        value /= count;
    return sum;
}

LoopFigures loop_figures(const Params& params, const LoopSetup& setup)
{
    LoopFigures figures;
    figures.points = response_points;
    figures.response = step_response(params, setup, 0.15, 200, 128,
                                     setup.require_lock ? nullptr : &figures.unlocked_points);
    Transfer transfer(figures.response, params.ref_hz, 80);
    figures.band = bandwidth([&](double hz) { return transfer.magnitude_db(hz); }, 0.1e6, 0.5 * params.ref_hz);
    return figures;
}


namespace {

const unsigned AcquireState = 5;
const unsigned LockState = 6;

double phe_of(const CycleRecord& record)
{
    return static_cast<std::int16_t>(record.read_data) / 4096.0;
}

}

// The ramp's steady phase error is r / (rho f_R), about 0.003 UI at 2 ppm a cycle.
BandStep band_step(const Params& params, const LoopSetup& setup, int direction)
{
    const double ramp_per_cycle = 2e-6;
    const std::int64_t ramp_limit = 200000;
    const std::int64_t after_cycles = 200;

    LockedLoop loop = start_loop(params, setup);
    Simulator& simulator = *loop.simulator;
    simulator.run(300);
    BandStep result;
    result.band_before = simulator.records().back().band;
    simulator.set_offset(0.0, -direction * ramp_per_cycle);
    const int before = result.band_before;
    result.stepped = simulator.run(ramp_limit, [&](const CycleRecord& record) { return record.band != before; });

    // a loop that never steps is judged on its last cycles as it stands
    std::size_t from = simulator.records().size();
    simulator.run(after_cycles);
    const auto& records = simulator.records();
    if (!result.stepped)
        from = records.size() - static_cast<std::size_t>(after_cycles) + 1;
    result.band_after = records[from - 1].band;
    for (std::size_t i = from - 1; i < records.size(); ++i) {
        result.peak_phe_ui = std::max(result.peak_phe_ui, std::fabs(phe_of(records[i])));
        result.held = result.held && records[i].locked;
    }
    return result;
}

TemperatureRamp temperature_ramp(const Params& params, const LoopSetup& setup, std::int64_t cycles_each_way)
{
    const double cold = -40.0, hot = 125.0;
    LoopSetup start = setup;
    start.delta_temp_c = cold - params.temp_c;
    LockedLoop loop = start_loop(params, start);
    Simulator& simulator = *loop.simulator;
    simulator.idle_read("Status");
    simulator.run(10);

    TemperatureRamp result;
    std::size_t from = simulator.records().size();
    const double rate = (hot - cold) / static_cast<double>(cycles_each_way);
    simulator.set_temperature_ramp(rate);
    simulator.run(cycles_each_way);
    simulator.set_temperature_ramp(-rate);
    simulator.run(cycles_each_way);
    simulator.set_temperature_ramp(0.0);

    const auto& records = simulator.records();
    for (std::size_t i = from; i < records.size(); ++i) {
        const CycleRecord& record = records[i];
        if (records[i - 1].locked && !record.locked)
            ++result.losses;
        if (!record.locked)
            ++result.unlocked_cycles;
        if (record.read_data & 0x8)
            ++result.saturated_cycles;
        if (record.band != records[i - 1].band)
            ++result.band_steps;
    }
    return result;
}

unsigned read_register(Simulator& simulator, const std::string& name)
{
    simulator.idle_read(name);
    simulator.run(4);
    return simulator.records().back().read_data;
}

// A relock as the logic will make it after standby: codes and gains kept from
// a cold start, acquisition started through the override with the bypass
// open, and the gate left_mv from its running value at that moment. PHE is
// read from 2 us later.
GateOpening gate_opening(const Params& params, const LoopSetup& setup, double left_mv)
{
    const double after_us = 2.0;
    const int samples = 8;
    LockedLoop loop = start_loop(params, setup);
    Simulator& locked = *loop.simulator;
    locked.run(300);
    std::vector<std::pair<std::string, unsigned>> kept = {
        {"OverrideBand", read_register(locked, "Band")},
        {"PresetFine", read_register(locked, "Fine")},
        {"PresetIntegral", read_register(locked, "Integral")},
        {"OverrideDcoGain", read_register(locked, "MeasuredDcoGain")},
        {"OverrideTdcNorm", read_register(locked, "MeasuredTdcNorm")},
        {"OverrideHighHalf", read_register(locked, "MeasuredHighHalf")},
        {"OverrideLowHalf", read_register(locked, "MeasuredLowHalf")},
    };

    Params relock = params;
    relock.gate_kick_mv = left_mv;
    RunOptions options;
    options.fcw = setup.fcw;
    options.noise = setup.noise;
    options.seed = setup.seed;
    options.delta_temp_c = setup.delta_temp_c;
    Simulator simulator(relock, options);
    simulator.write("Mode", 0);
    simulator.write("Fcw", static_cast<unsigned>(setup.fcw));
    for (const auto& [name, value] : kept)
        simulator.write(name, value);
    simulator.write("Mode", 3);
    simulator.idle_read("Phe");
    for (int i = 0; i < 4000 && simulator.host_busy(); ++i)
        simulator.run(1);
    if (simulator.host_busy())
        throw std::runtime_error("gate opening: host writes did not finish");

    GateOpening result;
    const auto& records = simulator.records();
    std::size_t start = records.size();
    simulator.run(50, [](const CycleRecord& record) { return !record.park; });
    if (records.empty() || records.back().park)
        throw std::runtime_error("gate opening: the override start never released park");
    const double opening_time = records.back().fref_time;
    result.opening_us = (opening_time - simulator.reset_release_time()) * 1e6;

    const double period = simulator.reference_period();
    const double target = opening_time + after_us * 1e-6;
    simulator.run(static_cast<std::int64_t>(after_us * 1e-6 / period) + samples + 4);
    double sum = 0.0;
    int count = 0;
    for (std::size_t i = start; i < records.size(); ++i)
        if (records[i].fref_time >= target && count < samples) {
            sum += phe_of(records[i]);
            ++count;
        }
    if (count < samples)
        throw std::runtime_error("gate opening: fewer than 8 samples 2 us after the opening");
    result.phe_ui = sum / count;
    return result;
}

// what is left of park's kick when the bypass opens on time
double gate_left_on_time(const Params& params, Simulator& simulator)
{
    double hold = read_register(simulator, "BypassHold") * simulator.reference_period();
    double tau = params.gate_tau_closed_ns * 1e-9;
    return tau > 0 ? params.gate_kick_mv * std::exp(-hold / tau) : 0.0;
}

namespace {

const unsigned TrackingBit = 0x4;
const unsigned StandbyBit = 0x80;

double excess_of(const CycleRecord& record, const Simulator& simulator, int fcw)
{
    return record.dco_phase - fcw * record.fref_time / simulator.reference_period();
}

double wrapped(double ui)
{
    return ui - std::round(ui);
}

}

Relock relock(const Params& params, const LoopSetup& setup, int phases, double drift_c, double error_ps,
              std::int64_t run_cycles)
{
    const int lock_cycles = 100;
    const int reference_cycles = 20;
    const int standby_cycles = 10;
    const int write_limit = 40;
    // a wake counts as settled only with this many good samples at the end of its run
    const std::size_t settled_tail = 50;

    LockedLoop loop = start_loop(params, setup);
    Simulator& simulator = *loop.simulator;
    simulator.idle_read("Status");
    simulator.run(lock_cycles);

    const double error_ui = error_ps * 1e-12 * setup.fcw * params.ref_hz;
    const auto& records = simulator.records();
    Relock result;
    result.closed_cycles = -1;
    result.first_sample_cycles = -1;
    for (int phase = 0; phase < phases; ++phase) {
        for (double drift : {drift_c, -drift_c}) {
            // the lock point before standby, modulo whole periods
            double reference = 0.0;
            double origin = excess_of(records.back(), simulator, setup.fcw);
            for (std::size_t i = records.size() - reference_cycles; i < records.size(); ++i)
                reference += wrapped(excess_of(records[i], simulator, setup.fcw) - origin) / reference_cycles;
            reference += origin;

            simulator.write("Mode", 0x5);
            simulator.run(write_limit, [&](const CycleRecord&) { return !simulator.host_busy(); });
            simulator.run(2);
            // a loop that never reached acquisition cannot park, and every wake of it counts as unsettled
            if (simulator.host_busy() || (records.back().read_data & StandbyBit) == 0) {
                result.wakes += 2 * phases;
                result.unsettled += 2 * phases;
                result.worst_us = run_cycles / params.ref_hz * 1e6;
                return result;
            }
            simulator.add_temperature(drift);
            simulator.set_restart_phase((phase + 0.5) / phases);
            simulator.run(standby_cycles);

            // Time runs from the host's write, ahead of the synchroniser, and Status reads true once the write
            // has left the host port.
            const std::size_t wake = records.size() - 1;
            const double wake_time = records[wake].fref_time;
            simulator.write("Mode", 0x9);
            simulator.run(write_limit, [&](const CycleRecord&) { return !simulator.host_busy(); });
            if (simulator.host_busy() || (records.back().read_data & StandbyBit) != 0)
                throw std::runtime_error("relock: the logic did not take the wake");
            const std::size_t read_valid = records.size() - 1;
            simulator.run(run_cycles);

            ++result.wakes;
            std::size_t park_fall = 0, opening = 0, first_sample = 0, last_bad = read_valid;
            bool tracked = false;
            for (std::size_t i = read_valid; i < records.size(); ++i) {
                const CycleRecord& record = records[i];
                bool tracking = (record.read_data & TrackingBit) != 0;
                double error = wrapped(excess_of(record, simulator, setup.fcw) - reference);
                if (park_fall == 0 && !record.park)
                    park_fall = i;
                if (park_fall != 0 && opening == 0 && !record.bypass)
                    opening = i;
                if (tracking && first_sample == 0)
                    first_sample = i;
                if (tracked && !tracking)
                    ++result.losses;
                tracked = tracking;
                if (tracking)
                    result.peak_phe_ui = std::max(result.peak_phe_ui, std::fabs(error));
                if (!tracking || std::fabs(error) >= error_ui)
                    last_bad = i;
            }
            if (park_fall != 0 && opening != 0) {
                int closed = static_cast<int>(opening - park_fall);
                if (result.closed_cycles < 0 || closed < result.closed_cycles)
                    result.closed_cycles = closed;
            }
            if (park_fall != 0 && first_sample != 0) {
                int sample = static_cast<int>(first_sample - park_fall);
                if (result.first_sample_cycles < 0 || sample < result.first_sample_cycles)
                    result.first_sample_cycles = sample;
            }
            bool settled = first_sample != 0 && last_bad + settled_tail < records.size();
            if (!settled)
                ++result.unsettled;
            const double end_time = settled ? records[last_bad + 1].fref_time : records.back().fref_time;
            result.worst_us = std::max(result.worst_us, (end_time - wake_time) * 1e6);
        }
    }
    return result;
}

BypassTiming bypass_timing(const Simulator& simulator)
{
    BypassTiming result;
    const auto& records = simulator.records();
    std::size_t opening = 0;
    for (std::size_t i = 1; i < records.size(); ++i)
        if (records[i - 1].bypass && !records[i].bypass) {
            opening = i;
            break;
        }
    if (opening == 0)
        return result;
    result.opened = true;

    std::size_t change = 0;
    for (std::size_t i = opening; i > 0; --i)
        if (records[i].band != records[i - 1].band || records[i].fine != records[i - 1].fine) {
            change = i;
            break;
        }
    result.closed_us = (records[opening].fref_time - records[change].fref_time) * 1e6;

    result.open_before_acquisition = true;
    for (const CycleRecord& record : records) {
        unsigned state = record.read_data & 0xfu;
        if ((state == AcquireState || state == LockState) && record.bypass)
            result.open_before_acquisition = false;
    }
    return result;
}

double calibrated_gain(Simulator& simulator)
{
    simulator.idle_read("MeasuredDcoGain");
    simulator.run(8);
    unsigned value = simulator.records().back().read_data;
    return value == 0 ? 0.0 : 128.0 / (value * simulator.reference_period());
}

}
