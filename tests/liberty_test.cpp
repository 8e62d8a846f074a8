#include "liberty/kit.h"
#include "liberty/writer.h"

#include <gtest/gtest.h>

#include "support.h"

#include <array>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <limits>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <unistd.h>

namespace fs = std::filesystem;
using namespace ebbage::liberty;
using ebbage::testing::expect_error;

namespace {

const std::string kit = "sky130_fd_sc_hd";
const std::string tt_corner = "tt_025C_1v80";
const fs::path cases = fs::current_path() / "tests" / "cases";

fs::path pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw std::runtime_error("PDK_ROOT is not set; the kit tests need the kit");
    return root;
}

fs::path tt_liberty() { return kit_liberty_path(pdk_root(), kit, tt_corner); }

fs::path kit_lef() { return pdk_root() / "sky130A" / "libs.ref" / kit / "lef" / (kit + ".lef"); }

std::string slurp(const fs::path& file)
{
    std::ifstream in(file);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::size_t count(const std::string& text, const std::string& part)
{
    std::size_t found = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + part.size()))
        ++found;
    return found;
}

// the kit's lines up to its first cell, closed as a library of its own
std::vector<std::string> kit_header_lines()
{
    std::ifstream in(tt_liberty());
    if (!in)
        throw std::runtime_error("cannot open " + tt_liberty().string());
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) {
        if (line.find("cell (") != std::string::npos)
            break;
        lines.push_back(line);
    }
    lines.push_back("}");
    return lines;
}

struct Output {
    int status = -1;
    std::string text;
};

Output run(const std::string& command)
{
    Output output;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        return output;
    std::array<char, 4096> buffer;
    while (std::size_t got = fread(buffer.data(), 1, buffer.size(), pipe))
        output.text.append(buffer.data(), got);
    int status = pclose(pipe);
    output.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return output;
}

class Liberty : public ::testing::Test {
protected:
    void SetUp() override
    {
        const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
        folder_ = fs::temp_directory_path() / ("ebbage_liberty_" + std::to_string(getpid()) + "_" + info->name());
        fs::remove_all(folder_);
        fs::create_directories(folder_);
    }

    void TearDown() override
    {
        if (!HasFailure())
            fs::remove_all(folder_);
    }

    fs::path write(const std::string& name, const std::vector<std::string>& lines)
    {
        fs::path file = folder_ / name;
        std::ofstream out(file);
        for (const auto& line : lines)
            out << line << "\n";
        return file;
    }

    fs::path write(const std::string& name, const std::string& text)
    {
        fs::path file = folder_ / name;
        std::ofstream out(file);
        out << text;
        return file;
    }

    fs::path folder_;
};


// expects read_kit_header to throw a runtime_error whose text holds every part
void expect_rejected(const fs::path& file, const std::vector<std::string>& parts)
{
    try {
        read_kit_header(file);
        ADD_FAILURE() << file << " was accepted";
    } catch (const std::runtime_error& error) {
        std::string message = error.what();
        for (const auto& part : parts)
            EXPECT_NE(message.find(part), std::string::npos) << "'" << message << "' lacks '" << part << "'";
    }
}

std::vector<std::string> without(const std::vector<std::string>& lines, const std::regex& pattern)
{
    std::vector<std::string> kept;
    for (const auto& line : lines)
        if (!std::regex_search(line, pattern))
            kept.push_back(line);
    return kept;
}

Table table(const std::string& variable1, const std::string& variable2, std::vector<double> index1,
            std::vector<double> index2, std::vector<double> values)
{
    return {variable1, variable2, std::move(index1), std::move(index2), std::move(values)};
}

Table delay(std::vector<double> values)
{
    return table("input_net_transition", "total_output_net_capacitance", {0.02, 0.4}, {0.001, 0.08},
                 std::move(values));
}

Table setup(std::vector<double> values, std::vector<double> index2 = {0.01, 0.25, 0.5})
{
    return table("related_pin_transition", "constrained_pin_transition", {0.01, 0.25, 0.5}, std::move(index2),
                 std::move(values));
}

Table pulse(std::vector<double> values)
{
    return table("related_pin_transition", "", {0.01, 0.2, 0.5}, {}, std::move(values));
}

// made-up numbers on the dfrtp_1 pin set
Library small_library(const Header& header)
{
    Cell cell;
    cell.name = "sky130_fd_sc_hd__dfrtp_1";
    cell.area = read_lef_area(kit_lef(), cell.name);
    cell.pg_pins = {{"VGND", "VGND", "primary_ground"},
                    {"VNB", "VNB", "pwell"},
                    {"VPB", "VPB", "nwell"},
                    {"VPWR", "VPWR", "primary_power"}};
    cell.storage.group = "ff";
    cell.storage.attributes = {{"clear", "!RESET_B"}, {"clocked_on", "CLK"}, {"next_state", "D"}};

    Pin clk;
    clk.name = "CLK";
    clk.direction = "input";
    clk.clock = true;
    clk.capacitance = 0.0021;
    clk.rise_capacitance = 0.0022;
    clk.fall_capacitance = 0.002;
    clk.max_transition = 1.5;
    Timing width;
    width.related_pin = "CLK";
    width.timing_type = "min_pulse_width";
    width.tables["rise_constraint"] = pulse({0.21, 0.24, 0.31});
    width.tables["fall_constraint"] = pulse({0.34, 0.36, 0.42});
    clk.timings.push_back(width);

    Pin d;
    d.name = "D";
    d.direction = "input";
    d.capacitance = 0.0018;
    d.max_transition = 1.5;
    Timing setup_rising;
    setup_rising.related_pin = "CLK";
    setup_rising.timing_type = "setup_rising";
    setup_rising.tables["rise_constraint"] = setup({0.12, 0.15, 0.21, 0.09, 0.13, 0.18, 0.05, 0.08, 0.14});
    setup_rising.tables["fall_constraint"] = setup({0.22, 0.27, 0.33, 0.19, 0.23, 0.3, 0.16, 0.2, 0.26});
    Timing hold_rising;
    hold_rising.related_pin = "CLK";
    hold_rising.timing_type = "hold_rising";
    std::vector<double> hold_axis = {0.02, 0.2, 0.6};
    hold_rising.tables["rise_constraint"] =
        setup({-0.04, -0.07, -0.12, -0.01, -0.0123456789012, -0.09, 0.02, -1e-12, -0.05}, hold_axis);
    hold_rising.tables["fall_constraint"] =
        setup({-0.08, -0.11, -0.17, -0.05, -0.08, -0.14, -0.02, -0.05, -0.1}, hold_axis);
    d.timings = {setup_rising, hold_rising};

    Pin reset;
    reset.name = "RESET_B";
    reset.direction = "input";
    reset.capacitance = 0.0035;
    reset.max_transition = 1.5;
    Timing recovery;
    recovery.related_pin = "CLK";
    recovery.timing_type = "recovery_rising";
    recovery.tables["rise_constraint"] = setup({0.31, 0.35, 0.41, 0.27, 0.32, 0.38, 0.22, 0.28, 0.33});
    reset.timings.push_back(recovery);

    Pin q;
    q.name = "Q";
    q.direction = "output";
    q.function = "IQ";
    q.max_capacitance = 0.17;
    q.max_transition = 1.5;
    Timing clock_to_q;
    clock_to_q.related_pin = "CLK";
    clock_to_q.timing_type = "rising_edge";
    clock_to_q.timing_sense = "non_unate";
    clock_to_q.tables["cell_rise"] = delay({0.31, 0.52, 0.36, 0.58});
    clock_to_q.tables["cell_fall"] = delay({0.33, 0.49, 0.38, 0.55});
    clock_to_q.tables["rise_transition"] = delay({0.04, 0.41, 0.07, 0.43});
    clock_to_q.tables["fall_transition"] = delay({0.03, 0.27, 0.05, 0.29});
    Timing clear;
    clear.related_pin = "RESET_B";
    clear.timing_type = "clear";
    clear.timing_sense = "positive_unate";
    clear.tables["cell_fall"] = delay({0.41, 0.57, 0.46, 0.63});
    clear.tables["fall_transition"] = delay({0.05, 0.3, 0.06, 0.32});
    q.timings = {clock_to_q, clear};

    cell.pins = {clk, d, reset, q};

    Library library;
    library.name = "ebbage_hd_seq__tt_025C_1v80";
    library.comments = {"Written by the Liberty writer tests.", "Shift source: none, fresh corner."};
    library.header = header;
    library.cells = {cell};
    return library;
}

void set_simple(Header& header, const std::string& name, const std::string& value)
{
    for (auto& [key, old] : header.simple)
        if (key == name)
            old = value;
}

void expect_sta_reads(const fs::path& liberty, const std::string& library, const fs::path& folder)
{
    fs::path script = folder / "read.tcl";
    std::ofstream(script) << "read_liberty " << liberty.string() << "\n"
                          << "report_lib_cell " << library << "/sky130_fd_sc_hd__dfrtp_1\n"
                          << "exit\n";
    Output output = run("sta -no_init -no_splash " + script.string());
    EXPECT_EQ(output.status, 0) << output.text;
    EXPECT_EQ(output.text.find("Warning"), std::string::npos) << output.text;
    EXPECT_EQ(output.text.find("Error"), std::string::npos) << output.text;
    for (const std::string arc : {"width", "setup", "hold", "recovery", "Reg Clk to Q", "Reg Set/Clr"})
        EXPECT_NE(output.text.find(arc), std::string::npos) << arc << " is missing from\n" << output.text;
}

void expect_yosys_reads(const fs::path& liberty)
{
    Output output = run("yosys -p \"read_liberty -lib " + liberty.string() + "\"");
    EXPECT_EQ(output.status, 0) << output.text;
    EXPECT_EQ(output.text.find("Warning"), std::string::npos) << output.text;
    EXPECT_EQ(output.text.find("ERROR"), std::string::npos) << output.text;
    EXPECT_NE(output.text.find("Imported 1 cell types"), std::string::npos) << output.text;
}
}

TEST(Kit, LibertyPathFollowsTheKitLayout)
{
    EXPECT_EQ(kit_liberty_path("pdk", kit, tt_corner),
              fs::path("pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"));
    EXPECT_TRUE(fs::exists(tt_liberty())) << tt_liberty();
}

TEST(Kit, ReadsTheTypicalHeader)
{
    Header header = read_kit_header(tt_liberty());
    EXPECT_EQ(header.source, tt_liberty().string());

    EXPECT_EQ(header.get("time_unit"), "1ns");
    EXPECT_EQ(header.get("voltage_unit"), "1V");
    EXPECT_EQ(header.get("capacitive_load_unit"), "1.0000000000, \"pf\"");
    EXPECT_EQ(header.get("technology"), "\"cmos\"");
    EXPECT_EQ(header.get("library_features"), "\"report_delay_calculation\"");
    EXPECT_DOUBLE_EQ(header.number("nom_voltage"), 1.8);
    EXPECT_DOUBLE_EQ(header.number("nom_temperature"), 25.0);
    EXPECT_DOUBLE_EQ(header.number("nom_process"), 1.0);
    EXPECT_DOUBLE_EQ(header.number("slew_upper_threshold_pct_rise"), 80.0);
    EXPECT_DOUBLE_EQ(header.number("slew_lower_threshold_pct_fall"), 20.0);

    // the kit spells the simple attributes with their quotes
    auto unit = std::find_if(header.simple.begin(), header.simple.end(),
                             [](const auto& entry) { return entry.first == "time_unit"; });
    ASSERT_NE(unit, header.simple.end());
    EXPECT_EQ(unit->second, "\"1ns\"");

    EXPECT_EQ(header.operating_conditions_name, tt_corner);
    EXPECT_EQ(header.get("default_operating_conditions"), tt_corner);
    std::map<std::string, std::string> conditions(header.operating_conditions.begin(),
                                                  header.operating_conditions.end());
    EXPECT_EQ(conditions["voltage"], "1.8000000000");
    EXPECT_EQ(conditions["temperature"], "25.000000000");

    std::map<std::string, double> voltages(header.voltage_map.begin(), header.voltage_map.end());
    EXPECT_EQ(header.voltage_map.size(), 8u);
    EXPECT_DOUBLE_EQ(voltages.at("VPWR"), 1.8);
    EXPECT_DOUBLE_EQ(voltages.at("VGND"), 0.0);
    EXPECT_DOUBLE_EQ(voltages.at("VPB"), 1.8);

    std::size_t defines = 0;
    for (const auto& [name, value] : header.complex)
        defines += name == "define";
    EXPECT_EQ(defines, 10u);

    // the contents of wire_load and template groups stay out of the header
    for (const auto& [name, value] : header.simple) {
        EXPECT_NE(name, "capacitance");
        EXPECT_NE(name, "variable_1");
        EXPECT_NE(name, "driver_waveform_name");
    }
    for (const auto& [name, value] : header.complex) {
        EXPECT_NE(name, "fanout_length");
        EXPECT_NE(name, "index_1");
        EXPECT_NE(name, "values");
    }
}

TEST(Kit, CornersDiffer)
{
    Header slow = read_kit_header(kit_liberty_path(pdk_root(), kit, "ss_100C_1v60"));
    EXPECT_DOUBLE_EQ(slow.number("nom_voltage"), 1.6);
    EXPECT_DOUBLE_EQ(slow.number("nom_temperature"), 100.0);
    EXPECT_EQ(slow.operating_conditions_name, "ss_100C_1v60");

    Header fast = read_kit_header(kit_liberty_path(pdk_root(), kit, "ff_n40C_1v95"));
    EXPECT_DOUBLE_EQ(fast.number("nom_voltage"), 1.95);
    EXPECT_DOUBLE_EQ(fast.number("nom_temperature"), -40.0);
}

TEST(Kit, ReadsTheWrittenCase)
{
    Header header = read_kit_header(cases / "liberty_header.lib");
    EXPECT_DOUBLE_EQ(header.number("nom_voltage"), 1.55);
    EXPECT_DOUBLE_EQ(header.number("input_threshold_pct_rise"), 45.0);
    EXPECT_DOUBLE_EQ(header.number("input_threshold_pct_fall"), 55.0);
    EXPECT_EQ(header.get("capacitive_load_unit"), "1, \"pf\"");
    EXPECT_EQ(header.get("define"), "sim_note, library, string");
    expect_error([&] { header.get("default_wire_load"); }, {"liberty_header.lib", "default_wire_load", "missing"});
    expect_error([&] { header.number("time_unit"); }, {"liberty_header.lib", "time_unit", "not a number", "1ns"});

    // the default names the second of two operating_conditions groups
    EXPECT_EQ(header.operating_conditions_name, "case_85C_1v55");
    std::map<std::string, std::string> conditions(header.operating_conditions.begin(),
                                                  header.operating_conditions.end());
    EXPECT_EQ(conditions["voltage"], "1.55");
    EXPECT_EQ(conditions["process"], "1.5");

    ASSERT_EQ(header.voltage_map.size(), 2u);
    EXPECT_EQ(header.voltage_map[0].first, "VDD");
    EXPECT_DOUBLE_EQ(header.voltage_map[0].second, 1.55);
    EXPECT_EQ(header.voltage_map[1].first, "VSS");

    for (const auto& [name, value] : header.simple)
        EXPECT_NE(name, "capacitance");
}

TEST_F(Liberty, DefaultNamesTheFirstOfTwoGroups)
{
    std::string text = slurp(cases / "liberty_header.lib");
    text = std::regex_replace(text, std::regex("default_operating_conditions : case_85C_1v55;"),
                              "default_operating_conditions : \"case_slow\";");
    Header header = read_kit_header(write("first.lib", text));
    EXPECT_EQ(header.operating_conditions_name, "case_slow");
    std::map<std::string, std::string> conditions(header.operating_conditions.begin(),
                                                  header.operating_conditions.end());
    EXPECT_EQ(conditions["voltage"], "1.35");
}

TEST_F(Liberty, MissingFileThrows)
{
    expect_rejected(folder_ / "absent.lib", {"absent.lib"});
    expect_rejected(folder_, {folder_.string()});
}

TEST_F(Liberty, WrongKitThrows)
{
    fs::path file = kit_liberty_path(pdk_root(), "nokit", tt_corner);
    EXPECT_FALSE(fs::exists(file));
    expect_rejected(file, {"nokit__tt_025C_1v80.lib"});
}

TEST_F(Liberty, HeaderCopyIsAccepted)
{
    Header header = read_kit_header(write("copy.lib", kit_header_lines()));
    EXPECT_DOUBLE_EQ(header.number("nom_voltage"), 1.8);
}

TEST_F(Liberty, MissingNomVoltageThrows)
{
    fs::path file = write("deleted.lib", without(kit_header_lines(), std::regex("^\\s*nom_voltage\\s*:")));
    expect_rejected(file, {"deleted.lib", "nom_voltage"});
}

TEST_F(Liberty, EachMissingRequiredAttributeThrows)
{
    std::vector<std::string> names = required_simple_attributes();
    names.push_back("default_operating_conditions");
    names.push_back("capacitive_load_unit");
    names.push_back("voltage_map");
    for (std::size_t k = 0; k < names.size(); ++k) {
        const std::string& name = names[k];
        SCOPED_TRACE(name);
        std::vector<std::string> lines = without(kit_header_lines(), std::regex("^\\s*" + name + "\\b"));
        fs::path file = write("deleted_" + std::to_string(k) + ".lib", lines);
        expect_rejected(file, {file.filename().string(), name});
    }
}

TEST_F(Liberty, MissingOperatingConditionsThrows)
{
    std::vector<std::string> lines;
    bool inside = false;
    for (const auto& line : kit_header_lines()) {
        if (line.find("operating_conditions (") != std::string::npos)
            inside = true;
        if (!inside)
            lines.push_back(line);
        else if (line.find('}') != std::string::npos)
            inside = false;
    }
    expect_rejected(write("no_conditions.lib", lines), {"no_conditions.lib", "operating_conditions"});
}

TEST_F(Liberty, NonNumericThresholdThrows)
{
    std::vector<std::string> lines = kit_header_lines();
    for (auto& line : lines)
        line = std::regex_replace(line, std::regex("nom_temperature : 25.000000000"), "nom_temperature : warm");
    expect_rejected(write("warm.lib", lines), {"warm.lib", "nom_temperature"});

    // strtod takes nan for a number; the reader must not
    lines = kit_header_lines();
    for (auto& line : lines)
        line = std::regex_replace(line, std::regex("nom_voltage : 1.8000000000"), "nom_voltage : nan");
    expect_rejected(write("nan.lib", lines), {"nan.lib", "nom_voltage"});
}

TEST_F(Liberty, UnbalancedBraceThrows)
{
    // drop the brace that closes wire_load ("Small")
    std::vector<std::string> lines = kit_header_lines();
    auto small = std::find_if(lines.begin(), lines.end(),
                              [](const auto& line) { return line.find("wire_load(\"Small\")") != std::string::npos; });
    ASSERT_NE(small, lines.end());
    auto closing = std::find_if(small, lines.end(), [](const auto& line) { return line == "    }"; });
    ASSERT_NE(closing, lines.end());
    lines.erase(closing);
    expect_rejected(write("open_brace.lib", lines), {"open_brace.lib", "unbalanced"});

    // the same with the kit's cells following, so the reader stops at the first cell
    std::string text = slurp(cases / "liberty_header.lib");
    text = std::regex_replace(text, std::regex("fanout_length \\(1, 2.5\\);\n    \\}"), "fanout_length (1, 2.5);");
    expect_rejected(write("open_case.lib", text), {"open_case.lib", "unbalanced"});
}

TEST_F(Liberty, ExtraBraceThrows)
{
    std::vector<std::string> lines = kit_header_lines();
    auto nom = std::find_if(lines.begin(), lines.end(),
                            [](const auto& line) { return line.find("nom_process") != std::string::npos; });
    ASSERT_NE(nom, lines.end());
    lines.insert(nom, "    }");
    expect_rejected(write("extra_brace.lib", lines), {"extra_brace.lib", "unbalanced"});

    // a library closed before the end of the file
    lines = kit_header_lines();
    lines.push_back("}");
    expect_rejected(write("closed_twice.lib", lines), {"closed_twice.lib", "unbalanced"});
}

TEST_F(Liberty, UnparsedLineThrows)
{
    std::vector<std::string> lines = kit_header_lines();
    auto nom = std::find_if(lines.begin(), lines.end(),
                            [](const auto& line) { return line.find("nom_process") != std::string::npos; });
    ASSERT_NE(nom, lines.end());
    auto number = std::to_string(nom - lines.begin() + 1);
    *nom = "    nom_process 1.0;";
    expect_rejected(write("no_colon.lib", lines), {"no_colon.lib:" + number, "nom_process 1.0"});

    // a simple attribute without its semicolon
    lines = kit_header_lines();
    for (auto& line : lines)
        line = std::regex_replace(line, std::regex("nom_voltage : 1.8000000000;"), "nom_voltage : 1.8000000000");
    expect_rejected(write("no_semicolon.lib", lines), {"no_semicolon.lib", "nom_voltage"});

    // a garbled line inside a skipped group
    lines = kit_header_lines();
    for (auto& line : lines)
        line = std::regex_replace(line, std::regex("slope : 8.3631;"), "slope = 8.3631;");
    expect_rejected(write("skipped_garbled.lib", lines), {"skipped_garbled.lib", "slope = 8.3631"});

    // a comment left open swallows the rest
    lines = kit_header_lines();
    lines.insert(lines.begin() + 3, "    /* never closed");
    expect_rejected(write("open_comment.lib", lines), {"open_comment.lib", "comment"});
}

TEST_F(Liberty, GarbledVoltageMapThrows)
{
    std::vector<std::string> lines = kit_header_lines();
    for (auto& line : lines)
        line = std::regex_replace(line, std::regex("voltage_map\\(\"VPB\", 1.8000000000\\)"),
                                  "voltage_map(\"VPB\", high)");
    expect_rejected(write("supplies.lib", lines), {"supplies.lib", "\"VPB\", high"});
}

TEST(Lef, AreaOfKitCells)
{
    EXPECT_NEAR(read_lef_area(kit_lef(), "sky130_fd_sc_hd__dfrtp_1"), 9.2 * 2.72, 1e-9);
    EXPECT_NEAR(read_lef_area(kit_lef(), "sky130_fd_sc_hd__dfxtp_1"), 7.36 * 2.72, 1e-9);
    expect_error([] { read_lef_area(kit_lef(), "sky130_fd_sc_hd__dfrtp"); },
                 {kit_lef().string(), "no MACRO sky130_fd_sc_hd__dfrtp"});
    expect_error([] { read_lef_area(kit_lef(), "sky130_fd_sc_hd__nocell_1"); },
                 {kit_lef().string(), "no MACRO sky130_fd_sc_hd__nocell_1"});
}

TEST(Lef, WrittenCases)
{
    fs::path lef = cases / "lef_cases.lef";
    EXPECT_NEAR(read_lef_area(lef, "case_ok"), 1.38 * 2.72, 1e-12);
    EXPECT_NEAR(read_lef_area(lef, "case_ok_long"), 2.76 * 2.72, 1e-12);
    EXPECT_NEAR(read_lef_area(lef, "case_after"), 0.46 * 2.72, 1e-12);

    // a macro without SIZE must not borrow the next macro's
    expect_error([&] { read_lef_area(lef, "case_nosize"); }, {"lef_cases.lef", "MACRO case_nosize has no SIZE"});
    expect_error([&] { read_lef_area(lef, "case_garbled"); },
                 {"lef_cases.lef:19", "SIZE of MACRO case_garbled", "SIZE 1.380 2.720 ;"});
    expect_error([&] { read_lef_area(lef, "case_unclosed"); },
                 {"lef_cases.lef", "MACRO case_unclosed is not closed"});
    expect_error([&] { read_lef_area(lef, "case"); }, {"lef_cases.lef", "no MACRO case"});
    expect_error([] { read_lef_area(cases / "absent.lef", "case_ok"); }, {"absent.lef", "no such LEF file"});
}

TEST_F(Liberty, WrittenLibraryHoldsEachTemplateOnce)
{
    Library library = small_library(read_kit_header(tt_liberty()));
    std::string text = library_text(library);

    std::ostringstream streamed;
    write_library(library, streamed);
    EXPECT_EQ(streamed.str(), text);

    EXPECT_EQ(text.rfind("library (\"ebbage_hd_seq__tt_025C_1v80\") {\n", 0), 0u);
    EXPECT_EQ(count(text, "/* Written by the Liberty writer tests. */"), 1u);
    EXPECT_EQ(count(text, "delay_model : table_lookup;"), 1u);
    EXPECT_EQ(count(text, "capacitive_load_unit (1.0000000000, \"pf\");"), 1u);

    EXPECT_EQ(count(text, "lu_table_template ("), 4u);
    for (const std::string name : {"delay_template_2x2_1", "constraint_template_3x3_1", "constraint_template_3x3_2",
                                   "pulse_template_3_1"})
        EXPECT_EQ(count(text, "lu_table_template (\"" + name + "\")"), 1u) << name;
    EXPECT_EQ(count(text, "(\"delay_template_2x2_1\")"), 7u);
    EXPECT_EQ(count(text, "(\"constraint_template_3x3_1\")"), 4u);
    EXPECT_EQ(count(text, "(\"constraint_template_3x3_2\")"), 3u);
    EXPECT_EQ(count(text, "(\"pulse_template_3_1\")"), 3u);
    EXPECT_EQ(count(text, "index_2 (\"0.0200000000, 0.2000000000, 0.6000000000\");"), 3u);

    EXPECT_EQ(count(text, "ff (\"IQ\",\"IQ_N\") {\n            clear : \"!RESET_B\";\n"
                          "            clocked_on : \"CLK\";\n            next_state : \"D\";\n        }"),
              1u);
    EXPECT_EQ(count(text, "clock : true;"), 1u);
    EXPECT_EQ(count(text, "area : 25.0240000000;"), 1u);
    EXPECT_EQ(count(text, "function : \"IQ\";"), 1u);
    EXPECT_EQ(count(text, "\"-0.0400000000, -0.0700000000, -0.1200000000\""), 1u);
    EXPECT_EQ(count(text, "-0.0123456789,"), 1u);
    EXPECT_EQ(count(text, "\"0.0200000000, 0.0000000000, -0.0500000000\""), 1u);
    EXPECT_EQ(count(text, "-0.0000000000"), 0u);

    // tables follow cell_rise, cell_fall, rise_transition, fall_transition
    auto rise = text.find("cell_rise (");
    auto fall = text.find("cell_fall (");
    auto rise_transition = text.find("rise_transition (");
    auto fall_transition = text.find("fall_transition (");
    EXPECT_LT(rise, fall);
    EXPECT_LT(fall, rise_transition);
    EXPECT_LT(rise_transition, fall_transition);
}

TEST_F(Liberty, OpenStaReadsTheWrittenLibrary)
{
    fs::path file = write("small.lib", library_text(small_library(read_kit_header(tt_liberty()))));
    expect_sta_reads(file, "ebbage_hd_seq__tt_025C_1v80", folder_);
}

TEST_F(Liberty, YosysReadsTheWrittenLibrary)
{
    fs::path file = write("small.lib", library_text(small_library(read_kit_header(tt_liberty()))));
    expect_yosys_reads(file);
}

TEST_F(Liberty, WrittenHeaderKeepsTheKitCorner)
{
    Header kit_header = read_kit_header(tt_liberty());
    fs::path file = write("small.lib", library_text(small_library(kit_header)));

    Header written = read_kit_header(file);
    EXPECT_DOUBLE_EQ(written.number("nom_voltage"), 1.8);
    EXPECT_DOUBLE_EQ(written.number("nom_temperature"), 25.0);
    EXPECT_EQ(written.operating_conditions_name, tt_corner);
    EXPECT_EQ(written.voltage_map, kit_header.voltage_map);
    for (const auto& name : required_simple_attributes())
        EXPECT_EQ(written.get(name), kit_header.get(name)) << name;
    EXPECT_EQ(written.get("capacitive_load_unit"), kit_header.get("capacitive_load_unit"));
}

TEST_F(Liberty, AgedHeaderIsWrittenFromTheFinalState)
{
    Header header = read_kit_header(tt_liberty());
    set_simple(header, "nom_voltage", "1.6200000000");
    set_simple(header, "nom_temperature", "125.0000000000");
    header.operating_conditions_name = "aged_125C_1v62";
    set_simple(header, "default_operating_conditions", "\"aged_125C_1v62\"");
    for (auto& [name, value] : header.operating_conditions) {
        if (name == "voltage")
            value = "1.6200000000";
        if (name == "temperature")
            value = "125.0000000000";
    }
    for (auto& [name, voltage] : header.voltage_map)
        if (voltage > 0.0)
            voltage = 1.62;

    fs::path file = write("aged.lib", library_text(small_library(header)));
    Header written = read_kit_header(file);
    EXPECT_DOUBLE_EQ(written.number("nom_voltage"), 1.62);
    EXPECT_DOUBLE_EQ(written.number("nom_temperature"), 125.0);
    EXPECT_EQ(written.operating_conditions_name, "aged_125C_1v62");
    std::map<std::string, double> voltages(written.voltage_map.begin(), written.voltage_map.end());
    EXPECT_DOUBLE_EQ(voltages.at("VPWR"), 1.62);
    EXPECT_DOUBLE_EQ(voltages.at("VGND"), 0.0);
    expect_sta_reads(file, "ebbage_hd_seq__tt_025C_1v80", folder_);
}

TEST_F(Liberty, HeaderForACornerTheKitLacksTakesTheOperatingPoint)
{
    const Header kit = read_kit_header(tt_liberty());
    const Header header = header_for(kit, {"ten_year_tt_125C_1v62", "tt", 125.0, 1.62});
    fs::path file = write("aged_point.lib", library_text(small_library(header)));
    Header written = read_kit_header(file);
    EXPECT_DOUBLE_EQ(written.number("nom_voltage"), 1.62);
    EXPECT_DOUBLE_EQ(written.number("nom_temperature"), 125.0);
    EXPECT_DOUBLE_EQ(written.number("nom_process"), 1.0);
    EXPECT_EQ(written.operating_conditions_name, "ten_year_tt_125C_1v62");
    EXPECT_EQ(written.get("default_operating_conditions"), "ten_year_tt_125C_1v62");
    std::map<std::string, std::string> conditions(written.operating_conditions.begin(),
                                                  written.operating_conditions.end());
    EXPECT_DOUBLE_EQ(std::stod(conditions.at("voltage")), 1.62);
    EXPECT_DOUBLE_EQ(std::stod(conditions.at("temperature")), 125.0);
    std::map<std::string, double> voltages(written.voltage_map.begin(), written.voltage_map.end());
    EXPECT_DOUBLE_EQ(voltages.at("VPWR"), 1.62);
    EXPECT_DOUBLE_EQ(voltages.at("VPB"), 1.62);
    EXPECT_DOUBLE_EQ(voltages.at("VGND"), 0.0);
    EXPECT_EQ(written.get("time_unit"), kit.get("time_unit"));
    EXPECT_EQ(written.number("slew_upper_threshold_pct_rise"), kit.number("slew_upper_threshold_pct_rise"));
    expect_sta_reads(file, "ebbage_hd_seq__tt_025C_1v80", folder_);
}

TEST(Writer, RejectsAnIncompleteHeader)
{
    Header header = read_kit_header(tt_liberty());
    header.simple.erase(std::remove_if(header.simple.begin(), header.simple.end(),
                                       [](const auto& entry) { return entry.first == "nom_voltage"; }),
                        header.simple.end());
    expect_error([&] { library_text(small_library(header)); }, {"nom_voltage", "missing"});

    Header lost_voltage = read_kit_header(tt_liberty());
    lost_voltage.voltage_map[0].second = std::numeric_limits<double>::quiet_NaN();
    expect_error([&] { library_text(small_library(lost_voltage)); },
                 {tt_liberty().string(), "voltage_map entry '" + lost_voltage.voltage_map[0].first + "'", "garbled"});

    Header no_map = read_kit_header(tt_liberty());
    no_map.voltage_map.clear();
    expect_error([&] { library_text(small_library(no_map)); }, {tt_liberty().string(), "voltage_map is missing"});
}

TEST(Writer, RejectsGarbledCells)
{
    const Library good = small_library(read_kit_header(tt_liberty()));
    ASSERT_NO_THROW(library_text(good));

    Library mismatch = good;
    mismatch.cells[0].pins[3].timings[0].tables["cell_rise"].values.pop_back();
    expect_error<std::invalid_argument>([&] { library_text(mismatch); },
                   {"pin Q", "rising_edge", "cell_rise", "holds 3 values, expected 4"});

    Library unsorted = good;
    unsorted.cells[0].pins[1].timings[0].tables["rise_constraint"].index1 = {0.25, 0.01, 0.5};
    expect_error<std::invalid_argument>([&] { library_text(unsorted); },
                   {"pin D", "setup_rising", "rise_constraint", "index_1 is not strictly increasing at entry 1"});

    Library unnamed_variable = good;
    unnamed_variable.cells[0].pins[0].timings[0].tables["rise_constraint"].variable1.clear();
    expect_error<std::invalid_argument>([&] { library_text(unnamed_variable); },
                   {"pin CLK", "min_pulse_width", "rise_constraint", "variable_1"});

    Library misspelt = good;
    auto& tables = misspelt.cells[0].pins[3].timings[0].tables;
    tables["cell_rize"] = tables["cell_rise"];
    expect_error<std::invalid_argument>([&] { library_text(misspelt); }, {"pin Q", "rising_edge", "table named cell_rize"});

    Library no_tables = good;
    no_tables.cells[0].pins[3].timings[1].tables.clear();
    expect_error<std::invalid_argument>([&] { library_text(no_tables); }, {"pin Q", "timing clear from RESET_B", "holds no table"});

    Library stray_pin = good;
    stray_pin.cells[0].pins[1].timings[0].related_pin = "CK";
    expect_error<std::invalid_argument>([&] { library_text(stray_pin); }, {"pin D", "relates to CK", "no pin of the cell"});

    Library stray_supply = good;
    stray_supply.cells[0].pg_pins[3].voltage_name = "VDDX";
    expect_error<std::invalid_argument>([&] { library_text(stray_supply); }, {"pg_pin VPWR", "voltage VDDX", "voltage_map"});

    Library stray_pg = good;
    stray_pg.cells[0].pins[0].related_power_pin = "VDD";
    expect_error<std::invalid_argument>([&] { library_text(stray_pg); }, {"pin CLK", "relates to VDD", "no pg_pin of the cell"});

    Library infinite_cap = good;
    infinite_cap.cells[0].pins[1].capacitance = std::numeric_limits<double>::infinity();
    expect_error<std::invalid_argument>([&] { library_text(infinite_cap); }, {"pin D", "not finite"});

    Library bad_storage = good;
    bad_storage.cells[0].storage.attributes.push_back({"next state", "D"});
    expect_error<std::invalid_argument>([&] { library_text(bad_storage); }, {"storage group", "'next state'"});

    Library no_area = good;
    no_area.cells[0].area = 0.0;
    expect_error<std::invalid_argument>([&] { library_text(no_area); }, {"sky130_fd_sc_hd__dfrtp_1", "no area"});

    Library unknown_storage = good;
    unknown_storage.cells[0].storage.group = "statetable";
    expect_error<std::invalid_argument>([&] { library_text(unknown_storage); }, {"sky130_fd_sc_hd__dfrtp_1", "storage group statetable"});

    Library quoted_function = good;
    quoted_function.cells[0].pins[3].function = "\"IQ\"";
    expect_error<std::invalid_argument>([&] { library_text(quoted_function); }, {"function", "\"IQ\""});

    Library closing_comment = good;
    closing_comment.comments.push_back("ends early */ here");
    expect_error<std::invalid_argument>([&] { library_text(closing_comment); }, {"library comment", "ends early */ here"});

    Library twice = good;
    twice.cells.push_back(twice.cells[0]);
    expect_error<std::invalid_argument>([&] { library_text(twice); }, {"sky130_fd_sc_hd__dfrtp_1 is given twice"});
}
