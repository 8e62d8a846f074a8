#include "netlist/netlist.h"
#include "netlist/trace.h"
#include "scenario/crosscheck.h"
#include "spice/deck.h"
#include "spice/session.h"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "support.h"

#include <unistd.h>

#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>

namespace fs = std::filesystem;
namespace netlist = ebbage::netlist;
namespace scenario = ebbage::scenario;
namespace spice = ebbage::spice;
using ebbage::testing::expect_error;
using ebbage::testing::fixture;

namespace {

const std::string dfrtp = "sky130_fd_sc_hd__dfrtp_1";
const std::vector<std::string> dfrtp_pins = {"CLK", "D", "RESET_B"};

fs::path pdk_root() {
    const char* value = std::getenv("PDK_ROOT");
    if (!value || !*value)
        throw std::runtime_error("PDK_ROOT is not set; the duty cross-check needs the kit's models");
    return value;
}

fs::path scratch(const std::string& name) {
    const fs::path folder = fs::temp_directory_path() / fmt::format("ebbage_crosscheck_{}_{}", getpid(), name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

const scenario::NetDuty& net(const scenario::DutyCheck& check, const std::string& name) {
    for (const auto& duty : check.nets)
        if (duty.net == name)
            return duty;
    throw std::runtime_error("no gate net " + name);
}

// The testbench of cell_deck for the extracted cell at tt, 1.8 V and 25 C.
spice::Deck extracted_bench(const fs::path& netlist_file) {
    const auto subckt = netlist::read_subckt(netlist_file, dfrtp);
    std::string sources, connections;
    for (const auto& pin : dfrtp_pins) {
        std::string node = pin;
        for (char& c : node)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        sources += fmt::format("vin_{0} {0} 0 pwl(0 0 1 0)\n", node);
    }
    for (const auto& port : subckt.ports) {
        if (port == "VPWR" || port == "VPB")
            connections += "vpwr ";
        else if (port == "VGND" || port == "VNB")
            connections += "0 ";
        else
            connections += fmt::format("{} ", port == "Q" ? "q" : port);
    }
    const std::string head =
        spice::render(spice::read_template("decks/cell.sp"),
                      {{"cell", dfrtp},
                       {"corner", "tt_025C_1v80"},
                       {"style", "extracted"},
                       {"models", (pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice").string()},
                       {"process", "tt"},
                       {"netlist", fs::absolute(netlist_file).string()},
                       {"temperature", "25"},
                       {"options", "method=trap"},
                       {"vdd", "1.8"},
                       {"sources", sources},
                       {"loads", "cload q 0 2e-15\n"},
                       {"connections", connections},
                       {"picks", ""}});
    return {head, "op\nsetplot const\ndestroy all"};
}

void print(const scenario::DutyCheck& check) {
    std::cout << "state " << check.state << "\n";
    for (const auto& pin : check.pins)
        std::cout << fmt::format("  pin {:<10} sp {:.4f} tp {:.4f}\n", pin.pin, pin.activity.sp, pin.activity.tp);
    for (const auto& duty : check.nets)
        std::cout << fmt::format("  net {:<10} switch {:.4f} transient {:.4f} difference {:+.4f}\n", duty.net,
                                 duty.expected, duty.measured, duty.measured - duty.expected);
}

}

TEST(DutyCompare, JustPastTheBoundFailsNamingNetStateAndValues) {
    expect_error([] { scenario::compare("stopped", {{"a_761_289", 0.5, 0.5201}}, 0.02); },
                 {"a_761_289", "stopped", "0.5000", "0.5201"});
    expect_error([] { scenario::compare("stopped", {{"a_761_289", 0.5201, 0.5}}, 0.02); },
                 {"a_761_289", "stopped", "0.5201", "0.5000"});
}

TEST(DutyCompare, JustInsideTheBoundPasses) {
    EXPECT_NO_THROW(scenario::compare("stopped", {{"a_761_289", 0.5, 0.5199}}, 0.02));
    EXPECT_NO_THROW(scenario::compare("stopped", {{"a_761_289", 0.5199, 0.5}}, 0.02));
}

TEST(DutyCompare, NamesEveryNetApartAndRefusesAValueThatIsNoFraction) {
    const std::vector<scenario::NetDuty> nets = {{"CLK", 0.5, 0.5}, {"a_27_47", 0.5, 0.45}, {"a_193_47", 0.5, 0.56}};
    expect_error([&] { scenario::compare("active", nets, 0.02); }, {"a_27_47", "0.4500", "a_193_47", "0.5600"});
    expect_error([] { scenario::compare("active", {{"Q", 1.0, 1.01}}, 0.02); }, {"Q", "1.0100"});
    expect_error([] { scenario::compare("active", {{"Q", 0.0, -1.0}}, 0.02); }, {"Q", "-1.0000"});
}

// sp 0.3 and tp 0.2 give a chain that falls with 1/3 and rises with 1/7 a step.
TEST(DutyStream, LongStreamRealisesItsActivity) {
    const std::vector<scenario::Activity> activity = {{0.5, 1.0}, {0.3, 0.2}, {1.0, 0.0}};
    const auto stream = scenario::draw_stream(dfrtp_pins, {"CLK"}, activity, activity, 2024, 8, 200000);
    ASSERT_EQ(stream.steps(), 200000);
    ASSERT_EQ(stream.patterns.size(), 200009u);
    const auto pins = scenario::realised(stream);
    ASSERT_EQ(pins.size(), 3u);
    EXPECT_NEAR(pins[0].activity.sp, 0.5, 1e-4);
    EXPECT_NEAR(pins[0].activity.tp, 1.0, 1e-4);
    EXPECT_NEAR(pins[1].activity.sp, 0.3, 0.01);
    EXPECT_NEAR(pins[1].activity.tp, 0.2, 0.005);
    EXPECT_EQ(pins[2].activity.sp, 1.0);
    EXPECT_EQ(pins[2].activity.tp, 0.0);
}

TEST(DutyStream, SameSeedSameStream) {
    const std::vector<scenario::Activity> active = {{0.5, 1.0}, {0.5, 0.2}, {1.0, 0.0}};
    const std::vector<scenario::Activity> stopped = {{0.0, 0.0}, {0.5, 0.2}, {1.0, 0.0}};
    const auto first = scenario::draw_stream(dfrtp_pins, {"CLK"}, active, stopped, 7, 8, 500);
    const auto again = scenario::draw_stream(dfrtp_pins, {"CLK"}, active, stopped, 7, 8, 500);
    const auto other = scenario::draw_stream(dfrtp_pins, {"CLK"}, active, stopped, 8, 8, 500);
    EXPECT_EQ(first.patterns, again.patterns);
    EXPECT_NE(first.patterns, other.patterns);
    EXPECT_EQ(first.clock_bits, 1u);

    // the preamble runs the clock, and the window holds it low
    for (std::size_t k = 1; k <= 8; ++k)
        EXPECT_NE(first.patterns[k] & 1u, first.patterns[k - 1] & 1u) << k;
    for (std::size_t k = 9; k < first.patterns.size(); ++k)
        EXPECT_EQ(first.patterns[k] & 1u, 0u) << k;
}

TEST(DutyStream, RefusesAChainThatCannotBe) {
    const std::vector<scenario::Activity> good = {{0.5, 1.0}, {0.5, 0.2}, {1.0, 0.0}};
    expect_error([&] { scenario::draw_stream(dfrtp_pins, {"CLK"}, good, {{0.5, 1.0}, {0.1, 0.5}, {1.0, 0.0}}, 1, 8, 10); },
                 {"D", "tp 0.5"});
    expect_error([&] { scenario::draw_stream(dfrtp_pins, {"CLK"}, good, {{0.5, 1.0}, {0.5, 0.2}, {1.0, 0.1}}, 1, 8, 10); },
                 {"RESET_B", "sp 1"});
    expect_error<std::invalid_argument>(
        [&] { scenario::draw_stream(dfrtp_pins, {"GCLK"}, good, good, 1, 8, 10); }, {"GCLK"});
}

// A hand-built stream of one preamble step and four steps, with bit 0 CLK, bit 1 D and bit 2
// RESET_B. CLK changes at the start of a step and D half a step later, so over the eight halves
//   CLK        1 1 | 0 0 | 1 1 | 1 1   high 6 of 8
//   D          1 1 | 1 0 | 0 0 | 0 1   high 4 of 8
//   a_1108_47  1 1 | 1 1 | 0 0 | 0 0   high 4 of 8, D taken at each rising CLK
TEST(DutySwitch, HandCountOfDfrtp) {
    const auto kit = netlist::read_subckt(fixture(dfrtp + ".kit.spice"), dfrtp);
    const netlist::SwitchModel model(kit);
    scenario::Stream stream;
    stream.pins = dfrtp_pins;
    stream.clock_bits = 0b001;
    stream.preamble = 1;
    stream.patterns = {0b101, 0b110, 0b111, 0b100, 0b101, 0b111};
    ASSERT_EQ(stream.steps(), 4);

    const std::vector<std::string> gates = {"CLK", "a_27_47", "a_193_47", "D", "a_1108_47", "RESET_B"};
    const auto duty = scenario::switch_duty(model, gates, stream, "hand");
    EXPECT_DOUBLE_EQ(duty[0], 0.75);
    EXPECT_DOUBLE_EQ(duty[1], 0.25);
    EXPECT_DOUBLE_EQ(duty[2], 0.75);
    EXPECT_DOUBLE_EQ(duty[3], 0.5);
    EXPECT_DOUBLE_EQ(duty[4], 0.5);
    EXPECT_DOUBLE_EQ(duty[5], 1.0);

    const auto pins = scenario::realised(stream);
    EXPECT_DOUBLE_EQ(pins[0].activity.sp, 0.75);
    EXPECT_DOUBLE_EQ(pins[0].activity.tp, 0.75);
    EXPECT_DOUBLE_EQ(pins[1].activity.sp, 0.5);
    EXPECT_DOUBLE_EQ(pins[1].activity.tp, 0.5);
}

// With the clock stopped from the start, the slave keeps whatever the operating point gave it.
TEST(DutySwitch, SlaveThatNoStepEnablesIsRefused) {
    const auto kit = netlist::read_subckt(fixture(dfrtp + ".kit.spice"), dfrtp);
    const netlist::SwitchModel model(kit);
    const std::vector<scenario::Activity> stopped = {{0.0, 0.0}, {0.5, 0.2}, {1.0, 0.0}};
    const auto stream = scenario::draw_stream(dfrtp_pins, {"CLK"}, stopped, stopped, 3, 8, 50);
    expect_error([&] { scenario::switch_duty(model, {"CLK", "a_1108_47", "a_1283_21"}, stream, "stopped"); },
                 {"stopped", "a_1108_47", "a_1283_21"});
}

// One transient for each state of the extracted dfrtp_1: the clock stopped low after running,
// and the clock running. The extraction is the committed fixture, since the tests run before CI
// extracts the cell.
TEST(DutyTransient, ExtractedDfrtpAgreesWithTheSwitchModel) {
    const fs::path extracted = fixture(dfrtp + ".extracted.spice");
    ASSERT_TRUE(fs::is_regular_file(extracted)) << extracted.string() << " is missing";

    const auto mission = scenario::read("tests/cases/duty_crosscheck_dfrtp.xml",
                                        std::map<std::string, std::vector<std::string>>{
                                            {dfrtp, {"CLK", "D", "RESET_B", "Q"}}});
    const auto kit = netlist::read_subckt(pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                                          dfrtp);
    const fs::path folder = scratch("transient");
    spice::RunOptions options;
    options.run_root = folder / "runs";
    options.cache_dir = folder / "cache";
    options.spiceinit = pdk_root() / "sky130A/libs.tech/combined/spinit";
    spice::Runner runner(options);
    const spice::Deck bench = extracted_bench(extracted);
    scenario::DutyCheckSettings settings;
    settings.seed = 11;
    settings.steps = 200;

    const auto stopped = scenario::check_duty(mission, "", kit, {"CLK"}, "stopped", "active", bench, runner, settings);
    print(stopped);
    ASSERT_EQ(stopped.nets.size(), 9u);
    for (const auto& duty : stopped.nets)
        EXPECT_NEAR(duty.measured, duty.expected, 0.02) << duty.net;
    const auto& slave = net(stopped, "a_1108_47");
    EXPECT_TRUE(slave.expected == 0.0 || slave.expected == 1.0) << slave.expected;
    EXPECT_NEAR(slave.measured, slave.expected, 1e-3);
    EXPECT_NEAR(net(stopped, "a_27_47").measured, 1.0, 1e-3);
    EXPECT_GT(stopped.pins[1].activity.tp, 0.0);

    const auto active = scenario::check_duty(mission, "", kit, {"CLK"}, "active", "active", bench, runner, settings);
    print(active);
    ASSERT_EQ(active.nets.size(), 9u);
    for (const auto& duty : active.nets)
        EXPECT_NEAR(duty.measured, duty.expected, 0.02) << duty.net;
    EXPECT_EQ(runner.stats().transients, 2);
}
