#include "netlist/netlist.h"

#include <gtest/gtest.h>

#include "support.h"

#include <algorithm>
#include <filesystem>
#include <functional>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace netlist = ebbage::netlist;

namespace {

using ebbage::testing::expect_error;
using ebbage::testing::fixture;

const std::string dfrtp = "sky130_fd_sc_hd__dfrtp_1";
const std::string dlclkp = "sky130_fd_sc_hd__dlclkp_1";


netlist::Subckt kit_cell(const std::string& cell)
{
    return netlist::read_subckt(fixture(cell + ".kit.spice"), cell);
}

netlist::Subckt extracted_cell(const std::string& cell)
{
    return netlist::read_subckt(fixture(cell + ".extracted.spice"), cell);
}

template <typename Netlist>
auto& device(Netlist& subckt, const std::string& name)
{
    const auto found = std::find_if(subckt.devices.begin(), subckt.devices.end(),
                                    [&](const netlist::Device& d) { return d.name == name; });
    if (found == subckt.devices.end()) {
        throw std::runtime_error("test looks for missing device " + name);
    }
    return *found;
}

void remove_device(netlist::Subckt& subckt, const std::string& name)
{
    const auto size = subckt.devices.size();
    subckt.devices.erase(std::remove_if(subckt.devices.begin(), subckt.devices.end(),
                                        [&](const netlist::Device& d) { return d.name == name; }),
                         subckt.devices.end());
    ASSERT_EQ(subckt.devices.size(), size - 1);
}

std::string one_device(const std::string& parameters)
{
    return ".subckt cell A B\nX1 A B A B sky130_fd_pr__nfet_01v8 " + parameters + "\n.ends\n";
}

std::set<std::string> channel(const netlist::Device& d)
{
    return {netlist::normalise_net(d.drain), netlist::normalise_net(d.source)};
}

void expect_same_devices(const netlist::Subckt& a, const netlist::Subckt& b)
{
    ASSERT_EQ(a.devices.size(), b.devices.size());
    for (std::size_t i = 0; i < a.devices.size(); ++i) {
        const auto& x = a.devices[i];
        const auto& y = b.devices[i];
        EXPECT_EQ(x.name, y.name);
        EXPECT_EQ(x.drain, y.drain);
        EXPECT_EQ(x.gate, y.gate);
        EXPECT_EQ(x.source, y.source);
        EXPECT_EQ(x.bulk, y.bulk);
        EXPECT_EQ(x.model, y.model);
        EXPECT_EQ(x.w, y.w);
        EXPECT_EQ(x.l, y.l);
        EXPECT_EQ(x.parameters, y.parameters);
    }
}

}

// parser

TEST(Parse, KitSubcktInKitScale)
{
    const auto kit = kit_cell(dfrtp);
    EXPECT_EQ(kit.name, dfrtp);
    EXPECT_EQ(kit.ports, (std::vector<std::string>{"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"}));
    EXPECT_EQ(kit.devices.size(), 28u);
    EXPECT_TRUE(kit.other_lines.empty());

    const auto& x7 = device(kit, "X7");
    EXPECT_EQ(x7.drain, "a_448_47#");
    EXPECT_EQ(x7.gate, "a_27_47#");
    EXPECT_EQ(x7.source, "a_543_47#");
    EXPECT_EQ(x7.bulk, "VNB");
    EXPECT_EQ(x7.model, "sky130_fd_pr__special_nfet_01v8");
    EXPECT_NEAR(x7.w, 0.36, 1e-12);
    EXPECT_NEAR(x7.l, 0.15, 1e-12);
    const std::vector<std::pair<std::string, std::string>> parameters = {{"w", "360000u"}, {"l", "150000u"}};
    EXPECT_EQ(x7.parameters, parameters);

    EXPECT_NEAR(device(kit, "X19").w, 1.0, 1e-12);
}

TEST(Parse, ExtractedSubcktWithCapacitors)
{
    const auto extracted = extracted_cell(dfrtp);
    EXPECT_EQ(extracted.ports, kit_cell(dfrtp).ports);
    EXPECT_EQ(extracted.devices.size(), 28u);
    ASSERT_EQ(extracted.other_lines.size(), 96u);
    EXPECT_EQ(extracted.other_lines.front(), "Cw0 CLK VGND 1.721e-17");
    EXPECT_EQ(extracted.other_lines.back(), "Cw95 a_651_413 a_761_289 9.962e-17");

    const auto& x1 = device(extracted, "X1");
    EXPECT_EQ(x1.model, "sky130_fd_pr__special_nfet_01v8");
    EXPECT_NEAR(x1.w, 0.36, 1e-12);
    EXPECT_NEAR(x1.l, 0.15, 1e-12);
    ASSERT_EQ(x1.parameters.size(), 6u);
    EXPECT_EQ(x1.parameters.front(), (std::pair<std::string, std::string>{"ad", "0.0669"}));
    EXPECT_EQ(x1.parameters.back(), (std::pair<std::string, std::string>{"l", "0.15"}));

    const auto& x7 = device(extracted, "X7");
    EXPECT_EQ(x7.model, "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_EQ(x7.gate, "CLK");
    EXPECT_NEAR(x7.w, 0.64, 1e-12);

    const auto dl = extracted_cell(dlclkp);
    EXPECT_EQ(dl.devices.size(), 20u);
    EXPECT_EQ(kit_cell(dlclkp).devices.size(), 20u);
}

TEST(Parse, ScaleSuffixes)
{
    const std::vector<std::pair<std::string, double>> cases = {
        {"0.36", 0.36},
        {".36", 0.36},
        {"+0.36", 0.36},
        {"36e-2", 0.36},
        {"360000u", 0.36},
        {"360000U", 0.36},
        {"3.6E5u", 0.36},
        {"1e+06u", 1.0},
        {"360000000n", 0.36},
        {"360000000N", 0.36},
        {"360000000000p", 0.36},
        {"360000000000000f", 0.36},
        {"360m", 0.36},
        {"360M", 0.36},
        {"0.00036k", 0.36},
        {"0.00036K", 0.36},
        {"3.6e-7meg", 0.36},
        {"3.6e-7MEG", 0.36},
        {"3.6e-7Meg", 0.36},
        {"0.36meg", 360000.0},
        {"0.36m", 0.00036},
    };
    for (const auto& [text, value] : cases) {
        const auto subckt = netlist::parse_subckt(one_device("w=" + text + " l=0.15"), "cell");
        ASSERT_EQ(subckt.devices.size(), 1u) << text;
        EXPECT_NEAR(subckt.devices.front().w, value, 1e-9 * value) << text;
        EXPECT_EQ(subckt.devices.front().parameters.front().second, text);
    }
}

TEST(Parse, ContinuationLinesAndComments)
{
    const std::string text =
        "* leading comment\n"
        ".subckt cell A\n"
        "+ B\n"
        "\n"
        "X1 A B\n"
        "* comment inside a statement\n"
        "+ A B sky130_fd_pr__nfet_01v8\n"
        "   + w=360000u\n"
        "+l=150000u\n"
        "C1 A B\n"
        "+ 1f\n"
        "  * indented comment\n"
        ".ends cell\n";
    const auto subckt = netlist::parse_subckt(text, "cell");
    EXPECT_EQ(subckt.ports, (std::vector<std::string>{"A", "B"}));
    ASSERT_EQ(subckt.devices.size(), 1u);
    const auto& x1 = subckt.devices.front();
    EXPECT_EQ(x1.drain, "A");
    EXPECT_EQ(x1.gate, "B");
    EXPECT_EQ(x1.source, "A");
    EXPECT_EQ(x1.bulk, "B");
    EXPECT_NEAR(x1.w, 0.36, 1e-12);
    EXPECT_NEAR(x1.l, 0.15, 1e-12);
    EXPECT_EQ(subckt.other_lines, (std::vector<std::string>{"C1 A B 1f"}));
}

TEST(Parse, CarriageReturnsAndBlanksAroundEquals)
{
    const std::string text = ".subckt cell A B\r\nX1 A B A B sky130_fd_pr__nfet_01v8 w = 0.36 l= 0.15\r\n.ENDS\r\n";
    const auto subckt = netlist::parse_subckt(text, "cell");
    ASSERT_EQ(subckt.devices.size(), 1u);
    EXPECT_EQ(subckt.ports.back(), "B");
    EXPECT_EQ(subckt.devices.front().model, "sky130_fd_pr__nfet_01v8");
    EXPECT_NEAR(subckt.devices.front().w, 0.36, 1e-12);
    EXPECT_NEAR(subckt.devices.front().l, 0.15, 1e-12);
}

TEST(Parse, OtherInstancesStayVerbatim)
{
    const std::string text =
        ".subckt cell A Y VGND VNB VPB VPWR\n"
        "X2 A Y VGND VNB VPB VPWR sky130_fd_sc_hd__inv_1\n"
        "X3 A Y sky130_fd_pr__res_generic_po w=0.33 l=1\n"
        "R1 A Y 100\n"
        ".param k=2\n"
        ".ends\n";
    const auto subckt = netlist::parse_subckt(text, "cell");
    EXPECT_TRUE(subckt.devices.empty());
    EXPECT_EQ(subckt.other_lines,
              (std::vector<std::string>{"X2 A Y VGND VNB VPB VPWR sky130_fd_sc_hd__inv_1",
                                        "X3 A Y sky130_fd_pr__res_generic_po w=0.33 l=1", "R1 A Y 100",
                                        ".param k=2"}));
}

TEST(Parse, PicksTheNamedCell)
{
    const std::string text =
        ".subckt cell_2 A B\nX1 A B A B sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n"
        ".subckt cell A B\nX1 A B A B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n"
        ".subckt cell_3 A B\n";
    const auto subckt = netlist::parse_subckt(text, "cell");
    ASSERT_EQ(subckt.devices.size(), 1u);
    EXPECT_EQ(subckt.devices.front().model, "sky130_fd_pr__nfet_01v8");
    EXPECT_NEAR(subckt.devices.front().w, 0.42, 1e-12);
}

TEST(Parse, OtherFetModelIsParsedButNotClassified)
{
    const std::string text = ".subckt cell A B\nX1 A B A B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5\n.ends\n";
    const auto subckt = netlist::parse_subckt(text, "cell");
    ASSERT_EQ(subckt.devices.size(), 1u);
    expect_error([&] { netlist::classify(subckt.devices.front().model); }, {"sky130_fd_pr__nfet_g5v0d10v5"});
}

TEST(Parse, MissingCellThrows)
{
    expect_error([] { netlist::parse_subckt(one_device("w=0.36 l=0.15"), "nokit_cell"); },
                 {"nokit_cell", "no .subckt"});
    expect_error([] { netlist::parse_subckt("", "cell"); }, {"no .subckt cell"});
    expect_error([] { kit_cell(dfrtp + "x"); }, {dfrtp + "x"});
}

TEST(Parse, MissingEndsThrows)
{
    const std::string open = ".subckt cell A B\nX1 A B A B sky130_fd_pr__nfet_01v8 w=0.36 l=0.15\n";
    expect_error([&] { netlist::parse_subckt(open, "cell"); }, {"cell", "line 1", ".ends"});
    expect_error([&] { netlist::parse_subckt(open + ".subckt next A\n.ends\n", "cell"); },
                 {"cell", "line 3", ".subckt"});
    expect_error([&] { netlist::parse_subckt(open + ".end\n", "cell"); }, {"cell", "line 3", ".end"});
    expect_error([&] { netlist::parse_subckt(open + ".ends other\n", "cell"); }, {"cell", "line 3", ".ends"});
}

TEST(Parse, GarbledNumberThrows)
{
    const std::vector<std::string> garbled = {"0.3x6", "abc", "", "1e", "1e+", "0.36uu", "--1", "0.36.1",
                                              "1e+06uq", "0x10", "u", ".", "inf", "nan", "1e400"};
    for (const auto& text : garbled) {
        SCOPED_TRACE(text);
        expect_error([&] { netlist::parse_subckt(one_device("w=" + text + " l=0.15"), "cell"); },
                     {"cell", "line 2", "unparsable number"});
    }
    expect_error([] { netlist::parse_subckt(one_device("ad=0.0.669 w=0.36 l=0.15"), "cell"); },
                 {"cell", "line 2", "0.0.669"});
    expect_error([] { netlist::parse_subckt(one_device("w=0.36 l=0.15q"), "cell"); },
                 {"cell", "line 2", "0.15q"});
}

TEST(Parse, MalformedDeviceLineThrows)
{
    const auto body = [](const std::string& line) { return ".subckt cell A B\n" + line + "\n.ends\n"; };
    expect_error([&] { netlist::parse_subckt(body("X1 A B A sky130_fd_pr__nfet_01v8 w=0.36 l=0.15"), "cell"); },
                 {"cell", "line 2", "too few fields"});
    expect_error([&] { netlist::parse_subckt(body("X1 A sky130_fd_pr__nfet_01v8 w=0.36 l=0.15"), "cell"); },
                 {"cell", "line 2", "too few fields"});
    expect_error([&] { netlist::parse_subckt(body("X1 sky130_fd_pr__nfet_01v8 w=0.36 l=0.15"), "cell"); },
                 {"cell", "line 2", "too few fields"});
    expect_error([&] { netlist::parse_subckt(body("X1 A B A B B sky130_fd_pr__nfet_01v8 w=0.36 l=0.15"), "cell"); },
                 {"cell", "line 2", "too many"});
    expect_error([&] { netlist::parse_subckt(body("X1 A B A B sky130_fd_pr__nfet_01v8 l=0.15"), "cell"); },
                 {"cell", "line 2", "w and l"});
    expect_error([&] { netlist::parse_subckt(body("X1 A B A B sky130_fd_pr__nfet_01v8 w=0.36 w=0.42 l=0.15"), "cell"); },
                 {"cell", "line 2", "parameter 'w' given twice"});
    expect_error([&] { netlist::parse_subckt(body("X1 A B A B sky130_fd_pr__nfet_01v8 w=0.36 l=0.15 B"), "cell"); },
                 {"cell", "line 2", "field 'B' after the parameters"});
    expect_error([&] { netlist::parse_subckt(body("X1 A B A B sky130_fd_pr__nfet_01v8 w=0 l=0.15"), "cell"); },
                 {"cell", "line 2", "not above zero"});
    expect_error(
        [&] {
            netlist::parse_subckt(body("X1 A B A B sky130_fd_pr__nfet_01v8 w=0.36 l=0.15\n"
                                       "X1 B A B A sky130_fd_pr__nfet_01v8 w=0.36 l=0.15"),
                                  "cell");
        },
        {"cell", "line 3", "X1"});
    expect_error([] { netlist::parse_subckt("+ A B\n" + one_device("w=0.36 l=0.15"), "cell"); },
                 {"cell", "line 1", "continuation"});
}

TEST(Parse, UnreadableFileThrows)
{
    expect_error([] { netlist::read_subckt(fixture("nokit.spice"), "cell"); }, {"nokit.spice", "cell"});
}

TEST(Parse, NormaliseNetDropsHash)
{
    EXPECT_EQ(netlist::normalise_net("a_27_47#"), "a_27_47");
    EXPECT_EQ(netlist::normalise_net("CLK"), "CLK");
    EXPECT_EQ(netlist::normalise_net(""), "");
}

// device classes

TEST(Classify, KnownModels)
{
    using netlist::DeviceClass;
    EXPECT_EQ(netlist::classify("sky130_fd_pr__nfet_01v8"), DeviceClass::nmos);
    EXPECT_EQ(netlist::classify("sky130_fd_pr__special_nfet_01v8"), DeviceClass::nmos);
    EXPECT_EQ(netlist::classify("sky130_fd_pr__nfet_01v8_lvt"), DeviceClass::nmos);
    EXPECT_EQ(netlist::classify("sky130_fd_pr__pfet_01v8"), DeviceClass::pmos);
    EXPECT_EQ(netlist::classify("sky130_fd_pr__pfet_01v8_hvt"), DeviceClass::pmos);
    EXPECT_EQ(netlist::classify("sky130_fd_pr__pfet_01v8_lvt"), DeviceClass::pmos);
}

TEST(Classify, UnknownModelsThrow)
{
    for (const std::string model : {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "nokit_nfet",
                                    "nokit_pfet", "", "sky130_fd_pr__nfet_01v8x", "nfet_01v8",
                                    "sky130_fd_pr__special_pfet_pass"}) {
        SCOPED_TRACE(model);
        expect_error([&] { netlist::classify(model); }, {"'" + model + "'"});
    }
}

// kit names for extracted devices

TEST(MapToKit, Dfrtp1X7InBothStyles)
{
    const auto kit = kit_cell(dfrtp);
    const auto extracted = extracted_cell(dfrtp);

    const auto& kit_x7 = device(kit, "X7");
    EXPECT_EQ(kit_x7.model, "sky130_fd_pr__special_nfet_01v8");
    EXPECT_NEAR(kit_x7.w, 0.36, 1e-12);
    EXPECT_EQ(kit_x7.gate, "a_27_47#");
    const auto& extracted_x7 = device(extracted, "X7");
    EXPECT_EQ(extracted_x7.model, "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_EQ(extracted_x7.gate, "CLK");

    const auto names = netlist::map_to_kit(kit, extracted);
    EXPECT_EQ(names.at("X7"), "X18");
    EXPECT_EQ(names.at("X13"), "X7");

    const auto renamed = netlist::rename_to_kit(kit, extracted);
    const auto& x7 = device(renamed, "X7");
    EXPECT_EQ(x7.model, kit_x7.model);
    EXPECT_NEAR(x7.w, kit_x7.w, 1e-12);
    EXPECT_NEAR(x7.l, kit_x7.l, 1e-12);
    EXPECT_EQ(netlist::normalise_net(x7.gate), netlist::normalise_net(kit_x7.gate));
    EXPECT_EQ(netlist::classify(x7.model), netlist::classify(kit_x7.model));
    EXPECT_EQ(netlist::classify(x7.model), netlist::DeviceClass::nmos);

    const auto& x18 = device(renamed, "X18");
    EXPECT_EQ(x18.gate, "CLK");
    EXPECT_EQ(netlist::classify(x18.model), netlist::DeviceClass::pmos);
}

class EveryCell : public ::testing::TestWithParam<std::string> {};

TEST_P(EveryCell, MapsOneToOneAndAgrees)
{
    const auto kit = kit_cell(GetParam());
    const auto extracted = extracted_cell(GetParam());
    const auto names = netlist::map_to_kit(kit, extracted);

    ASSERT_EQ(names.size(), kit.devices.size());
    std::set<std::string> kit_names;
    for (const auto& d : kit.devices) {
        kit_names.insert(d.name);
    }
    std::set<std::string> mapped;
    for (const auto& [from, to] : names) {
        mapped.insert(to);
    }
    EXPECT_EQ(mapped, kit_names);

    for (const auto& [from, to] : names) {
        SCOPED_TRACE(from + " -> " + to);
        const auto& e = device(extracted, from);
        const auto& k = device(kit, to);
        EXPECT_EQ(e.model, k.model);
        EXPECT_NEAR(e.w, k.w, 1e-9);
        EXPECT_NEAR(e.l, k.l, 1e-9);
        EXPECT_EQ(netlist::normalise_net(e.gate), netlist::normalise_net(k.gate));
        EXPECT_EQ(netlist::classify(e.model), netlist::classify(k.model));
        EXPECT_EQ(channel(e), channel(k));
    }
}

INSTANTIATE_TEST_SUITE_P(Fixtures, EveryCell, ::testing::Values(dfrtp, dlclkp));

TEST(MapToKit, Dlclkp1PassGate)
{
    const auto kit = kit_cell(dlclkp);
    const auto extracted = extracted_cell(dlclkp);
    const auto& kit_x7 = device(kit, "X7");
    EXPECT_EQ(kit_x7.model, "sky130_fd_pr__special_nfet_01v8");
    EXPECT_NEAR(kit_x7.w, 0.39, 1e-12);
    EXPECT_EQ(kit_x7.gate, "a_193_47#");
    EXPECT_EQ(device(extracted, "X7").model, "sky130_fd_pr__nfet_01v8");

    const auto names = netlist::map_to_kit(kit, extracted);
    EXPECT_EQ(names.at("X8"), "X7");
    const auto renamed = netlist::rename_to_kit(kit, extracted);
    const auto& x7 = device(renamed, "X7");
    EXPECT_EQ(x7.model, kit_x7.model);
    EXPECT_EQ(netlist::normalise_net(x7.gate), "a_193_47");
}

TEST(MapToKit, KitOntoItselfIsIdentity)
{
    const auto kit = kit_cell(dfrtp);
    for (const auto& [from, to] : netlist::map_to_kit(kit, kit)) {
        EXPECT_EQ(from, to);
    }
}

TEST(MapToKit, DrainAndSourceInEitherOrder)
{
    const auto kit = kit_cell(dfrtp);
    auto extracted = extracted_cell(dfrtp);
    auto& x13 = device(extracted, "X13");
    ASSERT_EQ(x13.drain, "a_543_47");
    EXPECT_EQ(netlist::map_to_kit(kit, extracted).at("X13"), "X7");
    std::swap(x13.drain, x13.source);
    EXPECT_EQ(netlist::map_to_kit(kit, extracted).at("X13"), "X7");
}

TEST(MapToKit, IndistinguishableDevicesRefused)
{
    auto kit = kit_cell(dfrtp);
    auto extracted = extracted_cell(dfrtp);
    auto kit_twin = device(kit, "X7");
    kit_twin.name = "X28";
    kit.devices.push_back(kit_twin);
    auto extracted_twin = device(extracted, "X13");
    extracted_twin.name = "X28";
    extracted.devices.push_back(extracted_twin);

    expect_error([&] { netlist::map_to_kit(kit, extracted); }, {dfrtp, "X7", "X13", "X28", "one to one"});
    expect_error([&] { netlist::rename_to_kit(kit, extracted); }, {dfrtp, "X28"});
}

TEST(MapToKit, TwoExtractedOnOneKitDeviceRefused)
{
    const auto kit = kit_cell(dfrtp);
    auto extracted = extracted_cell(dfrtp);
    auto twin = device(extracted, "X13");
    twin.name = "X28";
    extracted.devices.push_back(twin);
    expect_error([&] { netlist::map_to_kit(kit, extracted); }, {"kit X7", "X13, X28"});
}

TEST(MapToKit, ExtractedDeviceWithoutKitMatchRefused)
{
    const auto kit = kit_cell(dfrtp);

    auto wrong_gate = extracted_cell(dfrtp);
    device(wrong_gate, "X7").gate = "D";
    expect_error([&] { netlist::map_to_kit(kit, wrong_gate); }, {dfrtp, "extracted X7", "kit X18"});

    auto wrong_model = extracted_cell(dfrtp);
    device(wrong_model, "X7").model = "sky130_fd_pr__pfet_01v8";
    expect_error([&] { netlist::map_to_kit(kit, wrong_model); }, {"extracted X7", "matches no kit device"});

    auto gate_and_drain_swapped = extracted_cell(dfrtp);
    auto& x13 = device(gate_and_drain_swapped, "X13");
    std::swap(x13.gate, x13.drain);
    expect_error([&] { netlist::map_to_kit(kit, gate_and_drain_swapped); }, {"extracted X13", "kit X7"});

    auto extra = extracted_cell(dfrtp);
    auto stranger = device(extra, "X13");
    stranger.name = "X28";
    stranger.gate = "RESET_B";
    extra.devices.push_back(stranger);
    expect_error([&] { netlist::map_to_kit(kit, extra); }, {"extracted X28", "matches no kit device"});

    auto missing = extracted_cell(dfrtp);
    remove_device(missing, "X13");
    expect_error([&] { netlist::map_to_kit(kit, missing); }, {"kit X7", "matches no extracted device"});
}

TEST(MapToKit, WidthAndLengthTolerance)
{
    const auto kit = kit_cell(dfrtp);
    const auto extracted = extracted_cell(dfrtp);

    for (const double sign : {1.0, -1.0}) {
        for (const bool on_kit : {false, true}) {
            SCOPED_TRACE(std::to_string(sign) + (on_kit ? " kit" : " extracted"));
            const auto scaled = [&](double factor, bool length) {
                auto k = kit;
                auto e = extracted;
                auto& d = on_kit ? device(k, "X7") : device(e, "X13");
                (length ? d.l : d.w) *= factor;
                return std::make_pair(k, e);
            };
            for (const bool length : {false, true}) {
                const auto inside = scaled(1.0 + sign * 0.9e-6, length);
                EXPECT_EQ(netlist::map_to_kit(inside.first, inside.second).at("X13"), "X7");
                const auto outside = scaled(1.0 + sign * 1.1e-6, length);
                expect_error([&] { netlist::map_to_kit(outside.first, outside.second); }, {"X13", "X7"});
            }
        }
    }
}

TEST(MapToKit, PortsMustAgreeInOrder)
{
    const auto kit = kit_cell(dfrtp);

    auto swapped = extracted_cell(dfrtp);
    std::swap(swapped.ports[0], swapped.ports[1]);
    expect_error([&] { netlist::map_to_kit(kit, swapped); }, {dfrtp, "ports"});

    auto renamed = extracted_cell(dfrtp);
    renamed.ports.back() = "Q_N";
    expect_error([&] { netlist::map_to_kit(kit, renamed); }, {dfrtp, "ports", "Q_N"});

    auto shorter = extracted_cell(dfrtp);
    shorter.ports.pop_back();
    expect_error([&] { netlist::map_to_kit(kit, shorter); }, {dfrtp, "ports"});
}

TEST(MapToKit, AnotherCellRefused)
{
    expect_error([] { netlist::map_to_kit(kit_cell(dfrtp), extracted_cell(dlclkp)); }, {dfrtp, dlclkp});
}

// writer

TEST(Write, RenamedExtractedRoundTrip)
{
    const auto kit = kit_cell(dfrtp);
    const auto renamed = netlist::rename_to_kit(kit, extracted_cell(dfrtp));
    const std::string text = netlist::write_subckt(renamed);

    EXPECT_EQ(text.rfind(".subckt " + dfrtp + " CLK D RESET_B VGND VNB VPB VPWR Q\n", 0), 0u);
    EXPECT_NE(text.find("\nX7 a_543_47 a_27_47 a_448_47 VNB sky130_fd_pr__special_nfet_01v8 ad=0.0594 pd=0.69 "
                        "as=0.066 ps=0.745 w=0.36 l=0.15\n"),
              std::string::npos);
    EXPECT_NE(text.find("\nCw0 CLK VGND 1.721e-17\n"), std::string::npos);

    const auto again = netlist::parse_subckt(text, dfrtp);
    EXPECT_EQ(again.ports, renamed.ports);
    EXPECT_EQ(again.other_lines, renamed.other_lines);
    expect_same_devices(again, renamed);
    EXPECT_EQ(netlist::write_subckt(again), text);
}

TEST(Write, KitKeepsItsParameterText)
{
    const auto kit = kit_cell(dlclkp);
    const std::string text = netlist::write_subckt(kit);
    EXPECT_NE(text.find("\nX7 a_476_413# a_193_47# a_651_47# VNB sky130_fd_pr__special_nfet_01v8 w=390000u "
                        "l=150000u\n"),
              std::string::npos);
    EXPECT_NE(text.find(" w=1e+06u "), std::string::npos);
    expect_same_devices(netlist::parse_subckt(text, dlclkp), kit);
}

TEST(Write, ChangedSizeWrittenFromNumber)
{
    auto subckt = netlist::parse_subckt(one_device("w=360000u l=150000u"), "cell");
    subckt.devices.front().w = 0.5;
    const std::string text = netlist::write_subckt(subckt);
    EXPECT_NE(text.find(" w=0.5 l=150000u\n"), std::string::npos) << text;

    subckt.devices.front().parameters.clear();
    const auto bare = netlist::parse_subckt(netlist::write_subckt(subckt), "cell");
    EXPECT_EQ(bare.devices.front().w, 0.5);
    EXPECT_NEAR(bare.devices.front().l, 0.15, 1e-12);
}

// content hash

TEST(ContentHash, KnownValues)
{
    EXPECT_EQ(netlist::content_hash(""), "99aa06d3014798d86001c324468d497f");
    EXPECT_EQ(netlist::content_hash("abc"), "06b05ab6733a618578af5f94892f3950");
}

TEST(ContentHash, StableAndSensitive)
{
    const std::string text = netlist::write_subckt(kit_cell(dfrtp));
    const std::string copy(text.begin(), text.end());
    const auto hash = netlist::content_hash(text);
    EXPECT_EQ(hash.size(), 32u);
    EXPECT_EQ(hash.find_first_not_of("0123456789abcdef"), std::string::npos);
    EXPECT_EQ(netlist::content_hash(copy), hash);

    std::string changed = text;
    const auto at = changed.find("w=360000u");
    ASSERT_NE(at, std::string::npos);
    changed[at + 2] = '4';
    EXPECT_NE(netlist::content_hash(changed), hash);
    EXPECT_NE(netlist::content_hash(text + "\n"), hash);
}

TEST(MapToKit, CellWithoutTransistorsRefused)
{
    const std::string text = ".subckt nokit__dff_1 D Q\nX1 D Q nokit_nfet w=1 l=1\n.ends\n";
    netlist::Subckt kit = netlist::parse_subckt(text, "nokit__dff_1");
    netlist::Subckt extracted = netlist::parse_subckt(text, "nokit__dff_1");
    expect_error([&] { netlist::map_to_kit(kit, extracted); }, {"nokit__dff_1", "no transistor"});
}
