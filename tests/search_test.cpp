#include "measure/cell.h"
#include "measure/characterise.h"
#include "measure/constraint.h"
#include "measure/delay.h"
#include "measure/grid.h"
#include "measure/stimulus.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "support.h"

#include <fmt/format.h>
#include <unistd.h>

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <optional>
#include <set>

using namespace ebbage;
using namespace ebbage::measure;

namespace {

const std::filesystem::path root = std::filesystem::current_path();

CellTemplate dfrtp() { return read_cell_template(root / "cells" / "sky130_fd_sc_hd__dfrtp_1.toml"); }

// the first case of a constraint of the template at equal slews, its bracket sized for 0.35 ns
ConstraintPoint cold_point(const CellTemplate& cell, std::size_t constraint, const std::string& key, double slew) {
    ConstraintPoint point;
    point.key = key;
    point.constraint = &cell.constraints.at(constraint);
    point.entry = &cell.constraints.at(constraint).cases.at(0);
    point.related_slew = slew;
    point.constrained_slew = slew;
    size_bracket(point, 0.35e-9);
    return point;
}

ConstraintPoint setup_point(const CellTemplate& cell) { return cold_point(cell, 0, "setup", 0.5e-9); }

ConstraintPoint pulse_point(const CellTemplate& cell) { return cold_point(cell, 4, "pulse", 1.5e-9); }

spice::PointResult passing_result(int transients) {
    spice::PointResult result;
    result.key = "setup";
    result.ok = true;
    result.pass = true;
    result.transients = transients;
    result.values = {{"first_ps", 40},   {"first_fs", 0},      {"first_lo_ps", 39},  {"first_lo_fs", 600},
                     {"first_steps", 6}, {"second_ps", 52},    {"second_fs", 0},     {"second_lo_ps", 51},
                     {"second_lo_fs", 960}, {"second_steps", 5}, {"dref_ps", 180},  {"dref_fs", 0},
                     {"least_pass1_ps", 40}, {"least_pass1_fs", 0}, {"most_fail1_ps", 39}, {"most_fail1_fs", 600},
                     {"least_pass2_ps", 52}, {"least_pass2_fs", 0}, {"most_fail2_ps", 51}, {"most_fail2_fs", 960},
                     {"limited", 0}, {"limited_first", 0}};
    return result;
}

std::filesystem::path write_case(const std::string& name, const std::string& text) {
    auto path = std::filesystem::temp_directory_path() /
                ("ebbage_" + std::to_string(::getpid()) + "_" + name + ".toml");
    std::ofstream(path) << text;
    return path;
}

// A trial of the search template that judges x by formulas instead of a transient. The
// formulas set ok1, ok2, usable and f, as the trial templates do.
std::string synthetic_trial(const std::string& judgement, const std::string& key = "search",
                            const std::string& tag = "b", const std::string& criterion = "ok2",
                            const std::string& kind = "trial") {
    const std::string name = key + "#" + tag + (kind == "trial" && tag != "ramp" ? "$&t" : "");
    return "echo \"ebb begin " + name + "\"\n" + judgement + "\nlet ok = " + criterion + "\nif ok\n  echo \"ebb " +
           name + " kind=" + kind + " status=pass x=$&x\"\nelse\n  echo \"ebb " + name + " kind=" + kind +
           " status=fail x=$&x\"\nend";
}

struct Found {
    spice::PointResult result;
    double lo = 0.0, hi = 0.0;
    int steps = 0, cap = 0, code = 0;
};

// Runs decks/search.sp on a synthetic trial in ngspice and reads its final bracket.
Found run_search(const std::string& name, const std::string& judgement, double lo, double hi, bool secant,
                 double resolution = 0.05e-12, double limit = 352e-12, std::optional<double> centre = {},
                 const TrialBounds& seen = {}) {
    const std::string search = spice::render(spice::read_template(root / "decks" / "search.sp"),
                                             {{"name", "b"},
                                              {"criterion", "ok2"},
                                              {"least_pass", "least_pass2"},
                                              {"most_fail", "most_fail2"},
                                              {"resolution", spice::seconds(resolution)},
                                              {"secant", secant ? "1" : "0"},
                                              {"reach", "16e-12"},
                                              {"widenings", "3"},
                                              {"lowest", "-5e-9"},
                                              {"highest", "5e-9"},
                                              {"trial", synthetic_trial(judgement)}});
    std::string control = fmt::format("let go = 1\nlet code = 0\nlet limit = {}\nlet least_pass1 = {}\n"
                                      "let most_fail1 = {}\nlet least_pass2 = {}\nlet most_fail2 = {}\n"
                                      "let lo = {}\nlet hi = {}\nlet lo_known = 0\nlet hi_known = 0\nlet warm = {}\nlet centre = {}\n",
                                      spice::seconds(limit), spice::seconds(seen.least_pass1),
                                      spice::seconds(seen.most_fail1), spice::seconds(seen.least_pass2),
                                      spice::seconds(seen.most_fail2), spice::seconds(lo), spice::seconds(hi),
                                      centre ? 1 : 0, spice::seconds(centre.value_or(0.0)));
    control += search;
    control += "\nlet lo_ps = floor(lo * 1e12)\nlet lo_fs = (lo * 1e12 - lo_ps) * 1e3\n"
               "let hi_ps = floor(hi * 1e12)\nlet hi_fs = (hi * 1e12 - hi_ps) * 1e3\n"
               "if go\n  echo \"ebb search kind=result status=pass lo_ps=$&lo_ps lo_fs=$&lo_fs hi_ps=$&hi_ps "
               "hi_fs=$&hi_fs n=$&n cap=$&cap code=0\"\n"
               "else\n  echo \"ebb search kind=result status=fail lo_ps=$&lo_ps lo_fs=$&lo_fs hi_ps=$&hi_ps "
               "hi_fs=$&hi_fs n=$&n cap=$&cap code=$&code\"\nend\n";
    spice::RunOptions options;
    options.run_root = std::filesystem::temp_directory_path() /
                       ("ebbage_search_" + std::to_string(::getpid()) + "_" + name);
    std::filesystem::remove_all(options.run_root);
    options.use_cache = false;
    spice::Runner runner(options);
    Found found;
    // one operating point, so that ngspice in batch mode does not call the deck empty
    found.result = runner.run({"synthetic search\nr1 1 0 1\n", "op"}, {{"search", control}}).at(0);
    std::filesystem::remove_all(options.run_root);
    if (!found.result.ok)
        throw std::runtime_error(found.result.error);
    found.lo = found.result.values.at("lo_ps") * 1e-12 + found.result.values.at("lo_fs") * 1e-15;
    found.hi = found.result.values.at("hi_ps") * 1e-12 + found.result.values.at("hi_fs") * 1e-15;
    found.steps = static_cast<int>(found.result.values.at("n"));
    found.cap = static_cast<int>(found.result.values.at("cap"));
    found.code = static_cast<int>(found.result.values.at("code"));
    return found;
}

// Runs decks/constraint.sp or decks/pulse.sp with every trial judged by the same formulas, and
// reads the result as the characteriser does.
struct SyntheticPoint {
    std::string deck = "constraint.sp";
    std::string judgement;
    double second_lo = 0, second_hi = 0, first_lo = 0, lowest = -5e-9, highest = 5e-9, ramp_width = 0;
    bool solve_second = true, solve_first = true;
    double known_second = 0;
    TrialBounds seen;
    std::optional<double> first_centre, second_centre;
};

spice::PointResult run_point(const std::string& name, const SyntheticPoint& point) {
    auto search_of = [&](const std::string& tag, const std::string& criterion, double resolution, bool secant) {
        return spice::render(spice::read_template(root / "decks" / "search.sp"),
                             {{"name", tag},
                              {"criterion", criterion},
                              {"least_pass", criterion == "ok1" ? "least_pass1" : "least_pass2"},
                              {"most_fail", criterion == "ok1" ? "most_fail1" : "most_fail2"},
                              {"resolution", spice::seconds(resolution)},
                              {"secant", secant ? "1" : "0"},
                              {"reach", "16e-12"},
                              {"widenings", "3"},
                              {"lowest", spice::seconds(point.lowest)},
                              {"highest", spice::seconds(point.highest)},
                              {"trial", synthetic_trial(point.judgement, "point", tag, criterion)}});
    };
    std::map<std::string, std::string> values = {
        {"key", "point"},
        {"load", "1e-15"},
        {"reference_x", spice::seconds(point.highest)},
        {"reference", synthetic_trial(point.judgement, "point", "ref", "ok1", "ref")},
        {"pushout", "1.1"},
        {"second_lo", spice::seconds(point.second_lo)},
        {"second_hi", spice::seconds(point.second_hi)},
        {"second_known", spice::seconds(point.known_second)},
        {"solve_second", point.solve_second ? "1" : "0"},
        {"least_pass1", spice::seconds(point.seen.least_pass1)},
        {"most_fail1", spice::seconds(point.seen.most_fail1)},
        {"least_pass2", spice::seconds(point.seen.least_pass2)},
        {"most_fail2", spice::seconds(point.seen.most_fail2)},
        {"second_search", point.solve_second ? search_of("b", "ok2", 0.05e-12, true) : std::string()},
        {"solve_first", point.solve_first ? "1" : "0"},
        {"first_lo", spice::seconds(point.first_lo)},
        {"first_warm", point.first_centre ? "1" : "0"},
        {"first_centre", spice::seconds(point.first_centre.value_or(0.0))},
        {"second_warm", point.second_centre ? "1" : "0"},
        {"second_centre", spice::seconds(point.second_centre.value_or(0.0))},
        {"reach", "16e-12"},
        {"lowest", spice::seconds(point.lowest)},
        {"first_search", point.solve_first ? search_of("a", "ok1", 0.5e-12, false) : std::string()},
    };
    if (point.deck == "pulse.sp") {
        values["ramp_width"] = spice::seconds(point.ramp_width);
        values["ramp"] = synthetic_trial(point.judgement, "point", "ramp", "ok2");
    }
    spice::RunOptions options;
    options.run_root = std::filesystem::temp_directory_path() /
                       ("ebbage_point_" + std::to_string(::getpid()) + "_" + name);
    std::filesystem::remove_all(options.run_root);
    options.use_cache = false;
    spice::Runner runner(options);
    auto result = runner.run({"synthetic point\ncload 1 0 1f\nr1 1 0 1\n", "op"},
                             {{"point", spice::render(spice::read_template(root / "decks" / point.deck), values)}})
                      .at(0);
    std::filesystem::remove_all(options.run_root);
    if (!result.ok)
        throw std::runtime_error(result.error);
    return result;
}

// Near a setup boundary at x0 the delay follows 320 + 25 ln(1 + 30 / (x - x0)) ps, and at or
// below x0 the output never switches. Against 1.1 times 320 ps the crossing lies at
// x0 + 30 / (exp(1.28) - 1) ps.
const std::string metastable =
    "let u = x - 100e-12\nif u gt 0\n  let delay = 320e-12 + 25e-12 * ln(1 + 30e-12 / u)\n  let ok1 = 1\n"
    "else\n  let delay = -1\n  let ok1 = 0\nend\nlet ok2 = ok1 and (delay le limit)\nlet usable = ok1\n"
    "let f = delay - limit";
const double metastable_root = 100e-12 + 30e-12 / (std::exp(1.28) - 1);

// the femtoseconds of a result are printed to six digits
const double printed = 1e-18;

// A held output's peak jumps from its rail to the other within no time.
const std::string step_peak =
    "let peak = 0.01\nif x lt 123.456e-12\n  let peak = 1.8\nend\nlet ok1 = peak le 0.18\n"
    "let ok2 = ok1 and (peak le 0.09)\nlet usable = 0\nlet f = 0";

}

TEST(Search, StepsFollowTheBracket) {
    EXPECT_EQ(bisection_steps(32e-12, 0.5e-12), 6);
    EXPECT_EQ(bisection_steps(33e-12, 0.5e-12), 7);
    EXPECT_EQ(bisection_steps(0.4e-12, 0.5e-12), 1);
    EXPECT_EQ(step_cap(32e-12, 0.05e-12), 12);
    EXPECT_EQ(step_cap(32.1e-12, 0.05e-12), 12);
    EXPECT_EQ(step_cap(51.3e-12, 0.05e-12), 13);
    EXPECT_THROW(bisection_steps(0.0, 0.5e-12), std::invalid_argument);
    EXPECT_THROW(bisection_steps(-1e-12, 0.5e-12), std::invalid_argument);
}

TEST(Search, StepCountJustPastItsLimitFails) {
    CellTemplate cell = dfrtp();
    ConstraintPoint point = setup_point(cell);
    SearchLimits limits;
    int limit = trial_limit(point, limits);
    EXPECT_NO_THROW(read_constraint(point, passing_result(limit), limits));
    ebbage::testing::expect_error([&] { read_constraint(point, passing_result(limit + 1), limits); },
                          {"setup", std::to_string(limit + 1) + " transients", "more than the"});
}

TEST(Search, PointCarriesItsTrialLimitToTheRunner) {
    CellTemplate cell = dfrtp();
    ConstraintPoint point = setup_point(cell);
    SearchLimits limits;
    Conditions conditions;
    const spice::Point deck = constraint_point(point, conditions, limits, 2e-15, root / "decks");
    EXPECT_EQ(deck.transient_limit, trial_limit(point, limits));
    EXPECT_GT(deck.transient_limit, 0);
    EXPECT_EQ(deck.expected_transients, deck.transient_limit / 4);
}

// The setup point's cold bracket is 4733.333 ps wide. The second criterion bisects it to 0.05 ps in
// ceil(log2(94666.7)) = 17 steps and pass-fail to 0.5 ps in ceil(log2(9466.67)) = 14, and each
// search has 2 spare steps. Each end of a bracket with its 3 widenings is allowed 5 transients, and
// the second criterion twice that. With the reference, both criteria take 1 + 10 + 19 + 5 + 16 = 51,
// the second alone 1 + 10 + 19 = 30, and pass-fail below a kept value 1 + 5 + 16 = 22. The pulse
// point's bracket is 7099.997 ps wide, ceil(log2(141999.9)) = 18 and ceil(log2(14199.99)) = 14
// steps, and its ramp trial adds one: 1 + 1 + 10 + 20 + 5 + 16 = 53.
TEST(Search, TrialLimitCountsOnlyTheCriteriaSolved) {
    CellTemplate cell = dfrtp();
    ConstraintPoint point = setup_point(cell);
    SearchLimits limits;
    EXPECT_EQ(trial_limit(point, limits), 51);
    point.solve = Solve::second;
    EXPECT_EQ(trial_limit(point, limits), 30);
    point.solve = Solve::first;
    point.known_second = 52e-12;
    EXPECT_EQ(trial_limit(point, limits), 22);

    ConstraintPoint pulse = pulse_point(cell);
    EXPECT_EQ(trial_limit(pulse, limits), 53);
}

TEST(Search, FailedSearchesNameTheirCause) {
    CellTemplate cell = dfrtp();
    ConstraintPoint point = setup_point(cell);
    SearchLimits limits;
    const std::map<int, std::string> causes = {{1, "reference run"},    {2, "failing end"}, {3, "passing end"},
                                               {4, "ran out of steps"}, {5, "not monotonic"}};
    for (const auto& [code, cause] : causes) {
        spice::PointResult result;
        result.ok = true;
        result.pass = false;
        result.values = {{"code", code}};
        ebbage::testing::expect_error([&] { read_constraint(point, result, limits); }, {"setup", cause});
    }
    spice::PointResult broken = passing_result(10);
    broken.ok = false;
    broken.error = "garbled line";
    ebbage::testing::expect_error([&] { read_constraint(point, broken, limits); }, {"setup", "garbled line"});
    spice::PointResult missing = passing_result(10);
    missing.values.erase("second_lo_fs");
    ebbage::testing::expect_error([&] { read_constraint(point, missing, limits); }, {"setup", "no second_lo"});
    spice::PointResult rounded = passing_result(10);
    rounded.values["second_ps"] = 51;
    rounded.values["second_fs"] = 1000;
    EXPECT_DOUBLE_EQ(read_constraint(point, rounded, limits).second, 52e-12);
    spice::PointResult garbled = passing_result(10);
    garbled.values["second_fs"] = 1000.01;
    ebbage::testing::expect_error([&] { read_constraint(point, garbled, limits); }, {"setup", "second", "femtoseconds"});
    garbled.values["second_fs"] = 0;
    garbled.values["second_ps"] = 52.5;
    ebbage::testing::expect_error([&] { read_constraint(point, garbled, limits); }, {"setup", "second", "femtoseconds"});
}

TEST(Search, LargerCriterionIsKeptInBothOrders) {
    EXPECT_DOUBLE_EQ(safer(40e-12, 52e-12), 52e-12);
    EXPECT_DOUBLE_EQ(safer(52e-12, 40e-12), 52e-12);
    EXPECT_DOUBLE_EQ(safer(-70e-12, -66e-12), -66e-12);
    EXPECT_DOUBLE_EQ(safer(-66e-12, -70e-12), -66e-12);

    CellTemplate cell = dfrtp();
    ConstraintPoint point = setup_point(cell);
    SearchLimits limits;
    auto result = passing_result(10);
    ConstraintValue value = read_constraint(point, result, limits);
    EXPECT_DOUBLE_EQ(value.value, 52e-12);
    EXPECT_NEAR(value.second_bracket, 0.04e-12, 1e-18);
    EXPECT_NEAR(value.pass_fail_bracket, 0.4e-12, 1e-18);
    std::swap(result.values["first_ps"], result.values["second_ps"]);
    std::swap(result.values["first_lo_ps"], result.values["second_lo_ps"]);
    EXPECT_DOUBLE_EQ(read_constraint(point, result, limits).value, 52e-12);
}

TEST(Search, SlowestSideStateIsKeptInBothOrders) {
    DelayValue fast{200e-12, 60e-12}, slow{203e-12, 58e-12};
    EXPECT_DOUBLE_EQ(slowest({fast, slow}).delay, 203e-12);
    EXPECT_DOUBLE_EQ(slowest({slow, fast}).delay, 203e-12);
    EXPECT_DOUBLE_EQ(slowest({slow, fast}).transition, 60e-12);
    EXPECT_DOUBLE_EQ(slowest({fast, slow}).transition, 60e-12);
    EXPECT_THROW(slowest({}), std::invalid_argument);
}

TEST(Search, WidestSideStateIsKeptInBothOrders) {
    EXPECT_DOUBLE_EQ(widest({310e-12, 342e-12}), 342e-12);
    EXPECT_DOUBLE_EQ(widest({342e-12, 310e-12}), 342e-12);
    EXPECT_DOUBLE_EQ(widest({-20e-12, -35e-12, -12e-12, -40e-12}), -12e-12);
    EXPECT_DOUBLE_EQ(widest({-40e-12, -12e-12, -35e-12, -20e-12}), -12e-12);
    EXPECT_THROW(widest({}), std::invalid_argument);
}

// Clock-to-output tables over slews of 0.1 and 0.5 ns and loads of 1 and 3 fF, read at the
// constraint load of 2 fF, halfway between. The rising table gives 300 ps at the fast slew and
// 320 ps at the slow one, the falling table the reverse, and the flat one 300 ps throughout.
TEST(Search, SlowestClockToOutputIsKeptInBothOrders) {
    const std::vector<double> slews{0.1e-9, 0.5e-9}, loads{1e-15, 3e-15};
    const liberty::Table rising{"", "", slews, loads, {290e-12, 310e-12, 300e-12, 340e-12}};
    const liberty::Table falling{"", "", slews, loads, {310e-12, 330e-12, 280e-12, 320e-12}};
    const liberty::Table flat{"", "", slews, loads, {300e-12, 300e-12, 300e-12, 300e-12}};
    EXPECT_NEAR(slowest_clock_to_output({flat, rising}, 2e-15), 320e-12, 1e-18);
    EXPECT_NEAR(slowest_clock_to_output({rising, flat}, 2e-15), 320e-12, 1e-18);
    EXPECT_NEAR(slowest_clock_to_output({flat, falling}, 2e-15), 320e-12, 1e-18);
    EXPECT_NEAR(slowest_clock_to_output({falling, flat}, 2e-15), 320e-12, 1e-18);
    EXPECT_NEAR(slowest_clock_to_output({flat}, 2e-15), 300e-12, 1e-18);
    // no measured clock arc gives 0, which characterise refuses for a cell with constraints
    EXPECT_EQ(slowest_clock_to_output({}, 2e-15), 0.0);

    liberty::Table unmeasured = rising;
    unmeasured.values[3] = std::nan("");
    EXPECT_THROW(slowest_clock_to_output({flat, unmeasured}, 2e-15), std::invalid_argument);
    EXPECT_THROW(slowest_clock_to_output({unmeasured, flat}, 2e-15), std::invalid_argument);
}

// second-criterion brackets of 0.040 and 0.046 ps, pass-fail brackets of 0.45 and 0.30 ps
TEST(Search, WidestBracketsAreKeptInBothOrders) {
    ConstraintValue narrow, wide;
    narrow.second_bracket = 0.040e-12;
    narrow.pass_fail_bracket = 0.45e-12;
    wide.second_bracket = 0.046e-12;
    wide.pass_fail_bracket = 0.30e-12;
    for (const auto& order : {std::vector{narrow, wide}, std::vector{wide, narrow}}) {
        Brackets widest;
        for (const auto& value : order)
            keep_widest(widest, value);
        EXPECT_DOUBLE_EQ(widest.second, 0.046e-12);
        EXPECT_DOUBLE_EQ(widest.pass_fail, 0.45e-12);
    }

    // a kept value adds its pass-fail bracket only, and a check search its second bracket only
    ConstraintValue kept;
    kept.solve = Solve::first;
    kept.second_bracket = 0.049e-12;
    kept.pass_fail_bracket = 0.48e-12;
    ConstraintValue check;
    check.solve = Solve::second;
    check.second_bracket = 0.047e-12;
    for (const auto& order : {std::vector{wide, kept, check}, std::vector{check, kept, wide}}) {
        Brackets widest;
        for (const auto& value : order)
            keep_widest(widest, value);
        EXPECT_DOUBLE_EQ(widest.second, 0.047e-12);
        EXPECT_DOUBLE_EQ(widest.pass_fail, 0.48e-12);
    }
}

TEST(Search, GarbledBracketIsRefused) {
    ConstraintValue good;
    good.second_bracket = 0.040e-12;
    good.pass_fail_bracket = 0.40e-12;
    ConstraintValue crossed = good;
    crossed.second_bracket = -0.04e-12;
    ConstraintValue unknown = good;
    unknown.pass_fail_bracket = std::nan("");
    ConstraintValue endless = good;
    endless.second_bracket = std::numeric_limits<double>::infinity();
    for (const auto& garbled : {crossed, unknown, endless}) {
        Brackets widest;
        EXPECT_THROW(keep_widest(widest, garbled), std::invalid_argument);
        keep_widest(widest, good);
        EXPECT_THROW(keep_widest(widest, garbled), std::invalid_argument);
        EXPECT_DOUBLE_EQ(widest.second, 0.040e-12);
        EXPECT_DOUBLE_EQ(widest.pass_fail, 0.40e-12);
    }

    // a failing end printed 0.04 ps above its value, or femtoseconds that are no number, are
    // refused where the deck's result is read, naming the point
    CellTemplate cell = dfrtp();
    ConstraintPoint point = setup_point(cell);
    SearchLimits limits;
    for (const auto& [name, picoseconds] : {std::pair{"second_lo", 52.0}, std::pair{"first_lo", 40.0}}) {
        spice::PointResult above = passing_result(10);
        above.values[std::string(name) + "_ps"] = picoseconds;
        above.values[std::string(name) + "_fs"] = 40;
        ebbage::testing::expect_error([&] { read_constraint(point, above, limits); }, {"setup", "failing end"});
    }
    for (const char* name : {"second_lo_fs", "first_lo_fs"}) {
        spice::PointResult garbled = passing_result(10);
        garbled.values[name] = std::nan("");
        ebbage::testing::expect_error([&] { read_constraint(point, garbled, limits); }, {"setup", "femtoseconds"});
    }
    spice::PointResult unbounded = passing_result(10);
    unbounded.values["second_lo_ps"] = -std::numeric_limits<double>::infinity();
    ebbage::testing::expect_error([&] { read_constraint(point, unbounded, limits); }, {"setup", "femtoseconds"});
}

TEST(Search, MidpointCheckKeepsTheSecondCriterionOnly) {
    CellTemplate cell = dfrtp();
    ConstraintPoint point = setup_point(cell);
    point.solve = Solve::second;
    SearchLimits limits;
    ConstraintValue value = read_constraint(point, passing_result(10), limits);
    EXPECT_DOUBLE_EQ(value.value, 52e-12);
    EXPECT_TRUE(std::isnan(value.pass_fail));
}

TEST(Search, CheckedMidpointKeepsItsValueOnTheGrid) {
    CellTemplate cell = dfrtp();
    ConstraintPoint point = setup_point(cell);
    point.solve = Solve::first;
    point.known_second = 52e-12;
    SearchLimits limits;
    ConstraintValue value = read_constraint(point, passing_result(10), limits);
    EXPECT_DOUBLE_EQ(value.value, 52e-12);
    EXPECT_DOUBLE_EQ(value.pass_fail, 40e-12);
    // the deck's value may lie up to 0.01 ps from the checked one
    for (double kept : {52.009e-12, 51.991e-12}) {
        point.known_second = kept;
        EXPECT_DOUBLE_EQ(read_constraint(point, passing_result(10), limits).value, 52e-12) << kept;
    }
    for (double moved : {52.011e-12, 51.989e-12}) {
        point.known_second = moved;
        ebbage::testing::expect_error([&] { read_constraint(point, passing_result(10), limits); },
                                      {"setup", "checked value"});
    }
    point.known_second.reset();
    EXPECT_THROW(constraint_point(point, Conditions{}, limits, 2e-15, root / "decks"), std::invalid_argument);
}

// A slew of 0.5 ns is a full ramp of 0.5 / 0.6 = 0.833333 ns, so the setup point's ends lie at
// 0.833333 + 0.833333 + 2 * 0.35 = 2.366667 ns either side. The pulse point's ramps of 1.5 / 0.6 =
// 2.5 ns give a failing end of 2.5 ns and 3 fs and a passing end of 3 * 2.5 + 6 * 0.35 = 9.6 ns.
TEST(Search, ColdBracketScalesWithSlewAndDelay) {
    CellTemplate cell = dfrtp();
    ConstraintPoint point = setup_point(cell);
    EXPECT_NEAR(point.fail_end, -2.3666667e-9, 1e-15);
    EXPECT_NEAR(point.pass_end, 2.3666667e-9, 1e-15);

    ConstraintPoint pulse = pulse_point(cell);
    EXPECT_NEAR(pulse.fail_end, 2.500003e-9, 1e-21);
    EXPECT_NEAR(pulse.pass_end, 9.6e-9, 1e-15);
}

TEST(RootFinder, MetastableDelayConvergesFromAWarmBracket) {
    Found found = run_search("warm", metastable, metastable_root - 16e-12, metastable_root + 16e-12, true);
    EXPECT_EQ(found.code, 0);
    EXPECT_LE(found.hi - found.lo, 0.05e-12);
    EXPECT_LE(found.lo, metastable_root + printed);
    EXPECT_GE(found.hi, metastable_root - printed);
    EXPECT_NEAR(found.hi, metastable_root, 0.05e-12);
    EXPECT_LE(found.steps, found.cap);
    // the secant needs fewer steps than bisection from 32 ps to 0.05 ps
    EXPECT_LT(found.steps, bisection_steps(32e-12, 0.05e-12));
}

TEST(RootFinder, MetastableDelayConvergesWithNoValueOnTheFailingSide) {
    // the warm bracket starts above the crossing, so the failing end is widened into the region
    // where the output never switches and has no delay
    Found found = run_search("nodelay", metastable, metastable_root + 0.4e-12, metastable_root + 30e-12, true);
    EXPECT_EQ(found.code, 0);
    EXPECT_NEAR(found.hi, metastable_root, 0.05e-12);
    EXPECT_LE(found.lo, metastable_root + printed);
    EXPECT_LE(found.steps, found.cap);

    Found cold = run_search("cold", metastable, -5e-9, 5e-9, true);
    EXPECT_EQ(cold.code, 0);
    EXPECT_NEAR(cold.hi, metastable_root, 0.05e-12);
    EXPECT_LE(cold.steps, step_cap(10e-9, 0.05e-12));
}

TEST(RootFinder, WarmSearchTriesItsCentreFirst) {
    // the centre lies 3 ps below the crossing, so it fails and the bracket starts 16 ps wide above it
    const double centre = metastable_root - 3e-12;
    Found found = run_search("centre", metastable, centre - 16e-12, centre + 16e-12, true, 0.05e-12, 352e-12, centre);
    EXPECT_EQ(found.code, 0);
    EXPECT_NEAR(found.hi, metastable_root, 0.05e-12);
    EXPECT_LE(found.lo, metastable_root + printed);
    ASSERT_GE(found.result.trials.size(), 2u);
    EXPECT_NEAR(found.result.trials.at(0).values.at("x"), centre, 0.01e-12);
    EXPECT_FALSE(found.result.trials.at(0).pass);
    EXPECT_NEAR(found.result.trials.at(1).values.at("x"), centre + 16e-12, 0.01e-12);
    EXPECT_LE(found.cap, step_cap(16e-12, 0.05e-12));

    // a centre above the crossing passes, and the failing end lies 16 ps below it
    const double above = metastable_root + 5e-12;
    Found high = run_search("centre_above", metastable, above - 16e-12, above + 16e-12, true, 0.05e-12, 352e-12, above);
    EXPECT_EQ(high.code, 0);
    EXPECT_NEAR(high.hi, metastable_root, 0.05e-12);
    EXPECT_TRUE(high.result.trials.at(0).pass);
    EXPECT_NEAR(high.result.trials.at(1).values.at("x"), above - 16e-12, 0.01e-12);
}

// A warm centre that passes takes a failure that the point has already seen as its failing end,
// where it lies within twice the reach below the centre, and otherwise tries a reach below.
TEST(RootFinder, EarlierFailureWithinTwiceTheReachIsReused) {
    const double centre = metastable_root + 5e-12;
    for (auto [offset, reused] : {std::pair{-31.99e-12, true}, std::pair{-32.01e-12, false}}) {
        TrialBounds seen;
        seen.most_fail2 = centre + offset;
        Found found = run_search(reused ? "reuse_inside" : "reuse_past", metastable, centre - 48e-12,
                                 centre + 16e-12, true, 0.05e-12, 352e-12, centre, seen);
        EXPECT_EQ(found.code, 0);
        EXPECT_NEAR(found.hi, metastable_root, 0.05e-12);
        ASSERT_GE(found.result.trials.size(), 2u);
        EXPECT_TRUE(found.result.trials.at(0).pass);
        // a reused failure needs no trial of its own, so every trial after the centre narrows
        const int ends = reused ? 1 : 2;
        EXPECT_EQ(static_cast<int>(found.result.trials.size()), ends + found.steps);
        if (!reused) {
            EXPECT_NEAR(found.result.trials.at(1).values.at("x"), centre - 16e-12, 0.01e-12);
        }
    }
}

// The delay crosses its limit 0.3 fs below the passing end's grid offset of 402.948 ps. The
// secant's estimate then rounds onto that end, and the search must step to the middle instead of
// running the end's trial again.
TEST(RootFinder, EndNextToTheRootIsNotTriedTwice) {
    const std::string linear = "let delay = 352e-12 + 2e-3 * (402.9477e-12 - x)\nlet ok1 = x gt 390e-12\n"
                               "let ok2 = ok1 and (delay le limit)\nlet usable = ok1\nlet f = delay - limit";
    Found found = run_search("end_next_to_root", linear, 392.948e-12, 402.948e-12, true);
    EXPECT_EQ(found.code, 0);
    EXPECT_NEAR(found.hi, 402.9477e-12, 0.05e-12);
    EXPECT_LE(found.lo, 402.9477e-12 + printed);
    std::set<double> offsets;
    for (const auto& trial : found.result.trials)
        EXPECT_TRUE(offsets.insert(trial.values.at("x")).second) << "offset tried twice: " << trial.values.at("x");
    EXPECT_LE(found.steps, 8);
}

TEST(RootFinder, HeldOutputStepIsBisected) {
    Found found = run_search("step", step_peak, 100e-12, 132e-12, false);
    EXPECT_EQ(found.code, 0);
    EXPECT_LE(found.lo, 123.456e-12 + printed);
    EXPECT_GE(found.hi, 123.456e-12 - printed);
    EXPECT_NEAR(found.hi, 123.456e-12, 0.05e-12);
    EXPECT_EQ(found.steps, bisection_steps(32e-12, 0.05e-12));
}

TEST(RootFinder, BracketThatDoesNotStraddleFails) {
    // both ends pass, and the failing end is widened to the range's edge, where it still passes
    const std::string always = "let ok1 = 1\nlet ok2 = 1\nlet usable = 0\nlet f = 0";
    Found passing = run_search("passing", always, 100e-12, 132e-12, false);
    EXPECT_EQ(passing.code, 2);
    EXPECT_FALSE(passing.result.pass);
    const std::string never = "let ok1 = 0\nlet ok2 = 0\nlet usable = 0\nlet f = 0";
    Found failing = run_search("failing", never, 100e-12, 132e-12, false);
    EXPECT_EQ(failing.code, 3);
}

TEST(RootFinder, NonMonotonicTrialsAreReported) {
    // pass-fail fails in a window above a pass, which the second criterion's bisection lands in
    const std::string judgement = "let ok1 = (x gt 100e-12) and not ((x gt 118e-12) and (x lt 122e-12))\n"
                                  "let ok2 = ok1 and (x gt 111.55e-12)\nlet usable = 0\nlet f = 0";
    Found found = run_search("monotonic", judgement, 95e-12, 127e-12, false);
    EXPECT_EQ(found.code, 5);
    EXPECT_FALSE(found.result.pass);
}

TEST(Refine, MissJustPastEachBound) {
    RefineRule delay{0.025, 1e-12, 12, 8};
    EXPECT_FALSE(misses(100e-12, 100e-12 - 2.49e-12, delay));
    EXPECT_TRUE(misses(100e-12, 100e-12 - 2.51e-12, delay));
    EXPECT_FALSE(misses(20e-12, 20e-12 + 0.99e-12, delay));
    EXPECT_TRUE(misses(20e-12, 20e-12 + 1.01e-12, delay));
    RefineRule constraint{0.0, 1.5e-12, 6, 6};
    EXPECT_FALSE(misses(0.0, 1.49e-12, constraint));
    EXPECT_TRUE(misses(0.0, 1.51e-12, constraint));
    EXPECT_TRUE(misses(0.0, -1.51e-12, constraint));
}

TEST(Refine, AddsMidpointsWhereTheCurveBends) {
    // curved along the first axis only, so only that axis grows
    auto curve = [](double x, double y) { return 1e-12 * (40 * x * x + 3 * y); };
    Measure measure = [&](const std::vector<Request>& requests) {
        std::vector<std::vector<double>> out;
        for (const auto& request : requests)
            out.push_back({curve(request.at.first, request.at.second)});
        return out;
    };
    std::vector<Grid> grids{Grid{{0.0, 1.0, 2.0}, {0.0, 1.0, 2.0}, {}, {}}};
    RefineRule rule{0.0, 1.5e-12, 6, 16, false};
    Refinement result = refine(grids, measure, rule).at(0);
    Grid& grid = grids[0];
    EXPECT_EQ(grid.axis2.size(), 3u);
    EXPECT_EQ(grid.axis1.size(), 6u);
    EXPECT_TRUE(result.capped);
    EXPECT_GT(std::fabs(result.worst[0].simulated - result.worst[0].interpolated), 1.5e-12);

    // a table that is bilinear needs no point
    Measure flat = [](const std::vector<Request>& requests) {
        std::vector<std::vector<double>> out;
        for (const auto& request : requests)
            out.push_back({1e-12 * (5 * request.at.first + 3 * request.at.second + 2 * request.at.first * request.at.second)});
        return out;
    };
    std::vector<Grid> flats{Grid{{0.0, 1.0, 2.0}, {0.0, 1.0, 2.0}, {}, {}}};
    Refinement none = refine(flats, flat, rule).at(0);
    Grid& plain = flats[0];
    EXPECT_EQ(plain.axis1.size(), 3u);
    EXPECT_EQ(plain.axis2.size(), 3u);
    EXPECT_FALSE(none.capped);
    EXPECT_NEAR(none.worst[0].simulated, none.worst[0].interpolated, 1e-18);
}

TEST(Refine, GridsShareRoundsAndAFailedGridStops) {
    int calls = 0;
    std::vector<Grid> grids{Grid{{0.0, 1.0, 2.0}, {0.0}, {}, {}}, Grid{{0.0, 1.0, 2.0}, {0.0}, {}, {}},
                            Grid{{0.0, 1.0, 2.0}, {0.0}, {}, {}}};
    Measure measure = [&](const std::vector<Request>& requests) {
        ++calls;
        std::vector<std::vector<double>> out;
        for (const auto& request : requests) {
            double x = request.at.first;
            if (request.grid == 2 && request.check)
                grids[2].failed = true;
            out.push_back({request.grid == 0 ? 1e-12 * 8 * x * x : 1e-12 * 3 * x});
        }
        return out;
    };
    auto results = refine(grids, measure, RefineRule{0.0, 1.5e-12, 12, 16, false});
    EXPECT_GT(grids[0].axis1.size(), 3u);
    EXPECT_EQ(grids[1].axis1.size(), 3u);
    EXPECT_EQ(grids[2].axis1.size(), 3u);
    EXPECT_TRUE(results[2].worst.empty());
    // one batch of grid points and one of midpoints a round, shared by every grid
    EXPECT_LE(calls, 2 * (results[0].rounds + 1));
}

TEST(Refine, OneAxisGrid) {
    Measure measure = [](const std::vector<Request>& requests) {
        std::vector<std::vector<double>> out;
        for (const auto& request : requests)
            out.push_back({1e-12 * 8 * request.at.first * request.at.first});
        return out;
    };
    std::vector<Grid> grids{Grid{{0.0, 1.0, 2.0}, {0.0}, {}, {}}};
    Refinement result = refine(grids, measure, RefineRule{0.0, 1.5e-12, 12, 16, false}).at(0);
    Grid& grid = grids[0];
    EXPECT_GT(grid.axis1.size(), 3u);
    EXPECT_FALSE(result.capped);
    EXPECT_LE(std::fabs(result.worst[0].simulated - result.worst[0].interpolated), 1.5e-12);
}

TEST(Template, DfrtpHoldsEveryArcAndConstraint) {
    CellTemplate cell = dfrtp();
    EXPECT_EQ(cell.arcs.size(), 2u);
    EXPECT_EQ(cell.constraints.size(), 6u);
    EXPECT_EQ(cell.constraints.at(3).cases.at(0).outcome.held, true);
    EXPECT_EQ(cell.capacitance.size(), 3u);
}

TEST(Template, GarbledOrInconsistentTemplatesFail) {
    EXPECT_THROW(read_cell_template(write_case("garbled", "name = \"x\"\n[storage\n")), std::runtime_error);
    EXPECT_THROW(read_cell_template(root / "cells" / "nokit__missing.toml"), std::runtime_error);
    const std::string base = "name = \"c\"\n[storage]\ngroup = \"ff\"\n"
                             "[[pin]]\nname = \"A\"\ndirection = \"input\"\n"
                             "[[pin]]\nname = \"Y\"\ndirection = \"output\"\n";
    EXPECT_NO_THROW(read_cell_template(write_case("good", base)));
    EXPECT_THROW(read_cell_template(write_case("unknown", base + "[[arc]]\npin = \"Y\"\nrelated_pin = \"B\"\n"
                                                               "timing_type = \"combinational\"\ntiming_sense = \"positive_unate\"\n"
                                                               "[[arc.case]]\noutput = \"rise\"\nstart = { A = 0 }\nsteps = [\"A rise*\"]\n")),
                 std::runtime_error);
    EXPECT_THROW(read_cell_template(write_case("nostart", base + "[[arc]]\npin = \"Y\"\nrelated_pin = \"A\"\n"
                                                               "timing_type = \"combinational\"\ntiming_sense = \"positive_unate\"\n"
                                                               "[[arc.case]]\noutput = \"rise\"\nsteps = [\"A rise*\"]\n")),
                 std::runtime_error);
    EXPECT_THROW(read_cell_template(write_case("edge", base + "[[arc]]\npin = \"Y\"\nrelated_pin = \"A\"\n"
                                                            "timing_type = \"combinational\"\ntiming_sense = \"positive_unate\"\n"
                                                            "[[arc.case]]\noutput = \"up\"\nstart = { A = 0 }\nsteps = [\"A rise*\"]\n")),
                 std::runtime_error);
}

TEST(Layout, ConstrainedEdgeHasRoomOnBothSides) {
    CellTemplate cell = dfrtp();
    const Stimulus& hold = cell.constraints.at(1).cases.at(0).stimulus;
    Conditions conditions;
    Layout layout = lay_out(hold, conditions, 0.5e-9, 1.5e-9, std::pair{-3e-9, 3e-9});
    ASSERT_GE(layout.constrained, 0);
    EXPECT_EQ(layout.sign, 1);
    const PlacedStep& related = layout.steps.at(layout.related);
    double earliest = related.time - 3e-9 - ramp_of(1.5e-9) / 2;
    for (const auto& step : layout.steps) {
        if (!step.step.related && !step.step.constrained && step.time < related.time) {
            EXPECT_LT(step.time + step.ramp / 2, earliest);
        }
    }
    EXPECT_GT(layout.tstop, related.time + 3e-9 + ramp_of(1.5e-9) / 2);
}

TEST(Layout, ConstrainedEdgeBeforeTheFirstStepStaysAfterTimeZero) {
    CellTemplate cell = dfrtp();
    const Stimulus& recovery = cell.constraints.at(2).cases.at(0).stimulus;
    Conditions conditions;
    Layout layout = lay_out(recovery, conditions, 0.01e-9, 1.5e-9, std::pair{-2e-9, 2e-9});
    const PlacedStep& related = layout.steps.at(layout.related);
    EXPECT_EQ(layout.sign, -1);
    EXPECT_GT(related.time - 2e-9 - ramp_of(1.5e-9) / 2, 0.0);
}

TEST(Deck, RenderRefusesMissingAndUnusedValues) {
    EXPECT_EQ(spice::render("a {{x}} b", {{"x", "1"}}), "a 1 b");
    EXPECT_THROW(spice::render("a {{x}} b", {}), std::runtime_error);
    EXPECT_THROW(spice::render("a b", {{"x", "1"}}), std::runtime_error);
    EXPECT_THROW(spice::render("a {{x b", {{"x", "1"}}), std::runtime_error);
}

// The setup point starts warm, pass-fail at 0 ps and the second criterion at 1000 ps. Its search
// range reaches 240 ps beyond both, the warm half-width of 16 ps doubled over the 3 widenings
// (16 + 32 + 64 + 128), so it runs from -240 to 1240 ps. Over those 1480 ps the steps are
// ceil(log2(29600)) = 15 and ceil(log2(2960)) = 12, each with 2 spare, and the limit is
// 1 + 10 + 17 + 5 + 14 = 47.
//
// Pass-fail passes above 250.3004 ps and the second criterion above 500.0123 ps. Neither gives a
// value to interpolate, so every step bisects. After the reference, the second criterion tries its
// centre at 1000 ps and the ends 984, 952, 888 and 760 ps, which all pass, and then the range's
// edge at -240 ps, which fails. These 6 trials leave 1000 ps, which 15 steps bring below 0.05 ps.
// Pass-fail tries its centre at 0 ps and the ends 16, 48, 112 and 240 ps, which all fail. These 5
// trials stop at the least pass of 260 ps that the second criterion's first step found, and 6 steps
// bring the 20 ps below 0.5 ps. The last step, at 250.3125 ps, lies at 250.313 ps on the 1 fs grid.
// The point runs 1 + 6 + 15 + 5 + 6 = 33 transients, with every widening of both criteria.
TEST(PointFinder, EveryWideningStaysWithinTheTrialLimit) {
    CellTemplate cell = dfrtp();
    ConstraintPoint point = setup_point(cell);
    point.guess = 0.0;
    point.second_guess = 1000e-12;
    SearchLimits limits;
    const auto [lowest, highest] = search_range(point, limits);
    EXPECT_NEAR(lowest, -240e-12, 1e-18);
    EXPECT_NEAR(highest, 1240e-12, 1e-18);
    const auto [second_lo, second_hi] = second_bracket(point, limits);
    EXPECT_NEAR(second_lo, 984e-12, 1e-18);
    EXPECT_NEAR(second_hi, 1016e-12, 1e-18);
    EXPECT_EQ(trial_limit(point, limits), 47);

    SyntheticPoint synthetic;
    synthetic.judgement = "let ok1 = x gt 250.3004e-12\nlet ok2 = x gt 500.0123e-12\nlet delay = 300e-12\n"
                          "let usable = 0\nlet f = 0";
    synthetic.lowest = -240e-12;
    synthetic.highest = 1240e-12;
    synthetic.second_lo = 984e-12;
    synthetic.second_hi = 1016e-12;
    synthetic.second_centre = 1000e-12;
    synthetic.first_lo = -16e-12;
    synthetic.first_centre = 0.0;
    auto result = run_point("every_widening", synthetic);
    ASSERT_TRUE(result.pass) << result.error;
    EXPECT_EQ(result.transients, 33);
    EXPECT_EQ(result.values.at("second_steps"), 15);
    EXPECT_EQ(result.values.at("first_steps"), 6);
    // trials in picoseconds by search, ends first and then steps
    std::map<char, std::vector<double>> offsets;
    for (const auto& trial : result.trials)
        offsets[trial.tag.at(0)].push_back(trial.values.at("x") * 1e12);
    ASSERT_EQ(offsets['b'].size(), 6u + 15u);
    ASSERT_EQ(offsets['a'].size(), 5u + 6u);
    const std::vector<double> second_ends{1000, 984, 952, 888, 760, -240}, first_ends{0, 16, 48, 112, 240};
    for (std::size_t i = 0; i < second_ends.size(); ++i)
        EXPECT_NEAR(offsets['b'][i], second_ends[i], 1e-6) << "second criterion's trial " << i;
    for (std::size_t i = 0; i < first_ends.size(); ++i)
        EXPECT_NEAR(offsets['a'][i], first_ends[i], 1e-6) << "pass-fail trial " << i;
    EXPECT_NEAR(offsets['b'][6], 260, 1e-6);
    EXPECT_NEAR(offsets['a'][5], 250, 1e-6);

    const ConstraintValue value = read_constraint(point, result, limits);
    EXPECT_EQ(value.trials, 33);
    EXPECT_LE(value.trials, trial_limit(point, limits));
    EXPECT_NEAR(value.pass_fail, 250.313e-12, printed);
    EXPECT_NEAR(value.pass_fail_bracket, 0.313e-12, printed);
    EXPECT_GE(value.second, 500.0123e-12);
    EXPECT_LE(value.second, 500.0123e-12 + 0.05e-12);
    EXPECT_LE(value.second_bracket, 0.05e-12);
}

// Pass-fail passes as narrow as the ramps and fails just wider, up to 140 ps. The delay falls to
// 300 ps far from the edge and crosses its limit, 1.1 times that, at 142.9 ps.
TEST(PointFinder, PulseRampTrialTakesPartInTheMonotonicCheck) {
    SyntheticPoint point;
    point.deck = "pulse.sp";
    point.judgement = "let ok1 = (x le 100.01e-12) or (x ge 140e-12)\nlet delay = 300e-12 + 30e-12 * exp((142.9e-12 - x) / 5e-12)\n"
                      "let ok2 = ok1 and (delay le limit)\nlet usable = ok1\nlet f = delay - limit";
    point.ramp_width = 100e-12;
    point.lowest = 100e-12;
    point.highest = 3e-9;
    point.second_lo = 128e-12;
    point.second_hi = 160e-12;
    point.first_lo = 100e-12;
    auto result = run_point("pulse_ramp", point);
    EXPECT_FALSE(result.pass);
    EXPECT_EQ(result.values.at("code"), 5);
}

// Pass-fail fails below 105 ps and on an island from 123 to 126 ps, and push-out crosses its
// limit at 122.5 ps. The second criterion's trials see the island, so pass-fail starts above it
// and every offset above the written value passes. A checked midpoint must hand its trials on to
// its grid point for the same result.
TEST(PointFinder, CheckedMidpointHandsItsTrialsToTheGridPoint) {
    SyntheticPoint point;
    point.judgement = "let ok1 = (x gt 105e-12) and not ((x ge 123e-12) and (x le 126e-12))\n"
                      "let delay = 300e-12 + 30e-12 * exp((122.5e-12 - x) / 5e-12)\nlet ok2 = ok1 and (delay le limit)\n"
                      "let usable = ok1\nlet f = delay - limit";
    point.second_lo = 124e-12;
    point.second_hi = 156e-12;
    point.first_lo = 100e-12;
    point.highest = 300e-12;
    auto split = [](const spice::PointResult& result, const std::string& name) {
        return result.values.at(name + "_ps") * 1e-12 + result.values.at(name + "_fs") * 1e-15;
    };
    auto both = run_point("both", point);
    ASSERT_TRUE(both.pass);
    EXPECT_GE(split(both, "first"), 126e-12 - printed);

    point.solve_first = false;
    auto check = run_point("check", point);
    ASSERT_TRUE(check.pass);
    point.solve_first = true;
    point.solve_second = false;
    point.known_second = split(check, "second");
    point.seen = {split(check, "least_pass1"), split(check, "most_fail1"), split(check, "least_pass2"),
                  split(check, "most_fail2")};
    auto grid = run_point("grid", point);
    ASSERT_TRUE(grid.pass);
    EXPECT_GE(split(grid, "first"), 126e-12 - printed);
    EXPECT_NEAR(split(grid, "first"), split(both, "first"), 0.5e-12);

    // without the check's trials the grid point bisects below the island
    point.seen = TrialBounds{};
    auto unaware = run_point("unaware", point);
    ASSERT_TRUE(unaware.pass);
    EXPECT_LT(split(unaware, "first"), 123e-12);
}

// A kept pulse midpoint knows from its check that pass-fail fails at 134 ps and passes at 140.5 ps,
// while a pulse between 118 and 128 ps would pass again. It must run no ramp trial, keep the
// check's failure and write a pass-fail value above it.
TEST(PointFinder, KeptPulseMidpointKeepsItsCheck) {
    SyntheticPoint point;
    point.deck = "pulse.sp";
    point.judgement = "let ok1 = ((x ge 118e-12) and (x le 128e-12)) or (x ge 140e-12)\n"
                      "let delay = 300e-12 + 30e-12 * exp((149.97e-12 - x) / 5e-12)\n"
                      "let ok2 = ok1 and (delay le limit)\nlet usable = ok1\nlet f = delay - limit";
    point.ramp_width = 100e-12;
    point.lowest = 100e-12;
    point.highest = 3e-9;
    point.second_lo = 134e-12;
    point.second_hi = 166e-12;
    point.first_lo = 106e-12;
    point.solve_second = false;
    point.known_second = 150e-12;
    point.seen = {140.5e-12, 134e-12, 150e-12, 149.95e-12};
    auto result = run_point("kept_pulse", point);
    ASSERT_TRUE(result.pass) << result.error;
    for (const auto& trial : result.trials)
        EXPECT_NE(trial.tag, "ramp");
    const double first = result.values.at("first_ps") * 1e-12 + result.values.at("first_fs") * 1e-15;
    EXPECT_GT(first, 134e-12);
    EXPECT_LE(first, 140.5e-12 + printed);
}
