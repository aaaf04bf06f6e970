// Loop model parameters

#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <vector>

namespace bosun::model {

const Band& Parameters::band(int coarse) const {
    const Band& found = bands.at(coarse);
    if (!(found.fine255 > 0))
        throw Error("band " + std::to_string(coarse) + " is not in the parameter file");
    return found;
}

double Parameters::kick_unit_at(int coarse) const {
    return kick_unit * kick_scale(coarse);
}

double Parameters::kick_from_hold(int kick_slow, int kick_fast) const {
    if (!kick_bits_measured())
        return kick_unit * (kick_slow - (kick_half - kick_fast));
    // A slow bit that is set adds its weight, a fast bit that is clear takes its weight away
    double kick = 0;
    for (int bit = 0; bit < 8; ++bit) {
        if (kick_slow >> bit & 1)
            kick += kick_slow_bits[bit];
        if (!(kick_fast >> bit & 1))
            kick -= kick_fast_bits[bit];
    }
    return kick;
}

double Parameters::kick_scale(int coarse) const {
    const Band& here = band(coarse);
    const Band& measured = band(kick_band);
    return (here.fine255 - here.fine0) / (measured.fine255 - measured.fine0);
}

double Parameters::period(int coarse, int fine, int kick_slow, int kick_fast) const {
    const Band& here = band(coarse);
    return here.fine0 + (here.fine255 - here.fine0) * fine / 255.0 + kick_scale(coarse) * kick_from_hold(kick_slow, kick_fast);
}

double Parameters::kick_glitch(int coarse, double phase, int slow_before, int fast_before, int slow_after,
                               int fast_after) const {
    if (kick_glitch_table.empty())
        return 0;

    // Count the codes of lines that rise less those that fall, both halves alike
    int codes = 0;
    for (int bit = 0; bit < 8; ++bit) {
        codes += ((slow_after >> bit & 1) - (slow_before >> bit & 1)) << bit;
        codes += ((fast_after >> bit & 1) - (fast_before >> bit & 1)) << bit;
    }
    if (codes == 0)
        return 0;

    // Interpolate the table around the period, which wraps from its last phase to its first
    phase -= std::floor(phase);
    const auto& table = kick_glitch_table;
    auto above = std::upper_bound(table.begin(), table.end(), phase,
                                  [](double value, const std::pair<double, double>& row) { return value < row.first; });
    const auto& high = above == table.end() ? table.front() : *above;
    const auto& low = above == table.begin() ? table.back() : *(above - 1);
    double span = high.first - low.first;
    double into = phase - low.first;
    if (span <= 0)
        span += 1;
    if (into < 0)
        into += 1;
    double per_code = low.second + (high.second - low.second) * into / span;
    return kick_scale(coarse) * per_code * codes;
}

int Parameters::high_cycles(int modulus) const {
    auto found = divider_high.find(modulus);
    if (found == divider_high.end())
        throw Error("no divider high time for modulus " + std::to_string(modulus));
    return found->second;
}

namespace {

double number(const std::string& where, const std::string& text) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value))
        throw Error(where + ": '" + text + "' is not a number");
    return value;
}

int whole(const std::string& where, const std::string& text) {
    double value = number(where, text);
    if (value != std::floor(value))
        throw Error(where + ": '" + text + "' is not a whole number");
    return static_cast<int>(value);
}

}  // namespace

Parameters read_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open file");

    Parameters result;
    std::set<std::string> seen;
    std::set<int> bands_seen;
    std::set<std::string> kick_bits_seen;
    std::string line;
    int number_of_line = 0;

    // Read key and value lines; a band or divider line carries its index first
    while (std::getline(file, line)) {
        ++number_of_line;
        std::string where = path + ":" + std::to_string(number_of_line);
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        if (fields.size() == 3 && fields[1] == "=")
            fields.erase(fields.begin() + 1);
        const std::string& key = fields[0];

        auto expect = [&](std::size_t count) {
            if (fields.size() != count)
                throw Error(where + ": " + key + " needs " + std::to_string(count - 1) +
                            " values, found " + std::to_string(fields.size() - 1));
        };

        if (key == "band") {
            expect(4);
            int code = whole(where, fields[1]);
            if (code < 0 || code > 63)
                throw Error(where + ": band code " + fields[1] + " is out of 0..63");
            if (!bands_seen.insert(code).second)
                throw Error(where + ": band " + fields[1] + " given twice");
            result.bands[code] = {number(where, fields[2]), number(where, fields[3])};
            if (!(result.bands[code].fine0 > 0) || !(result.bands[code].fine255 > result.bands[code].fine0))
                throw Error(where + ": band " + fields[1] + " needs 0 < period at fine 0 < period at fine 255");
            continue;
        }
        if (key == "kick_bit") {
            expect(4);
            if (fields[1] != "slow" && fields[1] != "fast")
                throw Error(where + ": kick half '" + fields[1] + "' is neither slow nor fast");
            int bit = whole(where, fields[2]);
            if (bit < 0 || bit > 7)
                throw Error(where + ": kick bit " + fields[2] + " is out of 0..7");
            if (!kick_bits_seen.insert(fields[1] + fields[2]).second)
                throw Error(where + ": kick bit " + fields[1] + " " + fields[2] + " given twice");
            double weight = number(where, fields[3]);
            if (!(weight > 0))
                throw Error(where + ": kick bit " + fields[1] + " " + fields[2] + " does not move the period");
            (fields[1] == "slow" ? result.kick_slow_bits : result.kick_fast_bits)[bit] = weight;
            continue;
        }
        if (key == "kick_glitch") {
            expect(3);
            double phase = number(where, fields[1]);
            if (!(phase >= 0 && phase < 1))
                throw Error(where + ": kick glitch phase " + fields[1] + " is out of 0 to 1");
            if (!result.kick_glitch_table.empty() && !(phase > result.kick_glitch_table.back().first))
                throw Error(where + ": kick glitch phase " + fields[1] + " is not above the one before");
            result.kick_glitch_table.emplace_back(phase, number(where, fields[2]));
            continue;
        }
        if (key == "divider_high") {
            expect(3);
            int modulus = whole(where, fields[1]);
            int cycles = whole(where, fields[2]);
            if (cycles < 1 || cycles >= modulus)
                throw Error(where + ": divider high time of " + fields[2] + " cycles at modulus " + fields[1]);
            if (!result.divider_high.emplace(modulus, cycles).second)
                throw Error(where + ": modulus " + fields[1] + " given twice");
            continue;
        }

        expect(2);
        if (!seen.insert(key).second)
            throw Error(where + ": " + key + " given twice");
        const std::string& value = fields[1];
        if (key == "corner")
            result.corner = value;
        else if (key == "ref_period_s")
            result.ref_period = number(where, value);
        else if (key == "logic_delay_s")
            result.logic_delay = number(where, value);
        else if (key == "kick_unit_s")
            result.kick_unit = number(where, value);
        else if (key == "kick_band")
            result.kick_band = whole(where, value);
        else if (key == "start_delay_s")
            result.start_delay = number(where, value);
        else if (key == "divider_rise_delay_s")
            result.divider_rise_delay = number(where, value);
        else if (key == "divider_fall_delay_s")
            result.divider_fall_delay = number(where, value);
        else if (key == "switch_a_s")
            result.switch_a = number(where, value);
        else if (key == "switch_b_s")
            result.switch_b = number(where, value);
        else if (key == "dco_period_jitter_s" || key == "detector_noise_s") {
            double rms = number(where, value);
            if (!(rms > 0))
                throw Error(where + ": " + key + " must be positive");
            (key == "detector_noise_s" ? result.detector_noise : result.dco_period_jitter) = rms;
        }
        else
            throw Error(where + ": unknown key '" + key + "'");
    }

    // Check that nothing is missing
    for (const char* key : {"corner", "ref_period_s", "logic_delay_s", "kick_unit_s", "kick_band",
                            "start_delay_s", "divider_rise_delay_s", "divider_fall_delay_s",
                            "switch_a_s", "switch_b_s"})
        if (!seen.count(key))
            throw Error(path + ": no " + key);
    // Accept a partial band or modulus table; a run that needs a missing one fails there
    if (bands_seen.empty())
        throw Error(path + ": no band");
    if (result.divider_high.empty())
        throw Error(path + ": no divider high time");
    if (result.kick_band < 0 || result.kick_band > 63)
        throw Error(path + ": kick_band is out of 0..63");
    if (!bands_seen.count(result.kick_band))
        throw Error(path + ": no band " + std::to_string(result.kick_band) + ", where the kick unit was measured");
    if (!(result.ref_period > 0) || !(result.kick_unit > 0) || !(result.start_delay >= 0) ||
        !(result.logic_delay >= 0) || !(result.divider_rise_delay > 0) || !(result.divider_fall_delay > 0))
        throw Error(path + ": a period, delay or kick unit is not positive");
    if (!kick_bits_seen.empty() && kick_bits_seen.size() != 16)
        throw Error(path + ": " + std::to_string(kick_bits_seen.size()) + " of 16 kick bits given; give every bit of both halves or none");
    if (result.kick_glitch_table.size() == 1)
        throw Error(path + ": one kick glitch phase; give two or more, or none");
    if (seen.count("dco_period_jitter_s") != seen.count("detector_noise_s"))
        throw Error(path + ": dco_period_jitter_s and detector_noise_s must be given together");
    return result;
}

}  // namespace bosun::model
