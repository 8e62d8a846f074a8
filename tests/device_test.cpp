#include "device/check.h"
#include "device/threshold.h"
#include "netlist/netlist.h"
#include "spice/deck.h"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "support.h"

#include <unistd.h>

#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <limits>
#include <regex>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;
namespace device = ebbage::device;
namespace netlist = ebbage::netlist;
namespace spice = ebbage::spice;

namespace {

using ebbage::testing::expect_error;
using ebbage::testing::fixture;

const fs::path root = fs::current_path();

fs::path pdk_root()
{
    const char* value = std::getenv("PDK_ROOT");
    if (!value || !*value) {
        throw std::runtime_error("PDK_ROOT is not set; the device tests need the kit");
    }
    return value;
}

fs::path models()
{
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice";
}

fs::path scratch(const std::string& name)
{
    const fs::path folder = fs::temp_directory_path() / fmt::format("ebbage_device_{}_{}", getpid(), name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}


// W 0.42 and L 0.15 put the threshold current at 100 nA * 0.42 / 0.15 = 280 nA.
constexpr double w = 0.42;
constexpr double l = 0.15;
constexpr double target = 2.8e-7;

// |Id| = 280 nA * 10^((|Vgs| - vt) / 0.08), a subthreshold slope of 80 mV a decade, sampled from 0
// in 1 mV steps towards the sign of vt.
device::Sweep exponential(double vt, int points, double first = 0.0)
{
    const double sign = vt < 0 ? -1.0 : 1.0;
    device::Sweep sweep;
    for (int i = 0; i < points; ++i) {
        const double vgs = first + sign * i * 1e-3;
        sweep.vgs.push_back(vgs);
        sweep.current.push_back(-sign * target * std::pow(10.0, (std::fabs(vgs) - std::fabs(vt)) / 0.08));
    }
    return sweep;
}

}

// threshold current

TEST(Threshold, CurrentIs100nATimesWOverL)
{
    EXPECT_DOUBLE_EQ(device::threshold_current(w, l), target);
    EXPECT_DOUBLE_EQ(device::threshold_current(1.0, 0.15), 1e-7 / 0.15);
    expect_error([] { device::threshold_current(0.0, l); }, {"W 0 ", "above zero"});
    expect_error([] { device::threshold_current(w, -0.15); }, {"L -0.15", "above zero"});
}

// crossing

TEST(Threshold, ExponentialCurveCrossesAtItsKnownVoltage)
{
    // Around the crossing, |Id(0.412)| = 280 nA * 10^(-0.3/80) and |Id(0.413)| = 280 nA * 10^(0.7/80).
    // In log|Id| the crossing lies 0.3 of the way from 0.412 V to 0.413 V, at 0.4123 V.
    EXPECT_NEAR(device::threshold(exponential(0.4123, 801), w, l), 0.4123, 1e-9);
}

TEST(Threshold, PfetSweepRunsDownwards)
{
    EXPECT_NEAR(device::threshold(exponential(-0.6871, 1801), w, l), -0.6871, 1e-9);
}

TEST(Threshold, InterpolatesLogCurrentNotCurrent)
{
    // log10(280 / 100) / log10(1000 / 100) = 0.44716 of the 1 mV step, where a straight line in Id
    // would give 180 / 900 = 0.2 of it.
    const device::Sweep sweep{{0.5, 0.501}, {1e-7, 1e-6}};
    EXPECT_NEAR(device::threshold(sweep, w, l), 0.5 + std::log10(2.8) * 1e-3, 1e-12);
    EXPECT_NEAR(device::threshold(sweep, w, l), 0.500447158, 1e-9);
}

TEST(Threshold, TakesTheFirstCrossing)
{
    const device::Sweep late{{0.0, 0.001, 0.002, 0.003, 0.004}, {1e-7, 2e-7, 1e-7, 1e-7, 4e-7}};
    const device::Sweep early{{0.0, 0.001, 0.002, 0.003, 0.004}, {1e-7, 4e-7, 1e-7, 2e-7, 1e-7}};
    EXPECT_GT(device::threshold(late, w, l), 0.003);
    EXPECT_LT(device::threshold(early, w, l), 0.001);
}

TEST(Threshold, CrossingAtEitherEndIsFound)
{
    const device::Sweep at_first{{0.3, 0.301, 0.302}, {target, 3e-7, 4e-7}};
    EXPECT_DOUBLE_EQ(device::threshold(at_first, w, l), 0.3);
    const device::Sweep at_last{{0.3, 0.301, 0.302}, {1e-7, 2e-7, target}};
    EXPECT_DOUBLE_EQ(device::threshold(at_last, w, l), 0.302);
}

TEST(Threshold, CrossingJustBeforeTheFirstPointFails)
{
    // the curve crosses 0.1 mV before the sweep starts at 0.3 V
    expect_error([] { device::threshold(exponential(0.2999, 301, 0.3), w, l); }, {"first point", "0.3"});
}

TEST(Threshold, CrossingJustAfterTheLastPointFails)
{
    // the last point is 0.3 V, 0.1 mV short of the crossing
    expect_error([] { device::threshold(exponential(0.3001, 301), w, l); }, {"never reaches", "0.3"});
}

TEST(Threshold, CurrentThatNeverArrivesFails)
{
    device::Sweep flat = exponential(0.4, 1801);
    for (auto& current : flat.current) {
        current = 1e-12;
    }
    expect_error([&] { device::threshold(flat, w, l); }, {"never reaches 2.8e-07 A"});
}

TEST(Threshold, UnevenSweepFails)
{
    device::Sweep close = exponential(0.4123, 801);
    close.vgs[300] += 0.9e-6;
    for (std::size_t i = 301; i < close.vgs.size(); ++i) {
        close.vgs[i] += 0.9e-6;
    }
    EXPECT_NEAR(device::threshold(close, w, l), 0.4123 + 0.9e-6, 2e-7);

    device::Sweep uneven = exponential(0.4123, 801);
    for (std::size_t i = 300; i < uneven.vgs.size(); ++i) {
        uneven.vgs[i] += 1.1e-6;
    }
    expect_error([&] { device::threshold(uneven, w, l); }, {"point 300", "not 1 mV"});

    device::Sweep coarse{{0.0, 0.002, 0.004}, {1e-9, 1e-6, 1e-5}};
    expect_error([&] { device::threshold(coarse, w, l); }, {"not 1 mV"});
}

TEST(Threshold, SweepThatTurnsBackFails)
{
    device::Sweep back = exponential(0.4123, 801);
    back.vgs[200] = back.vgs[198];
    expect_error([&] { device::threshold(back, w, l); }, {"not monotonic", "point 200"});

    device::Sweep still = exponential(0.4123, 801);
    still.vgs[1] = still.vgs[0];
    expect_error([&] { device::threshold(still, w, l); }, {"not monotonic", "point 1"});
}

TEST(Threshold, ShortOrMismatchedSweepFails)
{
    expect_error([] { device::threshold(device::Sweep{{0.3}, {target}}, w, l); }, {"1 points"});
    expect_error([] { device::threshold(device::Sweep{}, w, l); }, {"0 points"});
    expect_error([] { device::threshold(device::Sweep{{0.3, 0.301}, {1e-7}}, w, l); }, {"2 Vgs values", "1 currents"});
}

TEST(Threshold, ValueThatIsNotFiniteFails)
{
    device::Sweep nan = exponential(0.4123, 801);
    nan.current[100] = std::numeric_limits<double>::quiet_NaN();
    expect_error([&] { device::threshold(nan, w, l); }, {"point 100", "not finite"});

    device::Sweep infinite = exponential(0.4123, 801);
    infinite.vgs[700] = std::numeric_limits<double>::infinity();
    expect_error([&] { device::threshold(infinite, w, l); }, {"point 700", "not finite"});
}

// sweep files

TEST(SweepFile, ReadsWhatItWasWritten)
{
    const fs::path file = scratch("read") / "sweep.dat";
    const device::Sweep written = exponential(0.4123, 801);
    {
        std::ofstream out(file);
        for (std::size_t i = 0; i < written.vgs.size(); ++i) {
            out << fmt::format(" {:.8e} {:.8e} \n", written.vgs[i], written.current[i]);
        }
    }
    const device::Sweep read = device::read_sweep(file);
    ASSERT_EQ(read.vgs.size(), 801u);
    EXPECT_NEAR(read.vgs[412], 0.412, 1e-12);
    EXPECT_NEAR(device::threshold(read, w, l), 0.4123, 1e-6);
}

TEST(SweepFile, GarbledLineFails)
{
    const fs::path file = root / "tests/cases/device_garbled_sweep.dat";
    expect_error([&] { device::read_sweep(file); }, {"device_garbled_sweep.dat", "line 4"});
}

TEST(SweepFile, ThirdColumnMissingOrEmptyFileFails)
{
    const fs::path folder = scratch("bad");
    std::ofstream(folder / "three.dat") << "0 1e-12\n0.001 1e-12 5\n";
    expect_error([&] { device::read_sweep(folder / "three.dat"); }, {"three.dat", "line 2"});
    std::ofstream(folder / "one.dat") << "0 1e-12\n0.001\n";
    expect_error([&] { device::read_sweep(folder / "one.dat"); }, {"one.dat", "line 2"});
    std::ofstream(folder / "nan.dat") << "0 1e-12\n0.001 nan\n";
    expect_error([&] { device::read_sweep(folder / "nan.dat"); }, {"nan.dat", "line 2"});
    std::ofstream(folder / "empty.dat") << "\n";
    expect_error([&] { device::read_sweep(folder / "empty.dat"); }, {"empty.dat", "no sweep points"});
    expect_error([&] { device::read_sweep(folder / "missing.dat"); }, {"cannot read", "missing.dat"});
}

// shift errors

TEST(ShiftError, LargestInSizeWinsInEitherOrder)
{
    const std::vector<double> offsets{0.0, 0.025, 0.05};
    EXPECT_NEAR(device::worst_shift_error(netlist::DeviceClass::nmos, {0.7, 0.726, 0.747}, offsets), -0.003, 1e-12);
    EXPECT_NEAR(device::worst_shift_error(netlist::DeviceClass::nmos, {0.7, 0.722, 0.751}, offsets), -0.003, 1e-12);
    EXPECT_NEAR(device::worst_shift_error(netlist::DeviceClass::nmos, {0.7, 0.728, 0.749}, offsets), 0.003, 1e-12);
}

TEST(ShiftError, PfetThresholdMovesDownwards)
{
    const std::vector<double> offsets{0.0, 0.025, 0.05};
    EXPECT_NEAR(device::worst_shift_error(netlist::DeviceClass::pmos, {-0.7, -0.725, -0.75}, offsets), 0.0, 1e-12);
    EXPECT_NEAR(device::worst_shift_error(netlist::DeviceClass::pmos, {-0.7, -0.675, -0.65}, offsets), -0.1, 1e-12);
    EXPECT_NEAR(device::worst_shift_error(netlist::DeviceClass::nmos, {-0.7, -0.725, -0.75}, offsets), -0.1, 1e-12);
    expect_error([&] { device::worst_shift_error(netlist::DeviceClass::nmos, {0.7, 0.725}, offsets); },
                 {"2 thresholds for 3 offsets"});
}

// widths of the characterised cells

TEST(Transistors, WidthsOfDfrtp1)
{
    const std::string cell = "sky130_fd_sc_hd__dfrtp_1";
    const auto kit = netlist::read_subckt(root / "tests/fixtures" / (cell + ".kit.spice"), cell);
    const auto extracted = netlist::read_subckt(root / "tests/fixtures" / (cell + ".extracted.spice"), cell);
    for (const auto* subckt : {&kit, &extracted}) {
        const auto transistors = device::transistors_of({*subckt});
        std::vector<std::string> seen;
        for (const auto& t : transistors) {
            seen.push_back(fmt::format("{} {:g}", t.model, t.w));
        }
        const std::vector<std::string> expected = {
            "sky130_fd_pr__nfet_01v8 0.42",     "sky130_fd_pr__nfet_01v8 0.64",     "sky130_fd_pr__nfet_01v8 0.65",
            "sky130_fd_pr__special_nfet_01v8 0.36", "sky130_fd_pr__pfet_01v8 0.42", "sky130_fd_pr__pfet_01v8_hvt 0.42",
            "sky130_fd_pr__pfet_01v8_hvt 0.64", "sky130_fd_pr__pfet_01v8_hvt 0.84", "sky130_fd_pr__pfet_01v8_hvt 1"};
        EXPECT_EQ(seen, expected);
    }
}

TEST(Transistors, ModelOutsideTheCheckFails)
{
    const auto lvt = netlist::parse_subckt(
        ".subckt cell A Y\nX1 Y A 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n.ends\n", "cell");
    expect_error([&] { device::transistors_of({lvt}); }, {"cell", "X1", "sky130_fd_pr__nfet_01v8_lvt"});
}

TEST(Transistors, TemperaturesOutsideTheModelsAreExtrapolated)
{
    EXPECT_FALSE(device::extrapolated(-40.0));
    EXPECT_FALSE(device::extrapolated(125.0));
    EXPECT_TRUE(device::extrapolated(-40.5));
    EXPECT_TRUE(device::extrapolated(125.5));
    EXPECT_TRUE(device::extrapolated(150.0));
}

// ngspice runs

namespace {

device::CheckPlan one_nfet(const fs::path& folder)
{
    device::CheckPlan plan;
    plan.transistors = {{"sky130_fd_pr__nfet_01v8", 0.42}};
    plan.vds = {0.05};
    plan.temperatures = {25.0};
    plan.offsets = {0.0, 0.05};
    plan.models = models();
    plan.output = folder / "devices";
    plan.decks = root / "decks";
    return plan;
}

spice::RunOptions run_options(const fs::path& folder)
{
    spice::RunOptions options;
    options.run_root = folder / "runs";
    options.spiceinit = pdk_root() / "sky130A/libs.tech/combined/spinit";
    options.jobs = 1;
    return options;
}

// Runs the hand-written deck and returns the value of its 'vt' measure.
double direct_threshold(const fs::path& folder)
{
    fs::copy_file(pdk_root() / "sky130A/libs.tech/combined/spinit", folder / ".spiceinit");
    std::ofstream(folder / "direct.sp") << spice::render(
        spice::read_template(root / "tests/cases/device_nfet_threshold.sp"), {{"models", models().string()}});
    const std::string command = "cd '" + folder.string() + "' && OMP_NUM_THREADS=1 ngspice -b direct.sp 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) {
        throw std::runtime_error("cannot run ngspice");
    }
    std::array<char, 1024> buffer;
    std::string errors;
    double vt = std::numeric_limits<double>::quiet_NaN();
    static const std::regex measure(R"(^\s*vt\s*=\s*([-+0-9.eE]+))");
    while (fgets(buffer.data(), buffer.size(), pipe)) {
        const std::string line = buffer.data();
        std::smatch match;
        if (std::regex_search(line, match, measure)) {
            vt = std::stod(match[1]);
        }
        if (line.find("rror") != std::string::npos) {
            errors += line;
        }
    }
    if (pclose(pipe) != 0 || !errors.empty() || std::isnan(vt)) {
        throw std::runtime_error("hand-written deck failed: " + errors);
    }
    return vt;
}

}

TEST(DeviceCheck, ThresholdAgreesWithAHandWrittenDeck)
{
    const fs::path folder = scratch("direct");
    const auto plan = one_nfet(folder);
    const auto result = device::run_check(plan, run_options(folder));
    ASSERT_EQ(result.rows.size(), 1u);
    const auto& row = result.rows.front();
    ASSERT_TRUE(row.error.empty()) << row.error;
    ASSERT_EQ(row.thresholds.size(), 2u);

    const double direct = direct_threshold(folder);
    EXPECT_NEAR(row.thresholds[0], direct, 1e-3);
    EXPECT_GT(direct, 0.3);
    EXPECT_LT(direct, 1.0);

    // the 50 mV offset reaches the device through alter on its series gate source
    EXPECT_NEAR(row.thresholds[1] - row.thresholds[0], 0.05, 2e-3);
    EXPECT_TRUE(row.pass);
    EXPECT_TRUE(result.passed());
    EXPECT_EQ(result.sessions, 1);
    EXPECT_TRUE(fs::exists(plan.output / "sky130_fd_pr__nfet_01v8_w0.42_vds0.05_t25_offset50mV.dat"));
}

TEST(DeviceCheck, WrongCornerFailsEveryRow)
{
    const fs::path folder = scratch("nokit");
    auto plan = one_nfet(folder);
    plan.process = "nokit";
    const auto result = device::run_check(plan, run_options(folder));
    ASSERT_EQ(result.rows.size(), 1u);
    EXPECT_FALSE(result.rows.front().pass);
    EXPECT_NE(result.rows.front().error.find("failed"), std::string::npos) << result.rows.front().error;
    EXPECT_FALSE(result.passed());
}

TEST(DeviceCheck, MissingModelsOrBadPlanFails)
{
    const fs::path folder = scratch("plan");
    auto plan = one_nfet(folder);
    plan.models = folder / "nokit.lib.spice";
    expect_error([&] { device::run_check(plan, run_options(folder)); }, {"nokit.lib.spice", "missing"});

    plan = one_nfet(folder);
    plan.offsets = {0.025, 0.05};
    expect_error([&] { device::run_check(plan, run_options(folder)); }, {"must be 0", "0.025"});

    plan = one_nfet(folder);
    plan.vds = {1.9};
    expect_error([&] { device::run_check(plan, run_options(folder)); }, {"|Vds| 1.9 V", "supply"});
}
