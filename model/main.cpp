#include "experiments.hpp"
#include "logic_bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <ctime>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

using namespace amphora;

namespace {

// wakes from 16 ring phases after each sign of a 20 C drift, judged on 100 ps over 3 us
const int RelockPhases = 16;
const double RelockDriftC = 20.0;
const double RelockErrorPs = 100.0;
const std::int64_t RelockRunCycles = 300;

void usage()
{
    std::cerr << "usage:\n"
                 "  amphora_model figures PARAMS [--csv FILE] [--seed N]\n"
                 "  amphora_model lock PARAMS --fcw N --cycles N [--set REGISTER:VALUE ...] [--start-phe UI]\n"
                 "                [--phase-offset UI] [--hold-cycles N [--shift FRACTION]] [--step-ui UI --step-cycle K] [--noise] [--seed N]\n"
                 "  amphora_model start PARAMS [--fcw N] [--phase P] [--delta-temp C] [--delta-vdd V]\n"
                 "                [--read REGISTER] [--after N]\n"
                 "  amphora_model step PARAMS [--fcw N] [--gain-scale X] [--seed N]\n"
                 "  amphora_model events PARAMS [--seed N]\n"
                 "  amphora_model bench CASE_FOLDER\n";
}

double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

struct Arguments {
    std::vector<std::string> words;
    std::size_t next = 0;

    bool more() const { return next < words.size(); }
    std::string take(const std::string& what)
    {
        if (!more())
            throw std::runtime_error(what + " needs a value");
        return words[next++];
    }
};

double to_number(const std::string& text, const std::string& what)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value))
        throw std::runtime_error(what + ": '" + text + "' is not a number");
    return value;
}

int figures(Arguments& arguments)
{
    Params params = read_params(arguments.take("figures"));
    std::string csv;
    std::uint64_t seed = 1;
    while (arguments.more()) {
        std::string option = arguments.take("option");
        if (option == "--csv")
            csv = arguments.take(option);
        else if (option == "--seed")
            seed = static_cast<std::uint64_t>(to_number(arguments.take(option), option));
        else
            throw std::runtime_error("unknown option " + option);
    }

    // a loop that does not lock is measured as it stands after its cold start, so that its figures fail their
    // rows instead of going unprinted
    auto unlocked_note = [](int fcw, const LoopFigures& result) {
        if (result.unlocked_points > 0)
            std::printf("note: at FCW %d the cold start locked at %d of %d operating points; the response is the "
                        "loop's as its cold start left it, locked or not\n",
                        fcw, result.points - result.unlocked_points, result.points);
    };
    std::cout << "model figures from " << params.corner << " parameters\n";
    for (int fcw : {7, 11}) {
        LoopSetup setup;
        setup.fcw = fcw;
        setup.seed = seed;
        setup.require_lock = false;
        LoopFigures result = loop_figures(params, setup);
        unlocked_note(fcw, result);
        std::printf("bw_fcw%d_mhz = %.3f\n", fcw, result.band.bandwidth_hz / 1e6);
        std::printf("peaking_fcw%d_db = %.3f\n", fcw, result.band.peaking_db);
    }

    // jitter at 1.0 GHz from the loop's own response at FCW 10
    LoopSetup setup;
    setup.fcw = 10;
    setup.seed = seed;
    setup.require_lock = false;
    LoopFigures loop = loop_figures(params, setup);
    unlocked_note(10, loop);
    Transfer transfer(loop.response, params.ref_hz, 80);
    DcoTable table(params);
    const double carrier = 10 * params.ref_hz;
    int band = table.band_nearest_middle(carrier);
    double code = table.code_for(band, carrier);
    NoiseInputs inputs{carrier,
                       params.ref_hz,
                       params.ring_pn_dbc_1mhz,
                       params.ring_flicker_corner_hz,
                       params.mirror_pn_dbc_1mhz,
                       params.mirror_flicker_corner_hz,
                       params.tdc_step_ps * 1e-12,
                       table.gain(band, code),
                       params.refrx_jitter_fs * 1e-15};
    auto sources = loop_noise(inputs, [&](double hz) { return transfer.at(hz); }, 0.5e6);
    double total = 0.0;
    for (const auto& source : sources) {
        double jitter = integrated_jitter(source.ssb, 10e3, 50e6, carrier);
        std::printf("jitter_%s_ps = %.3f\n", source.name.c_str(), jitter * 1e12);
        total += jitter * jitter;
    }
    std::printf("jitter_ps = %.3f\n", std::sqrt(total) * 1e12);
    std::cout << "jitter is an estimate: the parameter file's noise figures shaped by the model's closed-loop response, "
                 "integrated from 10 kHz to 50 MHz at 1.0 GHz\n";

    if (!csv.empty()) {
        std::ofstream file(csv);
        if (!file)
            throw std::runtime_error("cannot write " + csv);
        file << "offset_hz";
        for (const auto& source : sources)
            file << "," << source.name << "_dbc_hz";
        file << ",total_dbc_hz\n";
        for (int i = 0;; ++i) {
            double hz = std::min(1e4 * std::pow(10.0, i / 100.0), 50e6);
            file << hz;
            double sum = 0.0;
            for (const auto& source : sources) {
                double value = source.ssb(hz);
                sum += value;
                file << "," << 10.0 * std::log10(value);
            }
            file << "," << 10.0 * std::log10(sum) << "\n";
            if (hz >= 50e6)
                break;
        }
        std::cout << "phase noise by source written to " << csv << "\n";
    }

    LoopSetup start_setup;
    start_setup.fcw = 10;
    start_setup.seed = seed;
    ColdStart start = cold_start(params, start_setup);
    if (start.result.locked) {
        std::printf("coldstart_us = %.3f\n", start.result.microseconds);
    } else {
        // a start that reports failure is run on to the cycle limit, and one that never locks takes at least
        // the whole run
        Simulator& simulator = *start.simulator;
        bool locked = false;
        if (start.result.failed)
            locked = simulator.run(start_setup.lock_limit - start.result.cycle,
                                   [](const CycleRecord& record) { return record.locked && !record.park; });
        const auto& records = simulator.records();
        double end = records.empty() ? 0.0 : (records.back().fref_time - simulator.reset_release_time()) * 1e6;
        std::printf("note: the cold start at FCW 10 %s after %.3f us and %s\n",
                    start.result.failed ? "reported failure" : "had not locked", start.result.microseconds,
                    locked ? "locked later; coldstart_us is the time of that lock"
                           : "had not locked when the run ended; coldstart_us is the run's length");
        std::printf("coldstart_us = %.3f\n", end);
    }
    return 0;
}

// band steps in lock, the temperature ramp, the bypass opening with the gate
// settled or left off, and the calibrated gain
int events(Arguments& arguments)
{
    Params params = read_params(arguments.take("events"));
    std::uint64_t seed = 1;
    while (arguments.more()) {
        std::string option = arguments.take("option");
        if (option == "--seed")
            seed = static_cast<std::uint64_t>(to_number(arguments.take(option), option));
        else
            throw std::runtime_error("unknown option " + option);
    }
    const double left_mv = params.gate_kick_mv < 0 ? -5.0 : 5.0;
    const std::int64_t ramp_cycles = 50000;

    std::cout << "model events from " << params.corner << " parameters\n";
    double band_worst = 0.0, late_worst = 0.0, settled_worst = 0.0;
    int band_failures = 0, losses = 0, unlocked = 0, saturated = 0;
    double relock_worst = 0.0, relock_peak = 0.0;
    int relock_unsettled = 0, relock_losses = 0, relock_wakes = 0;
    for (int fcw : {7, 11}) {
        LoopSetup setup;
        setup.fcw = fcw;
        setup.seed = seed;
        setup.noise = false;
        setup.require_lock = false;

        LoopSetup wake_setup = setup;
        wake_setup.noise = true;
        Relock wakes = relock(params, wake_setup, RelockPhases, RelockDriftC, RelockErrorPs, RelockRunCycles);
        std::printf("note: FCW %d, %d wakes after -+%.0f C in standby: relock within %.0f ps after %.3f us at worst, "
                    "peak phase error %.3f UI, %d unsettled after %.1f us, %d losses of lock, bypass closed %d and "
                    "first sample %d cycles after park's release at least\n",
                    fcw, wakes.wakes, RelockDriftC, RelockErrorPs, wakes.worst_us, wakes.peak_phe_ui,
                    wakes.unsettled, RelockRunCycles / params.ref_hz * 1e6, wakes.losses, wakes.closed_cycles,
                    wakes.first_sample_cycles);
        relock_worst = std::max(relock_worst, wakes.worst_us);
        relock_peak = std::max(relock_peak, wakes.peak_phe_ui);
        relock_unsettled += wakes.unsettled;
        relock_losses += wakes.losses;
        relock_wakes += wakes.wakes;
        for (int direction : {1, -1}) {
            BandStep step = band_step(params, setup, direction);
            std::printf("note: FCW %d, band %d to %d %s, peak PHE %.3f UI over 200 cycles, lock %s\n", fcw,
                        step.band_before, step.band_after, step.stepped ? "in lock" : "with no band step in the ramp",
                        step.peak_phe_ui, step.held ? "held" : "not held");
            if (step.stepped)
                band_worst = std::max(band_worst, step.peak_phe_ui);
            if (!step.stepped || !step.held)
                ++band_failures;
        }

        LoopSetup ramp_setup = setup;
        ramp_setup.noise = true;
        TemperatureRamp ramp = temperature_ramp(params, ramp_setup, ramp_cycles);
        std::printf("note: FCW %d, -40 to 125 C and back over %lld cycles each way: %d band steps, %d lock losses, "
                    "%d cycles out of lock, %d cycles with the integrator saturated\n",
                    fcw, static_cast<long long>(ramp_cycles), ramp.band_steps, ramp.losses, ramp.unlocked_cycles,
                    ramp.saturated_cycles);
        losses += ramp.losses;
        unlocked += ramp.unlocked_cycles;
        saturated += ramp.saturated_cycles;

        LockedLoop loop = start_loop(params, setup);
        double on_time_mv = gate_left_on_time(params, *loop.simulator);
        GateOpening settled = gate_opening(params, setup, on_time_mv);
        GateOpening late = gate_opening(params, setup, left_mv);
        std::printf("note: FCW %d, relock with kept codes, PHE 2 us after the bypass opens %+.3f UI with the gate "
                    "%.4f mV off (park's kick after the hold), %+.3f UI with it %+.1f mV off\n",
                    fcw, settled.phe_ui, on_time_mv, late.phe_ui, left_mv);
        settled_worst = std::max(settled_worst, std::fabs(settled.phe_ui));
        late_worst = std::max(late_worst, std::fabs(late.phe_ui));
    }
    // with no band step anywhere there is no peak to give
    std::printf("band_step_phe_ui = %.4f\n", band_failures == 4 ? std::nan("") : band_worst);
    std::printf("band_step_failures = %d\n", band_failures);
    std::printf("temperature_ramp_losses = %d\n", losses);
    std::printf("temperature_ramp_unlocked_cycles = %d\n", unlocked);
    std::printf("temperature_ramp_saturated_cycles = %d\n", saturated);
    std::printf("gate_settled_phe_ui = %.4f\n", settled_worst);
    std::printf("gate_late_phe_ui = %.4f\n", late_worst);
    std::printf("relock_us = %.4f\n", relock_worst);
    std::printf("relock_peak_phe_ui = %.4f\n", relock_peak);
    std::printf("relock_unsettled = %d\n", relock_unsettled);
    std::printf("relock_losses = %d\n", relock_losses);
    std::printf("relock_wakes = %d\n", relock_wakes);

    LoopSetup start_setup;
    start_setup.fcw = 10;
    start_setup.seed = seed;
    start_setup.require_lock = false;
    LockedLoop loop = start_loop(params, start_setup);
    double gain = calibrated_gain(*loop.simulator);
    if (gain == 0)
        std::printf("note: calibration left no gain in the cold start at FCW 10\n");
    std::printf("kdco_calibrated_mhz = %.4f\n", gain == 0 ? std::nan("") : gain / 1e6);
    std::printf("cpu_seconds %.3f\n", cpu_seconds());
    return 0;
}

int start(Arguments& arguments)
{
    Params params = read_params(arguments.take("start"));
    LoopSetup setup;
    std::string read = "State";
    std::int64_t extra = 0;
    while (arguments.more()) {
        std::string option = arguments.take("option");
        if (option == "--fcw")
            setup.fcw = static_cast<int>(to_number(arguments.take(option), option));
        else if (option == "--phase")
            setup.start_phase = to_number(arguments.take(option), option);
        else if (option == "--read")
            read = arguments.take(option);
        else if (option == "--after")
            extra = static_cast<std::int64_t>(to_number(arguments.take(option), option));
        else if (option == "--delta-temp")
            setup.delta_temp_c = to_number(arguments.take(option), option);
        else if (option == "--delta-vdd")
            setup.delta_vdd_v = to_number(arguments.take(option), option);
        else
            throw std::runtime_error("unknown option " + option);
    }
    ColdStart result = cold_start(params, setup);
    Simulator& simulator = *result.simulator;
    simulator.idle_read(read);
    simulator.run(extra);
    const double period = simulator.reference_period();
    std::printf("# cycle time_us park band fine count parity tdc_q %s locked failed excess_ui\n", read.c_str());
    for (const CycleRecord& record : simulator.records())
        std::printf("cycle %lld %.3f %d %d %d %d %d %08x %d %d %d %.4f\n", static_cast<long long>(record.cycle),
                    record.fref_time * 1e6, record.park, record.band, record.fine, record.count, record.parity,
                    record.tdc_q, static_cast<int>(static_cast<std::int16_t>(record.read_data)), record.locked,
                    record.failed, record.dco_phase - setup.fcw * record.fref_time / period);
    std::printf("%s after %.3f us\n", result.result.locked ? "locked" : result.result.failed ? "failed" : "no lock",
                result.result.microseconds);
    return 0;
}

int step(Arguments& arguments)
{
    Params params = read_params(arguments.take("step"));
    LoopSetup setup;
    while (arguments.more()) {
        std::string option = arguments.take("option");
        if (option == "--fcw")
            setup.fcw = static_cast<int>(to_number(arguments.take(option), option));
        else if (option == "--gain-scale")
            setup.gain_scale = to_number(arguments.take(option), option);
        else if (option == "--seed")
            setup.seed = static_cast<std::uint64_t>(to_number(arguments.take(option), option));
        else
            throw std::runtime_error("unknown option " + option);
    }
    LoopFigures result = loop_figures(params, setup);
    for (std::size_t k = 0; k < result.response.size(); ++k)
        std::printf("cycle %zu %.5f\n", k, result.response[k]);
    std::printf("bw_mhz = %.3f\npeaking_db = %.3f\n", result.band.bandwidth_hz / 1e6, result.band.peaking_db);
    return 0;
}

int lock(Arguments& arguments)
{
    Params params = read_params(arguments.take("lock"));
    RunOptions options;
    std::vector<std::pair<std::string, unsigned>> writes;
    double start_phe = 0.0, phase_offset = 0.25, step_ui = 0.0, shift = 0.0;
    std::int64_t step_cycle = -1, cycles = -1, hold_cycles = 0;
    bool fcw_given = false;
    options.noise = false;
    while (arguments.more()) {
        std::string option = arguments.take("option");
        if (option == "--fcw") {
            options.fcw = static_cast<int>(to_number(arguments.take(option), option));
            fcw_given = true;
        } else if (option == "--cycles") {
            cycles = static_cast<std::int64_t>(to_number(arguments.take(option), option));
        } else if (option == "--set") {
            std::string pair = arguments.take(option);
            auto colon = pair.find(':');
            if (colon == std::string::npos)
                throw std::runtime_error("--set needs REGISTER:VALUE, got '" + pair + "'");
            double value = to_number(pair.substr(colon + 1), "--set " + pair);
            if (value < 0 || value > 65535 || value != std::floor(value))
                throw std::runtime_error("--set " + pair + ": a register value is an integer from 0 to 65535");
            writes.emplace_back(pair.substr(0, colon), static_cast<unsigned>(value));
        } else if (option == "--start-phe") {
            start_phe = to_number(arguments.take(option), option);
        } else if (option == "--phase-offset") {
            phase_offset = to_number(arguments.take(option), option);
        } else if (option == "--step-ui") {
            step_ui = to_number(arguments.take(option), option);
        } else if (option == "--step-cycle") {
            step_cycle = static_cast<std::int64_t>(to_number(arguments.take(option), option));
        } else if (option == "--hold-cycles") {
            hold_cycles = static_cast<std::int64_t>(to_number(arguments.take(option), option));
        } else if (option == "--shift") {
            shift = to_number(arguments.take(option), option);
        } else if (option == "--noise") {
            options.noise = true;
        } else if (option == "--seed") {
            options.seed = static_cast<std::uint64_t>(to_number(arguments.take(option), option));
        } else {
            throw std::runtime_error("unknown option " + option);
        }
    }
    if (!fcw_given || cycles <= 0)
        throw std::runtime_error("lock needs --fcw and a positive --cycles");
    if ((step_ui != 0.0) != (step_cycle >= 0))
        throw std::runtime_error("--step-ui and --step-cycle go together");
    if (hold_cycles < 0 || hold_cycles > cycles)
        throw std::runtime_error("--hold-cycles must lie from 0 to --cycles");
    if (shift != 0.0 && hold_cycles == 0)
        throw std::runtime_error("--shift acts when the hold ends, so it needs --hold-cycles");

    Simulator simulator(params, options);
    simulator.slave(true, phase_offset - start_phe);

    // the sequencer runs from reset, and overrides are only taken from idle
    if (Simulator::has_register("Mode"))
        simulator.write("Mode", 0);
    bool read_phe = Simulator::has_register("Phe");
    if (read_phe)
        simulator.idle_read("Phe");
    for (const auto& write : writes)
        simulator.write(write.first, write.second);
    for (int i = 0; i < 4000 && simulator.host_busy(); ++i)
        simulator.run(1);
    if (simulator.host_busy())
        throw std::runtime_error("host writes did not finish within 4000 ckr cycles");

    // held cycles keep the phase at the start offset on every reference edge up to the sample where the logic
    // aligns; the dco's frequency moves by the relative shift only then, since the hold follows small drifts alone
    const std::int64_t first = simulator.next_reference_index();
    if (step_cycle >= 0)
        simulator.schedule_step(first + step_cycle, step_ui);
    std::size_t from = simulator.records().size();
    if (hold_cycles > 0)
        simulator.run(hold_cycles);
    simulator.slave(false);
    if (shift != 0.0)
        simulator.set_offset(shift, 0.0);
    simulator.run(cycles - hold_cycles);

    std::printf("# cycle phe_ui fine count excess_ui tdc_q\n");
    const auto& records = simulator.records();
    const double period = simulator.reference_period();
    for (std::size_t i = from; i < records.size(); ++i) {
        const CycleRecord& record = records[i];
        double phe = read_phe ? static_cast<std::int16_t>(record.read_data) / 4096.0 : std::nan("");
        double excess = record.dco_phase - options.fcw * record.fref_time / period;
        std::printf("cycle %lld %.5f %d %d %.5f %08x\n", static_cast<long long>(i - from), phe, record.fine, record.count,
                    excess, record.tdc_q);
    }
    std::printf("cpu_seconds %.3f\n", cpu_seconds());
    return 0;
}

}

int main(int argc, char** argv)
{
    if (argc < 2) {
        usage();
        return 2;
    }
    Arguments arguments;
    for (int i = 2; i < argc; ++i)
        arguments.words.emplace_back(argv[i]);
    try {
        std::string command = argv[1];
        if (command == "figures")
            return figures(arguments);
        if (command == "start")
            return start(arguments);
        if (command == "step")
            return step(arguments);
        if (command == "lock")
            return lock(arguments);
        if (command == "events")
            return events(arguments);
        if (command == "bench")
            return run_logic_bench(arguments.take("bench"));
        usage();
        return 2;
    } catch (const std::exception& error) {
        std::fflush(stdout);
        std::cerr << "amphora_model: " << error.what() << "\n";
        return 1;
    }
}
