#include "scenario/plugin.h"

#include <gtest/gtest.h>

#include "support.h"

#include <cstdlib>
#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace scenario = ebbage::scenario;
namespace fs = std::filesystem;

namespace {

using ebbage::netlist::DeviceClass;
using ebbage::testing::expect_error;

using Parameters = std::vector<std::pair<std::string, std::string>>;

const std::string dfrtp = "sky130_fd_sc_hd__dfrtp_1";

const std::string test_law = "dV = k * sum(duty * hours) / 1000 h, k = 0.002 V, k_pmos = 0.005 V; "
                             "a test law for the interface only, not a model of ageing";

// Two powered phases of unequal hours and duty, then an unpowered one. The transitions differ
// from the duties, so a plug-in that reads one for the other gives another value.
scenario::DeviceStress stressed(DeviceClass polarity)
{
    scenario::DeviceStress stress;
    stress.cell = dfrtp;
    stress.device = "X12";
    stress.polarity = polarity;
    stress.w_um = 0.42;
    stress.l_um = 0.15;
    stress.phases = {
        {600.0, 85.0, 1.80, "active", 0.25, 0.10},
        {300.0, 40.0, 1.80, "idle", 0.80, 0.50},
        {100.0, 25.0, 0.0, "off", 0.0, 0.0},
    };
    return stress;
}

// sum(duty * hours) of the phases above is 0.25 * 600 h + 0.80 * 300 h = 390 h
constexpr double nmos_volts = 0.002 * 390.0 / 1000.0;
constexpr double pmos_volts = 0.005 * 390.0 / 1000.0;

// The plug-ins are built into a folder of the build tree, which ctest names in EBBAGE_PLUGINS.
class ShiftPlugin : public ::testing::Test {
protected:
    void SetUp() override
    {
        const char* folder = std::getenv("EBBAGE_PLUGINS");
        ASSERT_TRUE(folder && *folder) << "EBBAGE_PLUGINS is not set; run the tests through ctest, which sets it "
                                          "to the build's plugins folder";
        folder_ = folder;
    }

    scenario::Plugin plugin(const std::string& name, const Parameters& parameters) const
    {
        scenario::Plugin plugin;
        plugin.path = folder_ / (name + ".so");
        plugin.parameters = parameters;
        return plugin;
    }

    std::string file(const std::string& name) const { return (folder_ / (name + ".so")).string(); }

    fs::path folder_;
};

const Parameters both_k = {{"k", "0.002"}, {"k_pmos", "0.005"}};

}

TEST_F(ShiftPlugin, TestLawMatchesHandCalculation)
{
    scenario::ShiftPlugin law(plugin("shift_plugin", both_k));
    EXPECT_EQ(law.path(), folder_ / "shift_plugin.so");
    EXPECT_NEAR(law.shift_volts(stressed(DeviceClass::nmos)), nmos_volts, 1e-12);
    EXPECT_NEAR(nmos_volts, 0.78e-3, 1e-15);
}

TEST_F(ShiftPlugin, LawTextIsKeptFromTheFirstCall)
{
    scenario::ShiftPlugin law(plugin("shift_plugin", both_k));
    EXPECT_TRUE(law.law().empty());
    law.shift_volts(stressed(DeviceClass::nmos));
    EXPECT_EQ(law.law(), test_law);
    law.shift_volts(stressed(DeviceClass::pmos));
    EXPECT_EQ(law.law(), test_law);
}

TEST_F(ShiftPlugin, PolarityReachesThePlugin)
{
    scenario::ShiftPlugin law(plugin("shift_plugin", both_k));
    EXPECT_NEAR(law.shift_volts(stressed(DeviceClass::nmos)), nmos_volts, 1e-12);
    EXPECT_NEAR(law.shift_volts(stressed(DeviceClass::pmos)), pmos_volts, 1e-12);
}

TEST_F(ShiftPlugin, ParametersPassAsWritten)
{
    scenario::ShiftPlugin law(plugin("shift_plugin", {{"unused", "1"}, {"k_pmos", "5e-3"}, {"k", "2e-3"}}));
    EXPECT_NEAR(law.shift_volts(stressed(DeviceClass::pmos)), pmos_volts, 1e-12);
    EXPECT_EQ(law.law(), test_law);

    scenario::ShiftPlugin single(plugin("shift_plugin", {{"k", "0.002"}}));
    EXPECT_NEAR(single.shift_volts(stressed(DeviceClass::pmos)), nmos_volts, 1e-12);
    EXPECT_NE(single.law().find("k = 0.002 V, k_pmos = 0.002 V"), std::string::npos) << single.law();
}

TEST_F(ShiftPlugin, DeviceFieldsReachThePlugin)
{
    Parameters parameters = both_k;
    parameters.emplace_back("expect", dfrtp + " X12 0.42 0.15");
    scenario::ShiftPlugin law(plugin("shift_plugin", parameters));
    EXPECT_NEAR(law.shift_volts(stressed(DeviceClass::nmos)), nmos_volts, 1e-12);

    auto swapped = stressed(DeviceClass::nmos);
    std::swap(swapped.w_um, swapped.l_um);
    expect_error([&] { law.shift_volts(swapped); },
                 {file("shift_plugin"), "returned nan", "W 0.15 um, L 0.42 um", "where expect is"});
}

TEST_F(ShiftPlugin, NegativeAndZeroShiftsAreReturned)
{
    scenario::ShiftPlugin negative(plugin("shift_plugin", {{"k", "-0.002"}}));
    EXPECT_NEAR(negative.shift_volts(stressed(DeviceClass::nmos)), -nmos_volts, 1e-12);

    scenario::ShiftPlugin zero(plugin("shift_plugin", {{"k", "0"}}));
    EXPECT_EQ(zero.shift_volts(stressed(DeviceClass::pmos)), 0.0);
}

TEST_F(ShiftPlugin, MovedPluginStillCalls)
{
    scenario::ShiftPlugin first(plugin("shift_plugin", both_k));
    first.shift_volts(stressed(DeviceClass::nmos));
    scenario::ShiftPlugin moved(std::move(first));
    EXPECT_NEAR(moved.shift_volts(stressed(DeviceClass::pmos)), pmos_volts, 1e-12);
    EXPECT_EQ(moved.law(), test_law);

    scenario::ShiftPlugin other(plugin("shift_plugin", {{"k", "0.001"}}));
    other = std::move(moved);
    EXPECT_NEAR(other.shift_volts(stressed(DeviceClass::nmos)), nmos_volts, 1e-12);
}

TEST_F(ShiftPlugin, MissingFileFails)
{
    expect_error([&] { scenario::ShiftPlugin(plugin("shift_plugin_absent", both_k)); },
                 {file("shift_plugin_absent"), "cannot open the plug-in", "No such file"});
}

TEST_F(ShiftPlugin, MissingEntryPointFails)
{
    expect_error([&] { scenario::ShiftPlugin(plugin("shift_plugin_no_entry", {})); },
                 {file("shift_plugin_no_entry"), "exports no entry point ebbage_shift"});
}

TEST_F(ShiftPlugin, NotANumberFails)
{
    scenario::ShiftPlugin law(plugin("shift_plugin_nan", {}));
    expect_error([&] { law.shift_volts(stressed(DeviceClass::nmos)); },
                 {file("shift_plugin_nan"), "returned nan", "device X12 of " + dfrtp, "where a finite shift is due"});
}

TEST_F(ShiftPlugin, MinusInfinityFails)
{
    scenario::ShiftPlugin law(plugin("shift_plugin_nan", {{"mode", "minus_infinity"}}));
    expect_error([&] { law.shift_volts(stressed(DeviceClass::pmos)); },
                 {file("shift_plugin_nan"), "returned -inf", "device X12 of " + dfrtp});
}

TEST_F(ShiftPlugin, MissingParameterFails)
{
    scenario::ShiftPlugin law(plugin("shift_plugin", {{"k_pmos", "0.005"}}));
    expect_error([&] { law.shift_volts(stressed(DeviceClass::nmos)); },
                 {file("shift_plugin"), "returned nan", "device X12 of " + dfrtp, "k is missing or not a number"});

    scenario::ShiftPlugin unreadable(plugin("shift_plugin", {{"k", "2 mV"}}));
    expect_error([&] { unreadable.shift_volts(stressed(DeviceClass::nmos)); },
                 {"returned nan", "k is missing or not a number"});
}

TEST_F(ShiftPlugin, EmptyLawFails)
{
    scenario::ShiftPlugin law(plugin("shift_plugin_empty_law", {}));
    expect_error([&] { law.shift_volts(stressed(DeviceClass::nmos)); },
                 {file("shift_plugin_empty_law"), "gave an empty law text", "device X12 of " + dfrtp});
    EXPECT_TRUE(law.law().empty());
}

TEST_F(ShiftPlugin, BlankLawFails)
{
    scenario::ShiftPlugin law(plugin("shift_plugin_empty_law", {{"mode", "blank"}}));
    expect_error([&] { law.shift_volts(stressed(DeviceClass::nmos)); },
                 {file("shift_plugin_empty_law"), "gave a blank law text"});
}

TEST_F(ShiftPlugin, NullLawFails)
{
    scenario::ShiftPlugin law(plugin("shift_plugin_empty_law", {{"mode", "null"}}));
    expect_error([&] { law.shift_volts(stressed(DeviceClass::nmos)); },
                 {file("shift_plugin_empty_law"), "gave no law text"});
}

TEST_F(ShiftPlugin, ChangedLawFails)
{
    scenario::ShiftPlugin law(plugin("shift_plugin_empty_law", {{"mode", "per_device"}}));
    auto first = stressed(DeviceClass::nmos);
    EXPECT_NEAR(law.shift_volts(first), 0.001, 1e-15);

    auto second = first;
    second.device = "X13";
    expect_error([&] { law.shift_volts(second); },
                 {file("shift_plugin_empty_law"), "changed its law text for device X13", "dV = 1 mV for X12",
                  "dV = 1 mV for X13"});
    EXPECT_NE(law.law().find("for X12"), std::string::npos) << law.law();
}

TEST_F(ShiftPlugin, LawTextThatIsNotUtf8Fails)
{
    scenario::ShiftPlugin law(plugin("shift_plugin_latin1_law", {}));
    expect_error([&] { law.shift_volts(stressed(DeviceClass::nmos)); },
                 {file("shift_plugin_latin1_law"), "law text for device X12 of " + dfrtp, "not UTF-8", "byte 0xB5",
                  "offset 19"});
    EXPECT_TRUE(law.law().empty());
}

TEST_F(ShiftPlugin, ShiftFarOutsideTheLimitsFails)
{
    scenario::ShiftPlugin negative(plugin("shift_plugin_constant", {{"volts", "-0.5"}}));
    expect_error([&] { negative.shift_volts(stressed(DeviceClass::nmos)); },
                 {file("shift_plugin_constant"), "returned -0.5 V for device X12 of " + dfrtp,
                  "below -0.1 V, the lowest shift"});
    scenario::ShiftPlugin huge(plugin("shift_plugin_constant", {{"volts", "1e6"}}));
    expect_error([&] { huge.shift_volts(stressed(DeviceClass::pmos)); },
                 {file("shift_plugin_constant"), "returned 1000000 V", "above 0.1 V, the highest shift"});
}

TEST_F(ShiftPlugin, ShiftLimits)
{
    for (const std::string volts : {"-0.1", "0.1"}) {
        scenario::ShiftPlugin law(plugin("shift_plugin_constant", {{"volts", volts}}));
        EXPECT_EQ(law.shift_volts(stressed(DeviceClass::nmos)), std::stod(volts));
    }
    scenario::ShiftPlugin below(plugin("shift_plugin_constant", {{"volts", "-0.1001"}}));
    expect_error([&] { below.shift_volts(stressed(DeviceClass::nmos)); }, {"returned -0.1001 V", "below -0.1 V"});
    scenario::ShiftPlugin above(plugin("shift_plugin_constant", {{"volts", "0.1001"}}));
    expect_error([&] { above.shift_volts(stressed(DeviceClass::nmos)); }, {"returned 0.1001 V", "above 0.1 V"});
}
