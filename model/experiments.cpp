#include "experiments.hpp"

#include <cmath>
#include <map>
#include <stdexcept>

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
    simulator.idle_read("Phe");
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


}
