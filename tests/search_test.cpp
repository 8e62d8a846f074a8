#include "measure/cell.h"
#include "measure/constraint.h"
#include "measure/delay.h"
#include "measure/grid.h"
#include "measure/stimulus.h"
#include "spice/deck.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>

using namespace ebbage;
using namespace ebbage::measure;

namespace {

const std::filesystem::path root = std::filesystem::current_path();

CellTemplate dfrtp() { return read_cell_template(root / "cells" / "sky130_fd_sc_hd__dfrtp_1.toml"); }

ConstraintPoint setup_point(const CellTemplate& cell) {
    ConstraintPoint point;
    point.key = "setup";
    point.constraint = &cell.constraints.at(0);
    point.entry = &cell.constraints.at(0).cases.at(0);
    point.related_slew = 0.5e-9;
    point.constrained_slew = 0.5e-9;
    size_bracket(point, 0.35e-9);
    return point;
}

spice::PointResult passing_result(int transients) {
    spice::PointResult result;
    result.key = "setup";
    result.ok = true;
    result.pass = true;
    result.transients = transients;
    result.values = {{"first", 40e-12}, {"second", 52e-12}, {"dref", 180e-12}, {"limited", 0}, {"both", 1}};
    return result;
}

std::filesystem::path write_case(const std::string& name, const std::string& text) {
    auto path = std::filesystem::temp_directory_path() / ("ebbage_" + name + ".toml");
    std::ofstream(path) << text;
    return path;
}

}

TEST(Search, StepsFollowTheBracket) {
    EXPECT_EQ(bisection_steps(32e-12, 0.5e-12), 6);
    EXPECT_EQ(bisection_steps(33e-12, 0.5e-12), 7);
    EXPECT_EQ(bisection_steps(0.4e-12, 0.5e-12), 1);
    EXPECT_THROW(bisection_steps(0.0, 0.5e-12), std::invalid_argument);
    EXPECT_THROW(bisection_steps(-1e-12, 0.5e-12), std::invalid_argument);
}

TEST(Search, StepCountJustPastItsLimitFails) {
    CellTemplate cell = dfrtp();
    ConstraintPoint point = setup_point(cell);
    SearchLimits limits;
    int limit = trial_limit(point, limits);
    EXPECT_NO_THROW(read_constraint(point, passing_result(limit), limits));
    EXPECT_THROW(read_constraint(point, passing_result(limit + 1), limits), std::runtime_error);
}

TEST(Search, BracketThatDoesNotHoldFails) {
    CellTemplate cell = dfrtp();
    ConstraintPoint point = setup_point(cell);
    SearchLimits limits;
    for (double code : {1.0, 2.0, 3.0, 4.0}) {
        spice::PointResult result;
        result.ok = true;
        result.pass = false;
        result.values = {{"code", code}};
        EXPECT_THROW(read_constraint(point, result, limits), std::runtime_error) << code;
    }
    spice::PointResult broken = passing_result(10);
    broken.ok = false;
    broken.error = "garbled line";
    EXPECT_THROW(read_constraint(point, broken, limits), std::runtime_error);
    spice::PointResult missing = passing_result(10);
    missing.values.erase("second");
    EXPECT_THROW(read_constraint(point, missing, limits), std::runtime_error);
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
    EXPECT_DOUBLE_EQ(read_constraint(point, result, limits).value, 52e-12);
    std::swap(result.values["first"], result.values["second"]);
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

TEST(Search, MidpointCheckKeepsTheSecondCriterionOnly) {
    CellTemplate cell = dfrtp();
    ConstraintPoint point = setup_point(cell);
    point.both = false;
    SearchLimits limits;
    auto result = passing_result(10);
    result.values["both"] = 0;
    ConstraintValue value = read_constraint(point, result, limits);
    EXPECT_DOUBLE_EQ(value.value, 52e-12);
    EXPECT_TRUE(std::isnan(value.pass_fail));
    result.values["both"] = 1;
    EXPECT_THROW(read_constraint(point, result, limits), std::runtime_error);
}

TEST(Search, ColdBracketScalesWithSlewAndDelay) {
    CellTemplate cell = dfrtp();
    ConstraintPoint point = setup_point(cell);
    double span = 2 * ramp_of(0.5e-9) + 2 * 0.35e-9;
    EXPECT_NEAR(point.fail_end, -span, 1e-15);
    EXPECT_NEAR(point.pass_end, span, 1e-15);

    ConstraintPoint pulse;
    pulse.constraint = &cell.constraints.at(4);
    pulse.entry = &cell.constraints.at(4).cases.at(0);
    pulse.related_slew = pulse.constrained_slew = 1.5e-9;
    size_bracket(pulse, 0.35e-9);
    EXPECT_GT(pulse.fail_end, ramp_of(1.5e-9));
    EXPECT_LT(pulse.fail_end, ramp_of(1.5e-9) + 1e-12);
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
    Layout layout = lay_out(hold, conditions, 0.5e-9, 1.5e-9, -3e-9, 3e-9);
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
    Layout layout = lay_out(recovery, conditions, 0.01e-9, 1.5e-9, -2e-9, 2e-9);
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
