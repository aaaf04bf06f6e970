// Edge, period, duty, TIE, lock, phase, settling, strike, switching-point and restart measurements

#include "meas.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace bosun {

namespace {

std::string show(double value) {
    std::ostringstream text;
    text.precision(6);
    text << value;
    return text.str();
}

Spread spread(const std::vector<double>& values) {
    Spread result{0.0, values.front(), values.front(), values.size()};
    for (double value : values) {
        result.mean += value / values.size();
        result.min = std::min(result.min, value);
        result.max = std::max(result.max, value);
    }
    return result;
}

// Signed offset of the edge nearest to t, edge minus t
double nearest(const std::vector<double>& edges, double t) {
    auto after = std::lower_bound(edges.begin(), edges.end(), t);
    if (after == edges.begin())
        return *after - t;
    if (after == edges.end())
        return edges.back() - t;
    double late = *after - t;
    double early = *(after - 1) - t;
    return -early <= late ? early : late;
}

// Index of the edge nearest to t, of a list that is not empty
std::size_t nearest_index(const std::vector<double>& edges, double t) {
    auto after = std::lower_bound(edges.begin(), edges.end(), t);
    if (after == edges.begin())
        return 0;
    if (after == edges.end() || t - *(after - 1) <= *after - t)
        return after - 1 - edges.begin();
    return after - edges.begin();
}

// Value at t, linear between samples
double value_at(const std::vector<double>& time, const std::vector<double>& value, double t) {
    if (t < time.front() || t > time.back())
        throw Error("no sample at " + show(t) + " s");
    std::size_t i = std::lower_bound(time.begin(), time.end(), t) - time.begin();
    if (time[i] == t)
        return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / (time[i] - time[i - 1]);
}

}  // namespace

std::vector<double> edges(const std::vector<double>& time, const std::vector<double>& value,
                          double level, Slope slope, double from, double to) {
    std::vector<double> found;
    for (std::size_t i = 1; i < time.size(); ++i) {
        bool was_high = value[i - 1] >= level;
        bool is_high = value[i] >= level;
        if (was_high == is_high)
            continue;
        if ((is_high && slope == Slope::falling) || (!is_high && slope == Slope::rising))
            continue;
        double t = time[i - 1] +
                   (level - value[i - 1]) * (time[i] - time[i - 1]) / (value[i] - value[i - 1]);
        if (t >= from && t <= to)
            found.push_back(t);
    }
    return found;
}

Spread period(const std::vector<double>& rising) {
    if (rising.size() < 2)
        throw Error("fewer than two rising edges (found " + std::to_string(rising.size()) + ")");
    std::vector<double> intervals;
    for (std::size_t k = 1; k < rising.size(); ++k)
        intervals.push_back(rising[k] - rising[k - 1]);
    return spread(intervals);
}

Spread duty(const std::vector<double>& rising, const std::vector<double>& falling) {
    if (rising.size() < 2)
        throw Error("fewer than two rising edges (found " + std::to_string(rising.size()) + ")");
    std::vector<double> ratios;
    for (std::size_t k = 1; k < rising.size(); ++k) {
        auto first = std::upper_bound(falling.begin(), falling.end(), rising[k - 1]);
        auto last = std::lower_bound(falling.begin(), falling.end(), rising[k]);
        if (last - first != 1)
            throw Error("cycle from " + show(rising[k - 1]) + " s has " +
                        std::to_string(last - first) + " falling edges, expected 1");
        ratios.push_back((*first - rising[k - 1]) / (rising[k] - rising[k - 1]));
    }
    return spread(ratios);
}

Tie tie(const std::vector<double>& edges, double period) {
    if (!(period > 0))
        throw Error("period must be positive");
    if (edges.size() < 2)
        throw Error("fewer than two edges (found " + std::to_string(edges.size()) + ")");

    // Check that every edge sits on the next grid point
    for (std::size_t k = 1; k < edges.size(); ++k) {
        double gap = edges[k] - edges[k - 1];
        if (gap > 1.5 * period)
            throw Error("edge missing after " + show(edges[k - 1]) + " s (gap " + show(gap) +
                        " s, more than 1.5 periods)");
        if (gap < 0.5 * period)
            throw Error("extra edge at " + show(edges[k]) + " s (gap " + show(gap) +
                        " s, less than half a period)");
    }

    // Measure from the grid, then take out the mean offset
    Tie result{{}, 0.0, 0.0};
    double mean = 0.0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        result.error.push_back(edges[k] - edges[0] - k * period);
        mean += result.error.back() / edges.size();
    }
    for (double& error : result.error)
        error -= mean;
    auto [low, high] = std::minmax_element(result.error.begin(), result.error.end());
    result.pp = *high - *low;
    for (double error : result.error)
        result.rms += error * error / edges.size();
    result.rms = std::sqrt(result.rms);
    return result;
}

Lock lock(const std::vector<double>& ref, const std::vector<double>& first,
          const std::vector<double>& second, std::size_t cycles, double tolerance) {
    if (cycles == 0)
        throw Error("lock needs at least one REF cycle");
    if (ref.size() < cycles)
        throw Error("fewer REF edges than cycles (found " + std::to_string(ref.size()) +
                    ", need " + std::to_string(cycles) + ")");
    if (first.empty() || second.empty())
        throw Error(std::string(first.empty() ? "first" : "second") + " feedback has no edges");

    const std::vector<double>* feedback[] = {&first, &second};
    Lock result{true, 0.0, 0, 0};
    bool seen = false;
    for (std::size_t k = ref.size() - cycles; k < ref.size(); ++k) {
        for (int signal = 0; signal < 2; ++signal) {
            double offset = nearest(*feedback[signal], ref[k]);
            if (std::fabs(offset) > tolerance)
                result.held = false;
            if (!seen || std::fabs(offset) > std::fabs(result.worst)) {
                result.worst = offset;
                result.signal = signal;
                result.cycle = k;
                seen = true;
            }
        }
    }
    return result;
}

std::vector<PhasePoint> phase(const std::vector<double>& ref, const std::vector<double>& feedback) {
    if (ref.empty())
        throw Error("REF has no edges");
    if (feedback.empty())
        throw Error("feedback has no edges");
    std::vector<PhasePoint> points;
    for (double t : ref)
        points.push_back({t, nearest(feedback, t)});
    return points;
}

Settle settle(const std::vector<PhasePoint>& points, const SettleSettings& settings) {
    const std::size_t s = settings.strike_cycle, last = settings.last, n = points.size();
    if (!(settings.band > 0) || !(settings.dco_period > 0))
        throw Error("band and DCO period must be positive");
    if (s < 5)
        throw Error("fewer than five cycles before the strike (found " + std::to_string(s) + ")");
    if (last < 2)
        throw Error("peak to peak needs at least two cycles");
    if (n < s + 1 + last)
        throw Error("fewer cycles than the strike's and the last " + std::to_string(last) +
                    " after it (found " + std::to_string(n) + ", need " + std::to_string(s + 1 + last) + ")");

    // Take the median gap as the REF period and check every row against it
    std::vector<double> gaps;
    for (std::size_t k = 1; k < n; ++k)
        gaps.push_back(points[k].ref - points[k - 1].ref);
    std::nth_element(gaps.begin(), gaps.begin() + gaps.size() / 2, gaps.end());
    Settle result{};
    result.ref_period = gaps[gaps.size() / 2];
    for (std::size_t k = 1; k < n; ++k) {
        double gap = points[k].ref - points[k - 1].ref;
        if (std::fabs(gap - result.ref_period) > 0.01 * result.ref_period)
            throw Error("cycle " + std::to_string(k) + " starts " + show(gap) +
                        " s after the one before, not one REF period of " + show(result.ref_period) + " s");
    }
    auto has_edge = [&](std::size_t k) { return std::fabs(points[k].offset) < result.ref_period / 2; };
    auto periods_off = [&](std::size_t k) { return (points[k].offset - result.centre) / settings.dco_period; };

    // Centre on the five cycles before the strike
    for (std::size_t k = 0; k < s; ++k)
        if (!has_edge(k))
            throw Error("cycle " + std::to_string(k) + " before the strike has no feedback edge");
    for (std::size_t k = s - 5; k < s; ++k)
        result.centre += points[k].offset / 5;

    // Settle after the last cycle outside the band before the strike
    for (std::size_t k = 0; k < s; ++k)
        if (std::fabs(points[k].offset - result.centre) > settings.band)
            result.settle_cycle = k + 1;
    result.settled = result.settle_cycle < s;

    // Count the upsets from the strike on
    bool shifted = false;
    for (std::size_t k = s; k < n; ++k) {
        if (!has_edge(k)) {
            ++result.missing_cycles;
            continue;
        }
        double off = periods_off(k);
        if (std::fabs(off) < 0.5)
            continue;
        ++result.upset_cycles;
        if (!shifted)
            result.shift = static_cast<int>(std::lround(off));
        shifted = true;
    }

    // Take the peak to peak over the last cycles, which must all be clean
    double low = INFINITY, high = -INFINITY;
    for (std::size_t k = n - last; k < n; ++k) {
        const std::string which = "cycle " + std::to_string(k) + " is one of the last " + std::to_string(last);
        if (!has_edge(k))
            throw Error(which + " but has no feedback edge");
        if (std::fabs(periods_off(k)) >= 0.5)
            throw Error(which + " but is " + show(periods_off(k)) + " DCO periods off the pre-strike mean");
        low = std::min(low, points[k].offset);
        high = std::max(high, points[k].offset);
    }
    result.pp = high - low;
    return result;
}

Strike strike(const StrikeTrace& trace, const StrikeSettings& settings) {
    const double all = INFINITY;
    const double level = settings.level;
    if (!(settings.dco_period > 0))
        throw Error("DCO period must be positive");
    if (!(settings.dither >= 0) || !(settings.margin_b >= 0))
        throw Error("dither and B's margin must not be negative");
    auto find = [&](const std::vector<double>& value, Slope slope, double from) {
        return edges(trace.time, value, level, slope, from, all);
    };

    // Number the REF cycles and find the first one at or after the strike
    auto ref = find(trace.ref, Slope::rising, -all);
    auto ref_falling = find(trace.ref, Slope::falling, -all);
    const std::size_t s = std::lower_bound(ref.begin(), ref.end(), settings.strike) - ref.begin();
    if (s < 5)
        throw Error("fewer than five REF cycles before the strike (found " + std::to_string(s) + ")");
    if (s + 1 >= ref.size())
        throw Error("no complete REF cycle after the strike at " + show(settings.strike) + " s");
    const std::size_t last = ref.size() - 2;

    auto feedback = find(trace.feedback_b, Slope::rising, -all);
    if (feedback.empty())
        throw Error("feedback B has no rising edges");

    // Phase the DCO edges against the grid from one DCO period before cycle s-5
    auto dco_all = find(trace.dco, Slope::rising, -all);
    std::vector<double> dco(std::lower_bound(dco_all.begin(), dco_all.end(),
                                             ref[s - 5] - settings.dco_period),
                            dco_all.end());
    std::vector<double> phase;
    for (std::size_t j = 0; j < dco.size(); ++j)
        phase.push_back(dco[j] - j * settings.dco_period);

    // Zero the phase at its mean over the five cycles before the strike
    double mean = 0.0;
    std::size_t window = 0;
    for (std::size_t j = 0; j < dco.size(); ++j)
        if (dco[j] >= ref[s - 5] && dco[j] < ref[s]) {
            mean += phase[j];
            ++window;
        }
    if (window == 0)
        throw Error("DCO has no rising edge in the five REF cycles before the strike");
    mean /= window;
    for (double& value : phase)
        value -= mean;

    Strike result{};
    result.cycle = s;
    result.ref = ref[s];

    // Judge every decision from cycle s-5 to the last complete cycle
    for (std::size_t k = s - 5; k <= last; ++k) {
        StrikeCycle cycle{};
        cycle.index = k;
        cycle.ref = ref[k];

        // Read the sampler at the REF falling edge of the cycle
        auto fall = std::upper_bound(ref_falling.begin(), ref_falling.end(), ref[k]);
        if (fall == ref_falling.end() || *fall >= ref[k + 1])
            throw Error("REF has no falling edge in the cycle from " + show(ref[k]) + " s");
        bool slow = value_at(trace.time, trace.slow, *fall) >= level;
        bool fast = value_at(trace.time, trace.fast, *fall) >= level;
        cycle.decision = slow && !fast ? 1 : fast && !slow ? -1 : 0;

        // Measure B's error and the DCO phase at the REF edge
        cycle.b_error = nearest(feedback, ref[k]) - settings.switch_b;
        std::size_t j = nearest_index(dco, ref[k]);
        if (std::fabs(dco[j] - ref[k]) > settings.dco_period)
            throw Error("no DCO edge within one DCO period of the REF edge at " + show(ref[k]) +
                        " s");
        cycle.dco_phase = phase[j];
        cycle.locked = value_at(trace.time, trace.lock, ref[k]) >= 0.5;

        // A late B edge or a late DCO edge makes a slow-down wrong, and early ones a speed-up
        cycle.wrong_by_b = (cycle.decision > 0 && cycle.b_error > settings.margin_b) ||
                           (cycle.decision < 0 && cycle.b_error < -settings.margin_b);
        cycle.wrong_by_grid = (cycle.decision > 0 && cycle.dco_phase > settings.dither) ||
                              (cycle.decision < 0 && cycle.dco_phase < -settings.dither);
        bool wrong = cycle.wrong_by_b || cycle.wrong_by_grid;

        if (k < s) {
            result.prestrike_wrong_sign += wrong;
        } else {
            result.decisions += cycle.decision != 0;
            result.wrong_sign += wrong;
            result.wrong_by_b += cycle.wrong_by_b;
            result.wrong_by_grid += cycle.wrong_by_grid;
            result.unlocked_cycles += !cycle.locked;
        }
        result.cycles.push_back(cycle);
    }

    // Find the largest DCO phase after the strike
    bool seen = false;
    for (std::size_t j = 0; j < dco.size(); ++j)
        if (dco[j] > settings.strike && (!seen || std::fabs(phase[j]) > std::fabs(result.phase))) {
            result.phase = phase[j];
            result.phase_time = dco[j];
            seen = true;
        }
    if (!seen)
        throw Error("DCO has no rising edge after the strike");

    // Find when the dividers first disagree after the strike
    double mismatch = all;
    if (value_at(trace.time, trace.mismatch, settings.strike) >= level)
        mismatch = settings.strike;
    else {
        auto rise = find(trace.mismatch, Slope::rising, settings.strike);
        if (!rise.empty())
            mismatch = rise.front();
    }
    result.mismatch = mismatch < all;
    if (!result.mismatch)
        return result;

    // Find the first time both arms are high, then the REF edge that restarts the dividers.
    // Arms already high when the mismatch starts belong to an earlier restart, so only a rise
    // counts.
    std::vector<double> both(trace.time.size());
    for (std::size_t i = 0; i < both.size(); ++i)
        both[i] = std::min(trace.arm_a[i], trace.arm_b[i]);
    auto armed = find(both, Slope::rising, mismatch);
    auto restart = armed.empty() ? ref.end() : std::lower_bound(ref.begin(), ref.end(), armed.front());
    result.restarted = restart != ref.end();
    if (result.restarted) {
        result.restart_cycle = restart - ref.begin();
        result.resync_cycles = result.restart_cycle - s;
    } else {
        // Count one cycle past the end of the file, more than any restart inside it could give
        result.resync_cycles = ref.size() - s + 1;
    }
    return result;
}

std::vector<SwitchCycle> switch_cycles(const SwitchTrace& trace, double level, double from,
                                       double to) {
    const double all = INFINITY;
    auto ref = edges(trace.time, trace.ref, level, Slope::rising, -all, all);
    auto ref_falling = edges(trace.time, trace.ref, level, Slope::falling, -all, all);
    auto feedback = edges(trace.time, trace.feedback, level, Slope::rising, -all, all);
    if (feedback.empty())
        throw Error("feedback has no rising edges");

    // Take every REF cycle that starts in the window and ends in the file
    std::vector<SwitchCycle> cycles;
    for (std::size_t k = 0; k + 1 < ref.size(); ++k) {
        if (ref[k] < from || ref[k] > to)
            continue;

        // Read the detector at the REF falling edge of the cycle
        auto fall = std::upper_bound(ref_falling.begin(), ref_falling.end(), ref[k]);
        if (fall == ref_falling.end() || *fall >= ref[k + 1])
            throw Error("REF has no falling edge in the cycle from " + show(ref[k]) + " s");
        bool early = value_at(trace.time, trace.early, *fall) >= level;
        bool late = value_at(trace.time, trace.late, *fall) >= level;
        int decision = early && !late ? 1 : late && !early ? -1 : 0;

        cycles.push_back({ref[k], nearest(feedback, ref[k]), decision});
    }
    if (cycles.empty())
        throw Error("no complete REF cycle starts in the window");
    return cycles;
}

// The switching point is the middle of the gap between adjacent decided phases that leaves the
// fewest decisions on the wrong side (early ones above it, late ones below it). Of equal counts
// the widest gap is taken, then the lowest. The gaps below and above every phase bracket
// nothing, so a best count found only there fails.
SwitchPoint switch_point(const std::vector<SwitchCycle>& cycles) {
    SwitchPoint result{};
    std::vector<double> phases;
    for (const auto& cycle : cycles) {
        result.early += cycle.decision > 0;
        result.late += cycle.decision < 0;
        result.undecided += cycle.decision == 0;
        if (cycle.decision != 0)
            phases.push_back(cycle.phase);
    }
    const std::string counts = std::to_string(result.early) + " early, " +
                               std::to_string(result.late) + " late, " +
                               std::to_string(result.undecided) + " undecided";
    if (result.early == 0 || result.late == 0)
        throw Error(std::string("no ") + (result.early == 0 ? "early" : "late") +
                    " decision in the window (" + counts + "), so no switching point is bracketed");

    // Tally the decisions at each distinct phase
    std::sort(phases.begin(), phases.end());
    phases.erase(std::unique(phases.begin(), phases.end()), phases.end());
    const std::size_t n = phases.size();
    std::vector<std::size_t> early_at(n), late_at(n);
    for (const auto& cycle : cycles) {
        if (cycle.decision == 0)
            continue;
        std::size_t i = std::lower_bound(phases.begin(), phases.end(), cycle.phase) - phases.begin();
        early_at[i] += cycle.decision > 0;
        late_at[i] += cycle.decision < 0;
    }

    // Count the wrong side of every gap. Gap i lies below phase i and gap n above them all.
    std::vector<std::size_t> wrong(n + 1);
    wrong[0] = result.early;
    for (std::size_t i = 0; i < n; ++i)
        wrong[i + 1] = wrong[i] - early_at[i] + late_at[i];
    result.inconsistent = *std::min_element(wrong.begin(), wrong.end());

    // Pick the widest bounded gap with the fewest
    bool found = false;
    for (std::size_t i = 0; i <= n; ++i) {
        if (wrong[i] != result.inconsistent)
            continue;
        ++result.gaps;
        if (i == 0 || i == n)
            continue;
        double width = phases[i] - phases[i - 1];
        if (!found || width > result.bracket) {
            result.point = (phases[i - 1] + phases[i]) / 2;
            result.bracket = width;
            found = true;
        }
    }
    if (!found)
        throw Error("every gap between the phases leaves more decisions on the wrong side than " +
                    std::to_string(result.inconsistent) + " beyond them (" + counts +
                    "), so no switching point is bracketed");
    return result;
}

RestartSweep restart_sweep(const RestartTrace& trace, const RestartSettings& settings) {
    if (!(settings.period > 0) || settings.modulus < 2 || !(settings.tolerance > 0) ||
        !(settings.far > 0))
        throw Error("period, tolerance and far must be positive and the modulus at least 2");
    const double whole = INFINITY;
    auto rising = [&](const std::vector<double>& value) {
        return edges(trace.time, value, settings.level, Slope::rising, -whole, whole);
    };
    auto falling = [&](const std::vector<double>& value) {
        return edges(trace.time, value, settings.level, Slope::falling, -whole, whole);
    };
    const auto ref = rising(trace.ref);
    const auto clock = rising(trace.clock);
    const auto output = rising(trace.output);
    const auto load_up = rising(trace.load);
    const auto load_down = falling(trace.load);
    const auto force_up = rising(trace.force);
    const auto force_down = falling(trace.force);
    if (ref.size() != settings.restarts + 1)
        throw Error(std::to_string(ref.size()) + " REF edges, expected a probe and " +
                    std::to_string(settings.restarts) + " restarts");
    auto first_after = [](const std::vector<double>& list, double t) {
        auto found = std::upper_bound(list.begin(), list.end(), t);
        return found == list.end() ? NAN : *found;
    };

    // Place every restart against its nearest clock edge
    RestartSweep sweep{{}, 0.0, 0, 0, whole, whole, 0.0};
    std::vector<std::size_t> nearest_edge;
    std::vector<double> late;
    std::size_t far = 0;
    for (std::size_t k = 1; k < ref.size(); ++k) {
        const std::string which = "restart " + std::to_string(k) + " at " + show(ref[k]) + " s";
        if (clock.empty())
            throw Error("no clock edge");
        std::size_t i = nearest_index(clock, ref[k]);
        if (i == 0 || i + 2 >= clock.size())
            throw Error(which + " has no clock edge before it or two after it");
        double first = first_after(output, ref[k]);
        if (std::isnan(first))
            throw Error(which + " has no output edge after it");
        double offset = ref[k] - clock[i];
        nearest_edge.push_back(i);
        late.push_back(first - clock[i] - (settings.modulus - 1) * settings.period);
        sweep.phases.push_back({ref[k], offset, 0.0, Outcome::none, false, 0.0, 0.0, whole, 0.0});
        if (offset < -settings.far) {
            sweep.delay += late.back();
            ++far;
        }
    }

    // Take the divider's delay from the restarts far ahead of their edge
    if (far < 3)
        throw Error("fewer than 3 restarts more than " + show(settings.far) + " s ahead of their edge (found " +
                    std::to_string(far) + ")");
    sweep.delay /= far;
    if (sweep.delay < 0 || sweep.delay >= settings.period)
        throw Error("output " + show(sweep.delay) + " s after the capturing edge plus n - 1 periods, outside one period");

    // Judge each restart and measure the force pulse of the edge that acted
    for (std::size_t k = 0; k < sweep.phases.size(); ++k) {
        auto& phase = sweep.phases[k];
        phase.first = (late[k] - sweep.delay) / settings.period;
        if (std::fabs(late[k] - sweep.delay) < settings.tolerance)
            phase.outcome = Outcome::this_edge;
        else if (std::fabs(late[k] - sweep.delay - settings.period) < settings.tolerance)
            phase.outcome = Outcome::next_edge;
        phase.wrong = phase.outcome == Outcome::none ||
                      (phase.offset < -settings.far && phase.outcome != Outcome::this_edge) ||
                      (phase.offset > settings.far && phase.outcome != Outcome::next_edge);
        sweep.errors += phase.wrong;

        std::size_t i = nearest_edge[k] + (phase.outcome == Outcome::next_edge ? 1 : 0);
        auto peak_in = [&](double from, double to) {
            double peak = -whole;
            for (std::size_t j = 0; j < trace.time.size(); ++j)
                if (trace.time[j] >= from && trace.time[j] < to)
                    peak = std::max(peak, trace.force[j]);
            return peak;
        };
        phase.peak = peak_in(clock[i], clock[i + 1]);
        if (phase.outcome == Outcome::next_edge)
            phase.stray = peak_in(clock[i - 1], clock[i]);

        // Overlap of force high with the load clock high after the load edge
        double load = first_after(load_up, clock[i]);
        double load_end = first_after(load_down, load);
        double next_load = first_after(load_up, load);
        if (std::isnan(load) || std::isnan(load_end) || std::isnan(next_load))
            throw Error("restart " + std::to_string(k + 1) + " has no load edge after its clock edge");
        double rise = -whole;
        auto before = std::upper_bound(force_up.begin(), force_up.end(), load);
        if (before != force_up.begin() && *(before - 1) >= clock[i])
            rise = *(before - 1);
        else if (before != force_up.end() && *before < load_end)
            rise = *before;
        if (rise > -whole) {
            double fall = first_after(force_down, rise);
            if (std::isnan(fall))
                throw Error("restart " + std::to_string(k + 1) + " leaves force high");
            phase.overlap = std::max(0.0, std::min(fall, load_end) - std::max(rise, load));
            phase.release = next_load - fall;
        }
        if (phase.peak < sweep.phases[sweep.worst].peak)
            sweep.worst = k;
        sweep.overlap_min = std::min(sweep.overlap_min, phase.overlap);
        sweep.release_min = std::min(sweep.release_min, phase.release);
        sweep.stray_max = std::max(sweep.stray_max, phase.stray);
    }
    return sweep;
}

}  // namespace bosun
