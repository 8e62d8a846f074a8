#include "scenario/scenario.h"

#include <gtest/gtest.h>

#include "support.h"

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <regex>
#include <string>
#include <vector>

namespace scenario = ebbage::scenario;
namespace fs = std::filesystem;

namespace {

using ebbage::netlist::DeviceClass;
using ebbage::testing::expect_error;

const std::string dfrtp = "sky130_fd_sc_hd__dfrtp_1";

// The pin names of cells/CELL.toml, taken from the name that follows each [[pin]] header.
std::vector<std::string> template_pins(const std::string& cell)
{
    std::ifstream file(fs::path("cells") / (cell + ".toml"));
    static const std::regex name(R"(^\s*name\s*=\s*"([^"]+)\")");
    std::vector<std::string> pins;
    bool in_pin = false;
    for (std::string line; std::getline(file, line);) {
        if (line.rfind("[", 0) == 0) {
            in_pin = line == "[[pin]]";
            continue;
        }
        std::smatch found;
        if (in_pin && std::regex_search(line, found, name)) {
            pins.push_back(found[1]);
            in_pin = false;
        }
    }
    return pins;
}

scenario::Scenario read_case(const std::string& name)
{
    return scenario::read(fs::path("tests") / "cases" / name, template_pins);
}

std::string case_path(const std::string& name)
{
    return (fs::path("tests") / "cases" / name).string();
}

// A scratch file in the temporary folder, named with the process id so that parallel runs of the
// tests do not share it, and removed when the test ends.
class Scratch {
public:
    Scratch(const std::string& name, const std::string& text)
        : path_(fs::temp_directory_path() / ("ebbage_scenario_" + std::to_string(::getpid()) + "_" + name + ".xml"))
    {
        std::ofstream(path_) << text;
    }
    ~Scratch() { fs::remove(path_); }
    const fs::path& path() const { return path_; }
    std::string name() const { return path_.string(); }

private:
    fs::path path_;
};

const std::string base = R"(<?xml version="1.0" encoding="UTF-8"?>
<mission name="scratch">
  <phase hours="600" temp_c="85" vdd="1.80" state="active"/>
  <phase hours="300" temp_c="40" vdd="1.80" state="idle"/>
  <phase hours="100" temp_c="25" vdd="0" state="off"/>
  <pin cell="sky130_fd_sc_hd__dfrtp_1" name="D" state="active" sp="0.5" tp="0.2"/>
  <final hours="1000" temp_c="125" vdd="1.62" process="tt" state="active"/>
  <shift cell="sky130_fd_sc_hd__dfrtp_1" polarity="pmos" mv="20"/>
</mission>
)";

std::string replaced(const std::string& text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    EXPECT_NE(at, std::string::npos) << "base text lacks " << from;
    return at == std::string::npos ? text : std::string(text).replace(at, from.size(), to);
}

void expect_scratch_error(const std::string& name, const std::string& text, std::vector<std::string> pieces)
{
    const Scratch file(name, text);
    pieces.insert(pieces.begin(), file.name());
    expect_error([&] { scenario::read(file.path(), template_pins); }, pieces);
}

}

TEST(Scenario, TemplatePinsAreRead)
{
    EXPECT_EQ(template_pins(dfrtp), (std::vector<std::string>{"CLK", "D", "RESET_B", "Q"}));
    EXPECT_TRUE(template_pins("nokit__dfrtp_1").empty());
}

TEST(Scenario, ShippedScenarioReads)
{
    const auto mission = scenario::read("scenarios/ten_year.xml", template_pins);
    EXPECT_EQ(mission.name, "ten_year");
    EXPECT_EQ(mission.phases.size(), 5u);
    EXPECT_DOUBLE_EQ(mission.total_hours(), 87600.0 + 168.0);
    EXPECT_EQ(mission.final_state.process, "tt");
    EXPECT_DOUBLE_EQ(mission.final_state.temp_c, 125.0);
    EXPECT_DOUBLE_EQ(mission.final_state.vdd, 1.62);
    EXPECT_FALSE(mission.plugin);
    EXPECT_TRUE(scenario::extrapolated_states(mission).empty());

    const auto shares = mission.shares();
    ASSERT_EQ(shares.size(), 3u);
    double sum = 0.0;
    for (const auto& [state, share] : shares) {
        EXPECT_GT(share, 0.0) << state;
        sum += share;
    }
    EXPECT_NEAR(sum, 1.0, 1e-12);
    EXPECT_NEAR(shares.at("idle"), 17520.0 / (87600.0 + 168.0), 1e-12);
    EXPECT_TRUE(shares.count(scenario::off_state));

    const auto clock = mission.activity("", dfrtp, "CLK", "active");
    ASSERT_TRUE(clock);
    EXPECT_DOUBLE_EQ(clock->sp, 0.5);
    EXPECT_DOUBLE_EQ(clock->tp, 1.0);
    const auto stopped = mission.activity("", dfrtp, "CLK", "idle");
    ASSERT_TRUE(stopped);
    EXPECT_DOUBLE_EQ(stopped->tp, 0.0);

    EXPECT_EQ(mission.given_shift_mv(dfrtp, "X18", DeviceClass::pmos, "CLK"), 34.0);
    EXPECT_EQ(mission.given_shift_mv(dfrtp, "X20", DeviceClass::pmos, "!CLK"), 22.0);
    EXPECT_EQ(mission.given_shift_mv(dfrtp, "X16", DeviceClass::nmos, "CLK"), 7.0);
    EXPECT_FALSE(mission.given_shift_mv("nokit__dfrtp_1", "X0", DeviceClass::pmos, "CLK"));
}

TEST(Scenario, InstanceWinsOverCellAndCellOverAnyInBothOrders)
{
    for (const std::string name : {"scenario_precedence.xml", "scenario_precedence_reversed.xml"}) {
        SCOPED_TRACE(name);
        const auto mission = read_case(name);

        const auto own = mission.activity("u_core/r0", dfrtp, "D", "active");
        ASSERT_TRUE(own);
        EXPECT_DOUBLE_EQ(own->sp, 0.9);

        const auto by_cell = mission.activity("u_core/r1", dfrtp, "D", "active");
        ASSERT_TRUE(by_cell);
        EXPECT_DOUBLE_EQ(by_cell->sp, 0.6);
        EXPECT_DOUBLE_EQ(mission.activity("", dfrtp, "D", "active")->sp, 0.6);

        const auto by_any = mission.activity("u_core/r2", "sky130_fd_sc_hd__dfxtp_1", "D", "active");
        ASSERT_TRUE(by_any);
        EXPECT_DOUBLE_EQ(by_any->sp, 0.2);

        EXPECT_FALSE(mission.activity("u_core/r0", dfrtp, "CLK", "active"));
        expect_error([&] { mission.activity("u_core/r0", "sky130_fd_sc_hd__dfxtp_1", "D", "active"); },
                     {case_path(name), "u_core/r0", dfrtp, "sky130_fd_sc_hd__dfxtp_1"});
    }
}

TEST(Scenario, ShiftPrecedence)
{
    const Scratch file("shift_precedence",
                       replaced(base, R"(<shift cell="sky130_fd_sc_hd__dfrtp_1" polarity="pmos" mv="20"/>)",
                                R"(<shift cell="*" polarity="pmos" mv="10"/>
  <shift cell="sky130_fd_sc_hd__dfrtp_1" polarity="pmos" signal="!CLK" mv="25"/>
  <shift cell="sky130_fd_sc_hd__dfrtp_1" device="X20" mv="30"/>
  <shift cell="sky130_fd_sc_hd__dfrtp_1" polarity="pmos" mv="20"/>)"));
    const auto mission = scenario::read(file.path(), template_pins);
    EXPECT_EQ(mission.given_shift_mv(dfrtp, "X20", DeviceClass::pmos, "!CLK"), 30.0);
    EXPECT_EQ(mission.given_shift_mv(dfrtp, "X12", DeviceClass::pmos, "!CLK"), 25.0);
    EXPECT_EQ(mission.given_shift_mv(dfrtp, "X18", DeviceClass::pmos, "CLK"), 20.0);
    EXPECT_EQ(mission.given_shift_mv("sky130_fd_sc_hd__dfxtp_1", "X1", DeviceClass::pmos, "CLK"), 10.0);
    EXPECT_FALSE(mission.given_shift_mv(dfrtp, "X17", DeviceClass::nmos, "CLK"));
}

TEST(Scenario, PluginIsReadWithItsParameters)
{
    const auto mission = read_case("scenario_plugin.xml");
    EXPECT_TRUE(mission.shifts.empty());
    ASSERT_TRUE(mission.plugin);
    EXPECT_EQ(mission.plugin->path, fs::path("tests") / "cases" / "scenario_law.so");
    ASSERT_EQ(mission.plugin->parameters.size(), 2u);
    EXPECT_EQ(mission.plugin->parameters[1].first, "time_exponent");
    EXPECT_EQ(mission.plugin->parameters[1].second, "0.16");
    EXPECT_DOUBLE_EQ(mission.shares().at(scenario::off_state), 43800.0 / (87600.0 + 168.0));
}

TEST(Scenario, MissingFinalStateFails)
{
    expect_error([] { read_case("scenario_no_final.xml"); },
                 {case_path("scenario_no_final.xml") + ":2:", "<mission>", "<final>"});
}

TEST(Scenario, ProbabilityOutsideZeroToOneFails)
{
    expect_error([] { read_case("scenario_sp_negative.xml"); },
                 {case_path("scenario_sp_negative.xml") + ":5:", "<pin>", "sp=\"-0.01\"", "outside 0 to 1"});
    expect_error([] { read_case("scenario_sp_above_one.xml"); },
                 {case_path("scenario_sp_above_one.xml") + ":5:", "<pin>", "sp=\"1.01\"", "outside 0 to 1"});
}

TEST(Scenario, TransitionsBeyondTheSignalProbabilityFail)
{
    const std::string entry = R"(name="D" state="active" sp="0.5" tp="0.2")";
    expect_scratch_error("tp_above_one", replaced(base, entry, R"(name="D" state="active" sp="0.5" tp="1.2")"),
                         {":6:", "<pin>", "tp=\"1.2\"", "outside 0 to 1"});
    expect_scratch_error("tp_bound", replaced(base, entry, R"(name="D" state="active" sp="0.9" tp="0.3")"),
                         {":6:", "<pin>", "tp=\"0.3\"", "2*min(sp, 1-sp) = 0.2"});
}

TEST(Scenario, UnknownPinFails)
{
    expect_error([] { read_case("scenario_unknown_pin.xml"); },
                 {case_path("scenario_unknown_pin.xml") + ":5:", "<pin>", "name=\"SET_B\"", "not a pin of " + dfrtp});
}

TEST(Scenario, CellWithoutTemplateFails)
{
    const std::string text = replaced(base, R"(<pin cell="sky130_fd_sc_hd__dfrtp_1")", R"(<pin cell="nokit__dfrtp_1")");
    expect_scratch_error("nokit", text, {":6:", "<pin>", "cell=\"nokit__dfrtp_1\"", "no cell template"});
}

TEST(Scenario, NegativeOrZeroPhaseFails)
{
    expect_error([] { read_case("scenario_negative_phase.xml"); },
                 {case_path("scenario_negative_phase.xml") + ":4:", "<phase>", "hours=\"-24\"",
                  "not a positive length"});
    expect_scratch_error("zero_phase", replaced(base, R"(hours="300")", R"(hours="0")"),
                         {":4:", "<phase>", "hours=\"0\""});
}

TEST(Scenario, MixedShiftSourcesFail)
{
    expect_error([] { read_case("scenario_mixed_sources.xml"); },
                 {case_path("scenario_mixed_sources.xml") + ":6:", "<plugin>", "<shift> at line 5", "never both"});
}

TEST(Scenario, ShiftAfterPluginFails)
{
    const std::string text = replaced(base, "<shift ", "<plugin path=\"law.so\"/>\n  <shift ");
    expect_scratch_error("shift_after_plugin", text, {":9:", "<shift>", "<plugin> at line 8", "never both"});
}

TEST(Scenario, EntryGivenTwiceFails)
{
    const std::string entry = R"(<pin cell="sky130_fd_sc_hd__dfrtp_1" name="D" state="active" sp="0.5" tp="0.2"/>)";
    expect_scratch_error("twice", replaced(base, entry, entry + "\n  " + entry),
                         {":7:", "<pin>", "cell sky130_fd_sc_hd__dfrtp_1 pin D state active again, after line 6"});
}

TEST(Scenario, ScenarioWithoutShiftSourceFails)
{
    const std::string text = replaced(base, R"(<shift cell="sky130_fd_sc_hd__dfrtp_1" polarity="pmos" mv="20"/>)", "");
    expect_scratch_error("no_source", text, {":2:", "<mission>", "no shift source"});
}

TEST(Scenario, GarbledXmlFails)
{
    expect_error([] { read_case("scenario_garbled.xml"); },
                 {case_path("scenario_garbled.xml") + ":4:", "garbled XML"});
}

TEST(Scenario, StateThatNoPhaseNamesFails)
{
    expect_scratch_error("unnamed_state", replaced(base, R"(state="active" sp="0.5")", R"(state="sleep" sp="0.5")"),
                         {":6:", "<pin>", "state=\"sleep\"", "named by no phase"});
    expect_scratch_error("off_pin", replaced(base, R"(state="active" sp="0.5")", R"(state="off" sp="0.5")"),
                         {":6:", "<pin>", "state=\"off\"", "no supply"});
}

TEST(Scenario, UnknownElementOrAttributeFails)
{
    expect_scratch_error("unknown_element", replaced(base, "<final ", "<stress hours=\"1\"/>\n  <final "),
                         {":7:", "unknown element <stress>", "<mission>"});
    expect_scratch_error("unknown_attribute", replaced(base, R"(temp_c="40")", R"(temperature="40")"),
                         {":4:", "<phase>", "unknown attribute temperature"});
}

TEST(Scenario, ValueThatIsNotANumberFails)
{
    expect_scratch_error("not_a_number", replaced(base, R"(vdd="1.62")", R"(vdd="1.62V")"),
                         {":7:", "<final>", "vdd=\"1.62V\"", "not a number"});
}

TEST(Scenario, UnknownProcessFails)
{
    expect_scratch_error("process", replaced(base, R"(process="tt")", R"(process="typical")"),
                         {":7:", "<final>", "process=\"typical\"", "tt, ss, ff, sf and fs"});
}

TEST(Scenario, TemperatureRangeLimitsAreNotExtrapolated)
{
    EXPECT_FALSE(scenario::extrapolated(-40.0));
    EXPECT_FALSE(scenario::extrapolated(125.0));
    EXPECT_TRUE(scenario::extrapolated(-40.1));
    EXPECT_TRUE(scenario::extrapolated(125.1));
}

TEST(Scenario, ExtrapolatedStatesAreListed)
{
    const Scratch limits("limits", replaced(base, R"(temp_c="40")", R"(temp_c="-40")"));
    EXPECT_TRUE(scenario::extrapolated_states(scenario::read(limits.path(), template_pins)).empty());

    const Scratch beyond("beyond", replaced(replaced(base, R"(temp_c="40")", R"(temp_c="-40.1")"), R"(temp_c="125")",
                                            R"(temp_c="125.1")"));
    const auto states = scenario::extrapolated_states(scenario::read(beyond.path(), template_pins));
    ASSERT_EQ(states.size(), 2u);
    EXPECT_NE(states[0].find("phase 2 (idle"), std::string::npos) << states[0];
    EXPECT_NE(states[0].find("-40.1 C"), std::string::npos) << states[0];
    EXPECT_NE(states[1].find("final state (active, tt, 1.62 V)"), std::string::npos) << states[1];
    EXPECT_NE(states[1].find("125.1 C"), std::string::npos) << states[1];
}

TEST(Scenario, ScratchFilesCarryTheProcessId)
{
    const Scratch file("pid", base);
    EXPECT_NE(file.path().filename().string().find(std::to_string(::getpid())), std::string::npos);
    EXPECT_EQ(scenario::read(file.path(), template_pins).name, "scratch");
}

TEST(Scenario, CornerNamesFollowTheKit)
{
    EXPECT_EQ(scenario::kit_corner_name({168, 125, 1.62, "tt", "active", 0}), "tt_125C_1v62");
    EXPECT_EQ(scenario::kit_corner_name({168, 25, 1.8, "tt", "active", 0}), "tt_025C_1v80");
    EXPECT_EQ(scenario::kit_corner_name({168, -40, 1.28, "ss", "active", 0}), "ss_n40C_1v28");
    EXPECT_EQ(scenario::kit_corner_name({168, 100.5, 1.95, "ff", "active", 0}), "ff_100p5C_1v95");
}
