#include "measure/cell.h"
#include "measure/characterise.h"
#include "measure/constraint.h"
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
#include <functional>

using namespace ebbage;
using namespace ebbage::measure;

namespace {

const std::filesystem::path root = std::filesystem::current_path();
constexpr double ps = 1e-12;

CellTemplate dfrtp() { return read_cell_template(root / "cells" / "sky130_fd_sc_hd__dfrtp_1.toml"); }

ConstraintPoint point_of(const CellTemplate& cell, std::size_t constraint, double slew) {
    ConstraintPoint point;
    point.key = "bound";
    point.constraint = &cell.constraints.at(constraint);
    point.entry = &cell.constraints.at(constraint).cases.at(0);
    point.related_slew = slew;
    point.constrained_slew = slew;
    size_bracket(point, 0.35e-9);
    return point;
}

using Surface = std::function<double(double, double)>;

Measure values_of(const Surface& surface) {
    return [surface](const std::vector<Request>& requests) {
        std::vector<std::vector<double>> out;
        for (const auto& request : requests)
            out.push_back({surface(request.at.first, request.at.second)});
        return out;
    };
}

// a bound test that holds where the surface lies within the bound of the table, and otherwise
// searches the surface's own value
ProbeMeasure probes_of(const Surface& surface, double bound, int* count = nullptr) {
    return [=](const std::vector<Probe>& probes) {
        std::vector<Verdict> out;
        for (const auto& probe : probes) {
            const double value = surface(probe.at.first, probe.at.second);
            out.push_back({std::fabs(value - probe.interpolated) <= bound, value, std::nullopt});
            if (count)
                ++*count;
        }
        return out;
    };
}

// One bound test of decks/bound.sp, with each trial judged by formulas in place of a transient.
spice::PointResult run_bound(const std::string& name, const std::string& judgement, double low, double high,
                             bool low_is_ramp) {
    auto trial = [&](const std::string& tag, const std::string& kind, const std::string& criterion) {
        const std::string label = "bound#" + tag;
        return "echo \"ebb begin " + label + "\"\n" + judgement + "\nlet ok = " + criterion + "\nif ok\n  echo \"ebb " +
               label + " kind=" + kind + " status=pass x=$&x\"\nelse\n  echo \"ebb " + label + " kind=" + kind +
               " status=fail x=$&x\"\nend";
    };
    const std::string control = spice::render(spice::read_template(root / "decks" / "bound.sp"),
                                              {{"key", "bound"},
                                               {"load", "1e-15"},
                                               {"reference_x", "3e-9"},
                                               {"reference", trial("ref", "ref", "ok1")},
                                               {"pushout", "1.1"},
                                               {"low", spice::seconds(low)},
                                               {"high", spice::seconds(high)},
                                               {"low_is_ramp", low_is_ramp ? "1" : "0"},
                                               {"trial", trial("c$&t", "trial", "ok2")}});
    spice::RunOptions options;
    options.run_root = std::filesystem::temp_directory_path() /
                       ("ebbage_bound_" + std::to_string(::getpid()) + "_" + name);
    std::filesystem::remove_all(options.run_root);
    options.use_cache = false;
    spice::Runner runner(options);
    auto result = runner.run({"synthetic bound test\ncload 1 0 1f\nr1 1 0 1\n", "op"}, {{"bound", control}}).at(0);
    std::filesystem::remove_all(options.run_root);
    if (!result.ok)
        throw std::runtime_error(result.error);
    return result;
}

// Setup whose second criterion passes from 100 ps and pass-fail from 90 ps, with a delay under
// its push-out limit wherever pass-fail passes.
const std::string setup_at_100 = "let ok1 = x ge 90e-12\nlet ok2 = x ge 100e-12\nlet delay = 300e-12\n"
                                 "let usable = ok1\nlet f = 0";

BoundOutcome bound_about(const ConstraintPoint& point, const std::string& name, double interpolated,
                         const std::string& judgement = setup_at_100) {
    const double low = on_femtoseconds(interpolated - 3 * ps), high = on_femtoseconds(interpolated + 3 * ps);
    return read_bound(point, run_bound(name, judgement, low, high, false), interpolated, 3 * ps);
}

}

TEST(BoundTest, HoldsJustInsideTheBoundAndNotJustPastItOnEitherSide) {
    CellTemplate cell = dfrtp();
    const ConstraintPoint point = point_of(cell, 0, 0.5e-9);

    BoundOutcome above_inside = bound_about(point, "above_inside", 102.99 * ps);
    EXPECT_FALSE(above_inside.low_passes);
    EXPECT_TRUE(above_inside.high_passes);
    EXPECT_TRUE(bound_holds({above_inside}));

    BoundOutcome above_past = bound_about(point, "above_past", 103.01 * ps);
    EXPECT_TRUE(above_past.low_passes);
    EXPECT_FALSE(bound_holds({above_past}));
    EXPECT_EQ(sides_to_search({above_past}), std::vector<std::size_t>{0});

    BoundOutcome below_inside = bound_about(point, "below_inside", 97.01 * ps);
    EXPECT_FALSE(below_inside.low_passes);
    EXPECT_TRUE(below_inside.high_passes);
    EXPECT_TRUE(bound_holds({below_inside}));

    BoundOutcome below_past = bound_about(point, "below_past", 96.99 * ps);
    EXPECT_FALSE(below_past.high_passes);
    EXPECT_FALSE(bound_holds({below_past}));
    EXPECT_EQ(sides_to_search({below_past}), std::vector<std::size_t>{0});

    // the trials go on to the search as its ends, and the reference as its own
    EXPECT_NEAR(below_past.seen.most_fail2, 99.99 * ps, 1e-18);
    EXPECT_NEAR(above_past.seen.least_pass2, 100.01 * ps, 1e-18);
    EXPECT_NEAR(above_past.reference_delay, 300 * ps, 1e-18);
}

TEST(BoundTest, CheckThatFailsIsSearchedFromTheBracketItFound) {
    CellTemplate cell = dfrtp();
    const ConstraintPoint point = point_of(cell, 0, 0.5e-9);
    SearchLimits limits;

    BoundOutcome below = bound_about(point, "search_below", 96.99 * ps);
    ConstraintPoint upward = search_after_bound(point, below);
    EXPECT_EQ(upward.solve, Solve::second);
    ASSERT_TRUE(upward.known_reference.has_value());
    EXPECT_NEAR(*upward.known_reference, 300 * ps, 1e-18);
    auto [low, high] = second_bracket(upward, limits);
    EXPECT_NEAR(low, 99.99 * ps, 1e-18);
    EXPECT_NEAR(high, 99.99 * ps + limits.warm_half_width, 1e-18);

    BoundOutcome above = bound_about(point, "search_above", 103.01 * ps);
    ConstraintPoint downward = search_after_bound(point, above);
    std::tie(low, high) = second_bracket(downward, limits);
    EXPECT_NEAR(low, 100.01 * ps - limits.warm_half_width, 1e-18);
    EXPECT_NEAR(high, 100.01 * ps, 1e-18);

    // a point that joins the grid after a test that held starts from both of its trials
    BoundOutcome held = bound_about(point, "search_held", 101 * ps);
    ConstraintPoint joined = point;
    joined.seen = held.seen;
    std::tie(low, high) = second_bracket(joined, limits);
    EXPECT_NEAR(low, 98 * ps, 1e-18);
    EXPECT_NEAR(high, 104 * ps, 1e-18);
}

TEST(BoundTest, TrialThatPassesBelowAFailureIsNotMonotonic) {
    CellTemplate cell = dfrtp();
    const ConstraintPoint point = point_of(cell, 0, 0.5e-9);
    const std::string island = "let ok1 = 1\nlet ok2 = (x lt 98e-12) or (x gt 110e-12)\nlet delay = 300e-12\n"
                               "let usable = ok1\nlet f = 0";
    ebbage::testing::expect_error([&] { bound_about(point, "island", 100 * ps, island); },
                                  {"bound", "not monotonic"});
}

TEST(BoundTest, GarbledOrMissingResultsFail) {
    CellTemplate cell = dfrtp();
    const ConstraintPoint point = point_of(cell, 0, 0.5e-9);
    spice::PointResult result = run_bound("garbled", setup_at_100, 97 * ps, 103 * ps, false);
    ASSERT_TRUE(result.pass);
    EXPECT_NO_THROW(read_bound(point, result, 100 * ps, 3 * ps));

    spice::PointResult missing = result;
    missing.values.erase("high_run");
    ebbage::testing::expect_error([&] { read_bound(point, missing, 100 * ps, 3 * ps); }, {"bound", "no high_run"});
    spice::PointResult torn = result;
    torn.values.erase("dref_fs");
    ebbage::testing::expect_error([&] { read_bound(point, torn, 100 * ps, 3 * ps); }, {"bound", "dref"});
    spice::PointResult broken = result;
    broken.ok = false;
    broken.error = "line does not parse";
    ebbage::testing::expect_error([&] { read_bound(point, broken, 100 * ps, 3 * ps); }, {"bound", "does not parse"});
    spice::PointResult reference = result;
    reference.pass = false;
    reference.values = {{"code", 1}};
    ebbage::testing::expect_error([&] { read_bound(point, reference, 100 * ps, 3 * ps); }, {"bound", "reference"});
    spice::PointResult extra = result;
    extra.transients = 4;
    ebbage::testing::expect_error([&] { read_bound(point, extra, 100 * ps, 3 * ps); }, {"bound", "4 transients"});
    spice::PointResult no_upper = result;
    no_upper.values["high_run"] = 0;
    ebbage::testing::expect_error([&] { read_bound(point, no_upper, 100 * ps, 3 * ps); }, {"bound", "no upper trial"});
}

TEST(BoundTest, WidestSideDecidesInBothOrders) {
    BoundOutcome within, below, above;
    within.high_run = below.high_run = above.high_run = true;
    within.low_passes = false;
    within.high_passes = true;
    below.low_passes = true;
    below.high_passes = true;
    above.low_passes = false;
    above.high_passes = false;

    // a side below the bound does not move the widest value
    EXPECT_TRUE(bound_holds({within, below}));
    EXPECT_TRUE(bound_holds({below, within}));
    // a side above it does, and only that side needs a search
    EXPECT_FALSE(bound_holds({within, above}));
    EXPECT_FALSE(bound_holds({above, within}));
    EXPECT_EQ(sides_to_search({within, above}), std::vector<std::size_t>{1});
    EXPECT_EQ(sides_to_search({above, within}), std::vector<std::size_t>{0});
    // every side below the bound is searched
    EXPECT_FALSE(bound_holds({below, below}));
    EXPECT_EQ(sides_to_search({below, below}), (std::vector<std::size_t>{0, 1}));
    EXPECT_THROW(bound_holds({}), std::invalid_argument);
}

TEST(BoundTest, PulseIsNeverTriedNarrowerThanItsRamps) {
    CellTemplate cell = dfrtp();
    // min_pulse_width of CLK at a slew of 0.5 ns, whose ramps are 833.33 ps wide
    ConstraintPoint pulse = point_of(cell, 4, 0.5e-9);
    const double ramp = pulse.fail_end;
    Conditions conditions;
    SearchLimits limits;
    EXPECT_NEAR(ramp, on_femtoseconds(ramp_of(0.5e-9)) + 3e-15, 1e-18);
    for (double narrow : {ramp - 1e-15, ramp - 1 * ps})
        ebbage::testing::expect_error<std::invalid_argument>(
            [&] { offset_point(pulse, conditions, limits, 2e-15, root / "decks", narrow); },
            {"bound", "no wider than its ramps"});
    EXPECT_NO_THROW(offset_point(pulse, conditions, limits, 2e-15, root / "decks", ramp));

    // a test about the ramp width tries the ramp width itself below it
    const spice::Point deck = bound_point(pulse, conditions, limits, 2e-15, root / "decks", ramp, 3 * ps);
    EXPECT_NE(deck.control.find("let x = " + spice::seconds(ramp)), std::string::npos);
    EXPECT_EQ(deck.transient_limit, 3);

    // where the ramp width passes, it is the value, and no upper trial runs
    const std::string limited = "let ok1 = 1\nlet ok2 = 1\nlet delay = 300e-12\nlet usable = 1\nlet f = 0";
    spice::PointResult result = run_bound("ramp", limited, ramp, ramp + 3 * ps, true);
    ASSERT_TRUE(result.pass);
    EXPECT_EQ(result.trials.size(), 2u);
    BoundOutcome outcome = read_bound(pulse, result, ramp, 3 * ps);
    EXPECT_TRUE(outcome.ramp_limited());
    EXPECT_TRUE(bound_holds({outcome}));
}

// The trial templates round the end of the related ramp and the start of the constrained one to the
// 1 fs grid each on its own. Worked as they do, the narrowest pulse must leave at least 1 fs between
// the two at every clock-to-output delay and slew, or ngspice sees one time point twice.
TEST(BoundTest, NarrowestPulseKeepsItsRampsApartOnTheFemtosecondGrid) {
    CellTemplate cell = dfrtp();
    for (double clock_to_output : {0.35e-9, 0.4e-9, 0.45e-9, 0.5e-9, 0.52e-9, 0.575e-9}) {
        Conditions conditions;
        conditions.gap = std::max(conditions.gap, clock_to_output);
        conditions.settle = 2 * clock_to_output;
        for (int k = 0; k < 300; ++k) {
            const double slew = (0.01 + k * (1.49 / 299)) * 1e-9;
            for (std::size_t constraint : {4u, 5u})
                for (const auto& entry : cell.constraints.at(constraint).cases) {
                    ConstraintPoint point = point_of(cell, constraint, slew);
                    size_bracket(point, clock_to_output);
                    const Layout layout = lay_out(entry.stimulus, conditions, slew, slew);
                    const PlacedStep& related = layout.steps.at(layout.related);
                    const PlacedStep& constrained = layout.steps.at(layout.constrained);
                    const double related_end = on_femtoseconds(related.time + related.ramp / 2);
                    const double constrained_start = on_femtoseconds(on_femtoseconds(related.time) + point.fail_end -
                                                                     on_femtoseconds(constrained.ramp / 2));
                    EXPECT_GE(constrained_start - related_end, 0.5e-15)
                        << "slew " << slew << ", clock to output " << clock_to_output;
                }
        }
    }
}

TEST(BoundTest, AxisAloneLeavesAQuarterOfItsSecondDifference) {
    // 8 x^2 + 6 y^2 ps: bilinear interpolation leaves 2 ps along x and 1.5 ps along y in a unit cell
    Grid grid{{0.0, 1.0, 2.0}, {0.0, 1.0, 2.0}, {}, {}};
    Grid transposed = grid;
    for (double x : grid.axis1)
        for (double y : grid.axis2) {
            grid.values[{x, y}] = {(8 * x * x + 6 * y * y) * ps};
            transposed.values[{x, y}] = {(6 * x * x + 8 * y * y) * ps};
        }
    EXPECT_NEAR(axis_error(grid, 1, {0.5, 1.5}), 2 * ps, 1e-18);
    EXPECT_NEAR(axis_error(grid, 2, {0.5, 1.5}), 1.5 * ps, 1e-18);
    EXPECT_EQ(centre_axis(grid, {0.5, 1.5}, 10), 1);
    EXPECT_EQ(centre_axis(transposed, {0.5, 1.5}, 10), 2);
    // the more curved axis at its cap gives the centre to the other one, and both at theirs to none
    EXPECT_EQ(centre_axis(grid, {0.5, 1.5}, 3), 0);
    grid.axis2.push_back(3.0);
    for (double x : grid.axis1)
        grid.values[{x, 3.0}] = {(8 * x * x + 54) * ps};
    EXPECT_EQ(centre_axis(grid, {0.5, 1.5}, 3), 0);
    EXPECT_EQ(centre_axis(grid, {0.5, 1.5}, 4), 1);
    grid.axis1.push_back(3.0);
    for (double y : grid.axis2)
        grid.values[{3.0, y}] = {(72 + 6 * y * y) * ps};
    EXPECT_EQ(centre_axis(grid, {0.5, 1.5}, 4), 0);
    Grid capped{{0.0, 1.0, 2.0, 3.0, 4.0}, {0.0, 1.0, 2.0}, {}, {}};
    for (double x : capped.axis1)
        for (double y : capped.axis2)
            capped.values[{x, y}] = {(8 * x * x + 6 * y * y) * ps};
    EXPECT_EQ(centre_axis(capped, {0.5, 1.5}, 5), 2);
    // an axis of two points has no second difference
    Grid two{{0.0, 1.0}, {0.0, 1.0, 2.0}, {}, {}};
    for (double x : two.axis1)
        for (double y : two.axis2)
            two.values[{x, y}] = {(8 * x * x + 6 * y * y) * ps};
    EXPECT_EQ(axis_error(two, 1, {0.5, 0.5}), 0.0);
}

TEST(RefineBounded, CentreGoesToTheOtherAxisWhereTheMoreCurvedOneIsCapped) {
    // line midpoints miss by 2 ps along x and 1.5 ps along y, and every centre by 3.5 ps
    const Surface surface = [](double x, double y) { return (8 * x * x + 6 * y * y) * ps; };
    std::vector<Grid> grids{Grid{{0.0, 1.0, 2.0, 3.0, 4.0}, {0.0, 1.0, 2.0}, {}, {}}};
    grids[0].most_points = 5;
    BoundRefinement result = refine_bounded(grids, values_of(surface), probes_of(surface, 3 * ps), BoundRule{}).at(0);
    EXPECT_TRUE(result.met);
    EXPECT_EQ(grids[0].axis1.size(), 5u);
    EXPECT_EQ(grids[0].axis2, (std::vector<double>{0.0, 0.5, 1.0, 1.5, 2.0}));
    EXPECT_GT(result.centres.searched, 0);
    EXPECT_EQ(result.lines.searched, 0);
    EXPECT_NEAR(result.centres.worst, 3.5 * ps, 1e-18);

    // with room on both axes the more curved one takes the lines
    std::vector<Grid> free{Grid{{0.0, 1.0, 2.0, 3.0, 4.0}, {0.0, 1.0, 2.0}, {}, {}}};
    BoundRefinement open = refine_bounded(free, values_of(surface), probes_of(surface, 3 * ps), BoundRule{}).at(0);
    EXPECT_TRUE(open.met);
    EXPECT_EQ(free[0].axis1, (std::vector<double>{0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0}));
    EXPECT_EQ(free[0].axis2.size(), 3u);

    // with both axes capped the table is not met, and its error is reported
    std::vector<Grid> stuck{Grid{{0.0, 1.0, 2.0, 3.0, 4.0}, {0.0, 1.0, 2.0, 3.0, 4.0}, {}, {}}};
    stuck[0].most_points = 5;
    BoundRefinement none = refine_bounded(stuck, values_of(surface), probes_of(surface, 3 * ps), BoundRule{}).at(0);
    EXPECT_FALSE(none.met);
    EXPECT_TRUE(none.capped);
    EXPECT_NEAR(std::fabs(none.worst.simulated - none.worst.interpolated), 3.5 * ps, 1e-18);
}

TEST(RefineBounded, WorstFailingPointTakesTheLineInBothOrders) {
    // piecewise linear through the grid values 0 with peaks at the midpoints of the first and last
    // intervals, so each line that is added mends its interval exactly
    auto peaks = [](double first, double last) {
        return Surface([=](double x, double) {
            if (x <= 1.0)
                return first * ps * (1 - std::fabs(x - 0.5) * 2);
            if (x >= 2.0)
                return last * ps * (1 - std::fabs(x - 2.5) * 2);
            return 0.0;
        });
    };
    for (auto [first, last, added, left] : {std::tuple{4.0, 6.0, 2.5, 0.5}, std::tuple{6.0, 4.0, 0.5, 2.5}}) {
        std::vector<Grid> grids{Grid{{0.0, 1.0, 2.0, 3.0}, {0.0}, {}, {}}};
        grids[0].most_points = 5;
        const Surface surface = peaks(first, last);
        BoundRefinement result =
            refine_bounded(grids, values_of(surface), probes_of(surface, 3 * ps), BoundRule{}).at(0);
        EXPECT_TRUE(std::binary_search(grids[0].axis1.begin(), grids[0].axis1.end(), added)) << first;
        EXPECT_FALSE(std::binary_search(grids[0].axis1.begin(), grids[0].axis1.end(), left)) << first;
        EXPECT_FALSE(result.met);
        EXPECT_NEAR(result.worst.at.first, left, 1e-12);
        EXPECT_NEAR(std::fabs(result.worst.simulated - result.worst.interpolated), 4 * ps, 1e-18);
    }
}

// A pulse width is the larger of what the cell needs, w = 100 + 10 s, and its ramps, r = 80 + 35 s,
// which meet at s = 0.8. On the interval from 0 to 1 the midpoint lies 2.5 ps from the table and the
// bend 4 ps, so the probe reports the bend as its own point, and the line goes there.
TEST(RefineBounded, PointThatAProbeFindsAwayFromItsOwnTakesTheLine) {
    const auto need = [](double s) { return (100 + 10 * s) * ps; };
    const auto ramps = [](double s) { return (80 + 35 * s) * ps; };
    const Surface surface = [&](double s, double) { return std::max(need(s), ramps(s)); };
    ProbeMeasure probe = [&](const std::vector<Probe>& probes) {
        std::vector<Verdict> out;
        for (const auto& at : probes) {
            const double low = std::floor(at.at.first), high = low + 1;
            const bool mixed = (ramps(low) >= need(low)) != (ramps(high) >= need(high));
            const Coordinate bend{0.8, 0.0};
            if (mixed && low < 0.8 && high > 0.8) {
                const double table = need(low) + (ramps(high) - need(low)) * (0.8 - low);
                if (std::fabs(surface(0.8, 0) - table) > 3 * ps) {
                    out.push_back({false, surface(0.8, 0), bend});
                    continue;
                }
            }
            const double value = surface(at.at.first, 0);
            out.push_back({std::fabs(value - at.interpolated) <= 3 * ps, value, std::nullopt});
        }
        return out;
    };
    std::vector<Grid> grids{Grid{{0.0, 1.0, 2.0}, {0.0}, {}, {}}};
    BoundRefinement result = refine_bounded(grids, values_of(surface), probe, BoundRule{}).at(0);
    EXPECT_TRUE(result.met);
    EXPECT_EQ(grids[0].axis1, (std::vector<double>{0.0, 0.8, 1.0, 2.0}));
    EXPECT_NEAR(result.lines.worst, 4 * ps, 1e-18);
    EXPECT_NEAR(interpolated_at(grids[0], {0.8, 0.0}), ramps(0.8), 1e-18);
}

TEST(RefineBounded, SearchedErrorJustPastTheBound) {
    for (auto [error, lines] : {std::pair{2.99, 3u}, std::pair{3.01, 4u}}) {
        const double miss = error;
        const Surface surface = [miss](double x, double) {
            return x == 0.5 ? miss * ps : 0.0;
        };
        // the probe always searches, so the grid alone judges the error
        ProbeMeasure searched = [&](const std::vector<Probe>& probes) {
            std::vector<Verdict> out;
            for (const auto& probe : probes)
                out.push_back({false, surface(probe.at.first, probe.at.second), std::nullopt});
            return out;
        };
        std::vector<Grid> grids{Grid{{0.0, 1.0, 2.0}, {0.0}, {}, {}}};
        BoundRefinement result = refine_bounded(grids, values_of(surface), searched, BoundRule{}).at(0);
        EXPECT_EQ(grids[0].axis1.size(), lines) << error;
        EXPECT_TRUE(result.met) << error;
    }
}

TEST(RefineBounded, HeldChecksAreNotTestedAgain) {
    // only the first interval bends, so the lines go there and the rest of the grid keeps its tests
    const Surface surface = [](double x, double y) { return (x < 1 ? 40 * x * (1 - x) : 0.0) * ps + y * ps; };
    int count = 0;
    std::vector<Grid> grids{Grid{{0.0, 1.0, 2.0, 3.0}, {0.0, 1.0, 2.0}, {}, {}}};
    BoundRefinement result =
        refine_bounded(grids, values_of(surface), probes_of(surface, 3 * ps, &count), BoundRule{}).at(0);
    EXPECT_TRUE(result.met);
    EXPECT_EQ(grids[0].axis1, (std::vector<double>{0.0, 0.5, 1.0, 2.0, 3.0}));
    EXPECT_EQ(result.lines.run + result.centres.run, count);
    // 9 midpoints along the first axis, 8 along the second and 6 centres, and then only what the
    // line at 0.5 brings: 6 midpoints along the first axis and 4 centres, since its own 2 midpoints
    // are the centres searched before, which keep their values
    EXPECT_EQ(count, 9 + 8 + 6 + 6 + 4);
}

TEST(RefineBounded, FailedGridStopsWhileOthersGoOn) {
    const Surface curved = [](double x, double) { return 40 * x * x * ps; };
    std::vector<Grid> grids{Grid{{0.0, 1.0, 2.0}, {0.0}, {}, {}}, Grid{{0.0, 1.0, 2.0}, {0.0}, {}, {}}};
    ProbeMeasure probe = [&](const std::vector<Probe>& probes) {
        std::vector<Verdict> out;
        for (const auto& at : probes) {
            if (at.grid == 1)
                grids[1].failed = true;
            const double value = curved(at.at.first, 0);
            out.push_back({std::fabs(value - at.interpolated) <= 3 * ps, value, std::nullopt});
        }
        return out;
    };
    auto results = refine_bounded(grids, values_of(curved), probe, BoundRule{});
    EXPECT_TRUE(results[0].met);
    EXPECT_GT(grids[0].axis1.size(), 3u);
    EXPECT_FALSE(results[1].met);
    EXPECT_EQ(grids[1].axis1.size(), 3u);
    std::vector<Grid> empty{Grid{{0.0}, {0.0}, {}, {}}};
    EXPECT_THROW(refine_bounded(empty, values_of(curved), probe, BoundRule{}), std::invalid_argument);
}

TEST(WarmStart, AlongALineOffTheGridAndInTheLastInterval) {
    // a 3 x 3 grid whose values all differ
    std::map<Coordinate, double> known;
    const std::vector<double> axis{0.01, 0.5, 1.5};
    for (std::size_t i = 0; i < 3; ++i)
        for (std::size_t j = 0; j < 3; ++j)
            known[{axis[i], axis[j]}] = 10.0 * i + 3.0 * j + i * j;
    // along the first axis, on the line 0.5, in the first and in the last interval
    EXPECT_NEAR(*along_line(known, {0.255, 0.5}), 3 + (14 - 3) * 0.5, 1e-12);
    EXPECT_NEAR(*along_line(known, {1.25, 0.5}), 14 + (25 - 14) * 0.75, 1e-12);
    // along the second axis, on the line 1.5, in the last interval
    EXPECT_NEAR(*along_line(known, {1.5, 1.0}), 25 + (30 - 25) * 0.5, 1e-12);
    EXPECT_NEAR(*along_line(known, {0.01, 0.3}), 0 + 3 * (0.3 - 0.01) / 0.49, 1e-12);
    // a centre lies on no line, and a point past the last one has no neighbour beyond it
    EXPECT_FALSE(along_line(known, {0.255, 0.255}).has_value());
    EXPECT_FALSE(along_line(known, {2.0, 0.5}).has_value());
}

TEST(WarmStart, SearchRangeKeepsGuessesInsideTheColdBracket) {
    CellTemplate cell = dfrtp();
    ConstraintPoint point = point_of(cell, 0, 0.5e-9);
    SearchLimits limits;
    const double reach = limits.warm_half_width * 15;
    EXPECT_EQ(search_range(point, limits), std::pair(point.fail_end, point.pass_end));

    // a guess of each criterion: the range reaches as far as the widenings go from either
    point.guess = 40 * ps;
    point.second_guess = 52 * ps;
    auto [low, high] = search_range(point, limits);
    EXPECT_NEAR(low, 40 * ps - reach, 1e-18);
    EXPECT_NEAR(high, 52 * ps + reach, 1e-18);

    // a guess near an end of the cold bracket is held inside it
    point.guess = point.fail_end + 10 * ps;
    point.second_guess = point.pass_end - 10 * ps;
    std::tie(low, high) = search_range(point, limits);
    EXPECT_EQ(low, point.fail_end);
    EXPECT_EQ(high, point.pass_end);

    // a search of both criteria with only one guess is cold
    point.second_guess.reset();
    EXPECT_EQ(search_range(point, limits), std::pair(point.fail_end, point.pass_end));
}
