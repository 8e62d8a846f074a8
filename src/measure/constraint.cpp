#include "measure/constraint.h"

#include "spice/deck.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace ebbage::measure {

using spice::seconds;

namespace {

struct Templates {
    std::string edge;
    std::string held;
    std::string search;
    std::string point;
};

Templates read_templates(const std::filesystem::path& decks, bool pulse) {
    return {spice::read_template(decks / "trial_edge.sp"), spice::read_template(decks / "trial_held.sp"),
            spice::read_template(decks / "search.sp"),
            spice::read_template(decks / (pulse ? "pulse.sp" : "constraint.sp"))};
}

std::string number(double value) { return fmt::format("{:g}", value); }

std::string flag(bool value) { return value ? "1" : "0"; }

// One transient with the constrained edge at x, judged into ok1 (pass-fail) and ok2 (second
// criterion), and reported by the named criterion.
std::string trial(const ConstraintPoint& point, const Layout& layout, const Conditions& conditions,
                  const SearchLimits& limits, const Templates& templates, const std::string& tag,
                  const std::string& kind, const std::string& criterion) {
    const Outcome& outcome = point.entry->outcome;
    const PlacedStep& related = layout.steps.at(layout.related);
    const PlacedStep& constrained = layout.steps.at(layout.constrained);
    const double vdd = conditions.vdd;
    std::map<std::string, std::string> values = {
        {"key", point.key},
        {"tag", tag},
        {"kind", kind},
        {"criterion", criterion},
        {"out", node_name(outcome.pin)},
        {"constrained", constrained.step.pin},
        {"related_time", seconds(on_femtoseconds(related.time))},
        {"sign", fmt::format("{}", layout.sign)},
        {"overhang", seconds(layout.overhang)},
        {"room_before", seconds(layout.room_before)},
        {"room_after", seconds(layout.room_after)},
        {"half_ramp", seconds(on_femtoseconds(constrained.ramp / 2))},
        {"sources", spice::without_final_newline(trial_sources(layout, conditions))},
        {"step", seconds(conditions.step)},
        {"stop", seconds(layout.tstop)},
    };
    // each picked net at the operating point, where its switch still holds it, and again where the
    // first edge starts, after the switch has opened, so that a state the cell cannot hold fails
    std::string saves, test = "let s_picked = 1";
    int index = 0;
    for (const auto& [net, level] : layout.picks) {
        const std::string band = fmt::format("{} {}", level ? "ge" : "le",
                                             number(level ? vdd * (1 - limits.rail) : vdd * limits.rail));
        saves += " v(xcell." + net + ")";
        test += fmt::format("\nmeas tran s_pick{0} find v(xcell.{1}) at={2}\n"
                            "let s_picked = s_picked and (v(xcell.{1})[0] {3}) and (s_pick{0} {3})",
                            index++, net, seconds(layout.lead), band);
    }
    values["saves"] = saves;
    values["pick_test"] = test;

    if (outcome.held) {
        values["level_name"] = outcome.high ? "high" : "low";
        values["no_peak"] = outcome.high ? "-1e3" : "1e3";
        values["extreme"] = outcome.high ? "min" : "max";
        values["from"] = seconds(layout.observe_from);
        values["compare"] = outcome.high ? "ge" : "le";
        values["rail"] = number(outcome.high ? vdd * (1 - limits.rail) : vdd * limits.rail);
        values["glitch"] = number(outcome.high ? vdd * (1 - limits.glitch) : vdd * limits.glitch);
        return spice::render(templates.held, values);
    }

    const PlacedStep& from = point.entry->delay_from_constrained ? constrained : related;
    const bool rise = outcome.edge == Edge::rise;
    values["in"] = node_name(from.step.pin);
    values["in_edge"] = edge_name(from.step.edge);
    values["out_edge"] = edge_name(outcome.edge);
    values["td"] =
        point.entry->delay_from_constrained ? "tdc" : seconds(related.time - related.ramp / 2) + " + shift_before";
    values["half_vdd"] = number(vdd / 2);
    values["level"] = number(rise ? vdd * (1 - limits.rail) : vdd * limits.rail);
    values["extreme"] = rise ? "min" : "max";
    values["compare"] = rise ? "ge" : "le";
    return spice::render(templates.edge, values);
}

// the reference run, or the delay that a run at this point already gave
std::string reference(const ConstraintPoint& point, const Layout& layout, const Conditions& conditions,
                      const SearchLimits& limits, const Templates& templates) {
    return point.known_reference ? fmt::format("let ok1 = 1\nlet delay = {}", seconds(*point.known_reference))
                                 : trial(point, layout, conditions, limits, templates, "ref", "ref", "ok1");
}

// The layout that every trial of a point shifts by its own offset: with no room around the
// related edge, or, for fixed windows, with room for the whole search range.
Layout trial_layout(const ConstraintPoint& point, const Conditions& conditions, double lowest, double highest) {
    if (point.entry->settled && point.entry->picks.empty())
        throw std::invalid_argument(point.key + ": a settled case has no picked storage nets, so it would run "
                                                "from the steps it holds at the operating point");
    std::optional<std::pair<double, double>> range;
    if (conditions.fixed_windows)
        range = std::pair{lowest, highest};
    Layout layout = lay_out(point.entry->stimulus, conditions, point.related_slew, point.constrained_slew, range,
                            point.entry->quiet);
    layout.picks = point.entry->picks;
    return layout;
}

std::string search(const Templates& templates, const std::string& name, const std::string& criterion,
                   double resolution, bool secant, double lowest, double highest, const SearchLimits& limits,
                   const std::string& trial_text) {
    const std::string which = criterion == "ok1" ? "1" : "2";
    return spice::render(templates.search, {{"name", name},
                                            {"criterion", criterion},
                                            {"least_pass", "least_pass" + which},
                                            {"most_fail", "most_fail" + which},
                                            {"resolution", seconds(resolution)},
                                            {"secant", flag(secant)},
                                            {"reach", seconds(limits.warm_half_width)},
                                            {"widenings", fmt::format("{}", limits.widenings)},
                                            {"lowest", seconds(lowest)},
                                            {"highest", seconds(highest)},
                                            {"trial", trial_text}});
}

}

void size_bracket(ConstraintPoint& point, double clock_to_output) {
    double related = ramp_of(point.related_slew);
    double constrained = ramp_of(point.constrained_slew);
    double span = related + constrained + 2 * clock_to_output;
    if (point.constraint->pulse()) {
        // Where the first ramp ends as the second starts, ngspice 45 warns of non-increasing PWL
        // time points. Each edge time is rounded to the 1 fs grid on its own, which can bring the
        // two together by up to 2 fs, so the narrowest pulse is 3 fs wider than its ramps.
        point.fail_end = on_femtoseconds(related) + 3e-15;
        point.pass_end = related + span + 4 * clock_to_output;
    } else {
        point.fail_end = -span;
        point.pass_end = span;
    }
}

int bisection_steps(double width, double resolution) {
    if (!(width > 0) || !(resolution > 0))
        throw std::invalid_argument("a search bracket must be wider than zero");
    return std::max(1, static_cast<int>(std::ceil(std::log2(width / resolution))));
}

int step_cap(double width, double resolution) { return bisection_steps(width, resolution) + 2; }

namespace {

// A pulse narrower than its ramps would need a second ramp that starts before the first one ends,
// which ngspice takes with only a warning.
void refuse_below_ramp(const ConstraintPoint& point, double x) {
    if (point.constraint->pulse() && x < point.fail_end - 0.5e-15)
        throw std::invalid_argument(fmt::format("{}: a pulse of {:.3f} ps is no wider than its ramps, {:.3f} ps",
                                                point.key, x / 1e-12, point.fail_end / 1e-12));
}

struct BoundOffsets {
    double low = 0.0;
    double high = 0.0;
    bool low_is_ramp = false;
};

BoundOffsets bound_offsets(const ConstraintPoint& point, double interpolated, double bound) {
    BoundOffsets out{on_femtoseconds(interpolated - bound), on_femtoseconds(interpolated + bound), false};
    if (point.constraint->pulse() && out.low <= point.fail_end) {
        out.low = point.fail_end;
        out.low_is_ramp = true;
    }
    if (!(out.high > out.low) || !std::isfinite(interpolated))
        throw std::invalid_argument(fmt::format("{}: no bound test about {} s", point.key, interpolated));
    return out;
}

int bound_limit(const ConstraintPoint& point) { return point.known_reference ? 2 : 3; }

}

std::pair<double, double> search_range(const ConstraintPoint& point, const SearchLimits& limits) {
    std::vector<double> starts;
    for (const auto& start : {point.guess, point.second_guess, point.known_second})
        if (start)
            starts.push_back(*start);
    if (starts.empty() || (point.solve != Solve::first && !point.second_guess) ||
        (point.solve != Solve::second && !point.guess))
        return {point.fail_end, point.pass_end};
    double reach = limits.warm_half_width * ((1 << (limits.widenings + 1)) - 1);
    auto [low, high] = std::minmax_element(starts.begin(), starts.end());
    return {std::max(point.fail_end, *low - reach), std::min(point.pass_end, *high + reach)};
}

std::pair<double, double> second_bracket(const ConstraintPoint& point, const SearchLimits& limits) {
    const auto [lowest, highest] = search_range(point, limits);
    const double reach = limits.warm_half_width;
    if (point.second_guess) {
        const double low = std::max(lowest, *point.second_guess - reach);
        const double high = std::min(highest, *point.second_guess + reach);
        if (!(low < high))
            throw std::runtime_error(point.key + ": warm start lies outside the cold bracket");
        return {low, high};
    }
    // trials that a bound test ran at this point start the search, and the deck takes them as
    // ends that need no trial of their own
    const bool failed = point.seen.most_fail2 >= point.fail_end && point.seen.most_fail2 < point.pass_end;
    const bool passed = point.seen.least_pass2 > point.fail_end && point.seen.least_pass2 <= point.pass_end;
    if (point.solve == Solve::first || !(failed || passed))
        return {point.fail_end, point.pass_end};
    return {failed ? point.seen.most_fail2 : std::max(lowest, point.seen.least_pass2 - reach),
            passed ? point.seen.least_pass2 : std::min(highest, point.seen.most_fail2 + reach)};
}

int trial_limit(const ConstraintPoint& point, const SearchLimits& limits) {
    auto [lowest, highest] = search_range(point, limits);
    const int ends = 2 + limits.widenings;
    int limit = 1 + (point.constraint->pulse() ? 1 : 0);
    if (point.solve != Solve::first)
        limit += 2 * ends + step_cap(highest - lowest, limits.root_resolution);
    if (point.solve != Solve::second)
        limit += ends + step_cap(highest - lowest, limits.resolution);
    return limit;
}

spice::Point constraint_point(const ConstraintPoint& point, const Conditions& conditions,
                              const SearchLimits& limits, double load, const std::filesystem::path& decks) {
    const bool pulse = point.constraint->pulse();
    const bool solve_second = point.solve != Solve::first;
    const bool solve_first = point.solve != Solve::second;
    if (!solve_second && !point.known_second)
        throw std::invalid_argument(point.key + ": a pass-fail search needs the second criterion's value");
    const Templates templates = read_templates(decks, pulse);

    auto [lowest, highest] = search_range(point, limits);
    const Layout layout = trial_layout(point, conditions, lowest, highest);

    const auto [second_lo, second_hi] = second_bracket(point, limits);
    double first_lo = point.guess ? std::max(lowest, *point.guess - limits.warm_half_width) : point.fail_end;
    const bool pushout = !point.entry->outcome.held;

    std::map<std::string, std::string> values = {
        {"key", point.key},
        {"load", number(load)},
        {"reference_x", seconds(point.pass_end)},
        {"reference", reference(point, layout, conditions, limits, templates)},
        {"pushout", number(1 + limits.pushout)},
        {"second_lo", seconds(second_lo)},
        {"second_hi", seconds(second_hi)},
        {"second_known", seconds(point.known_second.value_or(0.0))},
        {"solve_second", flag(solve_second)},
        {"least_pass1", seconds(point.seen.least_pass1)},
        {"most_fail1", seconds(point.seen.most_fail1)},
        {"least_pass2", seconds(point.seen.least_pass2)},
        {"most_fail2", seconds(point.seen.most_fail2)},
        {"second_search",
         solve_second ? search(templates, "b", "ok2", limits.root_resolution, pushout, lowest, highest, limits,
                               trial(point, layout, conditions, limits, templates, "b$&t", "trial", "ok2"))
                      : std::string()},
        {"solve_first", flag(solve_first)},
        {"first_lo", seconds(first_lo)},
        {"first_warm", flag(point.guess.has_value())},
        {"first_centre", seconds(point.guess.value_or(0.0))},
        {"second_warm", flag(point.second_guess.has_value())},
        {"second_centre", seconds(point.second_guess.value_or(0.0))},
        {"reach", seconds(limits.warm_half_width)},
        {"lowest", seconds(lowest)},
        {"first_search",
         solve_first ? search(templates, "a", "ok1", limits.resolution, false, lowest, highest, limits,
                              trial(point, layout, conditions, limits, templates, "a$&t", "trial", "ok1"))
                     : std::string()},
    };
    if (pulse) {
        values["ramp_width"] = seconds(point.fail_end);
        values["ramp"] = trial(point, layout, conditions, limits, templates, "ramp", "trial", "ok2");
    }
    // a search runs about a quarter of its limit: 2 to 12 transients a point against limits of
    // 27 to 53 on the extracted dfrtp_1
    const int limit = trial_limit(point, limits);
    return {point.key, spice::render(templates.point, values), limit, std::max(1, limit / 4)};
}

spice::Point offset_point(const ConstraintPoint& point, const Conditions& conditions, const SearchLimits& limits,
                          double load, const std::filesystem::path& decks, double x) {
    refuse_below_ramp(point, x);
    const Templates templates = read_templates(decks, point.constraint->pulse());
    const Layout layout = trial_layout(point, conditions, std::min(x, point.pass_end), std::max(x, point.pass_end));
    return {point.key,
            spice::render(spice::read_template(decks / "offset.sp"),
                          {{"key", point.key},
                           {"load", number(load)},
                           {"reference_x", seconds(point.pass_end)},
                           {"reference", trial(point, layout, conditions, limits, templates, "ref", "ref", "ok1")},
                           {"pushout", number(1 + limits.pushout)},
                           {"x", seconds(x)},
                           {"trial", trial(point, layout, conditions, limits, templates, "x", "trial", "ok1")}}),
            2, 2};
}

spice::Point bound_point(const ConstraintPoint& point, const Conditions& conditions, const SearchLimits& limits,
                         double load, const std::filesystem::path& decks, double interpolated, double bound) {
    const BoundOffsets offsets = bound_offsets(point, interpolated, bound);
    refuse_below_ramp(point, offsets.low);
    const Templates templates = read_templates(decks, point.constraint->pulse());
    const Layout layout = trial_layout(point, conditions, offsets.low, point.pass_end);
    const std::string text = spice::render(
        spice::read_template(decks / "bound.sp"),
        {{"key", point.key},
         {"load", number(load)},
         {"reference_x", seconds(point.pass_end)},
         {"reference", reference(point, layout, conditions, limits, templates)},
         {"pushout", number(1 + limits.pushout)},
         {"low", seconds(offsets.low)},
         {"high", seconds(offsets.high)},
         {"low_is_ramp", flag(offsets.low_is_ramp)},
         {"trial", trial(point, layout, conditions, limits, templates, "c$&t", "trial", "ok2")}});
    const int limit = bound_limit(point);
    return {point.key, text, limit, limit};
}

BoundOutcome read_bound(const ConstraintPoint& point, const spice::PointResult& result, double interpolated,
                        double bound) {
    if (!result.ok)
        throw std::runtime_error(point.key + ": " + result.error);
    if (!result.pass) {
        auto code = result.values.count("code") ? static_cast<int>(result.values.at("code")) : 0;
        throw std::runtime_error(point.key + ": " +
                                 (code == 1   ? "the reference run does not show the expected outcome"
                                  : code == 5 ? "a trial passes below one that fails, so the point is not monotonic"
                                  : code == 6 ? "a picked storage net lies off its rail at the operating point"
                                              : "the bound test failed"));
    }
    if (result.transients > bound_limit(point))
        throw std::runtime_error(fmt::format("{}: {} transients, more than the {} allowed", point.key,
                                             result.transients, bound_limit(point)));
    for (const char* name : {"low_ok", "high_ok", "high_run"})
        if (!result.values.count(name))
            throw std::runtime_error(point.key + ": result has no " + name);
    const BoundOffsets offsets = bound_offsets(point, interpolated, bound);
    BoundOutcome outcome;
    outcome.low = offsets.low;
    outcome.high = offsets.high;
    outcome.low_is_ramp = offsets.low_is_ramp;
    outcome.low_passes = result.values.at("low_ok") != 0;
    outcome.high_passes = result.values.at("high_ok") != 0;
    outcome.high_run = result.values.at("high_run") != 0;
    if (!outcome.high_run && !outcome.ramp_limited())
        throw std::runtime_error(point.key + ": the bound test ran no upper trial");
    outcome.reference_delay = split_time(point, result, "dref");
    outcome.seen = {split_time(point, result, "least_pass1"), split_time(point, result, "most_fail1"),
                    split_time(point, result, "least_pass2"), split_time(point, result, "most_fail2")};
    return outcome;
}

bool bound_holds(const std::vector<BoundOutcome>& sides) {
    if (sides.empty())
        throw std::invalid_argument("no side state to judge");
    const bool every_above = std::all_of(sides.begin(), sides.end(), [](const BoundOutcome& side) {
        return side.ramp_limited() || (side.high_run && side.high_passes);
    });
    const bool some_below = std::any_of(sides.begin(), sides.end(), [](const BoundOutcome& side) {
        return side.ramp_limited() || !side.low_passes;
    });
    return every_above && some_below;
}

std::vector<std::size_t> sides_to_search(const std::vector<BoundOutcome>& sides) {
    std::vector<std::size_t> above, all;
    for (std::size_t side = 0; side < sides.size(); ++side) {
        if (sides[side].high_run && !sides[side].high_passes)
            above.push_back(side);
        if (!sides[side].ramp_limited())
            all.push_back(side);
    }
    return above.empty() ? all : above;
}

ConstraintPoint search_after_bound(ConstraintPoint point, const BoundOutcome& outcome) {
    point.solve = Solve::second;
    point.guess.reset();
    point.second_guess.reset();
    point.known_second.reset();
    point.seen = outcome.seen;
    point.known_reference = point.entry->outcome.held ? 0.0 : outcome.reference_delay;
    return point;
}

OffsetTrial read_offset(const ConstraintPoint& point, const spice::PointResult& result) {
    if (!result.ok)
        throw std::runtime_error(point.key + ": " + result.error);
    if (!result.pass)
        throw std::runtime_error(point.key + (result.values.count("code") && result.values.at("code") == 6
                                                  ? ": a picked storage net lies off its rail at the operating point"
                                                  : ": the reference run does not show the expected outcome"));
    for (const char* name : {"pass_fail", "second", "delay", "peak", "dref"})
        if (!result.values.count(name))
            throw std::runtime_error(point.key + ": result has no " + name);
    return {result.values.at("pass_fail") != 0, result.values.at("second") != 0, result.values.at("delay"),
            result.values.at("peak"), result.values.at("dref")};
}

double split_time(const ConstraintPoint& point, const spice::PointResult& result, const std::string& name) {
    auto whole = result.values.find(name + "_ps");
    auto fraction = result.values.find(name + "_fs");
    if (whole == result.values.end() || fraction == result.values.end())
        throw std::runtime_error(point.key + ": result has no " + name + "_ps and " + name + "_fs");
    // the femtoseconds print to six digits, so a fraction just short of a picosecond shows as 1000
    if (!std::isfinite(whole->second) || whole->second != std::floor(whole->second) ||
        !(fraction->second >= 0 && fraction->second <= 1e3))
        throw std::runtime_error(point.key + ": result's " + name + " is not whole picoseconds and femtoseconds");
    return whole->second * 1e-12 + fraction->second * 1e-15;
}

double widest(const std::vector<double>& values) {
    if (values.empty())
        throw std::invalid_argument("no side state to choose from");
    return *std::max_element(values.begin(), values.end());
}

double safer(double pass_fail, double second) { return std::max(pass_fail, second); }

void keep_widest(Brackets& widest, const ConstraintValue& value) {
    for (double bracket : {value.second_bracket, value.pass_fail_bracket})
        if (!std::isfinite(bracket) || bracket < 0)
            throw std::invalid_argument(fmt::format("a final bracket of {} s is no width", bracket));
    if (value.solve != Solve::first)
        widest.second = std::max(widest.second, value.second_bracket);
    widest.pass_fail = std::max(widest.pass_fail, value.pass_fail_bracket);
}

ConstraintValue read_constraint(const ConstraintPoint& point, const spice::PointResult& result,
                                const SearchLimits& limits) {
    if (!result.ok)
        throw std::runtime_error(point.key + ": " + result.error);
    if (!result.pass) {
        auto code = result.values.count("code") ? static_cast<int>(result.values.at("code")) : 0;
        const char* why = code == 1   ? "the reference run does not show the expected outcome"
                          : code == 2 ? "the failing end of the bracket passes"
                          : code == 3 ? "the passing end of the bracket fails"
                          : code == 4 ? "the search ran out of steps"
                          : code == 5 ? "a trial passes below one that fails, so the point is not monotonic"
                          : code == 6 ? "a picked storage net lies off its rail at the operating point"
                                      : "the search failed";
        throw std::runtime_error(point.key + ": " + why);
    }
    int limit = trial_limit(point, limits);
    if (result.transients > limit)
        throw std::runtime_error(fmt::format("{}: {} transients, more than the {} allowed", point.key,
                                             result.transients, limit));
    for (const char* name : {"first_steps", "second_steps", "limited", "limited_first"})
        if (!result.values.count(name))
            throw std::runtime_error(point.key + ": result has no " + name);
    ConstraintValue value;
    value.solve = point.solve;
    value.second = split_time(point, result, "second");
    value.second_bracket = value.second - split_time(point, result, "second_lo");
    value.second_steps = static_cast<int>(result.values.at("second_steps"));
    if (point.solve == Solve::second) {
        value.pass_fail = std::numeric_limits<double>::quiet_NaN();
    } else {
        value.pass_fail = split_time(point, result, "first");
        value.pass_fail_bracket = value.pass_fail - split_time(point, result, "first_lo");
        value.pass_fail_steps = static_cast<int>(result.values.at("first_steps"));
    }
    if (value.second_bracket < 0 || value.pass_fail_bracket < 0)
        throw std::runtime_error(point.key + ": a final bracket's failing end lies above its passing end");
    if (point.solve == Solve::first &&
        std::fabs(value.second - *point.known_second) > std::max(0.01e-12, 1e-9 * std::fabs(value.second)))
        throw std::runtime_error(point.key + ": the deck did not keep the checked value");
    value.reference_delay = split_time(point, result, "dref");
    value.ramp_limited = result.values.at("limited") != 0;
    value.pass_fail_ramp_limited = result.values.at("limited_first") != 0;
    value.seen = {split_time(point, result, "least_pass1"), split_time(point, result, "most_fail1"),
                  split_time(point, result, "least_pass2"), split_time(point, result, "most_fail2")};
    value.pushout = !point.entry->outcome.held;
    value.value = point.solve == Solve::second ? value.second : safer(value.pass_fail, value.second);
    value.trials = result.transients;
    return value;
}

}
