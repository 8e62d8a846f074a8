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

const PlacedStep& placed(const Layout& layout, int index) { return layout.steps.at(index); }

// Measures of one transient, judged into ok1 (pass-fail) and ok2 (second criterion).
std::string judge(const ConstraintPoint& point, const Layout& layout, const Conditions& conditions,
                  const SearchLimits& limits) {
    const Outcome& outcome = point.entry->outcome;
    const std::string out = "v(" + node_name(outcome.pin) + ")";
    const double vdd = conditions.vdd;
    const std::string stop = seconds(layout.tstop);
    std::string text;

    if (outcome.held) {
        const char* extreme = outcome.high ? "min" : "max";
        double rail = outcome.high ? vdd * (1 - limits.rail) : vdd * limits.rail;
        double glitch = outcome.high ? vdd * (1 - limits.glitch) : vdd * limits.glitch;
        const char* compare = outcome.high ? "ge" : "le";
        text += fmt::format("let s_peak = {}\n", outcome.high ? "-1e3" : "1e3");
        text += fmt::format("meas tran s_peak {} {} from={} to={}\n", extreme, out, seconds(layout.observe_from), stop);
        text += "setplot const\nlet peak = tran1.s_peak\nlet delay = 0\ndestroy all\n";
        text += fmt::format("let ok1 = peak {} {:g}\n", compare, rail);
        text += fmt::format("let ok2 = ok1 and (peak {} {:g})\n", compare, glitch);
        return text;
    }

    const PlacedStep& from = point.entry->delay_from_constrained ? placed(layout, layout.constrained)
                                                                 : placed(layout, layout.related);
    const std::string in = "v(" + node_name(from.step.pin) + ")";
    const std::string in_edge = from.step.edge == Edge::rise ? "rise" : "fall";
    const std::string out_edge = outcome.edge == Edge::rise ? "rise" : "fall";
    const std::string td = point.entry->delay_from_constrained ? "$&tdc" : seconds(from.time - from.ramp / 2);
    double level = outcome.edge == Edge::rise ? vdd * (1 - limits.rail) : vdd * limits.rail;
    const char* extreme = outcome.edge == Edge::rise ? "min" : "max";
    const char* compare = outcome.edge == Edge::rise ? "ge" : "le";

    text += "let s_delay = -1\nlet s_level = -1\nlet s_hold = -1\nlet s_end = -1\n";
    text += fmt::format("meas tran s_delay trig {} val={:g} td={} {}=1 targ {} val={:g} td={} {}=1\n", in, vdd / 2, td,
                        in_edge, out, vdd / 2, td, out_edge);
    text += fmt::format("meas tran s_level when {}={:g} td={} {}=1\n", out, level, td, out_edge);
    text += "if s_level gt 0\n";
    text += fmt::format("  meas tran s_hold {} {} from=$&s_level to={}\n", extreme, out, stop);
    text += "end\n";
    text += fmt::format("meas tran s_end find {} at={}\n", out, seconds(layout.tstop - conditions.step));
    text += "setplot const\nlet delay = tran1.s_delay\nlet reached = tran1.s_level\nlet peak = tran1.s_hold\n"
            "let final = tran1.s_end\n"
            "destroy all\n";
    // once in its band the output must not fall back across half the swing, and it must end in the
    // band; a coupling dip of a few millivolts just after the crossing is no failure
    text += fmt::format("let ok1 = (delay gt 0) and (reached gt 0) and (final gt -0.5) and (peak {0} {1:g}) and "
                        "(final {0} {2:g})\n",
                        compare, vdd / 2, level);
    text += "let ok2 = ok1 and (delay le limit)\n";
    return text;
}

std::string trial(const ConstraintPoint& point, const Layout& layout, const Conditions& conditions,
                  const SearchLimits& limits, const std::string& tag, const std::string& kind,
                  const std::string& criterion) {
    const PlacedStep& related = placed(layout, layout.related);
    const PlacedStep& constrained = placed(layout, layout.constrained);
    std::string text;
    text += fmt::format("let te = {} + {} * x\n", seconds(related.time), layout.sign);
    text += fmt::format("let te0 = te - {}\nlet te1 = te + {}\n", seconds(constrained.ramp / 2),
                        seconds(constrained.ramp / 2));
    text += "let tdc = te0 - 1e-12\n";
    text += alter_sources(layout, conditions, true);
    text += fmt::format("echo \"ebb begin {}#{}\"\n", point.key, tag);
    text += fmt::format("tran {} {}\n", seconds(conditions.step), seconds(layout.tstop));
    text += judge(point, layout, conditions, limits);
    const std::string values = "x=$&x delay=$&delay peak=$&peak";
    text += fmt::format("if {}\n  echo \"ebb {}#{} kind={} status=pass {}\"\nelse\n"
                        "  echo \"ebb {}#{} kind={} status=fail {}\"\nend\n",
                        criterion, point.key, tag, kind, values, point.key, tag, kind, values);
    return text;
}

// Finds the least passing x for one criterion. lo must fail and hi pass; the named end is
// moved outward by doubling steps, by count, when it does not hold.
std::string search(const ConstraintPoint& point, const Layout& layout, const Conditions& conditions,
                   const SearchLimits& limits, const std::string& name, const std::string& criterion,
                   bool check_lower, bool lower_may_pass, double lowest, double highest) {
    std::string text;
    const std::string fail_end = seconds(lowest), pass_end = seconds(highest);

    text += "if go\n";
    if (check_lower) {
        text += fmt::format("let x = lo\n");
        text += trial(point, layout, conditions, limits, name + "lo", "trial", criterion);
        text += fmt::format("let reach = {}\nlet widen = 0\n", seconds(limits.warm_half_width));
        text += fmt::format("while {} and (lo gt {}) and (widen lt {})\n", criterion, fail_end, limits.widenings);
        text += "  let hi = lo\n  let reach = 2 * reach\n  let lo = lo - reach\n";
        text += fmt::format("  if lo lt {}\n    let lo = {}\n  end\n", fail_end, fail_end);
        text += "  let x = lo\n";
        text += trial(point, layout, conditions, limits, name + "lo$&widen", "trial", criterion);
        text += "  let widen = widen + 1\nend\n";
        text += fmt::format("if {} and (lo gt {})\n  let hi = lo\n  let lo = {}\n  let x = lo\n", criterion, fail_end,
                            fail_end);
        text += trial(point, layout, conditions, limits, name + "lolast", "trial", criterion);
        text += "end\n";
        if (lower_may_pass) {
            // only the shortest pulse that the ramps allow may pass; a warm end that passes above it has not bracketed
            text += fmt::format("if {} and (lo le {})\n  let hi = lo\n  let limited = 1\nend\n", criterion,
                                seconds(point.fail_end));
            text += fmt::format("if {} and (lo gt {})\n  let go = 0\n  let code = 2\nend\n", criterion,
                                seconds(point.fail_end));
        } else {
            text += fmt::format("if {}\n  let go = 0\n  let code = 2\nend\n", criterion);
        }
    }
    text += "end\n";

    text += "if go and (limited eq 0)\n";
    text += "let x = hi\n";
    text += trial(point, layout, conditions, limits, name + "hi", "trial", criterion);
    text += fmt::format("let reach = {}\nlet widen = 0\n", seconds(limits.warm_half_width));
    text += fmt::format("while (not {}) and (hi lt {}) and (widen lt {})\n", criterion, pass_end, limits.widenings);
    text += "  let lo = hi\n  let reach = 2 * reach\n  let hi = hi + reach\n";
    text += fmt::format("  if hi gt {}\n    let hi = {}\n  end\n", pass_end, pass_end);
    text += "  let x = hi\n";
    text += trial(point, layout, conditions, limits, name + "hi$&widen", "trial", criterion);
    text += "  let widen = widen + 1\nend\n";
    text += fmt::format("if (not {}) and (hi lt {})\n  let lo = hi\n  let hi = {}\n  let x = hi\n", criterion,
                        pass_end, pass_end);
    text += trial(point, layout, conditions, limits, name + "hilast", "trial", criterion);
    text += "end\n";
    text += fmt::format("if not {}\n  let go = 0\n  let code = 3\nend\n", criterion);
    text += "end\n";

    const int steps = bisection_steps(point.pass_end - point.fail_end, limits.resolution);
    text += "let n = 0\n";
    text += fmt::format("while go and (limited eq 0) and ((hi - lo) gt {})\n", seconds(limits.resolution));
    text += fmt::format("  if n ge {}\n    let go = 0\n    let code = 4\n    break\n  end\n", steps);
    text += "  let x = (lo + hi) / 2\n";
    text += trial(point, layout, conditions, limits, name + "$&n", "trial", criterion);
    text += fmt::format("  if {}\n    let hi = x\n  else\n    let lo = x\n  end\n", criterion);
    text += "  let n = n + 1\nend\n";
    return text;
}

}

void size_bracket(ConstraintPoint& point, double clock_to_output) {
    double related = ramp_of(point.related_slew);
    double constrained = ramp_of(point.constrained_slew);
    double span = related + constrained + 2 * clock_to_output;
    if (point.constraint->pulse()) {
        point.fail_end = related + 0.5e-12;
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

int trial_limit(const ConstraintPoint& point, const SearchLimits& limits) {
    int steps = bisection_steps(point.pass_end - point.fail_end, limits.resolution);
    return 2 + 2 * (2 * (2 + limits.widenings) + steps);
}

std::pair<double, double> search_range(const ConstraintPoint& point, const SearchLimits& limits) {
    if (!point.guess)
        return {point.fail_end, point.pass_end};
    double reach = limits.warm_half_width * ((1 << (limits.widenings + 1)) - 1);
    double low = *point.guess, high = *point.guess;
    if (point.second_guess) {
        low = std::min(low, *point.second_guess);
        high = std::max(high, *point.second_guess);
    }
    return {std::max(point.fail_end, low - reach), std::min(point.pass_end, high + reach)};
}

spice::Point constraint_point(const ConstraintPoint& point, const Conditions& conditions,
                              const SearchLimits& limits, double load) {
    auto [lowest, highest] = search_range(point, limits);
    Layout reference = lay_out(point.entry->stimulus, conditions, point.related_slew, point.constrained_slew,
                               point.pass_end, point.pass_end);
    Layout layout = lay_out(point.entry->stimulus, conditions, point.related_slew, point.constrained_slew, lowest,
                            highest);
    double lo = point.fail_end, hi = point.pass_end;
    if (point.guess) {
        lo = std::max(lowest, *point.guess - limits.warm_half_width);
        hi = std::min(highest, *point.guess + limits.warm_half_width);
        if (!(lo < hi))
            throw std::runtime_error(point.key + ": warm start lies outside the cold bracket");
    }
    std::string text = fmt::format("* constraint {}\n", point.key);
    text += fmt::format("alter @cload[capacitance] = {:g}\n", load);
    text += "let go = 1\nlet code = 0\nlet limited = 0\nlet limit = 1\n";

    // reference with the constrained edge far on the passing side, in a window of its own
    text += alter_sources(reference, conditions, false, true);
    text += fmt::format("let x = {}\n", seconds(point.pass_end));
    text += trial(point, reference, conditions, limits, "ref", "ref", "ok1");
    text += "if ok1\n";
    text += fmt::format("  let dref = delay\n  let limit = {:g} * delay\n", 1 + limits.pushout);
    text += "else\n  let go = 0\n  let code = 1\n  let dref = -1\nend\n";
    text += alter_sources(layout, conditions, false, true);

    text += fmt::format("let lo = {}\nlet hi = {}\n", seconds(lo), seconds(hi));
    if (!point.both) {
        // a midpoint check needs only the Liberty value, which the second criterion gives
        text += search(point, layout, conditions, limits, "b", "ok2", true, point.constraint->pulse(), lowest, highest);
        text += "let second = hi\nlet first = hi\nlet limited_first = limited\n";
    } else {
        // pass-fail criterion
        text += search(point, layout, conditions, limits, "a", "ok1", true, point.constraint->pulse(), lowest,
                       highest);
        text += "let first = hi\nlet first_lo = lo\n";

        // second criterion, from the pass-fail result
        text += "let lo = first_lo\nlet hi = first\n";
        text += "if limited\n  let ok2 = 0\n  let x = hi\nend\n";
        text += "let limited_first = limited\nlet limited = 0\n";
        text += "if limited_first\n";
        text += trial(point, layout, conditions, limits, "blo", "trial", "ok2");
        text += "  if ok2\n    let limited = 1\n  end\nend\n";
        text += "if limited eq 0\n";
        text += fmt::format("  let hi = first + {}\n", seconds(limits.warm_half_width));
        if (point.second_guess)
            text += fmt::format("  if hi lt {0}\n    let hi = {0}\n  end\n",
                                seconds(*point.second_guess + limits.warm_half_width));
        text += fmt::format("  if hi gt {}\n    let hi = {}\n  end\n", seconds(highest), seconds(highest));
        text += "end\n";
        text += search(point, layout, conditions, limits, "b", "ok2", false, false, lowest, highest);
        text += "let second = hi\n";
    }

    text += "if go\n";
    text += fmt::format("  echo \"ebb {} kind=result status=pass first=$&first second=$&second dref=$&dref "
                        "limited=$&limited_first both={}\"\n",
                        point.key, point.both ? 1 : 0);
    text += fmt::format("else\n  echo \"ebb {} kind=result status=fail code=$&code\"\nend\n", point.key);
    return {point.key, text};
}

double safer(double pass_fail, double second) { return std::max(pass_fail, second); }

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
                                      : "the search failed";
        throw std::runtime_error(point.key + ": " + why);
    }
    int limit = trial_limit(point, limits);
    if (result.transients > limit)
        throw std::runtime_error(fmt::format("{}: {} transients, more than the {} allowed", point.key,
                                             result.transients, limit));
    for (const char* name : {"first", "second", "dref", "limited", "both"})
        if (!result.values.count(name))
            throw std::runtime_error(point.key + ": result has no " + name);
    ConstraintValue value;
    value.both = result.values.at("both") != 0;
    if (value.both != point.both)
        throw std::runtime_error(point.key + ": the deck searched other criteria than asked");
    value.pass_fail = value.both ? result.values.at("first") : std::numeric_limits<double>::quiet_NaN();
    value.second = result.values.at("second");
    value.reference_delay = result.values.at("dref");
    value.ramp_limited = result.values.at("limited") != 0;
    value.pushout = !point.entry->outcome.held;
    value.value = value.both ? safer(value.pass_fail, value.second) : value.second;
    value.trials = result.transients;
    return value;
}

}
