#include "measure.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace measure {

namespace {

const double pi = 3.14159265358979323846;

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::size_t end = 0;
    while (true) {
        std::size_t begin = line.find_first_not_of(" \t\r", end);
        if (begin == std::string::npos)
            break;
        end = line.find_first_of(" \t\r", begin);
        fields.push_back(line.substr(begin, end - begin));
    }
    return fields;
}

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    const char* begin = text.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end == begin + text.size() && std::isfinite(value);
}

std::string format(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.12g", value);
    return buffer;
}

// v(x) and a bare x name the same node, i(x) and x#branch the same current
std::string column_key(const std::string& name)
{
    std::string key = lower(name);
    if (key.size() > 3 && key.compare(0, 2, "v(") == 0 && key.back() == ')' &&
        key.find(',') == std::string::npos)
        return key.substr(2, key.size() - 3);
    const std::string branch = "#branch";
    if (key.size() > branch.size() &&
        key.compare(key.size() - branch.size(), branch.size(), branch) == 0)
        return "i(" + key.substr(0, key.size() - branch.size()) + ")";
    return key;
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    std::size_t k = std::upper_bound(time.begin(), time.end(), at) - time.begin();
    if (k == 0)
        return value.front();
    if (k == time.size())
        return value.back();
    double fraction = (at - time[k - 1]) / (time[k] - time[k - 1]);
    return value[k - 1] + fraction * (value[k] - value[k - 1]);
}

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const
{
    std::string wanted = lower(name);
    for (std::size_t k = 0; k < names.size(); ++k)
        if (lower(names[k]) == wanted)
            return columns[k];

    std::string key = column_key(name);
    std::size_t found = names.size();
    for (std::size_t k = 0; k < names.size(); ++k) {
        if (column_key(names[k]) != key)
            continue;
        if (found != names.size())
            throw Error(path + ": column " + name + " matches both " + names[found] + " and " +
                        names[k]);
        found = k;
    }
    if (found == names.size()) {
        std::string list;
        for (const auto& known : names)
            list += " " + known;
        throw Error(path + ": no column " + name + " (columns:" + list + ")");
    }
    return columns[found];
}

Table read_wrdata(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");

    Table table;
    table.path = path;
    std::string line;
    std::size_t line_number = 0;
    std::vector<double> row;
    while (std::getline(file, line)) {
        ++line_number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;

        // header
        if (table.names.empty()) {
            auto fields = split(line);
            double number;
            if (parse_number(fields.front(), number))
                throw Error(path + ": line " + std::to_string(line_number) +
                            ": no header of vector names (write it with wr_vecnames set)");
            for (std::size_t k = 1; k < fields.size(); ++k)
                if (lower(fields[k]) == lower(fields.front()))
                    throw Error(path + ": scale " + fields.front() +
                                " repeats in the header (write it with wr_singlescale set)");
            table.names = fields;
            table.columns.resize(fields.size());
            continue;
        }

        // data row, parsed in place because a long transient has millions of them
        row.clear();
        const char* cursor = line.c_str();
        while (true) {
            while (*cursor == ' ' || *cursor == '\t' || *cursor == '\r')
                ++cursor;
            if (*cursor == '\0')
                break;
            const char* begin = cursor;
            while (*cursor != '\0' && *cursor != ' ' && *cursor != '\t' && *cursor != '\r')
                ++cursor;
            const char* digits = begin;
            if (*digits == '+' && digits[1] != '-')
                ++digits;
            double number = 0;
            auto parsed = std::from_chars(digits, cursor, number);
            if (parsed.ec != std::errc() || parsed.ptr != cursor || !std::isfinite(number))
                throw Error(path + ": line " + std::to_string(line_number) + ": cannot parse '" +
                            std::string(begin, cursor) + "'");
            row.push_back(number);
        }
        if (row.size() != table.names.size())
            throw Error(path + ": line " + std::to_string(line_number) + ": " +
                        std::to_string(row.size()) + " fields where the header has " +
                        std::to_string(table.names.size()));
        for (std::size_t k = 0; k < row.size(); ++k)
            table.columns[k].push_back(row[k]);
        const auto& scale = table.columns.front();
        if (scale.size() > 1 && scale.back() < scale[scale.size() - 2])
            throw Error(path + ": line " + std::to_string(line_number) + ": " + table.names.front() +
                        " goes backwards");
    }

    if (table.names.empty())
        throw Error(path + ": empty file");
    if (table.columns.front().size() < 2)
        throw Error(path + ": fewer than two data rows");
    return table;
}

std::vector<double> read_edge_list(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");

    std::vector<double> edges;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        auto fields = split(line);
        if (fields.empty() || fields.front()[0] == '#')
            continue;
        double number;
        if (fields.size() != 1 || !parse_number(fields.front(), number))
            throw Error(path + ": line " + std::to_string(line_number) +
                        ": expected one edge time in ps, found '" + line + "'");
        edges.push_back(number);
    }
    return edges;
}

double parse_quantity(const std::string& text)
{
    static const std::map<std::string, double> suffixes = {
        {"", 1.0},   {"t", 1e12},  {"g", 1e9},   {"meg", 1e6}, {"k", 1e3},
        {"m", 1e-3}, {"u", 1e-6},  {"n", 1e-9},  {"p", 1e-12}, {"f", 1e-15},
    };

    const char* begin = text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin)
        throw Error("cannot parse number '" + text + "'");
    auto suffix = suffixes.find(lower(end));
    if (suffix == suffixes.end())
        throw Error("cannot parse number '" + text + "'");
    value *= suffix->second;
    if (!std::isfinite(value))
        throw Error("number '" + text + "' is not finite");
    return value;
}

Window check_window(const Table& table, Window window)
{
    const auto& scale = table.scale();
    double first = scale.front();
    double last = scale.back();
    double slack = 1e-9 * (last - first);

    // an open end of the window means the end of the data
    if (std::isinf(window.from) && window.from < 0)
        window.from = first;
    if (std::isinf(window.to) && window.to > 0)
        window.to = last;
    if (window.from < first - slack || window.to > last + slack)
        throw Error(table.path + ": window " + format(window.from) + " to " + format(window.to) +
                    " reaches outside the data (" + format(first) + " to " + format(last) + ")");
    window.from = std::max(window.from, first);
    window.to = std::min(window.to, last);
    if (!(window.from < window.to))
        throw Error(table.path + ": window " + format(window.from) + " to " + format(window.to) +
                    " is empty");
    return window;
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, bool rising, Window window)
{
    auto side = [level](double v) { return v > level ? 1 : (v < level ? -1 : 0); };

    // samples sitting exactly on the level are skipped so that a touch is no edge
    std::vector<double> found;
    std::size_t last = time.size();
    for (std::size_t k = 0; k < time.size(); ++k) {
        int here = side(value[k]);
        if (here == 0)
            continue;
        if (last != time.size() && side(value[last]) != here) {
            double at;
            if (k == last + 1)
                at = time[last] +
                     (level - value[last]) / (value[k] - value[last]) * (time[k] - time[last]);
            else
                at = time[last + 1];
            if ((here > 0) == rising && at >= window.from && at <= window.to)
                found.push_back(at);
        }
        last = k;
    }
    return found;
}

Frequency frequency(const std::vector<double>& rising)
{
    if (rising.size() < 3)
        throw Error("too few rising edges: " + std::to_string(rising.size()) +
                    " in the window, 3 needed");
    double span = rising.back() - rising.front();
    if (!(span > 0))
        throw Error("rising edges span no time");
    double freq = (rising.size() - 1) / span;
    return {freq, 1.0 / freq, rising.size()};
}

std::vector<PhasePoint> phase(const std::vector<double>& reference, const std::vector<double>& signal)
{
    std::vector<PhasePoint> points;
    for (double at : reference) {
        std::size_t next = std::upper_bound(signal.begin(), signal.end(), at) - signal.begin();
        if (next == 0 || next == signal.size())
            continue;
        double before = signal[next - 1];
        double period = signal[next] - before;
        points.push_back({at, (at - before) / period});
    }
    if (points.empty())
        throw Error("too few edges: no reference rising edge in the window lies between two signal "
                    "rising edges");
    return points;
}

Spur reference_spur(const std::vector<double>& rising, double fref, Window window)
{
    if (!(fref > 0))
        throw Error("reference frequency must be positive");
    double periods = (window.to - window.from) * fref;
    double whole = std::round(periods);
    if (whole < 1 || std::fabs(periods - whole) > 1e-3)
        throw Error("window holds " + format(periods) +
                    " reference periods, a whole number is needed");

    // an edge exactly on the window end belongs to the next period
    std::vector<double> edges;
    for (double at : rising)
        if (at >= window.from && at < window.to)
            edges.push_back(at);
    std::size_t count = edges.size();
    if (count < 4)
        throw Error("too few rising edges: " + std::to_string(count) + " in the window, 4 needed");

    // least-squares line t_n = a + n*T, centred to keep precision
    double index_mean = (count - 1) / 2.0;
    double time_mean = 0;
    for (double at : edges)
        time_mean += at;
    time_mean /= count;
    double cross = 0, spread = 0;
    for (std::size_t n = 0; n < count; ++n) {
        cross += (n - index_mean) * (edges[n] - time_mean);
        spread += (n - index_mean) * (n - index_mean);
    }
    double period = cross / spread;
    if (!(period > 0))
        throw Error("carrier period from the fit is not positive");

    // a missing or extra edge would wreck the index of every later edge
    for (std::size_t n = 1; n < count; ++n) {
        double step = edges[n] - edges[n - 1];
        if (step < 0.5 * period || step > 1.5 * period)
            throw Error("rising edge " + std::to_string(n) + " at " + format(edges[n]) +
                        " is " + format(step / period) + " carrier periods after the one before");
    }

    // coherent dft of the phase residuals at fref
    std::complex<double> sum = 0;
    for (std::size_t n = 0; n < count; ++n) {
        double residual = (edges[n] - time_mean) - (n - index_mean) * period;
        double phi = 2 * pi * residual / period;
        double angle = -2 * pi * fref * (edges[n] - window.from);
        sum += phi * std::complex<double>(std::cos(angle), std::sin(angle));
    }
    double beta = 2.0 * std::abs(sum) / count;

    // a phase with no sideband at all means the window holds no real run, so it is refused
    double dbc = beta > 0 ? 20 * std::log10(beta / 2) : -HUGE_VAL;
    if (!(dbc > spur_flat_dbc))
        throw Error("phase is flat in the window (" + format(dbc) + " dBc): no spur can be read");
    return Spur{1.0 / period, beta, dbc, count};
}

Dnl dnl(const std::vector<double>& edges_ps)
{
    std::size_t count = edges_ps.size();
    if (count < 3)
        throw Error("too few edges: " + std::to_string(count) + " code edges, 3 needed");
    double step_ps = (edges_ps.back() - edges_ps.front()) / (count - 1);
    if (!(step_ps > 0))
        throw Error("code edges do not advance from first to last (mean step " + format(step_ps) +
                    " ps)");

    Dnl result{step_ps, -1.0, 0};
    for (std::size_t k = 0; k + 1 < count; ++k) {
        double error = std::fabs((edges_ps[k + 1] - edges_ps[k]) / step_ps - 1);
        if (error > result.dnl_lsb) {
            result.dnl_lsb = error;
            result.worst_step = k;
        }
    }
    return result;
}

double power_mw(const std::vector<double>& time, const std::vector<double>& current, double vdd,
                Window window)
{
    if (!(vdd > 0))
        throw Error("supply voltage must be positive");

    // trapezoids over the samples, with interpolated ends
    double integral = 0;
    double previous_time = window.from;
    double previous_current = interpolate(time, current, window.from);
    for (std::size_t k = 0; k < time.size(); ++k) {
        if (time[k] <= window.from || time[k] >= window.to)
            continue;
        integral += 0.5 * (current[k] + previous_current) * (time[k] - previous_time);
        previous_time = time[k];
        previous_current = current[k];
    }
    integral += 0.5 * (interpolate(time, current, window.to) + previous_current) *
                (window.to - previous_time);

    double power = -vdd * integral / (window.to - window.from) * 1e3;
    if (power < 0)
        throw Error("power_mw comes out at " + format(power) +
                    ": the mean current is positive, so the sign looks wrong (use the supply "
                    "source's branch current)");
    return power;
}

double duty_pct(const std::vector<double>& rising, const std::vector<double>& falling)
{
    if (rising.size() < 2)
        throw Error("too few rising edges: " + std::to_string(rising.size()) +
                    " in the window, 2 needed");
    double high = 0;
    for (std::size_t k = 0; k + 1 < rising.size(); ++k) {
        auto fall = std::upper_bound(falling.begin(), falling.end(), rising[k]);
        if (fall == falling.end() || *fall >= rising[k + 1])
            throw Error("no falling edge between the rising edges at " + format(rising[k]) +
                        " and " + format(rising[k + 1]));
        high += *fall - rising[k];
    }
    return 100 * high / (rising.back() - rising.front());
}

// command line

namespace {

const char* usage =
    "usage:\n"
    "  measure freq FILE SIGNAL --level V [--from T0] [--to T1]\n"
    "  measure edges FILE SIGNAL --level V [--falling] [--from T0] [--to T1]\n"
    "  measure phase FILE REF SIGNAL --level V [--from T0] [--to T1]\n"
    "  measure spur FILE SIGNAL --level V --fref HZ --from T0 --to T1\n"
    "  measure dnl FILE\n"
    "  measure power FILE CURRENT --vdd V --from T0 --to T1\n"
    "  measure duty FILE SIGNAL --level V [--from T0] [--to T1]\n";

struct Command {
    std::size_t positional;
    std::set<std::string> required;
    std::set<std::string> optional;
    bool falling;
};

const std::map<std::string, Command> commands = {
    {"freq", {2, {"level"}, {"from", "to"}, false}},
    {"edges", {2, {"level"}, {"from", "to"}, true}},
    {"phase", {3, {"level"}, {"from", "to"}, false}},
    {"spur", {2, {"level", "fref", "from", "to"}, {}, false}},
    {"dnl", {1, {}, {}, false}},
    {"power", {2, {"vdd", "from", "to"}, {}, false}},
    {"duty", {2, {"level"}, {"from", "to"}, false}},
};

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, double> values;
    bool falling = false;

    double value(const std::string& name, double fallback) const
    {
        auto found = values.find(name);
        return found == values.end() ? fallback : found->second;
    }
};

Arguments parse_arguments(const Command& command, const std::vector<std::string>& args)
{
    Arguments parsed;
    for (std::size_t k = 1; k < args.size(); ++k) {
        const std::string& arg = args[k];
        if (arg.size() < 3 || arg.compare(0, 2, "--") != 0) {
            parsed.positional.push_back(arg);
            continue;
        }
        std::string name = arg.substr(2);
        if (name == "falling" && command.falling) {
            parsed.falling = true;
            continue;
        }
        if (!command.required.count(name) && !command.optional.count(name))
            throw Error("option " + arg + " does not apply to " + args[0]);
        if (parsed.values.count(name))
            throw Error("option " + arg + " given twice");
        if (k + 1 == args.size())
            throw Error("option " + arg + " needs a value");
        parsed.values[name] = parse_quantity(args[++k]);
    }
    if (parsed.positional.size() != command.positional)
        throw Error(args[0] + " takes " + std::to_string(command.positional) + " names, " +
                    std::to_string(parsed.positional.size()) + " given");
    for (const auto& name : command.required)
        if (!parsed.values.count(name))
            throw Error(args[0] + " needs --" + name);
    return parsed;
}

void figure(std::ostream& out, const std::string& name, double value)
{
    out << name << " = " << format(value) << "\n";
}

void figure(std::ostream& out, const std::string& name, std::size_t value)
{
    out << name << " = " << value << "\n";
}

void dispatch(const std::vector<std::string>& args, std::ostream& out)
{
    const Command& command = commands.at(args[0]);
    Arguments parsed = parse_arguments(command, args);
    const std::string& mode = args[0];
    const std::string& path = parsed.positional[0];

    if (mode == "dnl") {
        Dnl result = dnl(read_edge_list(path));
        figure(out, "step_ps", result.step_ps);
        figure(out, "dnl_lsb", result.dnl_lsb);
        figure(out, "worst_step", result.worst_step);
        return;
    }

    Table table = read_wrdata(path);
    const auto& time = table.scale();
    std::vector<const std::vector<double>*> signals;
    for (std::size_t k = 1; k < parsed.positional.size(); ++k)
        signals.push_back(&table.column(parsed.positional[k]));
    Window window = check_window(table, {parsed.value("from", -HUGE_VAL), parsed.value("to", HUGE_VAL)});

    if (mode == "power") {
        figure(out, "power_mw", power_mw(time, *signals[0], parsed.values.at("vdd"), window));
        return;
    }

    double level = parsed.values.at("level");
    Window everywhere;
    if (mode == "freq") {
        Frequency result = frequency(crossings(time, *signals[0], level, true, window));
        figure(out, "freq_hz", result.freq_hz);
        figure(out, "period_s", result.period_s);
        figure(out, "edges", result.edges);
    } else if (mode == "edges") {
        auto found = crossings(time, *signals[0], level, !parsed.falling, window);
        figure(out, "count", found.size());
        for (std::size_t k = 0; k < found.size(); ++k)
            out << "edge " << k << " " << format(found[k]) << "\n";
    } else if (mode == "phase") {
        auto reference = crossings(time, *signals[0], level, true, window);
        auto signal = crossings(time, *signals[1], level, true, everywhere);
        auto points = phase(reference, signal);
        double total = 0;
        for (std::size_t k = 0; k < points.size(); ++k) {
            out << "phase " << k << " " << format(points[k].time) << " " << format(points[k].ui)
                << "\n";
            total += points[k].ui;
        }
        figure(out, "phase_ui_first", points.front().ui);
        figure(out, "phase_ui_last", points.back().ui);
        figure(out, "phase_ui_mean", total / points.size());
    } else if (mode == "spur") {
        Spur result = reference_spur(crossings(time, *signals[0], level, true, window),
                                     parsed.values.at("fref"), window);
        figure(out, "ref_spur_dbc", result.dbc);
        figure(out, "carrier_hz", result.carrier_hz);
    } else if (mode == "duty") {
        auto rising = crossings(time, *signals[0], level, true, window);
        auto falling = crossings(time, *signals[0], level, false, everywhere);
        figure(out, "duty_pct", duty_pct(rising, falling));
    }
}

}  // namespace

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty() || !commands.count(args[0])) {
        if (!args.empty() && (args[0] == "--help" || args[0] == "-h")) {
            out << usage;
            return 0;
        }
        err << "measure: " << (args.empty() ? "no command" : "unknown command " + args[0]) << "\n"
            << usage;
        return 2;
    }

    // the output is collected first so that a failure prints no figure
    std::ostringstream figures;
    try {
        dispatch(args, figures);
    } catch (const std::exception& error) {
        err << "measure " << args[0] << ": " << error.what() << "\n";
        return 2;
    }
    out << figures.str();
    return 0;
}

}  // namespace measure
