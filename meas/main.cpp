// bosun-meas command-line tool

#include "meas.hpp"
#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>

namespace {

using bosun::Error;
using bosun::Slope;

const char* usage =
    "usage: bosun-meas COMMAND FILE COLUMN... --level V [options]\n"
    "  edges  FILE COLUMN --level V [--slope rising|falling|both] [--from T] [--to T]\n"
    "  period FILE COLUMN --level V [--from T] [--to T]\n"
    "  duty   FILE COLUMN --level V [--from T] [--to T]\n"
    "  tie    FILE COLUMN --level V --period T [--slope rising|falling] [--from T] [--to T]\n"
    "  lock   FILE REF FEEDBACK_A FEEDBACK_B --level V --cycles M --tolerance T [--from T] [--to T]\n"
    "  phase  FILE REF FEEDBACK --level V --out TABLE [--from T] [--to T]\n"
    "  settle PHASE_TABLE --strike-cycle K --band T --last M --dco-period T\n"
    "  strike FILE REF FEEDBACK_B DCO LOCK SLOW FAST MISMATCH ARM_A ARM_B --level V --strike T\n"
    "         --dco-period T --switch-b T [--dither T] [--margin-b T]\n"
    "  switch FILE REF FEEDBACK EARLY LATE --level V [--from T] [--to T]\n"
    "  restart FILE REF CLOCK OUTPUT LOAD FORCE --level V --modulus N --period T --restarts M\n"
    "          [--tolerance T] [--far T]\n"
    "  isf KICKED REFERENCE KICKS --level V --out TABLE [--states FILE]\n"
    "  glitch FILE COLUMN SWITCHES --level V --out TABLE\n"
    "  phase-noise ISF_TABLE CAPACITANCES FOLDER --vdd V --period T [--top F] [--spectrum FILE]\n"
    "              [--kicks FILE]\n"
    "Numbers take the SPICE scale suffixes f p n u m. --ps prints times in picoseconds.\n";

struct Usage : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::string command;
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;
    bool picoseconds = false;
};

Arguments parse(int argc, char** argv) {
    Arguments args;
    if (argc < 2)
        throw Usage("no command");
    args.command = argv[1];
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--ps")
            args.picoseconds = true;
        else if (word.rfind("--", 0) == 0) {
            if (i + 1 >= argc)
                throw Usage("option " + word + " needs a value");
            args.options[word.substr(2)] = argv[++i];
        } else
            args.positional.push_back(word);
    }
    return args;
}

double number(const std::string& text) {
    static const std::map<std::string, double> scale = {
        {"", 1.0}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6}, {"m", 1e-3}};
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    auto factor = scale.find(end);
    if (end == text.c_str() || factor == scale.end() || !std::isfinite(value))
        throw Usage("'" + text + "' is not a number");
    return value * factor->second;
}

double option(const Arguments& args, const std::string& name) {
    auto found = args.options.find(name);
    if (found == args.options.end())
        throw Usage(args.command + " needs --" + name);
    return number(found->second);
}

double option(const Arguments& args, const std::string& name, double otherwise) {
    return args.options.count(name) ? option(args, name) : otherwise;
}

std::size_t count_option(const Arguments& args, const std::string& name) {
    double value = option(args, name);
    if (!(value >= 0) || value != std::floor(value) || value > 1e9)
        throw Usage("--" + name + " must be a whole number");
    return static_cast<std::size_t>(value);
}

Slope slope(const Arguments& args) {
    auto found = args.options.find("slope");
    if (found == args.options.end() || found->second == "rising")
        return Slope::rising;
    if (found->second == "falling")
        return Slope::falling;
    if (found->second == "both")
        return Slope::both;
    throw Usage("slope must be rising, falling or both");
}

class Printer {
public:
    explicit Printer(bool picoseconds) : picoseconds_(picoseconds) {}

    void value(const std::string& key, double number) const {
        std::printf("%s: %.6g\n", key.c_str(), number);
    }
    void count(const std::string& key, std::size_t number) const {
        std::printf("%s: %zu\n", key.c_str(), number);
    }
    void text(const std::string& key, const std::string& word) const {
        std::printf("%s: %s\n", key.c_str(), word.c_str());
    }
    void time(const std::string& key, double seconds) const {
        if (picoseconds_)
            value(key + "_ps", seconds * 1e12);
        else
            value(key, seconds);
    }

private:
    bool picoseconds_;
};

struct Command {
    std::size_t columns;
    std::vector<std::string> options;
};

const std::map<std::string, Command> commands = {
    {"edges", {1, {"level", "slope", "from", "to"}}},
    {"period", {1, {"level", "from", "to"}}},
    {"duty", {1, {"level", "from", "to"}}},
    {"tie", {1, {"level", "period", "slope", "from", "to"}}},
    {"lock", {3, {"level", "cycles", "tolerance", "from", "to"}}},
    {"phase", {2, {"level", "out", "from", "to"}}},
    {"settle", {0, {"strike-cycle", "band", "last", "dco-period"}}},
    {"strike", {9, {"level", "strike", "dco-period", "switch-b", "dither", "margin-b"}}},
    {"switch", {4, {"level", "from", "to"}}},
    {"restart", {5, {"level", "modulus", "period", "restarts", "tolerance", "far"}}},
};

// Impulse sensitivity from a kicked and a reference run, and phase noise from it and .noise
int run_noise(const Arguments& args, const Printer& out) {
    const std::string& command = args.command;
    const std::vector<std::string> allowed = command == "isf"
        ? std::vector<std::string>{"level", "out", "states"}
        : std::vector<std::string>{"vdd", "period", "top", "spectrum", "kicks"};
    if (args.positional.size() != 3)
        throw Usage(command + " takes three files");
    for (const auto& entry : args.options)
        if (std::find(allowed.begin(), allowed.end(), entry.first) == allowed.end())
            throw Usage(command + " has no option --" + entry.first);
    auto path = [&](const std::string& name) {
        auto found = args.options.find(name);
        if (found == args.options.end())
            throw Usage(command + " needs --" + name);
        return found->second;
    };
    auto write = [](std::ofstream& file, const std::string& name) {
        if (!file.flush())
            throw Error("cannot write " + name);
    };

    if (command == "isf") {
        const double level = option(args, "level");
        const std::string table_path = path("out");
        const auto kicked = bosun::read_table(args.positional[0]);
        const auto reference = bosun::read_table(args.positional[1]);
        const std::string signal = reference.names[1];
        std::vector<bosun::Kick> kicks;
        for (const auto& row : bosun::read_rows(args.positional[2], 4, false))
            kicks.push_back({static_cast<std::size_t>(row[0]), static_cast<int>(row[1]), row[2], row[3]});
        const double whole = std::numeric_limits<double>::infinity();
        auto rising = [&](const bosun::Table& table) {
            return bosun::edges(table.time(), table.column(signal), level, Slope::rising, -whole, whole);
        };
        bosun::Isf result;
        try {
            result = bosun::impulse_sensitivity(rising(kicked), rising(reference), kicks);
        } catch (const Error& error) {
            throw Error(kicked.file + ", " + reference.file + ": isf of " + signal + ": " + error.what());
        }

        // Write one row a kick
        std::ofstream file(table_path);
        file << "index node time theta shift sensitivity\n";
        char row[160];
        for (const auto& kick : result.kicks) {
            std::snprintf(row, sizeof row, "%zu %d %.9e %.6f %.6e %.6e\n", kick.index, kick.node, kick.time,
                          kick.theta, kick.shift, kick.sensitivity);
            file << row;
        }
        write(file, table_path);

        // Write the reference's other signals at each kick, linearly interpolated
        if (args.options.count("states")) {
            const std::string states_path = path("states");
            std::ofstream states(states_path);
            const auto& time = reference.time();
            for (const auto& kick : result.kicks) {
                auto after = std::upper_bound(time.begin(), time.end(), kick.time);
                if (after == time.begin() || after == time.end())
                    throw Error(reference.file + ": kick " + std::to_string(kick.index) + " lies outside the run");
                std::size_t i = after - time.begin();
                double weight = (kick.time - time[i - 1]) / (time[i] - time[i - 1]);
                states << kick.index << ' ' << kick.node;
                for (std::size_t c = 2; c < reference.columns.size(); ++c) {
                    const auto& v = reference.columns[c];
                    std::snprintf(row, sizeof row, " %.6f", v[i - 1] + weight * (v[i] - v[i - 1]));
                    states << row;
                }
                states << '\n';
            }
            write(states, states_path);
        }
        out.value("period", result.period);
        out.value("floor", result.floor);
        out.count("kicks", result.kicks.size());
        return 0;
    }

    // Pair each kick with its capacitance and the noise spectrum of its state
    const double top = option(args, "top", 100e6);
    std::map<std::size_t, double> capacitance;
    for (const auto& row : bosun::read_rows(args.positional[1], 2, false))
        capacitance[static_cast<std::size_t>(row[0])] = row[1];
    std::vector<bosun::KickNoise> kicks;
    for (const auto& row : bosun::read_rows(args.positional[0], 6, true)) {
        auto index = static_cast<std::size_t>(row[0]);
        if (!capacitance.count(index))
            throw Error(args.positional[1] + ": no capacitance for kick " + std::to_string(index));
        std::string spectrum = args.positional[2] + "/noise_state_" + std::to_string(index) + ".txt";
        std::vector<double> frequency, density;
        for (const auto& point : bosun::read_rows(spectrum, 2, true)) {
            frequency.push_back(point[0]);
            density.push_back(point[1] * point[1]);
        }
        bosun::NoiseFit fit;
        try {
            fit = bosun::fit_noise(frequency, density, top);
        } catch (const Error& error) {
            throw Error(spectrum + ": " + error.what());
        }
        kicks.push_back({static_cast<int>(row[1]), row[3], row[5], capacitance[index], fit});
    }
    const double vdd = option(args, "vdd");
    auto result = bosun::phase_noise(kicks, option(args, "period"), vdd);

    // Write each kick's gamma and its node's white and flicker noise
    if (args.options.count("kicks")) {
        const std::string kicks_path = path("kicks");
        std::ofstream file(kicks_path);
        file << "node theta gamma capacitance white_a2_hz flicker_a2\n";
        char row[160];
        for (const auto& kick : kicks) {
            std::snprintf(row, sizeof row, "%d %.6f %.6f %.6e %.6e %.6e\n", kick.node, kick.theta,
                          kick.sensitivity * kick.capacitance * vdd, kick.capacitance, kick.noise.white,
                          kick.noise.flicker);
            file << row;
        }
        write(file, kicks_path);
    }
    if (args.options.count("spectrum")) {
        const std::string spectrum_path = path("spectrum");
        std::ofstream file(spectrum_path);
        file << "frequency phase_noise_dbc_hz\n";
        char row[80];
        for (int step = 0; step <= 45; ++step) {
            double frequency = 1e3 * std::pow(10.0, step / 10.0);
            std::snprintf(row, sizeof row, "%.6e %.4f\n", frequency, result.at(frequency));
            file << row;
        }
        write(file, spectrum_path);
    }
    out.value("gamma_rms", result.gamma_rms);
    out.value("gamma_dc", result.gamma_dc);
    out.value("period_jitter", result.period_jitter);
    out.value("white_fm", result.white);
    out.value("flicker_fm", result.flicker);
    out.value("flicker_corner_hz", result.corner);
    out.value("phase_noise_100k", result.at(100e3));
    out.value("phase_noise_1m", result.at(1e6));
    out.value("phase_noise_10m", result.at(10e6));
    return 0;
}

// Each code switch's shift of an oscillator's rising edges, one row a switch
int run_glitch(const Arguments& args, const Printer& out) {
    if (args.positional.size() != 3)
        throw Usage("glitch takes a file, a column and a file of switch times");
    for (const auto& entry : args.options)
        if (entry.first != "level" && entry.first != "out")
            throw Usage("glitch has no option --" + entry.first);
    auto found = args.options.find("out");
    if (found == args.options.end())
        throw Usage("glitch needs --out");
    const std::string& table_path = found->second;
    const double level = option(args, "level");
    const double whole = std::numeric_limits<double>::infinity();

    const auto table = bosun::read_table(args.positional[0]);
    std::vector<double> switches;
    for (const auto& row : bosun::read_rows(args.positional[2], 1, false))
        switches.push_back(row[0]);
    std::vector<bosun::SwitchShift> result;
    try {
        auto rising = bosun::edges(table.time(), table.column(args.positional[1]), level, Slope::rising, -whole, whole);
        result = bosun::switch_shifts(rising, switches);
    } catch (const Error& error) {
        throw Error(table.file + ": glitch of " + args.positional[1] + ": " + error.what());
    }

    std::ofstream file(table_path);
    file << "index time phase shift period_before period_after\n";
    char row[200];
    for (const auto& line : result) {
        std::snprintf(row, sizeof row, "%zu %.9e %.6f %.6e %.9e %.9e\n", line.index, line.time, line.phase,
                      line.shift, line.period_before, line.period_after);
        file << row;
    }
    if (!file.flush())
        throw Error("cannot write " + table_path);
    out.count("switches", result.size());
    return 0;
}

int run(const Arguments& args) {
    const Printer out(args.picoseconds);
    const double whole = std::numeric_limits<double>::infinity();
    const std::string& command = args.command;
    if (command == "isf" || command == "phase-noise")
        return run_noise(args, out);
    if (command == "glitch")
        return run_glitch(args, out);

    // Check the command line before reading anything
    auto known = commands.find(command);
    if (known == commands.end())
        throw Usage("unknown command " + command);
    const auto& allowed = known->second.options;
    if (args.positional.size() != known->second.columns + 1)
        throw Usage(command + " takes a file and " + std::to_string(known->second.columns) +
                    " column name" + (known->second.columns != 1 ? "s" : ""));
    for (const auto& entry : args.options)
        if (std::find(allowed.begin(), allowed.end(), entry.first) == allowed.end())
            throw Usage(command + " has no option --" + entry.first);
    const bool levelled = std::find(allowed.begin(), allowed.end(), "level") != allowed.end();
    const double level = levelled ? option(args, "level") : 0.0;
    const double from = option(args, "from", -whole);
    const double to = option(args, "to", whole);
    const Slope kind = slope(args);

    // Read the table and find the columns
    const auto table = bosun::read_table(args.positional[0]);
    std::vector<const std::vector<double>*> values;
    std::string signals;
    for (std::size_t i = 1; i < args.positional.size(); ++i) {
        values.push_back(&table.column(args.positional[i]));
        signals += (i > 1 ? ", " : "") + args.positional[i];
    }
    auto edges = [&](std::size_t signal, Slope which, double start, double stop) {
        return bosun::edges(table.time(), *values[signal], level, which, start, stop);
    };

    // Name the file and signals in every measurement error
    try {
        if (command == "edges") {
            auto rising = kind == Slope::falling ? std::vector<double>{}
                                                 : edges(0, Slope::rising, from, to);
            auto falling = kind == Slope::rising ? std::vector<double>{}
                                                 : edges(0, Slope::falling, from, to);
            if (kind != Slope::falling)
                out.count("rising_edges", rising.size());
            if (kind != Slope::rising)
                out.count("falling_edges", falling.size());
            std::size_t r = 0, f = 0;
            while (r < rising.size() || f < falling.size()) {
                if (f == falling.size() || (r < rising.size() && rising[r] < falling[f])) {
                    out.time("rising_" + std::to_string(r), rising[r]);
                    ++r;
                } else {
                    out.time("falling_" + std::to_string(f), falling[f]);
                    ++f;
                }
            }
        } else if (command == "period") {
            auto result = bosun::period(edges(0, Slope::rising, from, to));
            out.time("period_mean", result.mean);
            out.time("period_min", result.min);
            out.time("period_max", result.max);
            out.count("periods", result.count);
        } else if (command == "duty") {
            auto result = bosun::duty(edges(0, Slope::rising, from, to),
                                      edges(0, Slope::falling, from, to));
            out.value("duty_mean", result.mean);
            out.value("duty_min", result.min);
            out.value("duty_max", result.max);
            out.count("cycles", result.count);
        } else if (command == "tie") {
            if (kind == Slope::both)
                throw Usage("tie takes rising or falling edges, not both");
            auto result = bosun::tie(edges(0, kind, from, to), option(args, "period"));
            out.time("tie_pp", result.pp);
            out.time("tie_rms", result.rms);
            out.count("edges", result.error.size());
        } else if (command == "lock") {
            const double cycles = option(args, "cycles");
            if (!(cycles >= 1) || cycles != std::floor(cycles))
                throw Usage("--cycles must be a whole number of at least 1");

            // Count REF cycles from the first REF edge of the trace. Feedback edges come from
            // the whole trace, so one just outside the window is still the nearest.
            auto all = edges(0, Slope::rising, -whole, whole);
            auto first = std::lower_bound(all.begin(), all.end(), from);
            auto last = std::upper_bound(all.begin(), all.end(), to);
            std::vector<double> ref(first, last);
            auto result = bosun::lock(ref, edges(1, Slope::rising, -whole, whole),
                                      edges(2, Slope::rising, -whole, whole),
                                      static_cast<std::size_t>(cycles), option(args, "tolerance"));
            out.count("lock_held", result.held ? 1 : 0);
            out.time("worst_offset", result.worst);
            out.text("worst_signal", args.positional[2 + result.signal]);
            out.count("worst_cycle", (first - all.begin()) + result.cycle);
            out.time("worst_ref_time", ref[result.cycle]);
            out.count("cycles", static_cast<std::size_t>(cycles));
        } else if (command == "phase") {
            auto path = args.options.find("out");
            if (path == args.options.end())
                throw Usage("phase needs --out");
            auto points = bosun::phase(edges(0, Slope::rising, from, to),
                                       edges(1, Slope::rising, -whole, whole));
            std::ofstream file(path->second);
            file << "time offset\n";
            char row[64];
            for (const auto& point : points) {
                std::snprintf(row, sizeof row, "%.10e %.10e\n", point.ref, point.offset);
                file << row;
            }
            if (!file.flush())
                throw Error("cannot write " + path->second);
            out.count("cycles", points.size());
        } else if (command == "settle") {
            bosun::SettleSettings settings{count_option(args, "strike-cycle"), option(args, "band"),
                                           count_option(args, "last"), option(args, "dco-period")};
            const auto& time = table.time();
            const auto& offset = table.column("offset");
            std::vector<bosun::PhasePoint> points;
            for (std::size_t i = 0; i < time.size(); ++i)
                points.push_back({time[i], offset[i]});
            auto result = bosun::settle(points, settings);
            out.count("settle_cycles", result.settle_cycle);
            out.count("settled_before_strike", result.settled ? 1 : 0);
            out.time("prestrike_mean", result.centre);
            out.time("pp", result.pp);
            out.value("divider_shift", result.shift);
            out.count("upset_cycles", result.upset_cycles);
            out.count("missing_cycles", result.missing_cycles);
            out.count("cycles", points.size());
        } else if (command == "strike") {
            const auto& v = values;
            bosun::StrikeTrace trace{table.time(), *v[0], *v[1], *v[2], *v[3], *v[4],
                                     *v[5], *v[6], *v[7], *v[8]};
            bosun::StrikeSettings settings{level,
                                           option(args, "strike"),
                                           option(args, "dco-period"),
                                           option(args, "switch-b"),
                                           option(args, "dither", 13e-12),
                                           option(args, "margin-b", 2e-12)};
            auto result = bosun::strike(trace, settings);
            out.count("strike_cycle", result.cycle);
            out.time("strike_ref_time", result.ref);
            out.count("decisions_after_strike", result.decisions);
            out.count("strike_wrong_sign", result.wrong_sign);
            out.count("strike_wrong_by_b", result.wrong_by_b);
            out.count("strike_wrong_by_grid", result.wrong_by_grid);
            out.count("prestrike_wrong_sign", result.prestrike_wrong_sign);
            out.time("strike_phase", std::fabs(result.phase));
            out.time("strike_phase_time", result.phase_time);
            out.count("strike_unlocked_cycles", result.unlocked_cycles);
            out.count("resync_cycles", result.resync_cycles);
            if (!result.mismatch)
                out.text("resync_note", "no mismatch after the strike");
            else if (!result.restarted)
                out.text("resync_note", "no restart seen after the mismatch");
            else
                out.count("restart_cycle", result.restart_cycle);
        } else if (command == "switch") {
            const auto& v = values;
            bosun::SwitchTrace trace{table.time(), *v[0], *v[1], *v[2], *v[3]};
            auto result = bosun::switch_point(bosun::switch_cycles(trace, level, from, to));
            out.time("switch_point", result.point);
            out.time("switch_bracket", result.bracket);
            out.count("early_cycles", result.early);
            out.count("late_cycles", result.late);
            out.count("undecided_cycles", result.undecided);
            out.count("inconsistent_cycles", result.inconsistent);
            out.count("switch_gaps", result.gaps);
        } else if (command == "restart") {
            const auto& v = values;
            bosun::RestartTrace trace{table.time(), *v[0], *v[1], *v[2], *v[3], *v[4]};
            bosun::RestartSettings settings{level,
                                            count_option(args, "modulus"),
                                            option(args, "period"),
                                            count_option(args, "restarts"),
                                            option(args, "tolerance", 25e-12),
                                            option(args, "far", 80e-12)};
            auto result = bosun::restart_sweep(trace, settings);
            const char* outcomes[] = {"none", "this edge", "next edge"};
            char line[160];
            for (std::size_t k = 0; k < result.phases.size(); ++k) {
                const auto& phase = result.phases[k];
                double first = std::fabs(phase.first) < 5e-3 ? 0.0 : phase.first;
                std::snprintf(line, sizeof line,
                              "REF %+.1f ps from the clock, first output %+.2f periods, %s, force %.3f V, %.1f ps over the load%s",
                              phase.offset * 1e12, first, outcomes[static_cast<int>(phase.outcome)],
                              phase.peak, phase.overlap * 1e12, phase.wrong ? ", wrong" : "");
                out.text("restart_" + std::to_string(k + 1), line);
            }
            const auto& worst = result.phases[result.worst];
            out.count("restarts", result.phases.size());
            out.time("delay", result.delay);
            out.count("errors", result.errors);
            out.value("peak_min", worst.peak);
            out.count("peak_min_restart", result.worst + 1);
            out.time("peak_min_offset", worst.offset);
            out.time("peak_min_overlap", worst.overlap);
            out.time("overlap_min", result.overlap_min);
            out.time("release_min", result.release_min);
            out.value("stray_max", result.stray_max);
        }
    } catch (const Error& error) {
        throw Error(table.file + ": " + command + (signals.empty() ? "" : " of " + signals) + ": " +
                    error.what());
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(parse(argc, argv));
    } catch (const Usage& error) {
        std::fprintf(stderr, "bosun-meas: %s\n%s", error.what(), usage);
        return 2;
    } catch (const Error& error) {
        std::fprintf(stderr, "bosun-meas: %s\n", error.what());
        return 1;
    }
}
