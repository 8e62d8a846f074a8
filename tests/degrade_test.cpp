#include "netlist/degrade.h"
#include "netlist/netlist.h"

#include <gtest/gtest.h>

#include "support.h"

#include <algorithm>
#include <filesystem>
#include <functional>
#include <limits>
#include <map>
#include <sstream>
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
    return netlist::rename_to_kit(kit_cell(cell), netlist::read_subckt(fixture(cell + ".extracted.spice"), cell));
}

const netlist::Device& device(const netlist::Subckt& subckt, const std::string& name)
{
    const auto found = std::find_if(subckt.devices.begin(), subckt.devices.end(),
                                    [&](const netlist::Device& d) { return d.name == name; });
    if (found == subckt.devices.end()) {
        throw std::runtime_error("test looks for missing device " + name);
    }
    return *found;
}


std::vector<std::string> words(const std::string& line)
{
    std::vector<std::string> out;
    std::istringstream stream(line);
    std::string word;
    while (stream >> word) {
        out.push_back(word);
    }
    return out;
}

std::vector<std::string> lines_starting(const std::string& text, const std::string& prefix)
{
    std::vector<std::string> out;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (line.compare(0, prefix.size(), prefix) == 0) {
            out.push_back(line);
        }
    }
    return out;
}

struct Source {
    std::string plus;
    std::string minus;
    std::string value;
};

std::map<std::string, Source> sources_of(const std::string& text)
{
    std::map<std::string, Source> sources;
    for (const auto& line : lines_starting(text, "vsh_")) {
        const auto fields = words(line);
        EXPECT_EQ(fields.size(), 5u) << line;
        EXPECT_EQ(fields.at(3), "dc") << line;
        sources[fields.at(0)] = Source{fields.at(1), fields.at(2), fields.at(4)};
    }
    return sources;
}

// V(internal gate) for a gate at v_gate and the source at shift, read from how the source is wired.
double internal_gate(const Source& source, const std::string& gate, const std::string& internal, double v_gate,
                     double shift)
{
    if (source.plus == gate && source.minus == internal) {
        return v_gate - shift;
    }
    if (source.plus == internal && source.minus == gate) {
        return v_gate + shift;
    }
    throw std::runtime_error("source joins " + source.plus + " and " + source.minus + ", not " + gate + " and " +
                             internal);
}

void expect_one_source_per_device(const netlist::Subckt& cell)
{
    const std::string text = netlist::write_degraded(cell);
    const auto sources = sources_of(text);
    EXPECT_EQ(sources.size(), cell.devices.size());
    EXPECT_EQ(lines_starting(text, ".param ").size(), cell.devices.size());

    const auto degraded = netlist::parse_subckt(text, cell.name);
    ASSERT_EQ(degraded.devices.size(), cell.devices.size());
    for (std::size_t i = 0; i < cell.devices.size(); ++i) {
        const auto& before = cell.devices[i];
        const auto& after = degraded.devices[i];
        SCOPED_TRACE(before.name);
        EXPECT_EQ(after.name, before.name);
        EXPECT_EQ(after.gate, before.name + "__g");
        EXPECT_EQ(after.drain, before.drain);
        EXPECT_EQ(after.source, before.source);
        EXPECT_EQ(after.model, before.model);
        EXPECT_NE(text.find(".param sh_" + before.name + "=0\n"), std::string::npos);
        const auto source = sources.find("vsh_" + before.name);
        ASSERT_NE(source, sources.end());
        EXPECT_EQ(source->second.value, "{sh_" + before.name + "}");
    }
}

void expect_signs(const netlist::Subckt& cell)
{
    const auto sources = sources_of(netlist::write_degraded(cell));
    for (const auto& d : cell.devices) {
        SCOPED_TRACE(d.name + " " + d.model);
        const double shifted = internal_gate(sources.at("vsh_" + d.name), d.gate, d.name + "__g", 1.0, 0.05);
        if (netlist::classify(d.model) == netlist::DeviceClass::nmos) {
            EXPECT_DOUBLE_EQ(shifted, 0.95);
        } else {
            EXPECT_DOUBLE_EQ(shifted, 1.05);
        }
    }
}

}

// one source for each transistor

TEST(Degrade, OneSourcePerDeviceKit)
{
    expect_one_source_per_device(kit_cell(dfrtp));
    expect_one_source_per_device(kit_cell(dlclkp));
}

TEST(Degrade, OneSourcePerDeviceExtracted)
{
    const auto cell = extracted_cell(dfrtp);
    EXPECT_EQ(cell.devices.size(), 28u);
    EXPECT_FALSE(cell.other_lines.empty());
    expect_one_source_per_device(cell);
    expect_one_source_per_device(extracted_cell(dlclkp));
}

TEST(Degrade, ParametersComeBeforeTheSubckt)
{
    const std::string text = netlist::write_degraded(kit_cell(dfrtp));
    const auto subckt = text.find(".subckt ");
    ASSERT_NE(subckt, std::string::npos);
    EXPECT_EQ(text.rfind(".param ", subckt), text.find(".param sh_X27=0"));
    EXPECT_EQ(text.find(".param ", subckt), std::string::npos);
}

// sign by class

TEST(Degrade, SignOfX7AndX19InBothStyles)
{
    const auto kit = kit_cell(dfrtp);
    const auto extracted = extracted_cell(dfrtp);
    for (const auto* cell : {&kit, &extracted}) {
        const auto sources = sources_of(netlist::write_degraded(*cell));

        const auto& pass_gate = device(*cell, "X7");
        EXPECT_EQ(pass_gate.model, "sky130_fd_pr__special_nfet_01v8");
        EXPECT_EQ(netlist::normalise_net(pass_gate.gate), "a_27_47");
        EXPECT_DOUBLE_EQ(internal_gate(sources.at("vsh_X7"), pass_gate.gate, "X7__g", 1.8, 0.1), 1.7);

        const auto& pull_up = device(*cell, "X19");
        EXPECT_EQ(pull_up.model, "sky130_fd_pr__pfet_01v8_hvt");
        EXPECT_EQ(netlist::normalise_net(pull_up.gate), "a_1283_21");
        EXPECT_DOUBLE_EQ(internal_gate(sources.at("vsh_X19"), pull_up.gate, "X19__g", 0.0, 0.1), 0.1);
    }
}

TEST(Degrade, SignOfEveryDeviceFollowsItsClass)
{
    expect_signs(kit_cell(dfrtp));
    expect_signs(extracted_cell(dfrtp));
    expect_signs(kit_cell(dlclkp));
}

TEST(Degrade, PlainPfetRaisesItsGate)
{
    const auto cell = netlist::parse_subckt(
        ".subckt cell A Y VPWR\nXp Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
        "Xn Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n",
        "cell");
    const auto sources = sources_of(netlist::write_degraded(cell));
    EXPECT_DOUBLE_EQ(internal_gate(sources.at("vsh_Xp"), "A", "Xp__g", 0.9, 0.025), 0.925);
    EXPECT_DOUBLE_EQ(internal_gate(sources.at("vsh_Xn"), "A", "Xn__g", 0.9, 0.025), 0.875);
}

// fixed shifts

TEST(Degrade, FixedShiftsAreWrittenAsParameters)
{
    const std::string text = netlist::write_degraded(kit_cell(dfrtp), {{"X7", 0.03}, {"X19", 0.05}});
    EXPECT_NE(text.find(".param sh_X7=0.03\n"), std::string::npos);
    EXPECT_NE(text.find(".param sh_X19=0.05\n"), std::string::npos);
    EXPECT_NE(text.find(".param sh_X0=0\n"), std::string::npos);
    EXPECT_EQ(lines_starting(text, ".param ").size(), 28u);
}

TEST(Degrade, UnknownDeviceInShiftsThrows)
{
    const auto kit = kit_cell(dfrtp);
    expect_error([&] { netlist::write_degraded(kit, {{"X28", 0.01}}); }, {dfrtp, "X28"});
    expect_error([&] { netlist::write_degraded(kit, {{"X7", 0.01}, {"x7", 0.01}}); }, {dfrtp, "x7"});
    expect_error([&] { netlist::write_degraded(kit, {{"X7", std::numeric_limits<double>::infinity()}}); },
                 {dfrtp, "X7", "not finite"});
}

// models the writer does not know

TEST(Degrade, UnknownModelThrows)
{
    auto kit = kit_cell(dfrtp);
    for (auto& d : kit.devices) {
        if (d.name == "X7") {
            d.model = "sky130_fd_pr__nfet_g5v0d10v5";
        }
    }
    expect_error([&] { netlist::write_degraded(kit); }, {"'sky130_fd_pr__nfet_g5v0d10v5'"});

    const auto parsed = netlist::parse_subckt(
        ".subckt cell A Y\nX1 Y A 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5\n.ends\n", "cell");
    expect_error([&] { netlist::write_degraded(parsed); }, {"'sky130_fd_pr__pfet_g5v0d10v5'"});
}

TEST(Degrade, NokitCellThrows)
{
    const std::string cell = "nokit__dff_1";
    const auto nokit = netlist::parse_subckt(".subckt nokit__dff_1 D Q VGND VPWR\n"
                                             "X0 Q D VGND VGND nokit_nfet w=0.42 l=0.15\n"
                                             "X1 Q D VPWR VPWR nokit_pfet w=0.64 l=0.15\n.ends\n",
                                             cell);
    expect_error([&] { netlist::write_degraded(nokit); }, {cell, "nokit_nfet"});

    // one transistor of the kit does not hide another that is not
    const auto mixed = netlist::parse_subckt(".subckt nokit__dff_1 D Q VGND VPWR\n"
                                             "X0 Q D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                                             "X1 Q D VPWR VPWR nokit_pfet w=0.64 l=0.15\n.ends\n",
                                             cell);
    ASSERT_EQ(mixed.devices.size(), 1u);
    expect_error([&] { netlist::write_degraded(mixed); }, {cell, "nokit_pfet"});

    const auto mos = netlist::parse_subckt(".subckt nokit__dff_1 D Q VGND VPWR\n"
                                           "M0 Q D VGND VGND nokit_nfet w=0.42 l=0.15\n.ends\n",
                                           cell);
    expect_error([&] { netlist::write_degraded(mos); }, {cell, "nokit_nfet"});
}

TEST(Degrade, CellWithoutTransistorsThrows)
{
    const auto empty =
        netlist::parse_subckt(".subckt nokit__tap_1 VGND VPWR\nC0 VGND VPWR 1f\n.ends\n", "nokit__tap_1");
    expect_error([&] { netlist::write_degraded(empty); }, {"nokit__tap_1", "no transistors"});
}

TEST(Degrade, TakenNodeNameThrows)
{
    const auto cell = netlist::parse_subckt(
        ".subckt cell A Y\nX1 Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nC0 x1__g 0 1f\n.ends\n", "cell");
    expect_error([&] { netlist::write_degraded(cell); }, {"cell", "X1__g"});
}

// session commands

TEST(Degrade, AlterShiftNamesTheFlattenedSource)
{
    EXPECT_EQ(netlist::alter_shift("xcell", "X7", 0.025), "alter @v.xcell.vsh_X7[dc]=0.025");
    EXPECT_EQ(netlist::alter_shift("xtop.xcell", "X19", 0), "alter @v.xtop.xcell.vsh_X19[dc]=0");
    expect_error([] { netlist::alter_shift("xcell", "X7", std::numeric_limits<double>::quiet_NaN()); },
                 {"X7", "not finite"});
}
