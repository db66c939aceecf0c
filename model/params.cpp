#include "params.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <vector>

namespace amphora {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

double number(const std::string& word, const std::string& where)
{
    if (word.empty())
        throw ParamError(where + ": empty number");
    const char* begin = word.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end != begin + word.size() || errno == ERANGE || !std::isfinite(value))
        throw ParamError(where + ": '" + word + "' is not a number");
    return value;
}

int index(const std::string& word, int count, const std::string& where)
{
    double value = number(word, where);
    if (value != std::floor(value) || value < 0 || value >= count)
        throw ParamError(where + ": index '" + word + "' is not an integer from 0 to " + std::to_string(count - 1));
    return static_cast<int>(value);
}

}

Params parse_params(const std::string& text, const std::string& source)
{
    Params params;
    std::map<std::string, double*> scalars = {
        {"ref_hz", &params.ref_hz},
        {"tempco_ppm_per_c", &params.tempco_ppm_per_c},
        {"pushing_pct_per_v", &params.pushing_pct_per_v},
        {"carry_kick_ps", &params.carry_kick_ps},
        {"tdc_step_ps", &params.tdc_step_ps},
        {"duty", &params.duty},
        {"retimer_delay_ps", &params.retimer_delay_ps},
        {"dac_settle_ps", &params.dac_settle_ps},
        {"ring_pn_dbc_1mhz", &params.ring_pn_dbc_1mhz},
        {"ring_flicker_corner_hz", &params.ring_flicker_corner_hz},
        {"mirror_pn_dbc_1mhz", &params.mirror_pn_dbc_1mhz},
        {"mirror_flicker_corner_hz", &params.mirror_flicker_corner_hz},
        {"refrx_jitter_fs", &params.refrx_jitter_fs},
        {"temp_c", &params.temp_c},
        {"gate_tau_closed_ns", &params.gate_tau_closed_ns},
        {"gate_tau_open_us", &params.gate_tau_open_us},
        {"gate_kick_mv", &params.gate_kick_mv},
        {"gate_hz_per_mv", &params.gate_hz_per_mv},
        {"gate_coupling", &params.gate_coupling},
    };
    std::set<std::string> seen;
    std::set<int> bands_seen;
    std::set<int> weights_seen;

    std::istringstream stream(text);
    std::string line;
    int line_number = 0;
    while (std::getline(stream, line)) {
        ++line_number;
        const std::string where = source + ":" + std::to_string(line_number);
        auto comment = line.find('#');
        if (comment != std::string::npos)
            line.erase(comment);
        auto words = split(line);
        if (words.empty())
            continue;
        const std::string& key = words[0];

        if (key == "band") {
            if (words.size() != 5)
                throw ParamError(where + ": band needs 'band B F0 F128 F255', got " + std::to_string(words.size() - 1) + " values");
            int band = index(words[1], 32, where);
            if (!bands_seen.insert(band).second)
                throw ParamError(where + ": band " + words[1] + " given twice");
            BandRow& row = params.bands[band];
            row.f0 = number(words[2], where);
            row.f128 = number(words[3], where);
            row.f255 = number(words[4], where);
            if (!(row.f0 > 0 && row.f0 < row.f128 && row.f128 < row.f255))
                throw ParamError(where + ": band " + words[1] + " frequencies must be positive and rise with the code");
            continue;
        }
        if (key == "fine_point") {
            if (words.size() != 4)
                throw ParamError(where + ": fine_point needs 'fine_point B CODE HZ'");
            int band = index(words[1], 32, where);
            int code = index(words[2], 255, where);
            if (code == 0 || code == 128)
                throw ParamError(where + ": fine_point " + words[2] + " is a code of the band row");
            auto& points = params.fine_points[band];
            for (const FinePoint& point : points)
                if (point.code == code)
                    throw ParamError(where + ": fine_point " + words[1] + " " + words[2] + " given twice");
            double hz = number(words[3], where);
            if (!(hz > 0))
                throw ParamError(where + ": fine_point frequency must be positive");
            points.push_back({code, hz});
            std::sort(points.begin(), points.end(),
                      [](const FinePoint& a, const FinePoint& b) { return a.code < b.code; });
            continue;
        }
        if (key == "dac_weight") {
            if (words.size() != 3)
                throw ParamError(where + ": dac_weight needs 'dac_weight K HZ'");
            int bit = index(words[1], 8, where);
            if (!weights_seen.insert(bit).second)
                throw ParamError(where + ": dac_weight " + words[1] + " given twice");
            params.dac_weights[bit] = number(words[2], where);
            if (params.dac_weights[bit] <= 0)
                throw ParamError(where + ": dac_weight " + words[1] + " must be positive");
            continue;
        }
        if (!seen.insert(key).second)
            throw ParamError(where + ": " + key + " given twice");
        if (key == "corner") {
            if (words.size() != 2)
                throw ParamError(where + ": corner needs one name");
            params.corner = words[1];
            continue;
        }
        auto found = scalars.find(key);
        if (found == scalars.end())
            throw ParamError(where + ": unknown key '" + key + "'");
        if (words.size() != 2)
            throw ParamError(where + ": " + key + " needs exactly one value");
        *found->second = number(words[1], where);
    }

    std::vector<std::string> missing;
    if (!seen.count("corner"))
        missing.push_back("corner");
    for (const auto& entry : scalars)
        if (!seen.count(entry.first))
            missing.push_back(entry.first);
    for (int band = 0; band < 32; ++band)
        if (!bands_seen.count(band))
            missing.push_back("band " + std::to_string(band));
    for (int bit = 0; bit < 8; ++bit)
        if (!weights_seen.count(bit))
            missing.push_back("dac_weight " + std::to_string(bit));
    if (!missing.empty()) {
        std::string list;
        for (const auto& name : missing)
            list += (list.empty() ? "" : ", ") + name;
        throw ParamError(source + ": missing key" + (missing.size() > 1 ? "s " : " ") + list);
    }

    // range checks on values the simulator divides by or compares against
    auto require = [&](bool condition, const std::string& message) {
        if (!condition)
            throw ParamError(source + ": " + message);
    };
    require(params.ref_hz > 0, "ref_hz must be positive");
    require(params.tdc_step_ps > 0, "tdc_step_ps must be positive");
    require(params.duty > 0.1 && params.duty < 0.9, "duty must lie between 0.1 and 0.9");
    require(params.retimer_delay_ps >= 0, "retimer_delay_ps must not be negative");
    require(params.dac_settle_ps >= 0, "dac_settle_ps must not be negative");
    require(params.ring_flicker_corner_hz >= 0 && params.mirror_flicker_corner_hz >= 0, "flicker corners must not be negative");
    require(params.refrx_jitter_fs >= 0, "refrx_jitter_fs must not be negative");
    require(params.gate_tau_closed_ns >= 0 && params.gate_tau_open_us >= 0, "gate time constants must not be negative");
    require(params.gate_coupling > -0.5 && params.gate_coupling < 0.5, "gate_coupling must lie between -0.5 and 0.5");
    require(params.gate_coupling == 0 || params.gate_hz_per_mv != 0, "gate_coupling needs a nonzero gate_hz_per_mv");
    return params;
}

Params read_params(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParamError(path + ": cannot open the parameter file");
    std::stringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path);
}

}
