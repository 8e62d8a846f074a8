#include "device/check.h"
#include "measure/grid.h"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
namespace device = ebbage::device;
namespace measure = ebbage::measure;

namespace {

const fs::path root = fs::current_path();

fs::path scratch(const std::string& name)
{
    const fs::path folder = fs::temp_directory_path() / fmt::format("ebbage_limits_{}_{}", getpid(), name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

constexpr double offset = 0.05;

// A stand-in for nfet_01v8 whose |Id| reaches 100 nA * W/L with 0.5 V on its gate, and whose threshold
// moves by its gate offset and by error / offset times that offset again. It reads the offset across the
// gate-offset source, from the NMOS gate node gn of decks/device.sp, which it makes global for the purpose.
// Keep the current linear in Vgs: ngspice reports the current of the device as linearised from the last
// sweep point, and on an exponential curve that puts the threshold some 10 uV off, the size of the margins.
std::string model_library(double error)
{
    return fmt::format(".lib tt\n"
                       ".global gn\n"
                       ".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1\n"
                       "bid d s i = 100n * w / l * (1 + v(g, s) - 0.5 - {:.6f} * (v(gn) - v(g)))\n"
                       ".ends\n"
                       ".endl tt\n",
                       error / offset);
}

// The one row of a check of the stand-in at a 50 mV offset, with the plan's own tolerance.
device::CheckResult check_off_by(double error, const std::string& name)
{
    const fs::path folder = scratch(name);
    std::ofstream(folder / "models.lib.spice") << model_library(error);

    device::CheckPlan plan;
    plan.transistors = {{"sky130_fd_pr__nfet_01v8", 0.42}};
    plan.vds = {0.05};
    plan.temperatures = {25.0};
    plan.offsets = {0.0, offset};
    plan.models = folder / "models.lib.spice";
    plan.output = folder / "devices";
    plan.decks = root / "decks";

    ebbage::spice::RunOptions options;
    options.run_root = folder / "runs";
    options.cache_dir = folder / "cache";
    const auto result = device::run_check(plan, options);

    // a row that could not be built keeps its decks and logs
    if (result.rows.size() == 1 && result.rows.front().error.empty())
        fs::remove_all(folder);
    return result;
}

}

// device check tolerance

TEST(DeviceTolerance, ShiftOffByJustUnderTwoMillivoltsPasses)
{
    ASSERT_DOUBLE_EQ(device::CheckPlan{}.tolerance, 2e-3);
    for (const double error : {1.99e-3, -1.99e-3}) {
        const auto result = check_off_by(error, fmt::format("inside_{:+.0f}uV", error * 1e6));
        ASSERT_EQ(result.rows.size(), 1u);
        const auto& row = result.rows.front();
        ASSERT_TRUE(row.error.empty()) << row.error;
        EXPECT_NEAR(row.thresholds.at(0), 0.5, 1e-7);
        EXPECT_NEAR(row.worst_error, error, 1e-7);
        EXPECT_TRUE(row.pass) << error;
        EXPECT_TRUE(result.passed()) << error;
    }
}

TEST(DeviceTolerance, ShiftOffByJustOverTwoMillivoltsFails)
{
    ASSERT_DOUBLE_EQ(device::CheckPlan{}.tolerance, 2e-3);
    for (const double error : {2.01e-3, -2.01e-3}) {
        const auto result = check_off_by(error, fmt::format("outside_{:+.0f}uV", error * 1e6));
        ASSERT_EQ(result.rows.size(), 1u);
        const auto& row = result.rows.front();
        ASSERT_TRUE(row.error.empty()) << row.error;
        EXPECT_NEAR(row.worst_error, error, 1e-7);
        EXPECT_FALSE(row.pass) << error;
        EXPECT_FALSE(result.passed()) << error;
    }
}

// refinement round cap

namespace {

// A one-axis delay that grows with the square of its load. Each round splits at most one interval,
// and the error at a midpoint is a quarter of the interval squared, so the grid settles only once its
// intervals are 0.5 wide: 17 points from 0 to 8 after 16 rounds, well inside the point cap.
measure::Refinement refine_square(int most_rounds, std::vector<double>* axis = nullptr)
{
    measure::Measure square = [](const std::vector<measure::Request>& requests) {
        std::vector<std::vector<double>> out;
        for (const auto& request : requests)
            out.push_back({1e-12 * request.at.first * request.at.first});
        return out;
    };
    std::vector<measure::Grid> grids{measure::Grid{{0.0, 8.0}, {0.0}, {}, {}}};
    measure::RefineRule rule{0.0, 0.2e-12, 64, most_rounds, false};
    const auto result = measure::refine(grids, square, rule).at(0);
    if (axis)
        *axis = grids[0].axis1;
    return result;
}

}

TEST(RefineRounds, CurveThatNeedsMoreRoundsStopsAtTheCap)
{
    std::vector<double> settled_axis;
    const auto settled = refine_square(64, &settled_axis);
    ASSERT_FALSE(settled.capped);
    ASSERT_EQ(settled.rounds, 16);
    ASSERT_EQ(settled_axis.size(), 17u);

    std::vector<double> three, four;
    const auto capped = refine_square(3, &three);
    EXPECT_TRUE(capped.capped);
    EXPECT_EQ(capped.rounds, 3);
    EXPECT_EQ(three.size(), 2u + 3u);

    const auto higher = refine_square(4, &four);
    EXPECT_TRUE(higher.capped);
    EXPECT_EQ(higher.rounds, 4);
    EXPECT_EQ(four.size(), three.size() + 1);
    EXPECT_GT(higher.points, capped.points);
    EXPECT_GT(higher.checks, capped.checks);
}

TEST(RefineRounds, CapOneShortOfTheRoundsNeededIsReported)
{
    std::vector<double> settled_axis, short_axis, exact_axis;
    const auto settled = refine_square(64, &settled_axis);
    ASSERT_FALSE(settled.capped);
    const int needed = settled.rounds;

    const auto exact = refine_square(needed, &exact_axis);
    EXPECT_FALSE(exact.capped);
    EXPECT_EQ(exact.rounds, needed);
    EXPECT_EQ(exact_axis, settled_axis);

    const auto one_short = refine_square(needed - 1, &short_axis);
    EXPECT_TRUE(one_short.capped);
    EXPECT_EQ(one_short.rounds, needed - 1);
    EXPECT_LT(one_short.checks, settled.checks);

    // the last round only confirmed the grid, so the capped grid is the settled one
    EXPECT_EQ(short_axis, settled_axis);
}
