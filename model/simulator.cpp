#include "simulator.hpp"

#include "Vamphora_logic.h"
#include "register_map.hpp"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <utility>

namespace amphora {

namespace {

unsigned literal_value(const std::string& text)
{
    auto quote = text.find('\'');
    if (quote == std::string::npos)
        return static_cast<unsigned>(std::stoul(text, nullptr, 10));
    char base = static_cast<char>(std::tolower(text.at(quote + 1)));
    std::string digits = text.substr(quote + 2);
    digits.erase(std::remove(digits.begin(), digits.end(), '_'), digits.end());
    int radix = base == 'h' ? 16 : base == 'b' ? 2 : base == 'o' ? 8 : 10;
    return static_cast<unsigned>(std::stoul(digits, nullptr, radix));
}

}

class LogicPorts {
public:
    LogicPorts() : context_(new VerilatedContext), top_(new Vamphora_logic{context_.get()})
    {
        top_->rstb = 0;
        top_->ckr = 0;
        top_->host_write = 0;
        top_->eval();
    }

    ~LogicPorts() { top_->final(); }

    Vamphora_logic& top() { return *top_; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vamphora_logic> top_;
};

unsigned Simulator::address_of(const std::string& name)
{
    for (const auto& entry : register_map)
        if (name == entry.first)
            return literal_value(entry.second);
    std::string known;
    for (const auto& entry : register_map)
        known += std::string(known.empty() ? "" : ", ") + entry.first;
    throw std::runtime_error("the logic's register map has no register '" + name + "' (it has " + known + ")");
}

bool Simulator::has_register(const std::string& name)
{
    for (const auto& entry : register_map)
        if (name == entry.first)
            return true;
    return false;
}

Simulator::Simulator(const Params& params, const RunOptions& options)
    : params_(params),
      options_(options),
      table_(params_),
      gate_(params_),
      logic_(new LogicPorts),
      ring_noise_(params.ring_pn_dbc_1mhz, params.ring_flicker_corner_hz, options.fcw * params.ref_hz, options.seed * 3 + 1),
      mirror_noise_(params.mirror_pn_dbc_1mhz, params.mirror_flicker_corner_hz, options.fcw * params.ref_hz, options.seed * 3 + 2),
      reference_random_(options.seed * 3 + 3),
      reference_period_(1.0 / params.ref_hz)
{
    if (options.fcw < 1 || options.fcw > 15)
        throw std::runtime_error("FCW must be an integer from 1 to 15");
    next_rise_ = 0.25 * reference_period_;
    next_fall_ = next_rise_ + 0.5 * reference_period_;

    auto& top = logic_->top();
    scheduled_band_ = band_ = top.band;
    scheduled_fine_ = fine_ = top.fine;
    park_ = top.park;
    bypass_ = top.bypass;
    gate_.set_bypass(0.0, bypass_);
    running_ = !park_;
    draw_cycle();
    frequency_ = running_frequency();
    anchor_time_ = 0.0;
    anchor_phase_ = options.start_phase - std::floor(options.start_phase);
    next_edge_phase_ = 1.0;
    next_edge_rise_ = true;
    retimer_state_ = false;
}

Simulator::~Simulator() = default;

double Simulator::reference_edge(std::int64_t index) const
{
    double edge = 0.25 * reference_period_ + static_cast<double>(index) * reference_period_;
    for (const Step& step : steps_)
        if (index >= step.index)
            edge += step.ui * reference_period_ / options_.fcw;
    return edge;
}

double Simulator::nominal_frequency(int band, int fine) const
{
    double base = table_.frequency(band, fine);
    if (gain_scale_ != 1.0 && band == pivot_band_)
        base = table_.frequency(band, pivot_code_) + gain_scale_ * (base - table_.frequency(band, pivot_code_));
    return base * (1.0 + options_.frequency_offset + offset_)
         * (1.0 + params_.tempco_ppm_per_c * 1e-6 * options_.delta_temp_c)
         * (1.0 + params_.pushing_pct_per_v * 0.01 * options_.delta_vdd_v);
}

double Simulator::running_frequency() const
{
    return nominal_frequency(band_, fine_) * (1.0 + cycle_error_) + gate_.shift_hz();
}

void Simulator::move_gate(double mv)
{
    gate_.move(time_, mv);
    if (running_) {
        anchor_phase_ = dco_phase(time_);
        anchor_time_ = time_;
        frequency_ = running_frequency();
    }
}

void Simulator::draw_cycle()
{
    if (!options_.noise) {
        cycle_error_ = 0.0;
        return;
    }
    double period = 1.0 / (options_.fcw * params_.ref_hz);
    cycle_error_ = ring_noise_.next(period) + mirror_noise_.next(period);
}

double Simulator::dco_phase(double time) const
{
    if (!running_)
        return anchor_phase_;
    return anchor_phase_ + frequency_ * (time - anchor_time_);
}

void Simulator::retune(double time, int band, int fine)
{
    anchor_phase_ = dco_phase(time);
    anchor_time_ = time;
    bool carry = ((fine ^ fine_) & 0x80) != 0;

    gate_.settle(time);
    if (fine != fine_)
        gate_.fine_step(time, nominal_frequency(band, fine) - nominal_frequency(band, fine_));

    band_ = band;
    fine_ = fine;
    frequency_ = running_frequency();
    if (carry && running_)
        anchor_phase_ -= params_.carry_kick_ps * 1e-12 * frequency_;
}

void Simulator::scale_gain(double factor)
{
    gain_scale_ = factor;
    pivot_band_ = band_;
    pivot_code_ = fine_;
}

void Simulator::set_offset(double fraction, double per_cycle)
{
    anchor_phase_ = dco_phase(time_);
    anchor_time_ = time_;
    offset_ = fraction;
    offset_rate_ = per_cycle;
    gate_.settle(time_);
    frequency_ = running_frequency();
}

void Simulator::chain_edge(double time, bool level)
{
    chain_.push_back({time, level});
}

void Simulator::slave(bool on, double offset_ui)
{
    slaved_ = on;
    slave_offset_ = offset_ui;
}

void Simulator::write(const std::string& name, unsigned value)
{
    writes_.push_back({address_of(name), value});
}

void Simulator::idle_read(const std::string& name)
{
    idle_address_ = address_of(name);
}

bool Simulator::host_busy() const
{
    return !writes_.empty();
}

void Simulator::evaluate()
{
    logic_->top().eval();
}

// The logic's outputs are read after every evaluation. Codes reach the ring
// after the DAC's settling delay and park acts at once.
void Simulator::after_evaluate(double time)
{
    auto& top = logic_->top();
    int band = top.band;
    int fine = top.fine;
    if (band != scheduled_band_ || fine != scheduled_fine_) {
        pending_codes_.push_back({time + params_.dac_settle_ps * 1e-12, band, fine});
        scheduled_band_ = band;
        scheduled_fine_ = fine;
    }
    wide_ = top.wide;
    tdc_en_ = top.tdc_en;
    open_at_ = top.open_at & 15u;

    bool bypass = top.bypass;
    if (bypass != bypass_) {
        gate_.set_bypass(time, bypass);
        bypass_ = bypass;
        if (running_) {
            anchor_phase_ = dco_phase(time);
            anchor_time_ = time;
            frequency_ = running_frequency();
        }
    }

    bool park = top.park;
    if (park != park_) {
        park_ = park;
        if (park) {
            if (ckv_) {
                ckv_ = false;
                if (window_)
                    chain_edge(time, false);
            }
            anchor_phase_ = dco_phase(time);
            anchor_time_ = time;
            running_ = false;
            if (retimer_state_ != fref_) {
                retimer_state_ = fref_;
                pending_ckr_.push_back({time + params_.retimer_delay_ps * 1e-12, fref_});
            }
        } else {
            // first rise (1 - start_phase) of a period after park falls, with the gate kicked
            running_ = true;
            gate_.release(time);
            frequency_ = running_frequency();
            next_edge_phase_ = std::floor(anchor_phase_) + 1.0;
            next_edge_rise_ = true;
            anchor_phase_ = next_edge_phase_ - 1.0 + (options_.start_phase - std::floor(options_.start_phase));
            anchor_time_ = time;
        }
    }
}

// The synchroniser has taken address and data by the second ckr rise of a
// write, so the address goes back to the read-back register at once and the
// read is valid again by the time the written register acts.
void Simulator::host_step()
{
    auto& top = logic_->top();
    if (host_phase_ == 0) {
        if (writes_.empty() || !reset_done_) {
            top.host_address = idle_address_;
            top.host_write = 0;
            return;
        }
        top.host_address = writes_.front().address;
        top.host_data = writes_.front().value;
        top.host_write = 1;
        host_phase_ = 1;
        return;
    }
    ++host_phase_;
    if (host_phase_ == 3) {
        top.host_write = 0;
        top.host_address = idle_address_;
    }
    if (host_phase_ == 6) {
        writes_.pop_front();
        host_phase_ = 0;
    }
}

void Simulator::on_reference_rise(double time)
{
    fref_ = true;
    auto& top = logic_->top();

    if (slaved_ && running_)
        pin_phase(time);

    if (tdc_en_) {
        double step = params_.tdc_step_ps * 1e-12;
        tdc_q_ = tdc_code(chain_, chain_before_, time, step);
        parity_ = (rises_ & 1) != 0;
        top.tdc_q = tdc_q_;
        top.parity = parity_;
        evaluate();
        after_evaluate(time);
        double horizon = time - 40.0 * step;
        while (chain_.size() > 1 && chain_[1].time < horizon) {
            chain_before_ = chain_.front().level;
            chain_.pop_front();
        }
    }
    last_fref_time_ = time;
    last_fref_phase_ = dco_phase(time);
    if ((offset_rate_ != 0.0 || temperature_rate_ != 0.0) && running_) {
        anchor_phase_ = last_fref_phase_;
        anchor_time_ = time;
        offset_ += offset_rate_;
        options_.delta_temp_c += temperature_rate_;
        gate_.settle(time);
        frequency_ = running_frequency();
    }

    if (!reset_done_ && reference_index_ >= options_.reset_cycles) {
        top.rstb = 1;
        evaluate();
        after_evaluate(time);
        reset_done_ = true;
        reset_release_ = time;
    }

    if (park_ || !running_) {
        retimer_state_ = true;
        pending_ckr_.push_back({time + params_.retimer_delay_ps * 1e-12, true});
    }

    ++reference_index_;
    double jitter = options_.noise ? params_.refrx_jitter_fs * 1e-15 * normal_(reference_random_) : 0.0;
    next_rise_ = reference_edge(reference_index_) + jitter;
    next_fall_ = reference_edge(reference_index_ - 1) + 0.5 * reference_period_;
    if (next_fall_ <= time)
        next_fall_ = time + 0.5 * reference_period_;
}

void Simulator::on_reference_fall(double time)
{
    fref_ = false;
    next_fall_ = 1e9;
    if (wide_ && !window_) {
        window_ = true;
        if (ckv_)
            chain_edge(time, true);
    }
    if (park_ || !running_) {
        retimer_state_ = false;
        pending_ckr_.push_back({time + params_.retimer_delay_ps * 1e-12, false});
    }
}

// The phase moves to the slave offset as if the DCO had run there: the
// chain's edges move with it, and edges that the move crosses take place in
// the moved past, so the count and the converter read the pinned phase at
// once. A move back never crosses an edge, because an edge cannot be undone.
void Simulator::pin_phase(double time)
{
    double phase = dco_phase(time);
    double target = std::round(phase - slave_offset_) + slave_offset_;
    double last_edge = next_edge_rise_ ? next_edge_phase_ - 1.0 + params_.duty : std::floor(next_edge_phase_);
    if (target <= last_edge)
        target += 1.0;
    double moved = (target - phase) / frequency_;
    for (Edge& edge : chain_)
        edge.time -= moved;
    while (next_edge_phase_ <= target)
        on_dco_edge(time - (target - next_edge_phase_) / frequency_);
    for (CkrChange& change : pending_ckr_)
        change.time = std::max(change.time, time);
    anchor_phase_ = target;
    anchor_time_ = time;
}

void Simulator::on_dco_edge(double time)
{
    anchor_phase_ = next_edge_phase_;
    anchor_time_ = time;
    if (next_edge_rise_) {
        ckv_ = true;
        counter_ = (counter_ + 1) & 15u;
        ++rises_;
        draw_cycle();
        gate_.settle(time);
        frequency_ = running_frequency();
        if (window_) {
            chain_edge(time, true);
        } else if (!wide_) {
            if (armed_) {
                window_ = true;
                armed_ = false;
                chain_edge(time, true);
            } else if (counter_ == open_at_) {
                armed_ = true;
            }
        }
        next_edge_phase_ += params_.duty;
        next_edge_rise_ = false;
    } else {
        ckv_ = false;
        if (window_)
            chain_edge(time, false);
        if (fref_ != retimer_state_) {
            retimer_state_ = fref_;
            pending_ckr_.push_back({time + params_.retimer_delay_ps * 1e-12, fref_});
        }
        next_edge_phase_ = std::floor(next_edge_phase_) + 1.0;
        next_edge_rise_ = true;
    }
}

void Simulator::on_ckr(double time, bool level)
{
    if (level == ckr_)
        return;
    ckr_ = level;
    auto& top = logic_->top();
    top.ckr = level;
    evaluate();
    if (!level) {
        after_evaluate(time);
        host_step();
        evaluate();
        return;
    }

    top.cnt = counter_;
    evaluate();
    after_evaluate(time);
    if (window_) {
        window_ = false;
        if (ckv_)
            chain_edge(time, false);
    }
    armed_ = false;

    CycleRecord record;
    record.cycle = ckr_cycles_++;
    record.fref_time = last_fref_time_;
    record.dco_phase = last_fref_phase_;
    record.band = top.band;
    record.fine = top.fine;
    record.count = counter_;
    record.tdc_q = tdc_q_;
    record.parity = parity_;
    record.read_data = top.host_read_data;
    record.locked = top.locked;
    record.failed = top.failed;
    record.park = park_;
    record.bypass = bypass_;
    gate_.settle(time);
    record.gate_mv = gate_.mv();
    records_.push_back(record);
}

bool Simulator::run(std::int64_t cycles, const std::function<bool(const CycleRecord&)>& stop)
{
    const std::int64_t end = ckr_cycles_ + cycles;
    while (ckr_cycles_ < end) {
        double dco_edge = 1e9;
        if (running_)
            dco_edge = std::max(time_, anchor_time_ + (next_edge_phase_ - anchor_phase_) / frequency_);
        double ckr_time = 1e9;
        std::size_t ckr_index = 0;
        for (std::size_t i = 0; i < pending_ckr_.size(); ++i)
            if (pending_ckr_[i].time < ckr_time) {
                ckr_time = pending_ckr_[i].time;
                ckr_index = i;
            }
        double code_time = 1e9;
        std::size_t code_index = 0;
        for (std::size_t i = 0; i < pending_codes_.size(); ++i)
            if (pending_codes_[i].time < code_time) {
                code_time = pending_codes_[i].time;
                code_index = i;
            }

        double next = std::min({next_rise_, next_fall_, dco_edge, ckr_time, code_time});
        time_ = next;
        if (next == code_time) {
            Pending code = pending_codes_[code_index];
            pending_codes_.erase(pending_codes_.begin() + static_cast<long>(code_index));
            retune(next, code.band, code.fine);
        } else if (next == ckr_time) {
            CkrChange change = pending_ckr_[ckr_index];
            pending_ckr_.erase(pending_ckr_.begin() + static_cast<long>(ckr_index));
            std::int64_t before = ckr_cycles_;
            on_ckr(next, change.level);
            if (ckr_cycles_ != before && stop && stop(records_.back()))
                return true;
        } else if (next == next_rise_) {
            on_reference_rise(next);
        } else if (next == next_fall_) {
            on_reference_fall(next);
        } else {
            on_dco_edge(next);
        }
    }
    return false;
}

}
