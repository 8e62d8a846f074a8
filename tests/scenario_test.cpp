#include "scenario/scenario.h"

#include <gtest/gtest.h>

#include "support.h"

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <regex>
#include <set>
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

// The cells of every template in cells/, as the reader needs them to check an entry of "*".
std::vector<std::string> template_cells()
{
    std::vector<std::string> cells;
    for (const auto& entry : fs::directory_iterator("cells")) {
        if (entry.path().extension() == ".toml") {
            cells.push_back(entry.path().stem().string());
        }
    }
    std::sort(cells.begin(), cells.end());
    return cells;
}

scenario::Scenario read_file(const fs::path& file)
{
    return scenario::read(file, template_pins, template_cells());
}

scenario::Scenario read_case(const std::string& name)
{
    return read_file(fs::path("tests") / "cases" / name);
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
        std::ofstream(path_, std::ios::binary) << text;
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
    expect_error([&] { read_file(file.path()); }, pieces);
}

void expect_case_error(const std::string& name, std::vector<std::string> pieces)
{
    pieces.front() = case_path(name) + pieces.front();
    expect_error([&] { read_case(name); }, pieces);
}

void expect_read(const std::string& name, const std::string& text)
{
    const Scratch file(name, text);
    EXPECT_NO_THROW(read_file(file.path())) << name;
}

}

TEST(Scenario, TemplatePinsAreRead)
{
    EXPECT_EQ(template_pins(dfrtp), (std::vector<std::string>{"CLK", "D", "RESET_B", "Q"}));
    EXPECT_TRUE(template_pins("nokit__dfrtp_1").empty());
}

TEST(Scenario, ShippedScenarioReads)
{
    const auto mission = read_file("scenarios/ten_year.xml");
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
    const auto mission = read_file(file.path());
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
    EXPECT_TRUE(scenario::extrapolated_states(read_file(limits.path())).empty());

    const Scratch beyond("beyond", replaced(replaced(base, R"(temp_c="40")", R"(temp_c="-40.1")"), R"(temp_c="125")",
                                            R"(temp_c="125.1")"));
    const auto states = scenario::extrapolated_states(read_file(beyond.path()));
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
    EXPECT_EQ(read_file(file.path()).name, "scratch");
}

TEST(Scenario, CornerNamesFollowTheKit)
{
    EXPECT_EQ(scenario::kit_corner_name({168, 125, 1.62, "tt", "active", 0}), "tt_125C_1v62");
    EXPECT_EQ(scenario::kit_corner_name({168, 25, 1.8, "tt", "active", 0}), "tt_025C_1v80");
    EXPECT_EQ(scenario::kit_corner_name({168, -40, 1.28, "ss", "active", 0}), "ss_n40C_1v28");
    EXPECT_EQ(scenario::kit_corner_name({168, 100.5, 1.95, "ff", "active", 0}), "ff_100p5C_1v95");
}

TEST(Scenario, AnyCellPinThatNoTemplateHasFails)
{
    expect_case_error("scenario_any_cell_unknown_pin.xml",
                      {":7:", "<pin>", "name=\"CLKK\"", "pin of no cell template", "entry for every cell", dfrtp});
}

TEST(Scenario, InstancePinThatNoTemplateHasFails)
{
    expect_case_error("scenario_instance_unknown_pin.xml",
                      {":7:", "<pin>", "name=\"NOPE\"", "pin of no cell template", "entry for instance u0"});
}

TEST(Scenario, AnyCellPinOfOneTemplateIsTaken)
{
    const std::map<std::string, std::vector<std::string>> templates = {
        {dfrtp, {"CLK", "D", "RESET_B", "Q"}}, {"sky130_fd_sc_hd__dlclkp_1", {"CLK", "GATE", "GCLK"}}};
    const std::string entry = R"(<pin cell="sky130_fd_sc_hd__dfrtp_1" name="D" state="active" sp="0.5" tp="0.2"/>)";
    const Scratch file("any_gate", replaced(base, entry, R"(<pin cell="*" name="GATE" state="active" sp="0.5" tp="0.2"/>
  <pin instance="u0" name="GCLK" state="active" sp="0.5" tp="0.2"/>)"));
    const auto mission = scenario::read(file.path(), templates);
    EXPECT_DOUBLE_EQ(mission.activity("u1", "sky130_fd_sc_hd__dlclkp_1", "GATE", "active")->sp, 0.5);

    expect_error([&] { scenario::read(file.path(), std::map<std::string, std::vector<std::string>>{}); },
                 {file.name() + ":6:", "<pin>", "name=\"GATE\"", "no cell template"});
}

TEST(Scenario, AnyCellPinNeedsTheListOfTemplates)
{
    expect_error([] { scenario::read(case_path("scenario_precedence.xml"), template_pins); },
                 {case_path("scenario_precedence.xml") + ":6:", "<pin>", "name=\"D\"", "no list of cell templates",
                  "entry for every cell"});
}

TEST(Scenario, MissionNameThatIsNoPlainIdentifierFails)
{
    expect_case_error("scenario_name_escape.xml",
                      {":2:", "<mission>", "name=\"../../../outside/esc\"", "not a plain name"});
    expect_case_error("scenario_name_absolute.xml", {":2:", "<mission>", "name=\"/tmp/esc\"", "not a plain name"});
    expect_case_error("scenario_name_quote.xml", {":2:", "<mission>", "name=\"ten\"year\"", "not a plain name"});
    expect_scratch_error("digit_name", replaced(base, R"(name="scratch")", R"(name="10_year")"),
                         {":2:", "<mission>", "name=\"10_year\"", "starts with a letter or an underscore"});
    expect_read("underscore_name", replaced(base, R"(name="scratch")", R"(name="_10_year")"));
}

TEST(Scenario, MissionNameLengthLimit)
{
    const std::string longest(scenario::longest_name, 'a');
    expect_read("longest_name", replaced(base, R"(name="scratch")", "name=\"" + longest + "\""));
    expect_scratch_error("too_long_name", replaced(base, R"(name="scratch")", "name=\"" + longest + "b\""),
                         {":2:", "<mission>", "has 65 characters, more than the 64"});
}

TEST(Scenario, ByteOutsideUtf8InTheMissionNameFails)
{
    expect_case_error("scenario_name_latin1.xml", {":2:", "byte 0xE9 is not UTF-8"});
}

TEST(Scenario, ByteOutsideUtf8InAStateNameFails)
{
    expect_case_error("scenario_state_latin1.xml", {":4:", "byte 0xE9 is not UTF-8"});
}

TEST(Scenario, DeclaredEncodingOtherThanUtf8Fails)
{
    expect_case_error("scenario_iso_8859_1.xml", {":1:", "declares encoding=\"ISO-8859-1\"", "UTF-8"});
    expect_read("utf8_lower_case", replaced(base, R"(encoding="UTF-8")", R"(encoding="utf-8")"));
    expect_read("no_encoding", replaced(base, R"( encoding="UTF-8")", ""));
    expect_read("byte_order_mark", "\xEF\xBB\xBF" + base);
}

TEST(Scenario, Utf16FileFails)
{
    expect_case_error("scenario_utf16.xml", {":1:", "byte order mark of UTF-16"});
    expect_case_error("scenario_utf16_no_bom.xml", {":1:", "NUL byte", "UTF-16"});
}

TEST(Scenario, ControlCharacterFails)
{
    expect_scratch_error("control", replaced(base, R"(state="idle")", "state=\"id\x01le\""),
                         {":4:", "control character 0x01"});
}

TEST(Scenario, Utf8CheckFindsTheFirstBadByte)
{
    EXPECT_FALSE(scenario::first_byte_outside_utf8("plain text"));
    EXPECT_FALSE(scenario::first_byte_outside_utf8("1 \xC2\xB5s, 3 \xE2\x82\xAC, \xF0\x9D\x84\x9E, \xF4\x8F\xBF\xBF"));
    EXPECT_EQ(scenario::first_byte_outside_utf8("ab\xB5"), 2u);
    EXPECT_EQ(scenario::first_byte_outside_utf8("a\xC0\x80"), 1u);
    EXPECT_EQ(scenario::first_byte_outside_utf8("a\xE0\x80\x80"), 1u);
    EXPECT_EQ(scenario::first_byte_outside_utf8("a\xED\xA0\x80"), 1u);
    EXPECT_EQ(scenario::first_byte_outside_utf8("a\xF4\x90\x80\x80"), 1u);
    EXPECT_EQ(scenario::first_byte_outside_utf8("a\xF5\x80\x80\x80"), 1u);
    EXPECT_EQ(scenario::first_byte_outside_utf8("abc\xE2\x82"), 3u);
    EXPECT_EQ(scenario::first_byte_outside_utf8("\xC2\xB5\xC2"), 2u);
}

TEST(Scenario, FinalTemperatureFarOutsideTheModelsFails)
{
    expect_case_error("scenario_final_temp_huge.xml", {":7:", "<final>", "temp_c=\"1e308\"", "above 150 C"});
    expect_case_error("scenario_final_temp_3e9.xml", {":7:", "<final>", "temp_c=\"3e9\"", "above 150 C"});
    expect_case_error("scenario_final_temp_4294967321.xml",
                      {":7:", "<final>", "temp_c=\"4294967321\"", "above 150 C"});
}

TEST(Scenario, FinalSupplyFarOutsideTheKitFails)
{
    expect_case_error("scenario_final_vdd_huge.xml", {":7:", "<final>", "vdd=\"1e308\"", "above 1.95 V"});
    expect_case_error("scenario_final_vdd_50.xml", {":7:", "<final>", "vdd=\"50\"", "above 1.95 V"});
}

TEST(Scenario, GivenShiftFarOutsideTheLimitsFails)
{
    expect_case_error("scenario_shift_huge.xml", {":9:", "<shift>", "mv=\"1e308\"", "above 100 mV"});
    expect_case_error("scenario_shift_minus_500.xml", {":9:", "<shift>", "mv=\"-500\"", "below -100 mV"});
}

TEST(Scenario, HoursThatWouldOverflowTheirSumFail)
{
    expect_case_error("scenario_hours_overflow.xml", {":3:", "<phase>", "hours=\"1e308\"", "above 1000000 h"});
}

TEST(Scenario, TemperatureLimits)
{
    const std::string final_temperature = R"(temp_c="125")";
    const std::string phase_temperature = R"(temp_c="40")";
    for (const auto& [attribute, line] : {std::pair{final_temperature, ":7:"}, std::pair{phase_temperature, ":4:"}}) {
        SCOPED_TRACE(attribute);
        expect_read("lowest_temp", replaced(base, attribute, R"(temp_c="-55")"));
        expect_read("highest_temp", replaced(base, attribute, R"(temp_c="150")"));
        expect_scratch_error("below_temp", replaced(base, attribute, R"(temp_c="-55.01")"),
                             {line, "temp_c=\"-55.01\"", "below -55 C, the lowest temperature"});
        expect_scratch_error("above_temp", replaced(base, attribute, R"(temp_c="150.01")"),
                             {line, "temp_c=\"150.01\"", "above 150 C, the highest temperature"});
    }

    const Scratch hot("hot", replaced(base, final_temperature, R"(temp_c="150")"));
    const auto states = scenario::extrapolated_states(read_file(hot.path()));
    ASSERT_EQ(states.size(), 1u);
    EXPECT_NE(states[0].find("at 150 C, outside the models' -40 to 125 C"), std::string::npos) << states[0];
}

TEST(Scenario, FinalSupplyLimits)
{
    const std::string supply = R"(vdd="1.62")";
    expect_read("lowest_vdd", replaced(base, supply, R"(vdd="1.28")"));
    expect_read("highest_vdd", replaced(base, supply, R"(vdd="1.95")"));
    expect_scratch_error("below_vdd", replaced(base, supply, R"(vdd="1.2799")"),
                         {":7:", "<final>", "vdd=\"1.2799\"", "below 1.28 V, the lowest final supply"});
    expect_scratch_error("above_vdd", replaced(base, supply, R"(vdd="1.9501")"),
                         {":7:", "<final>", "vdd=\"1.9501\"", "above 1.95 V, the highest final supply"});
}

TEST(Scenario, PhaseSupplyLimits)
{
    const std::string supply = R"(hours="300" temp_c="40" vdd="1.80")";
    expect_read("phase_highest_vdd", replaced(base, supply, R"(hours="300" temp_c="40" vdd="1.95")"));
    expect_read("phase_low_vdd", replaced(base, supply, R"(hours="300" temp_c="40" vdd="0.9")"));
    expect_scratch_error("phase_above_vdd", replaced(base, supply, R"(hours="300" temp_c="40" vdd="1.9501")"),
                         {":4:", "<phase>", "vdd=\"1.9501\"", "above 1.95 V, the highest supply"});
}

// A phase or final state at the limit passes its own check, so the mission's sum is what refuses it.
TEST(Scenario, HoursLimits)
{
    expect_scratch_error("longest_phase", replaced(base, R"(hours="300")", R"(hours="1000000")"),
                         {":2:", "<mission>", "lasts 1001700 h in all"});
    expect_scratch_error("too_long_phase", replaced(base, R"(hours="300")", R"(hours="1000000.1")"),
                         {":4:", "<phase>", "hours=\"1000000.1\"", "above 1000000 h"});
    expect_scratch_error("longest_final", replaced(base, R"(hours="1000")", R"(hours="1000000")"),
                         {":2:", "<mission>", "lasts 1001000 h in all"});
    expect_scratch_error("too_long_final", replaced(base, R"(hours="1000")", R"(hours="1000000.1")"),
                         {":7:", "<final>", "hours=\"1000000.1\"", "above 1000000 h"});

    // 600 + 300 + 100 h of phases before the final state
    expect_read("longest_mission", replaced(base, R"(hours="1000")", R"(hours="999000")"));
    expect_scratch_error("too_long_mission", replaced(base, R"(hours="1000")", R"(hours="999000.5")"),
                         {":2:", "<mission>", "lasts 1000000.5 h in all", "above 1000000 h"});
}

TEST(Scenario, GivenShiftLimits)
{
    const std::string shift = R"(mv="20")";
    expect_read("lowest_shift", replaced(base, shift, R"(mv="-100")"));
    expect_read("highest_shift", replaced(base, shift, R"(mv="100")"));
    expect_scratch_error("below_shift", replaced(base, shift, R"(mv="-100.01")"),
                         {":8:", "<shift>", "mv=\"-100.01\"", "below -100 mV, the lowest shift"});
    expect_scratch_error("above_shift", replaced(base, shift, R"(mv="100.01")"),
                         {":8:", "<shift>", "mv=\"100.01\"", "above 100 mV, the highest shift"});
}

TEST(Scenario, NumberOutOfRangeFails)
{
    expect_case_error("scenario_number_out_of_range.xml",
                      {":3:", "<phase>", "hours=\"1e309\"", "out of range, larger than any double"});
    expect_scratch_error("underflow", replaced(base, R"(hours="300")", R"(hours="1e-400")"),
                         {":4:", "<phase>", "hours=\"1e-400\"", "out of range, nearer to zero"});
    expect_scratch_error("infinity", replaced(base, R"(hours="300")", R"(hours="inf")"),
                         {":4:", "<phase>", "hours=\"inf\"", "not a finite number"});
}

TEST(Scenario, NumberWithAPlusSignFails)
{
    expect_case_error("scenario_number_plus.xml", {":3:", "<phase>", "hours=\"+35040\"", "plus sign"});
}

TEST(Scenario, PoweredPhaseWithoutSupplyFails)
{
    expect_scratch_error("powered_zero", replaced(base, R"(temp_c="40" vdd="1.80")", R"(temp_c="40" vdd="0")"),
                         {":4:", "<phase>", "vdd=\"0\"", "no supply for the powered state idle"});
}

TEST(Scenario, FinalStateWithoutSupplyFails)
{
    expect_scratch_error("final_zero", replaced(base, R"(vdd="1.62")", R"(vdd="0")"),
                         {":7:", "<final>", "vdd=\"0\"", "no supply to evaluate timing at"});
}

TEST(Scenario, OffPhaseWithSupplyFails)
{
    expect_scratch_error("off_supply", replaced(base, R"(vdd="0" state="off")", R"(vdd="1.8" state="off")"),
                         {":5:", "<phase>", "vdd=\"1.8\"", "gives the off state a supply"});
}

TEST(Scenario, FinalStateOfNoHoursFails)
{
    expect_scratch_error("final_no_hours", replaced(base, R"(hours="1000")", R"(hours="0")"),
                         {":7:", "<final>", "hours=\"0\"", "not a positive length"});
}

TEST(Scenario, FinalStateThatIsOffFails)
{
    expect_scratch_error("final_off", replaced(base, R"(process="tt" state="active")", R"(process="tt" state="off")"),
                         {":7:", "<final>", "state=\"off\"", "timing cannot be evaluated"});
}

TEST(Scenario, FinalStateThatNoPhaseNamesFails)
{
    expect_scratch_error("final_unnamed",
                         replaced(base, R"(process="tt" state="active")", R"(process="tt" state="burst")"),
                         {":7:", "<final>", "state=\"burst\"", "named by no phase"});
}

TEST(Scenario, PolarityOtherThanNmosOrPmosFails)
{
    expect_scratch_error("polarity", replaced(base, R"(polarity="pmos")", R"(polarity="pfet")"),
                         {":8:", "<shift>", "polarity=\"pfet\"", "neither nmos nor pmos"});
}

TEST(Scenario, DeviceGivenWithAPolarityFails)
{
    expect_scratch_error("device_polarity", replaced(base, R"(polarity="pmos")", R"(device="X18" polarity="pmos")"),
                         {":8:", "<shift>", "device=\"X18\"", "polarity and signal are not given with it"});
}

TEST(Scenario, AnyCellWithADeviceOrSignalFails)
{
    expect_scratch_error("any_device",
                         replaced(base, R"(cell="sky130_fd_sc_hd__dfrtp_1" polarity="pmos")",
                                  R"(cell="*" device="X18")"),
                         {":8:", "<shift>", "device=\"X18\"", "needs a named cell"});
    expect_scratch_error("any_signal",
                         replaced(base, R"(cell="sky130_fd_sc_hd__dfrtp_1" polarity="pmos")",
                                  R"(cell="*" polarity="pmos" signal="CLK")"),
                         {":8:", "<shift>", "signal=\"CLK\"", "needs a named cell"});
}

TEST(Scenario, SignalThatIsNotAPinFails)
{
    expect_scratch_error("signal_pin", replaced(base, R"(polarity="pmos")", R"(polarity="pmos" signal="!GATE")"),
                         {":8:", "<shift>", "signal=\"!GATE\"", "not a pin of " + dfrtp});
}

TEST(Scenario, ShiftGivenTwiceFails)
{
    const std::string shift = R"(<shift cell="sky130_fd_sc_hd__dfrtp_1" polarity="pmos" mv="20"/>)";
    expect_scratch_error("shift_twice", replaced(base, shift, shift + "\n  " + shift),
                         {":9:", "<shift>", "pmos devices of " + dfrtp + " again, after line 8"});
}

TEST(Scenario, PluginParameterGivenTwiceFails)
{
    const std::string text =
        replaced(base, R"(<shift cell="sky130_fd_sc_hd__dfrtp_1" polarity="pmos" mv="20"/>)",
                 "<plugin path=\"law.so\">\n    <parameter name=\"k\" value=\"1\"/>\n"
                 "    <parameter name=\"k\" value=\"2\"/>\n  </plugin>");
    expect_scratch_error("parameter_twice", text, {":10:", "<parameter>", "name=\"k\"", "given before, at line 9"});
}

TEST(Scenario, SecondFinalFails)
{
    const std::string final = R"(<final hours="1000" temp_c="125" vdd="1.62" process="tt" state="active"/>)";
    expect_scratch_error("second_final", replaced(base, final, final + "\n  " + final),
                         {":8:", "<final>", "second final state, after the one at line 7"});
}

TEST(Scenario, SecondPluginFails)
{
    const std::string text = replaced(base, R"(<shift cell="sky130_fd_sc_hd__dfrtp_1" polarity="pmos" mv="20"/>)",
                                      "<plugin path=\"a.so\"/>\n  <plugin path=\"b.so\"/>");
    expect_scratch_error("second_plugin", text, {":9:", "<plugin>", "second plug-in, after the one at line 8"});
}

TEST(Scenario, SecondRootFails)
{
    expect_scratch_error("second_root", base + "<mission name=\"again\"/>\n",
                         {":10:", "<mission>", "second root, after the one at line 2"});
}

TEST(Scenario, TextInsideAnElementFails)
{
    expect_scratch_error("text_in_phase",
                         replaced(base, R"(temp_c="40" vdd="1.80" state="idle"/>)",
                                  R"(temp_c="40" vdd="1.80" state="idle">300 h</phase>)"),
                         {":4:", "<phase>", "holds text"});
    expect_scratch_error("text_in_mission", replaced(base, "</mission>", "ten years\n</mission>"),
                         {":2:", "<mission>", "holds text"});
}

TEST(Scenario, UnreadableFileFails)
{
    expect_error([] { read_case("scenario_absent.xml"); }, {case_path("scenario_absent.xml") + ": cannot be read"});
    expect_error([] { read_file("tests/cases"); }, {"tests/cases: is a folder"});
}

TEST(Scenario, TransitionBoundJustPastAndJustInside)
{
    const std::string entry = R"(name="D" state="active" sp="0.5" tp="0.2")";
    expect_read("tp_at_bound", replaced(base, entry, R"(name="D" state="active" sp="0.9" tp="0.2")"));
    expect_scratch_error("tp_past_bound", replaced(base, entry, R"(name="D" state="active" sp="0.9" tp="0.2001")"),
                         {":6:", "<pin>", "tp=\"0.2001\"", "2*min(sp, 1-sp) = 0.2"});
}

TEST(Scenario, CornerNamesNeverWrapOrRound)
{
    const auto corner = [](double temp_c, double vdd) {
        return scenario::kit_corner_name({168, temp_c, vdd, "tt", "active", 0});
    };
    EXPECT_EQ(corner(150, 1.95), "tt_150C_1v95");
    EXPECT_EQ(corner(-55, 1.28), "tt_n55C_1v28");
    EXPECT_EQ(corner(5, 1.8), "tt_005C_1v80");
    EXPECT_EQ(corner(-5, 1.8), "tt_n05C_1v80");
    EXPECT_EQ(corner(-0.5, 1.8), "tt_n0p5C_1v80");
    EXPECT_EQ(corner(25.0000001, 1.8), "tt_25p0000001C_1v80");
    EXPECT_EQ(corner(125, 1.625), "tt_125C_1v625");
    EXPECT_EQ(corner(125, 1.6249), "tt_125C_1v6249");

    // nearby operating points keep names of their own
    std::set<std::string> names;
    const std::vector<double> temperatures = {25, 25.0000001, 24.9999999, 25.5, 2.5, -25, -0.5, 0.5, 0, 100, 100.5};
    const std::vector<double> supplies = {1.8, 1.80001, 1.79999, 1.625, 1.62, 1.63};
    for (double temperature : temperatures) {
        for (double supply : supplies) {
            names.insert(corner(temperature, supply));
        }
    }
    EXPECT_EQ(names.size(), temperatures.size() * supplies.size());

    for (double temperature : {1e308, 3e9, 4294967321.0, -1e308, -55.01, 150.01,
                               std::numeric_limits<double>::quiet_NaN()}) {
        SCOPED_TRACE(temperature);
        expect_error([&] { corner(temperature, 1.62); }, {"temperature lies outside -55 to 150 C"});
    }
    for (double supply : {1e308, 50.0, 1.9501, 1.2799, 0.0, std::numeric_limits<double>::infinity()}) {
        SCOPED_TRACE(supply);
        expect_error([&] { corner(125, supply); }, {"supply lies outside 1.28 to 1.95 V"});
    }
}
