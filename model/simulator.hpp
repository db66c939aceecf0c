#pragma once

#include "blocks.hpp"
#include "params.hpp"

#include <cstdint>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace amphora {

struct RunOptions {
    int fcw = 10;
    double delta_temp_c = 0.0;
    double delta_vdd_v = 0.0;
    bool noise = true;
    std::uint64_t seed = 1;
    int reset_cycles = 4;
    // ckv phase at time zero, in periods
    double start_phase = 0.5;
    double frequency_offset = 0.0;
};

// one line per ckr rise, taken after the logic has registered its codes
struct CycleRecord {
    std::int64_t cycle = 0;
    double fref_time = 0.0;
    double dco_phase = 0.0;
    int band = 0;
    int fine = 0;
    int count = 0;
    std::uint32_t tdc_q = 0;
    bool parity = false;
    std::uint16_t read_data = 0;
    bool locked = false;
    bool failed = false;
    bool park = false;
    bool bypass = false;
    double gate_mv = 0.0;
};

class LogicPorts;

class Simulator {
public:
    Simulator(const Params& params, const RunOptions& options);
    ~Simulator();

    // host port, one write every six ckr cycles through the synchroniser
    void write(const std::string& name, unsigned value);
    void idle_read(const std::string& name);
    bool host_busy() const;
    static unsigned address_of(const std::string& name);
    static bool has_register(const std::string& name);

    // The DCO's phase is pinned to the reference while slaved: the rise
    // before each fref lands offset_ui of a ckv period ahead of it.
    void slave(bool on, double offset_ui = 0.25);

    // runs until stop returns true after a ckr rise, or cycles have passed;
    // returns whether stop fired
    bool run(std::int64_t cycles, const std::function<bool(const CycleRecord&)>& stop = nullptr);

    const std::vector<CycleRecord>& records() const { return records_; }
    double reset_release_time() const { return reset_release_; }
    double reference_period() const { return reference_period_; }
    const DcoTable& table() const { return table_; }
    double reference_edge(std::int64_t index) const;

    // The fine-code slope of the band in use is scaled about the code in use,
    // which is how a misread K_DCO looks from the loop.
    void scale_gain(double factor);
    // fractional frequency offset on top of the run's own, plus a ramp a
    // reference cycle
    void set_offset(double fraction, double per_cycle);

    // temperature change a reference cycle on top of the run's own offset
    void set_temperature_ramp(double c_per_cycle) { temperature_rate_ = c_per_cycle; }
    double temperature_offset() const { return options_.delta_temp_c; }
    // a temperature step, taken at once, and the ring's phase at its next restart
    void add_temperature(double c) { options_.delta_temp_c += c; }
    void set_restart_phase(double phase) { options_.start_phase = phase; }
    // moves the header gate by mv now
    void move_gate(double mv);
    double gate_mv() const { return gate_.mv(); }

    // reference phase steps add up, each from its own reference index on
    void schedule_step(std::int64_t index, double step_ui) { steps_.push_back({index, step_ui}); }
    std::int64_t next_reference_index() const { return reference_index_; }

private:
    enum class Source { ReferenceRise, ReferenceFall, DcoEdge, Ckr, Code };

    double dco_phase(double time) const;
    double nominal_frequency(int band, int fine) const;
    double running_frequency() const;
    void retune(double time, int band, int fine);
    void draw_cycle();
    void chain_edge(double time, bool level);
    void evaluate();
    void after_evaluate(double time);
    void host_step();

    void on_reference_rise(double time);
    void on_reference_fall(double time);
    void on_dco_edge(double time);
    void pin_phase(double time);
    void on_ckr(double time, bool level);

    Params params_;
    RunOptions options_;
    DcoTable table_;
    HeaderGate gate_;
    std::unique_ptr<LogicPorts> logic_;
    PhaseNoise ring_noise_;
    PhaseNoise mirror_noise_;
    std::mt19937_64 reference_random_;
    std::normal_distribution<double> normal_{0.0, 1.0};

    double reference_period_;
    double time_ = 0.0;
    std::int64_t reference_index_ = 0;
    double next_rise_ = 0.0;
    double next_fall_ = 0.0;
    bool fref_ = false;
    bool reset_done_ = false;
    double reset_release_ = 0.0;

    // oscillator
    bool running_ = true;
    int band_ = 16;
    int fine_ = 128;
    double anchor_time_ = 0.0;
    double anchor_phase_ = 0.0;
    double frequency_ = 1e9;
    double cycle_error_ = 0.0;
    double next_edge_phase_ = 0.0;
    bool next_edge_rise_ = true;
    bool ckv_ = false;
    struct Pending {
        double time;
        int band;
        int fine;
    };
    std::vector<Pending> pending_codes_;
    int scheduled_band_ = 16;
    int scheduled_fine_ = 128;
    bool slaved_ = false;
    double gain_scale_ = 1.0;
    int pivot_band_ = 0;
    int pivot_code_ = 128;
    double offset_ = 0.0;
    double offset_rate_ = 0.0;
    double slave_offset_ = 0.25;
    double temperature_rate_ = 0.0;

    bool bypass_ = true;

    // counter, retimer and TDC
    unsigned counter_ = 0;
    std::int64_t rises_ = 0;
    bool retimer_state_ = false;
    struct CkrChange {
        double time;
        bool level;
    };
    std::vector<CkrChange> pending_ckr_;
    bool ckr_ = false;
    bool window_ = false;
    bool armed_ = false;
    bool window_used_ = false;
    std::deque<Edge> chain_;
    bool chain_before_ = false;
    std::uint32_t tdc_q_ = 0;
    bool parity_ = false;
    double last_fref_time_ = 0.0;
    double last_fref_phase_ = 0.0;

    // logic outputs as last seen
    bool park_ = false;
    bool wide_ = false;
    bool tdc_en_ = true;
    unsigned open_at_ = 0;

    // host
    struct Write {
        unsigned address;
        unsigned value;
    };
    std::deque<Write> writes_;
    int host_phase_ = 0;
    unsigned idle_address_ = 0;

    struct Step {
        std::int64_t index;
        double ui;
    };
    std::vector<Step> steps_;

    std::int64_t ckr_cycles_ = 0;
    std::vector<CycleRecord> records_;
};

}
