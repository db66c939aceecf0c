#pragma once

#include "analysis.hpp"
#include "params.hpp"
#include "simulator.hpp"

#include <string>
#include <utility>
#include <vector>

namespace amphora {

struct LoopSetup {
    int fcw = 10;
    double delta_temp_c = 0.0;
    double delta_vdd_v = 0.0;
    bool noise = true;
    std::uint64_t seed = 1;
    // the DCO's real fine-code slope over the one calibration saw
    double gain_scale = 1.0;
    double frequency_offset = 0.0;
    double start_phase = 0.5;
    std::int64_t lock_limit = 4000;
    // a loop whose cold start does not lock is a failure, unless its figures are to be taken as it stands
    bool require_lock = true;
    // register read back on every cycle, and register writes after FCW
    std::string idle_register = "Phe";
    std::vector<std::pair<std::string, unsigned>> writes;
};

// a loop after its own band search, calibration and acquisition; locked unless the setup allowed otherwise
struct LockedLoop {
    std::unique_ptr<Simulator> simulator;
    bool locked = true;
};

// first reference cycle at which the logic reports lock, or failure
struct StartResult {
    bool locked = false;
    bool failed = false;
    std::int64_t cycle = 0;
    double microseconds = 0.0;
};
StartResult wait_for_lock(Simulator& simulator, std::int64_t cycle_limit);

LockedLoop start_loop(const Params& params, const LoopSetup& setup);

// excess phase of the ckv edges over the ideal multiple of the reference,
// in UI, at each fref whose index is given by the record
struct PhaseTrace {
    std::vector<std::int64_t> index;
    std::vector<double> excess;
};
PhaseTrace phase_trace(const Simulator& simulator, int fcw);

// operating points of a step response, 2.5 C apart
constexpr int response_points = 32;

// reference phase steps of +-step_ui after the cold start, averaged over operating points; unlocked, when
// given, counts the points whose cold start did not lock
std::vector<double> step_response(const Params& params, const LoopSetup& setup, double step_ui, int settle_cycles,
                                  int response_cycles, int* unlocked = nullptr);

struct LoopFigures {
    BandwidthResult band;
    std::vector<double> response;
    int points = 0;
    int unlocked_points = 0;
};
LoopFigures loop_figures(const Params& params, const LoopSetup& setup);

// Reset released, FCW written, then the sequencer's band search,
// calibration and acquisition until the logic asserts locked or failed.
struct ColdStart {
    std::unique_ptr<Simulator> simulator;
    StartResult result;
};
ColdStart cold_start(const Params& params, const LoopSetup& setup);

// A slow frequency ramp walks the locked loop's code to the end of its range
// until the logic steps the band, faster for a positive direction. A loop
// that does not lock or step is judged as it stands.
struct BandStep {
    bool stepped = false;
    bool held = true;
    int band_before = 0;
    int band_after = 0;
    double peak_phe_ui = 0.0;
};
BandStep band_step(const Params& params, const LoopSetup& setup, int direction);

// temperature from -40 to 125 C and back in lock
struct TemperatureRamp {
    int losses = 0;
    int unlocked_cycles = 0;
    int saturated_cycles = 0;
    int band_steps = 0;
    double peak_phe_ui = 0.0;
};
TemperatureRamp temperature_ramp(const Params& params, const LoopSetup& setup, std::int64_t cycles_each_way);

// mean PHE over a few samples from 2 us after the gate is moved by left_mv in lock
struct GateOpening {
    double opening_us = 0.0;
    double phe_ui = 0.0;
};
GateOpening gate_opening(const Params& params, const LoopSetup& setup, double left_mv);
double gate_left_on_time(const Params& params, Simulator& simulator);

// Standby from lock, a temperature step of +drift_c then -drift_c while parked, and a wake with the ring
// restarting at each of phases phases of its period. The relock time runs from the ckr that takes the wake to
// the sample after which the logic tracks and the true phase error stays under error_ps to the end of the run.
struct Relock {
    int wakes = 0;
    double worst_us = 0.0;
    double peak_phe_ui = 0.0;
    int unsettled = 0;
    int losses = 0;
    // fewest reference cycles from park's fall to the bypass opening and to the first tracked sample, -1 with no
    // settled wake
    int closed_cycles = 0;
    int first_sample_cycles = 0;
};
Relock relock(const Params& params, const LoopSetup& setup, int phases, double drift_c, double error_ps,
              std::int64_t run_cycles);

// the bypass's closed time before it opens, counted from the last code change, and whether every acquisition
// sample came after the opening
struct BypassTiming {
    bool opened = false;
    double closed_us = 0.0;
    bool open_before_acquisition = false;
};
BypassTiming bypass_timing(const Simulator& simulator);

// f_R / K_DCO from calibration read back after a cold start, as K_DCO in Hz a code, or zero where calibration
// left none
double calibrated_gain(Simulator& simulator);

}
