#include "measure.hpp"

#include <sys/stat.h>
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace {

const double pi = 3.14159265358979323846;

std::string scratch;
std::string binary;
const std::string cases = "tests/cases/measure";
const std::string sample = cases + "/rc_clock.txt";

struct Failure {
    std::string message;
};

void check(bool condition, const std::string& message)
{
    if (!condition)
        throw Failure{message};
}

struct Output {
    int status;
    std::string out;
    std::string err;
};

Output measure_cli(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int status = measure::run(args, out, err);
    return {status, out.str(), err.str()};
}

std::string describe(const Output& output)
{
    return "status " + std::to_string(output.status) + ", stdout [" + output.out + "], stderr [" +
           output.err + "]";
}

double figure(const Output& output, const std::string& name)
{
    check(output.status == 0, "command failed: " + describe(output));
    std::istringstream lines(output.out);
    std::string line;
    const std::string prefix = name + " = ";
    while (std::getline(lines, line))
        if (line.compare(0, prefix.size(), prefix) == 0) {
            std::string text = line.substr(prefix.size());
            char* end = nullptr;
            double value = std::strtod(text.c_str(), &end);
            check(end != text.c_str() && *end == '\0', "unparsed figure: " + line);
            return value;
        }
    throw Failure{"no figure " + name + " in: " + output.out};
}

// the numbers after "KIND K" on a record line such as "edge 2 2.79e-09"
std::vector<double> record(const Output& output, const std::string& kind, std::size_t index)
{
    check(output.status == 0, "command failed: " + describe(output));
    std::istringstream lines(output.out);
    std::string line;
    const std::string prefix = kind + " " + std::to_string(index) + " ";
    while (std::getline(lines, line))
        if (line.compare(0, prefix.size(), prefix) == 0) {
            std::istringstream fields(line.substr(prefix.size()));
            std::vector<double> numbers;
            double number;
            while (fields >> number)
                numbers.push_back(number);
            check(fields.eof() && !numbers.empty(), "unparsed record: " + line);
            return numbers;
        }
    throw Failure{"no record " + prefix + "in: " + output.out};
}

void near(double value, double expected, double tolerance, const std::string& what)
{
    std::ostringstream message;
    message.precision(12);
    message << what << " is " << value << ", expected " << expected << " within " << tolerance;
    check(std::fabs(value - expected) <= tolerance, message.str());
}

void fails(const Output& output, const std::string& what)
{
    check(output.status == 2, what + " should exit 2: " + describe(output));
    check(output.out.empty(), what + " printed figures: " + output.out);
    check(!output.err.empty(), what + " gave no message");
}

// synthetic waveforms

struct Edge {
    double time;
    bool rising;
};

// a trapezoid clock from 0 to 1.8 V whose ramps are centred on the given times
std::vector<double> clock_samples(const std::vector<Edge>& edges, double ramp,
                                  std::vector<double>& time, double start, double stop)
{
    std::vector<double> value;
    double level = edges.empty() || edges.front().rising ? 0.0 : 1.8;
    time.push_back(start);
    value.push_back(level);
    for (const auto& edge : edges) {
        double next = edge.rising ? 1.8 : 0.0;
        time.push_back(edge.time - ramp / 2);
        value.push_back(level);
        time.push_back(edge.time + ramp / 2);
        value.push_back(next);
        level = next;
    }
    time.push_back(stop);
    value.push_back(level);
    return value;
}

std::vector<Edge> square(double first_rise, double period, double high, std::size_t count)
{
    std::vector<Edge> edges;
    for (std::size_t n = 0; n < count; ++n) {
        edges.push_back({first_rise + n * period, true});
        edges.push_back({first_rise + n * period + high, false});
    }
    return edges;
}

void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                  const std::vector<std::vector<double>>& columns)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    check(file != nullptr, "cannot write " + path);
    for (const auto& name : names)
        std::fprintf(file, " %-17s", name.c_str());
    std::fprintf(file, "\n");
    for (std::size_t row = 0; row < columns.front().size(); ++row) {
        for (const auto& column : columns)
            std::fprintf(file, "% .10e ", column[row]);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

// several clocks on one merged grid, so that no clock loses its ramp corners
void write_clocks(const std::string& path, const std::vector<std::string>& names,
                  const std::vector<std::vector<Edge>>& clocks, double stop)
{
    std::vector<std::vector<double>> times, values;
    std::vector<double> grid;
    for (const auto& edges : clocks) {
        times.emplace_back();
        values.push_back(clock_samples(edges, 40e-12, times.back(), 0.0, stop));
        grid.insert(grid.end(), times.back().begin(), times.back().end());
    }
    std::sort(grid.begin(), grid.end());
    grid.erase(std::unique(grid.begin(), grid.end()), grid.end());

    std::vector<std::vector<double>> columns{grid};
    for (std::size_t c = 0; c < clocks.size(); ++c) {
        const auto& time = times[c];
        const auto& value = values[c];
        columns.emplace_back();
        std::size_t k = 1;
        for (double at : grid) {
            while (k + 1 < time.size() && time[k] < at)
                ++k;
            double fraction = (at - time[k - 1]) / (time[k] - time[k - 1]);
            columns.back().push_back(value[k - 1] + fraction * (value[k] - value[k - 1]));
        }
    }
    std::vector<std::string> header{"time"};
    header.insert(header.end(), names.begin(), names.end());
    write_wrdata(path, header, columns);
}

std::string write_clock(const std::string& name, const std::vector<Edge>& edges, double stop)
{
    std::vector<double> time;
    auto value = clock_samples(edges, 40e-12, time, 0.0, stop);
    std::string path = scratch + "/" + name + ".txt";
    write_wrdata(path, {"time", "v(ckv)"}, {time, value});
    return path;
}

std::string write_text(const std::string& name, const std::string& text)
{
    std::string path = scratch + "/" + name;
    std::ofstream file(path);
    file << text;
    check(static_cast<bool>(file), "cannot write " + path);
    return path;
}

// 1 GHz carrier with phase tones at 100 MHz and 200 MHz, 220 ns long
std::string write_modulated(const std::string& name, double beta_ref, double beta_double)
{
    const double carrier = 1e9, fref = 100e6;
    std::vector<Edge> edges;
    for (std::size_t n = 1; n < 219; ++n) {
        double nominal = n / carrier + 0.3e-9;
        double phase = beta_ref * std::sin(2 * pi * fref * nominal + 0.7) +
                       beta_double * std::sin(2 * pi * 2 * fref * nominal + 2.1);
        double rise = nominal + phase / (2 * pi * carrier);
        edges.push_back({rise, true});
        edges.push_back({rise + 0.5 / carrier, false});
    }
    return write_clock(name, edges, 220e-9);
}

double sideband_dbc(double beta)
{
    return 20 * std::log10(beta / 2);
}

// cases

using Case = std::pair<std::string, std::function<void()>>;

std::vector<Case> all_cases()
{
    std::vector<Case> list;

    // freq

    list.push_back({"freq of a 1.25 GHz clock", [] {
        auto path = write_clock("freq_1g25", square(0.5e-9, 0.8e-9, 0.4e-9, 25), 21e-9);
        auto result = measure_cli({"freq", path, "v(ckv)", "--level", "0.9"});
        near(figure(result, "freq_hz"), 1.25e9, 1e-3, "freq_hz");
        near(figure(result, "period_s"), 0.8e-9, 1e-18, "period_s");
        near(figure(result, "edges"), 25, 0, "edges");
    }});

    list.push_back({"freq in a window", [] {
        auto path = write_clock("freq_window", square(0.5e-9, 0.8e-9, 0.4e-9, 25), 21e-9);
        auto result = measure_cli({"freq", path, "ckv", "--level", "0.9", "--from", "2n", "--to", "6e-9"});
        near(figure(result, "edges"), 5, 0, "edges");
        near(figure(result, "freq_hz"), 1.25e9, 1e-3, "freq_hz");
    }});

    list.push_back({"freq counts rising edges only", [] {
        auto edges = square(1.1e-9, 1e-9, 0.3e-9, 6);
        edges.back().time += 0.3e-9;
        auto path = write_clock("freq_rising", edges, 8e-9);
        auto result = measure_cli({"freq", path, "ckv", "--level", "0.9"});
        near(figure(result, "freq_hz"), 1e9, 1e-3, "freq_hz");
        near(figure(result, "edges"), 6, 0, "edges");
    }});

    list.push_back({"freq with two edges fails", [] {
        auto path = write_clock("freq_two", square(0.5e-9, 0.8e-9, 0.4e-9, 25), 21e-9);
        fails(measure_cli({"freq", path, "ckv", "--level", "0.9", "--from", "1n", "--to", "2.5n"}),
              "two edges");
    }});

    list.push_back({"freq of the ngspice sample", [] {
        auto result = measure_cli({"freq", sample, "v(in)", "--level", "0.9"});
        near(figure(result, "freq_hz"), 1e9, 1e-2, "freq_hz");
        near(figure(result, "edges"), 5, 0, "edges");
    }});

    // edges

    list.push_back({"edges rising and falling of a 30% clock", [] {
        auto path = write_clock("edges_30", square(1.1e-9, 1e-9, 0.3e-9, 6), 8e-9);
        auto rising = measure_cli({"edges", path, "ckv", "--level", "0.9"});
        near(figure(rising, "count"), 6, 0, "rising count");
        near(record(rising, "edge", 0)[0], 1.1e-9, 1e-18, "first rising edge");
        near(record(rising, "edge", 5)[0], 6.1e-9, 1e-18, "last rising edge");
        auto falling = measure_cli({"edges", path, "ckv", "--level", "0.9", "--falling"});
        near(figure(falling, "count"), 6, 0, "falling count");
        near(record(falling, "edge", 0)[0], 1.4e-9, 1e-18, "first falling edge");
    }});

    list.push_back({"edges of v(out) falling in the ngspice sample", [] {
        // ngspice meas: v(out) fall 3 at 2.796850 ns
        auto result = measure_cli({"edges", sample, "out", "--level", "0.9", "--falling"});
        near(record(result, "edge", 2)[0], 2.796850e-9, 1e-15, "third falling edge");
    }});

    list.push_back({"edges of a quiet signal count zero", [] {
        auto result = measure_cli({"edges", sample, "v(in)", "--level", "2.5"});
        near(figure(result, "count"), 0, 0, "count");
    }});

    list.push_back({"edges skip a touch of the level", [] {
        auto path = write_text("touch.txt",
                               " time v(ckv)\n0 0\n1e-9 0.9\n2e-9 0\n3e-9 1.8\n4e-9 0.9\n5e-9 1.8\n6e-9 0\n");
        auto rising = measure_cli({"edges", path, "ckv", "--level", "0.9"});
        near(figure(rising, "count"), 1, 0, "rising count");
        near(record(rising, "edge", 0)[0], 2.5e-9, 1e-18, "rising edge");
        auto falling = measure_cli({"edges", path, "ckv", "--level", "0.9", "--falling"});
        near(figure(falling, "count"), 1, 0, "falling count");
    }});

    // phase

    auto phase_file = [](const std::string& name, double signal_offset, double reference_period) {
        std::vector<Edge> reference;
        for (std::size_t k = 0; k < 5; ++k) {
            reference.push_back({2e-9 + k * reference_period, true});
            reference.push_back({2e-9 + k * reference_period + 5e-9, false});
        }
        std::string path = scratch + "/" + name + ".txt";
        write_clocks(path, {"v(ckr)", "v(ckv)"},
                     {reference, square(signal_offset, 1e-9, 0.5e-9, 58)}, 60e-9);
        return path;
    };

    list.push_back({"phase of a lagging signal", [phase_file] {
        auto path = phase_file("phase_lag", 0.2e-9, 10e-9);
        auto result = measure_cli({"phase", path, "v(ckr)", "v(ckv)", "--level", "0.9"});
        near(figure(result, "phase_ui_first"), 0.8, 1e-6, "phase_ui_first");
        near(figure(result, "phase_ui_mean"), 0.8, 1e-6, "phase_ui_mean");
        auto last = record(result, "phase", 4);
        check(last.size() == 2, "phase record needs a time and a phase");
        near(last[0], 42e-9, 1e-18, "last reference edge");
        near(last[1], 0.8, 1e-6, "last phase");
    }});

    list.push_back({"phase of a leading signal", [phase_file] {
        auto path = phase_file("phase_lead", 0.8e-9, 10e-9);
        auto result = measure_cli({"phase", path, "ckr", "ckv", "--level", "0.9"});
        near(figure(result, "phase_ui_first"), 0.2, 1e-6, "phase_ui_first");
        near(figure(result, "phase_ui_last"), 0.2, 1e-6, "phase_ui_last");
    }});

    list.push_back({"phase drifting forward", [phase_file] {
        auto path = phase_file("phase_drift", 0.75e-9, 10.1e-9);
        auto result = measure_cli({"phase", path, "ckr", "ckv", "--level", "0.9"});
        near(figure(result, "phase_ui_first"), 0.25, 1e-6, "phase_ui_first");
        near(figure(result, "phase_ui_last"), 0.65, 1e-6, "phase_ui_last");
        near(figure(result, "phase_ui_mean"), 0.45, 1e-6, "phase_ui_mean");
    }});

    list.push_back({"phase of the ngspice sample", [] {
        // ngspice meas: v(in) rise 2 at 1.225 ns, v(out) rise 2 at 1.287546 ns
        auto result = measure_cli({"phase", sample, "v(out)", "v(in)", "--level", "0.9", "--from", "1n"});
        near(figure(result, "phase_ui_first"), 0.06254564, 1e-6, "phase_ui_first");
        near(record(result, "phase", 0)[0], 1.287546e-9, 1e-15, "first reference edge");
    }});

    // spur

    for (std::string beta_text : {"0.05", "0.01"}) {
        double beta = std::stod(beta_text);
        list.push_back({"spur of a 1 GHz clock with beta " + beta_text + " rad", [beta, beta_text] {
            auto path = write_modulated("spur_" + beta_text, beta, 0.0);
            auto result = measure_cli({"spur", path, "v(ckv)", "--level", "0.9", "--fref", "100meg",
                                       "--from", "10n", "--to", "210n"});
            near(figure(result, "ref_spur_dbc"), sideband_dbc(beta), 0.2, "ref_spur_dbc");
            near(figure(result, "carrier_hz"), 1e9, 1e4, "carrier_hz");
        }});
    }

    list.push_back({"spur of an unmodulated clock fails", [] {
        auto path = write_modulated("spur_flat", 0.0, 0.0);
        fails(measure_cli({"spur", path, "ckv", "--level", "0.9", "--fref", "1e8", "--from", "10n",
                           "--to", "210n"}),
              "a flat phase");
    }});

    list.push_back({"spur picks fref under a larger 200 MHz tone", [] {
        auto path = write_modulated("spur_small_ref", 0.02, 0.08);
        auto result = measure_cli({"spur", path, "ckv", "--level", "0.9", "--fref", "100meg",
                                   "--from", "10n", "--to", "210n"});
        near(figure(result, "ref_spur_dbc"), sideband_dbc(0.02), 0.2, "ref_spur_dbc");
    }});

    list.push_back({"spur picks fref over a smaller 200 MHz tone", [] {
        auto path = write_modulated("spur_large_ref", 0.08, 0.02);
        auto result = measure_cli({"spur", path, "ckv", "--level", "0.9", "--fref", "100meg",
                                   "--from", "10n", "--to", "210n"});
        near(figure(result, "ref_spur_dbc"), sideband_dbc(0.08), 0.2, "ref_spur_dbc");
    }});

    list.push_back({"spur on a partial reference period fails", [] {
        auto path = write_modulated("spur_partial", 0.05, 0.0);
        fails(measure_cli({"spur", path, "ckv", "--level", "0.9", "--fref", "100meg", "--from",
                           "10n", "--to", "205n"}),
              "19.5 reference periods");
    }});

    list.push_back({"spur with a missing edge fails", [] {
        std::vector<Edge> edges = square(0.3e-9, 1e-9, 0.5e-9, 218);
        edges.erase(edges.begin() + 100, edges.begin() + 102);
        auto path = write_clock("spur_gap", edges, 220e-9);
        fails(measure_cli({"spur", path, "ckv", "--level", "0.9", "--fref", "100meg", "--from",
                           "10n", "--to", "210n"}),
              "a missing carrier edge");
    }});

    // dnl

    list.push_back({"dnl with the worst step first", [] {
        auto path = write_text("dnl_first.txt", "0\n16\n24\n32\n40\n");
        auto result = measure_cli({"dnl", path});
        near(figure(result, "step_ps"), 10, 1e-12, "step_ps");
        near(figure(result, "dnl_lsb"), 0.6, 1e-12, "dnl_lsb");
        near(figure(result, "worst_step"), 0, 0, "worst_step");
    }});

    list.push_back({"dnl with the worst step last", [] {
        auto result = measure_cli({"dnl", cases + "/dnl_worst_last.txt"});
        near(figure(result, "step_ps"), 10, 1e-12, "step_ps");
        near(figure(result, "dnl_lsb"), 0.6, 1e-12, "dnl_lsb");
        near(figure(result, "worst_step"), 3, 0, "worst_step");
    }});

    list.push_back({"dnl with a narrow worst step", [] {
        auto path = write_text("dnl_narrow.txt", "100\n112\n124\n128\n140\n150\n");
        auto result = measure_cli({"dnl", path});
        near(figure(result, "step_ps"), 10, 1e-12, "step_ps");
        near(figure(result, "dnl_lsb"), 0.6, 1e-12, "dnl_lsb");
        near(figure(result, "worst_step"), 2, 0, "worst_step");
    }});

    list.push_back({"dnl with two edges fails", [] {
        fails(measure_cli({"dnl", write_text("dnl_two.txt", "0\n10\n")}), "two edges");
    }});

    list.push_back({"dnl with two numbers on a line fails", [] {
        fails(measure_cli({"dnl", write_text("dnl_pair.txt", "0\n10 11\n20\n30\n")}), "a pair");
    }});

    list.push_back({"dnl with a word fails", [] {
        fails(measure_cli({"dnl", write_text("dnl_word.txt", "0\n10\ntwenty\n30\n")}), "a word");
    }});

    // power

    list.push_back({"power of a ramped supply current", [] {
        std::vector<double> time, current;
        for (int k = 0; k <= 10; ++k) {
            time.push_back(k * 2e-9);
            current.push_back(-1e-3 * k * 2e-9 / 10e-9);
        }
        auto path = scratch + "/power_ramp.txt";
        write_wrdata(path, {"time", "i(vdd)"}, {time, current});
        auto result = measure_cli({"power", path, "i(vdd)", "--vdd", "1.8", "--from", "5n", "--to", "15n"});
        near(figure(result, "power_mw"), 1.8, 1e-9, "power_mw");
    }});

    list.push_back({"power of the ngspice sample", [] {
        // whole periods, so the mean output is the 20k/1k divider of 0.9 V and 1.8 V
        double current = (1.8 - (0.9 * 20e3 + 1.8 * 1e3) / 21e3) / 20e3;
        auto result = measure_cli({"power", sample, "vdd#branch", "--vdd", "1.8", "--from", "1.225n",
                                   "--to", "4.225n"});
        near(figure(result, "power_mw"), 1.8 * current * 1e3, 1e-4 * 1.8 * current * 1e3, "power_mw");
    }});

    list.push_back({"power of a positive current fails", [] {
        auto path = scratch + "/power_positive.txt";
        write_wrdata(path, {"time", "i(vdd)"}, {{0, 1e-9, 2e-9}, {1e-3, 1e-3, 1e-3}});
        fails(measure_cli({"power", path, "i(vdd)", "--vdd", "1.8", "--from", "0", "--to", "2n"}),
              "positive current");
    }});

    // duty

    list.push_back({"duty of a 30% clock", [] {
        auto path = write_clock("duty_30", square(1.1e-9, 1e-9, 0.3e-9, 6), 8e-9);
        auto result = measure_cli({"duty", path, "ckv", "--level", "0.9"});
        near(figure(result, "duty_pct"), 30, 1e-6, "duty_pct");
    }});

    list.push_back({"duty of the ngspice sample", [] {
        auto result = measure_cli({"duty", sample, "V(IN)", "--level", "0.9"});
        near(figure(result, "duty_pct"), 50, 1e-6, "duty_pct");
    }});

    list.push_back({"duty with one rising edge fails", [] {
        auto path = write_clock("duty_one", square(1.1e-9, 1e-9, 0.3e-9, 1), 3e-9);
        fails(measure_cli({"duty", path, "ckv", "--level", "0.9"}), "one rising edge");
    }});

    // bad inputs

    list.push_back({"missing file fails", [] {
        fails(measure_cli({"freq", scratch + "/no_such_file.txt", "ckv", "--level", "0.9"}), "missing file");
    }});

    list.push_back({"missing column fails", [] {
        fails(measure_cli({"freq", sample, "v(ckv)", "--level", "0.9"}), "missing column");
    }});

    list.push_back({"garbled number fails", [] {
        std::ifstream source(sample);
        std::ostringstream text;
        text << source.rdbuf();
        std::string content = text.str();
        check(content.size() > 4000, "sample too short to garble");
        // the exponent of an i(vdd) value, in a column that freq never reads
        std::size_t line_end = content.find('\n', content.find('\n', 3000) + 1);
        std::size_t exponent = content.rfind('e', line_end);
        content.replace(exponent, 1, "q");
        auto path = write_text("garbled.txt", content);
        fails(measure_cli({"freq", path, "v(in)", "--level", "0.9"}), "garbled number");
    }});

    list.push_back({"short row fails", [] {
        auto path = write_text("short_row.txt", " time v(ckv)\n0 0\n1e-9\n2e-9 1.8\n");
        fails(measure_cli({"edges", path, "ckv", "--level", "0.9"}), "short row");
    }});

    list.push_back({"file without vector names fails", [] {
        auto path = write_text("no_names.txt", "0 0\n1e-9 1.8\n2e-9 0\n");
        fails(measure_cli({"edges", path, "ckv", "--level", "0.9"}), "no header");
    }});

    list.push_back({"file without a single scale fails", [] {
        auto path = write_text("two_scales.txt", " time v(a) time v(b)\n0 0 0 0\n1e-9 1.8 1e-9 1.8\n");
        fails(measure_cli({"edges", path, "v(a)", "--level", "0.9"}), "repeated scale");
    }});

    list.push_back({"time running backwards fails", [] {
        auto path = write_text("backwards.txt", " time v(ckv)\n0 0\n2e-9 1.8\n1e-9 0\n");
        fails(measure_cli({"edges", path, "ckv", "--level", "0.9"}), "backwards time");
    }});

    list.push_back({"inverted window fails", [] {
        fails(measure_cli({"freq", sample, "v(in)", "--level", "0.9", "--from", "4n", "--to", "2n"}),
              "inverted window");
    }});

    list.push_back({"window past the data fails", [] {
        fails(measure_cli({"power", sample, "i(vdd)", "--vdd", "1.8", "--from", "1n", "--to", "9n"}),
              "window past the data");
    }});

    list.push_back({"bad option value fails", [] {
        fails(measure_cli({"freq", sample, "v(in)", "--level", "0.9V"}), "0.9V");
        fails(measure_cli({"freq", sample, "v(in)"}), "no level");
        fails(measure_cli({"freq", sample, "v(in)", "--level", "0.9", "--fref", "1e8"}), "stray option");
        fails(measure_cli({"jitter", sample, "v(in)"}), "unknown command");
    }});

    // command line

    list.push_back({"every stdout line is a figure or a listed record", [] {
        auto result = measure_cli({"phase", sample, "v(out)", "v(in)", "--level", "0.9"});
        std::istringstream lines(result.out);
        std::string line;
        while (std::getline(lines, line)) {
            bool is_figure = line.find(" = ") != std::string::npos;
            bool is_record = line.compare(0, 6, "phase ") == 0 && line.find('=') == std::string::npos;
            check(is_figure != is_record, "line of mixed shape: " + line);
        }
    }});

    list.push_back({"measure binary exits 0 and 2", [] {
        std::string out = scratch + "/binary.out";
        std::cout.flush();
        int good = std::system((binary + " freq " + sample + " 'v(in)' --level 0.9 >" + out + " 2>&1").c_str());
        check(WIFEXITED(good) && WEXITSTATUS(good) == 0, "good run exit " + std::to_string(good));
        std::ifstream text(out);
        std::string first;
        std::getline(text, first);
        check(first.compare(0, 10, "freq_hz = ") == 0, "first line: " + first);
        int bad = std::system((binary + " freq " + scratch + "/no_such_file.txt 'v(in)' --level 0.9 >" +
                               out + " 2>&1").c_str());
        check(WIFEXITED(bad) && WEXITSTATUS(bad) == 2, "missing file exit " + std::to_string(bad));
    }});

    return list;
}

}  // namespace

int main(int, char** argv)
{
    std::string self = argv[0];
    std::size_t slash = self.rfind('/');
    std::string bin = slash == std::string::npos ? "." : self.substr(0, slash);
    binary = bin + "/measure";
    scratch = bin + "/../measure_test";
    ::mkdir(scratch.c_str(), 0755);

    int passed = 0, failed = 0;
    for (const auto& [name, body] : all_cases()) {
        std::string problem;
        try {
            body();
        } catch (const Failure& failure) {
            problem = failure.message;
        } catch (const std::exception& error) {
            problem = std::string("exception: ") + error.what();
        }
        if (problem.empty()) {
            ++passed;
            std::cout << "pass  " << name << "\n";
        } else {
            ++failed;
            std::cout << "FAIL  " << name << ": " << problem << "\n";
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed > 0 ? 1 : 0;
}
