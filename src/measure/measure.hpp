#pragma once

#include <cstddef>
#include <limits>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

// every input problem is reported through this and ends the command with exit 2
struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Table {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& scale() const { return columns.front(); }
    const std::vector<double>& column(const std::string& name) const;
};

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
};

Table read_wrdata(const std::string& path);
std::vector<double> read_edge_list(const std::string& path);
double parse_quantity(const std::string& text);

// the window is clamped to the data and must be non-empty
Window check_window(const Table& table, Window window);

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, bool rising, Window window);

struct Frequency {
    double freq_hz;
    double period_s;
    std::size_t edges;
};

Frequency frequency(const std::vector<double>& rising);

struct PhasePoint {
    double time;
    double ui;
};

std::vector<PhasePoint> phase(const std::vector<double>& reference, const std::vector<double>& signal);

struct Spur {
    double carrier_hz;
    double beta_rad;
    double dbc;
    std::size_t edges;
};

// below this a sideband is rounding noise of the time column, not a spur
constexpr double spur_flat_dbc = -200.0;

Spur reference_spur(const std::vector<double>& rising, double fref, Window window);

struct Dnl {
    double step_ps;
    double dnl_lsb;
    std::size_t worst_step;
};

Dnl dnl(const std::vector<double>& edges_ps);

double power_mw(const std::vector<double>& time, const std::vector<double>& current, double vdd,
                Window window);

double duty_pct(const std::vector<double>& rising, const std::vector<double>& falling);

// the whole command line (without the program name); returns the exit status
int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
