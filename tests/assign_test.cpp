#include "netlist/trace.h"
#include "scenario/assign.h"

#include <gtest/gtest.h>

#include "support.h"

#include <cstdlib>
#include <filesystem>
#include <map>

namespace fs = std::filesystem;
namespace netlist = ebbage::netlist;
namespace scenario = ebbage::scenario;
using ebbage::testing::expect_error;

namespace {

const std::string dfrtp = "sky130_fd_sc_hd__dfrtp_1";
const std::string dlclkp = "sky130_fd_sc_hd__dlclkp_1";

netlist::Subckt kit_cell(const std::string& cell) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        throw std::runtime_error("PDK_ROOT is not set");
    return netlist::read_subckt(fs::path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", cell);
}

scenario::Scenario read_case(const std::string& name) {
    const std::map<std::string, std::vector<std::string>> pins = {{dfrtp, {"CLK", "D", "RESET_B", "Q"}},
                                                                  {dlclkp, {"CLK", "GATE", "GCLK"}}};
    return scenario::read(fs::path("tests") / "cases" / name, pins);
}

const scenario::DeviceDuty& device(const scenario::Assignment& assignment, const std::string& name) {
    for (const auto& duty : assignment.devices)
        if (duty.device == name)
            return duty;
    throw std::runtime_error("no device " + name);
}

}

TEST(Trace, DfrtpGatesFollowTheirPinsAndTheLoopsAreStored) {
    const auto kit = kit_cell(dfrtp);
    const netlist::SwitchModel model(kit);
    const auto signals = netlist::trace_signals(model, kit);
    EXPECT_EQ(signals.at("CLK"), "CLK");
    EXPECT_EQ(signals.at("a_27_47"), "!CLK");
    EXPECT_EQ(signals.at("a_193_47"), "CLK");
    EXPECT_EQ(signals.count("a_448_47"), 0u);
    for (const auto* net : {"a_543_47", "a_761_289", "a_1108_47", "a_1283_21"})
        EXPECT_EQ(signals.at(net), "stored") << net;
}

TEST(Trace, DlclkpClockGateIsAStageOfTwoInputs) {
    const auto kit = kit_cell(dlclkp);
    const netlist::SwitchModel model(kit);
    const auto signals = netlist::trace_signals(model, kit);
    EXPECT_EQ(signals.at("a_957_369"), "!(CLK & a_642_307)");
    EXPECT_EQ(signals.at("a_27_47"), "!CLK");
    EXPECT_EQ(signals.at("a_476_413"), "stored");
}

TEST(Trace, SettleRefusesANodeThatReachesBothRails) {
    auto kit = netlist::parse_subckt(".subckt fight A B VGND VNB VPB VPWR Y\n"
                                     "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                                     "X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                                     ".ends\n",
                                     "fight");
    const netlist::SwitchModel model(kit);
    EXPECT_EQ(model.settle(0b00, 0), 1u);
    EXPECT_EQ(model.settle(0b11, 1), 0u);
    EXPECT_EQ(model.settle(0b01, 1), 1u);
    EXPECT_EQ(model.settle(0b01, 0), 0u);
    expect_error([&] { model.settle(0b10, 0); }, {"fight", "Y reach both rails"});
}

// dlclkp_1 latches GATE while CLK is low and holds it while CLK is high. With CLK at 0.5 and GATE
// at 0.3, the latch node a_476_413 (GATE inverted) is high 0.7 of the time and a_642_307 0.3, and
// a_957_369 = !(CLK & a_642_307) is low only when both are high, 0.5 * 0.3 = 0.15 of the time.
TEST(Duty, LatchedGateOfDlclkpByHand) {
    const auto stress = scenario::gate_stress(read_case("duty_latch.xml"), "", kit_cell(dlclkp), {"CLK"});
    EXPECT_NEAR(stress.at("a_476_413")[0].high, 0.7, 1e-9);
    EXPECT_NEAR(stress.at("a_642_307")[0].high, 0.3, 1e-9);
    EXPECT_NEAR(stress.at("a_957_369")[0].high, 0.85, 1e-9);
    EXPECT_NEAR(stress.at("CLK")[0].high, 0.5, 1e-9);
    EXPECT_NEAR(stress.at("CLK")[0].transitions, 1.0, 1e-9);
    EXPECT_NEAR(stress.at("GATE")[0].transitions, 0.2, 1e-9);
}

// With GATE at 0.5 as well, both latch nodes sit at 0.5 while GCLK's stage a_957_369 is low only
// when CLK and the latched GATE are both high, a quarter of the time.
TEST(Duty, LatchedGateOfDlclkpAtHalf) {
    auto mission = read_case("duty_latch.xml");
    mission.pins[1].activity = {0.5, 0.2};
    const auto stress = scenario::gate_stress(mission, "", kit_cell(dlclkp), {"CLK"});
    EXPECT_NEAR(stress.at("a_476_413")[0].high, 0.5, 1e-9);
    EXPECT_NEAR(stress.at("a_642_307")[0].high, 0.5, 1e-9);
    EXPECT_NEAR(stress.at("a_957_369")[0].high, 0.75, 1e-9);
}

// With the clock stopped low, the master node a_761_289 (D) follows D at 0.3, while the slave
// a_1108_47 holds what it stored while the clock ran, D at 0.8. D is frozen while the clock is
// stopped, so each register holds a_761_289 either high or low for the whole phase.
TEST(Duty, ClockStoppedMasterFollowsDAndSlaveHolds) {
    const auto stress = scenario::gate_stress(read_case("duty_clock_stopped.xml"), "", kit_cell(dfrtp), {"CLK"});
    EXPECT_NEAR(stress.at("a_761_289")[0].high, 0.8, 1e-9);
    EXPECT_NEAR(stress.at("a_761_289")[1].high, 0.3, 1e-9);
    EXPECT_NEAR(stress.at("a_1108_47")[0].high, 0.8, 1e-9);
    EXPECT_NEAR(stress.at("a_1108_47")[1].high, 0.8, 1e-9);
    EXPECT_NEAR(stress.at("a_27_47")[1].high, 1.0, 1e-9);
    EXPECT_NEAR(stress.at("a_1108_47")[1].transitions, 0.0, 1e-12);
    EXPECT_NEAR(stress.at("a_761_289")[1].least, 0.0, 1e-9);
    EXPECT_NEAR(stress.at("a_761_289")[1].most, 1.0, 1e-9);
    EXPECT_NEAR(stress.at("a_761_289")[0].least, 0.8, 1e-9);
    EXPECT_NEAR(stress.at("a_761_289")[0].most, 0.8, 1e-9);
}

// Stopped high, the clock leaves the master closed on D as it was at the last low half period and
// the slave open to it, so both hold 0.8 while D goes on changing at 0.3.
TEST(Duty, ClockStoppedHighHoldsTheLastData) {
    const auto stress = scenario::gate_stress(read_case("duty_clock_stopped_high.xml"), "", kit_cell(dfrtp), {"CLK"});
    EXPECT_NEAR(stress.at("a_761_289")[1].high, 0.8, 1e-9);
    EXPECT_NEAR(stress.at("a_1108_47")[1].high, 0.8, 1e-9);
    EXPECT_NEAR(stress.at("D")[1].high, 0.3, 1e-9);
}

// A clock that pulses once in about 2000 half periods still refreshes the slave with D at 0.3,
// which a walk of a few thousand steps would not reach.
TEST(Duty, ARareClockSettlesOnItsData) {
    const auto stress = scenario::gate_stress(read_case("duty_rare_clock.xml"), "", kit_cell(dfrtp), {"CLK"});
    EXPECT_NEAR(stress.at("a_1108_47")[1].high, 0.3, 1e-6);
}

TEST(Duty, ANodeThatNoStateSetsFails) {
    expect_error([] { scenario::gate_stress(read_case("duty_clock_never_runs.xml"), "", kit_cell(dfrtp), {"CLK"}); },
                 {"duty_clock_never_runs.xml", "no state of the mission before it sets the net", "phase 1 (active)"});
}

// The supply going off loses the slave's value, and the stopped clock after it never stores one.
TEST(Duty, StoredLevelsDoNotOutliveAnOffPhase) {
    expect_error([] { scenario::gate_stress(read_case("duty_after_off.xml"), "", kit_cell(dfrtp), {"CLK"}); },
                 {"no state of the mission before it sets the net", "phase 3 (idle)"});
}

// The NMOS X27 is gated by a_761_289, high 0.8 of 3000 h and 0.8 of the final hour in the active
// state. While idle, D is frozen at 0.3, so a_761_289 is high for the whole 1000 h in some
// registers and low in the others, and both X27 and the PMOS X24 on the same net take the
// register that stresses them.
TEST(Duty, StressIsWeightedByHours) {
    auto mission = read_case("duty_clock_stopped.xml");
    mission.shifts.clear();
    mission.shifts.push_back({dfrtp, "", netlist::DeviceClass::nmos, "", 5.0, 0});
    mission.shifts.push_back({dfrtp, "", netlist::DeviceClass::pmos, "", 20.0, 0});
    const auto assignment = scenario::assign(mission, "", kit_cell(dfrtp), {"CLK"});
    EXPECT_NEAR(device(assignment, "X27").stress, (0.8 * 3000 + 1.0 * 1000 + 0.8 * 1) / 4001, 1e-9);
    EXPECT_NEAR(device(assignment, "X24").stress, (0.2 * 3000 + 1.0 * 1000 + 0.2 * 1) / 4001, 1e-9);
    EXPECT_EQ(device(assignment, "X27").duty.size(), 3u);
    EXPECT_EQ(device(assignment, "X24").signal, "stored");
}

TEST(Shift, GivenShiftsByDeviceSignalAndPolarity) {
    auto mission = read_case("duty_clock_stopped.xml");
    mission.shifts.push_back({dfrtp, "", netlist::DeviceClass::nmos, "", 6.0, 0});
    const auto assignment = scenario::assign(mission, "", kit_cell(dfrtp), {"CLK"});
    EXPECT_DOUBLE_EQ(device(assignment, "X27").shift_mv, 3.0);
    EXPECT_DOUBLE_EQ(device(assignment, "X16").shift_mv, 9.0);
    EXPECT_EQ(device(assignment, "X16").signal, "!CLK");
    EXPECT_DOUBLE_EQ(device(assignment, "X17").shift_mv, 6.0);
    EXPECT_DOUBLE_EQ(device(assignment, "X18").shift_mv, 20.0);
    EXPECT_EQ(scenario::shifts_in_volts(assignment).at("X18"), 0.020);
    EXPECT_NE(assignment.source.find("duty_clock_stopped.xml"), std::string::npos);
}

TEST(Shift, ADeviceThatNoGivenShiftReachesFails) {
    expect_error([] { scenario::assign(read_case("duty_clock_stopped.xml"), "", kit_cell(dfrtp), {"CLK"}); },
                 {"duty_clock_stopped.xml", "no <shift> reaches", "X2 ", "gate a_543_47 on stored"});
}

TEST(Duty, AMissingPinProbabilityFails) {
    auto mission = read_case("duty_clock_stopped.xml");
    mission.pins.pop_back();
    expect_error([&] { scenario::gate_stress(mission, "", kit_cell(dfrtp), {"CLK"}); },
                 {"no <pin> gives RESET_B", "state idle"});
}

TEST(Duty, ATransitionRateThatSpCannotCarryFails) {
    auto mission = read_case("duty_latch.xml");
    mission.pins[1].activity = {0.3, 0.61};
    expect_error([&] { scenario::gate_stress(mission, "", kit_cell(dlclkp), {"CLK"}); }, {"GATE", "tp 0.61", "0.6"});
    mission.pins[1].activity = {0.3, 0.6};
    EXPECT_NO_THROW(scenario::gate_stress(mission, "", kit_cell(dlclkp), {"CLK"}));
}

// The test law gives k * sum(duty * hours) / 1000 h. X27 is stressed 0.8 of 3000 h, all of the
// 1000 h idle in the register that stresses it, and 0.8 of the final hour, so at k = 2 mV it shifts
// 2 mV * 3400.8 / 1000.
TEST(Shift, PluginSetsEveryShiftAndNamesItsLaw) {
    const char* folder = std::getenv("EBBAGE_PLUGINS");
    ASSERT_TRUE(folder && *folder) << "EBBAGE_PLUGINS is not set; run the tests through ctest";
    auto mission = read_case("duty_clock_stopped.xml");
    mission.shifts.clear();
    mission.plugin = scenario::Plugin{fs::path(folder) / "shift_plugin.so", {{"k", "0.002"}}, 0};
    scenario::ShiftPlugin plugin(*mission.plugin);
    const auto assignment = scenario::assign(mission, "", kit_cell(dfrtp), {"CLK"}, &plugin);
    EXPECT_NEAR(device(assignment, "X27").shift_mv, 2.0 * 3400.8 / 1000, 1e-6);
    EXPECT_NEAR(device(assignment, "X24").shift_mv, 2.0 * (0.2 * 3000 + 1.0 * 1000 + 0.2) / 1000, 1e-6);
    EXPECT_NE(assignment.source.find("shift_plugin.so"), std::string::npos);
    EXPECT_NE(assignment.source.find("k * sum(duty * hours)"), std::string::npos);
}

TEST(Shift, APluginScenarioWithoutItsPluginFails) {
    auto mission = read_case("duty_clock_stopped.xml");
    mission.shifts.clear();
    mission.plugin = scenario::Plugin{"missing.so", {}, 0};
    expect_error([&] { scenario::assign(mission, "", kit_cell(dfrtp), {"CLK"}); }, {"names a plug-in"});
}

TEST(Shift, ADeviceThatTheKitCellLacksFails) {
    expect_error([] { scenario::assign(read_case("scenario_unknown_device.xml"), "", kit_cell(dfrtp), {"CLK"}); },
                 {"tests/cases/scenario_unknown_device.xml:10:", "<shift>", "device=\"X99\"", "no device of " + dfrtp,
                  "whose devices are X0 X1 X2", "X27"});
}

TEST(Shift, ADeviceNameInAnotherCaseFails) {
    expect_error([] { scenario::assign(read_case("scenario_device_case.xml"), "", kit_cell(dfrtp), {"CLK"}); },
                 {"tests/cases/scenario_device_case.xml:10:", "<shift>", "device=\"x18\"", "no device of " + dfrtp,
                  "which writes it X18"});
}

TEST(Shift, ASignalThatNoGateOfItsPolarityCarriesFails) {
    expect_error([] { scenario::assign(read_case("scenario_unknown_signal.xml"), "", kit_cell(dfrtp), {"CLK"}); },
                 {"tests/cases/scenario_unknown_signal.xml:10:", "<shift>", "signal=\"!D\"", "reaches no device",
                  "no pmos gate of " + dfrtp, "!CLK, CLK, D, RESET_B"});
}

// The check passes over the shifts of other cells and every entry that reaches a device.
TEST(Shift, NamesThatReachADeviceAreTaken) {
    const auto mission = read_case("scenario_unknown_device.xml");
    EXPECT_NO_THROW(scenario::check_given_shifts(mission, kit_cell(dlclkp)));
    EXPECT_NO_THROW(scenario::check_given_shifts(read_case("duty_clock_stopped.xml"), kit_cell(dfrtp)));
    EXPECT_EQ(mission.shifted_cells(), std::vector<std::string>{dfrtp});
}

TEST(Duty, AStateWithoutPinEntriesNamesItsElement) {
    expect_error([] { scenario::assign(read_case("scenario_unpinned_final.xml"), "", kit_cell(dfrtp), {"CLK"}); },
                 {"tests/cases/scenario_unpinned_final.xml:4:", "<phase>", "state=\"burst\"", "no <pin> gives",
                  "in state burst"});
}

// A final state whose pins change in a way that sp cannot carry is named by its own line.
TEST(Duty, AFinalStateWithAnImpossiblePinNamesItsLine) {
    auto mission = read_case("duty_latch.xml");
    mission.phases.front().state = "warm";
    mission.pins.push_back({"", dlclkp, "CLK", "warm", {0.5, 1.0}, 0});
    mission.pins.push_back({"", dlclkp, "GATE", "warm", {0.3, 0.2}, 0});
    mission.pins[1].activity = {0.3, 0.61};
    expect_error([&] { scenario::gate_stress(mission, "", kit_cell(dlclkp), {"CLK"}); },
                 {"duty_latch.xml:9:", "<final>", "state=\"active\"", "GATE", "tp 0.61"});
}
