#include "measure/cell.h"
#include "support.h"

#include <unistd.h>

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>

using namespace ebbage::measure;
using ebbage::testing::expect_error;

namespace fs = std::filesystem;

namespace {

const fs::path dfrtp = fs::current_path() / "cells" / "sky130_fd_sc_hd__dfrtp_1.toml";

std::string dfrtp_text() {
    std::ifstream in(dfrtp);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

class TemplateReader : public ::testing::Test {
protected:
    void SetUp() override {
        const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
        folder_ = fs::temp_directory_path() / ("ebbage_template_" + std::to_string(getpid()) + "_" + info->name());
        fs::remove_all(folder_);
        fs::create_directories(folder_);
    }

    void TearDown() override { fs::remove_all(folder_); }

    std::string write(const std::string& text) {
        fs::path file = folder_ / ("cell_" + std::to_string(getpid()) + "_" + std::to_string(++written_) + ".toml");
        std::ofstream(file) << text;
        return file.string();
    }

    // the dfrtp_1 template with the first occurrence of one line or fragment replaced
    std::string edited(const std::string& from, const std::string& to) {
        std::string text = dfrtp_text();
        auto at = text.find(from);
        if (at == std::string::npos)
            throw std::logic_error("the dfrtp_1 template holds no '" + from + "'");
        return write(text.replace(at, from.size(), to));
    }

    void refuses(const std::string& file, const std::vector<std::string>& pieces) {
        std::vector<std::string> expected = pieces;
        expected.insert(expected.begin(), file);
        expect_error([&] { read_cell_template(file); }, expected);
    }

private:
    fs::path folder_;
    int written_ = 0;
};

// a template of a name, extra top-level keys and [storage], and no pins
std::string bare(const std::string& keys = "") { return "name = \"c\"\n" + keys + "[storage]\ngroup = \"ff\"\n"; }

}

TEST_F(TemplateReader, ReadsTheDfrtpTemplate) {
    CellTemplate cell = read_cell_template(dfrtp);
    EXPECT_EQ(cell.name, "sky130_fd_sc_hd__dfrtp_1");
    EXPECT_EQ(cell.storage.group, "ff");
    EXPECT_EQ(cell.storage.attributes.size(), 3u);
    EXPECT_EQ(cell.pg_pins.size(), 4u);
    ASSERT_EQ(cell.pins.size(), 4u);
    EXPECT_TRUE(cell.pins.at(0).clock);
    EXPECT_EQ(cell.arcs.size(), 2u);
    EXPECT_EQ(cell.arcs.at(1).cases.size(), 4u);
    ASSERT_EQ(cell.constraints.size(), 6u);
    EXPECT_EQ(cell.constraints.at(5).cases.at(2).side, "CLK=1 D=0");
    EXPECT_TRUE(cell.constraints.at(4).cases.at(1).delay_from_constrained);
    EXPECT_EQ(cell.capacitance.size(), 3u);

    auto [delay_slews, delay_loads, constraint_slews] = read_grid_values(dfrtp);
    EXPECT_EQ(delay_slews.size(), 7u);
    EXPECT_DOUBLE_EQ(delay_slews.front(), 0.01e-9);
    EXPECT_DOUBLE_EQ(delay_loads.back(), 0.174876e-12);
    EXPECT_DOUBLE_EQ(constraint_slews.back(), 1.5e-9);
}

TEST_F(TemplateReader, RefusesPinsThatAreNotTables) {
    refuses(write(bare("pin = [\"CLK\", \"D\"]\n")), {"pin[0]", "not a [[pin]] table"});
    refuses(write(bare("pin = \"CLK\"\n")), {"pin ", "not [[pin]] tables"});
}

TEST_F(TemplateReader, RefusesAnUnknownPinKey) {
    refuses(edited("clock = true", "clok = true"), {"pin[0].clok", "not a key of [[pin]]"});
    refuses(edited("clock = true", "clock = \"yes\""), {"pin[0].clock", "a string"});
}

TEST_F(TemplateReader, RefusesAMisspeltEdgeInAStep) {
    refuses(edited("\"CLK rise*\"", "\"CLK rose*\""), {"arc[0].case[0].steps[1]", "CLK rose*"});
    refuses(edited("\"D rise~\"", "\"D rise~*\""), {"constraint[0].case[0].steps[1]", "D rise~*"});
    refuses(edited("\"RESET_B rise~\", \"CLK rise*\"]", "\"RESET_B rise~\", \"Q rise*\"]"),
            {"constraint[2].case[0].steps[6]", "Q", "output"});
}

TEST_F(TemplateReader, RefusesAStorageGroupTheWriterDoesNotKnow) {
    refuses(edited("group = \"ff\"", "group = \"flipflop\""), {"storage.group", "flipflop", "ff or latch"});
}

TEST_F(TemplateReader, RefusesAStartLevelOtherThanZeroOrOne) {
    refuses(edited("start = { CLK = 0, D = 1, RESET_B = 0 }", "start = { CLK = 2, D = 1, RESET_B = 0 }"),
            {"arc[0].case[0].start.CLK", "is 2"});
    refuses(edited("start = { CLK = 0, D = 1, RESET_B = 0 }", "start = { CLK = true, D = 1, RESET_B = 0 }"),
            {"arc[0].case[0].start.CLK", "a boolean"});
}

TEST_F(TemplateReader, RefusesANumberWhereAStringBelongs) {
    refuses(edited("timing_type = \"rising_edge\"", "timing_type = 3"), {"arc[0].timing_type", "an integer"});
    refuses(edited("expect = \"Q rise\"", "expect = 1.0"), {"constraint[0].case[0].expect", "a float"});
}

TEST_F(TemplateReader, RefusesAnUnknownTopLevelTable) {
    refuses(write(dfrtp_text() + "\n[timing]\nslew = 0.1\n"), {"timing", "not a key of a cell template"});
}

TEST_F(TemplateReader, RefusesAnUnknownConstraintCaseKey) {
    refuses(edited("expect = \"Q held low\"", "expect = \"Q held low\"\nexpected = \"Q held low\""),
            {"constraint[3].case[0].expected", "[[constraint.case]]"});
}

TEST_F(TemplateReader, RefusesAnUnknownGridKey) {
    std::string file = write(dfrtp_text() + "constraint_loads = [0.001, 0.002]\n");
    refuses(file, {"grid.constraint_loads", "not a key of [grid]"});
    expect_error([&] { read_grid_values(file); }, {file, "grid.constraint_loads"});
}

TEST_F(TemplateReader, RefusesAGridValueThatIsAString) {
    std::string file = edited("constraint_slews = [0.01, 0.5, 1.5]", "constraint_slews = [0.01, \"0.5\", 1.5]");
    refuses(file, {"grid.constraint_slews[1]", "a string"});
    expect_error([&] { read_grid_values(file); }, {file, "grid.constraint_slews[1]", "a string"});
}

TEST_F(TemplateReader, RefusesAGridThatDoesNotRise) {
    std::string file = edited("constraint_slews = [0.01, 0.5, 1.5]", "constraint_slews = [0.01, 1.5, 0.5]");
    expect_error([&] { read_grid_values(file); }, {file, "grid.constraint_slews[2]", "strictly increasing"});
    expect_error([&] { read_grid_values(write(bare())); }, {"grid", "missing"});
}

TEST_F(TemplateReader, RefusesATemplateThatDoesNotParse) {
    std::string file = write("name = \"c\"\n[storage\n");
    refuses(file, {"does not parse"});
    expect_error([&] { read_grid_values(file); }, {file, "does not parse"});
}

// each of these would pass the simulation and then stop the Liberty writer
TEST_F(TemplateReader, RefusesWhatTheWriterWouldRefuse) {
    struct Fault {
        std::string from;
        std::string to;
        std::vector<std::string> pieces;
    };
    const std::vector<Fault> faults = {
        {"variables = [\"IQ\", \"IQ_N\"]", "variables = [\"IQ\"]", {"storage.variables", "pair"}},
        {"variables = [\"IQ\", \"IQ_N\"]", "variables = [\"IQ\", \"\"]", {"storage.variables[1]"}},
        {"[\"clocked_on\", \"CLK\"]", "[\"clocked on\", \"CLK\"]", {"storage.attributes[1]", "clocked on"}},
        {"[\"clocked_on\", \"CLK\"]", "[\"enable\", \"CLK\"]", {"storage.attributes[1]", "enable", "ff"}},
        {"pg_type = \"pwell\"", "pg_type = \"p_well\"", {"pg_pin[1].pg_type", "p_well"}},
        {"name = \"VPWR\"", "name = \"VDD\"", {"pg_pin", "VPWR"}},
        {"direction = \"output\"", "direction = \"out\"", {"pin[3].direction", "out"}},
        {"name = \"D\"\ndirection", "name = \"CLK\"\ndirection", {"pin[1].name", "repeats CLK"}},
        {"function = \"IQ\"", "function = \"\\\"IQ\\\"\"", {"pin[3].function", "quote"}},
        {"timing_type = \"clear\"", "timing_type = \"reset\"", {"arc[1].timing_type", "reset"}},
        {"timing_sense = \"non_unate\"", "timing_sense = \"binate\"", {"arc[0].timing_sense", "binate"}},
        {"timing_type = \"setup_rising\"", "timing_type = \"setup\"", {"constraint[0].timing_type", "setup"}},
        {"table = \"fall_constraint\"", "table = \"cell_fall\"", {"constraint[0].case[1].table", "cell_fall"}},
        {"output = \"rise\"", "output = \"up\"", {"arc[0].case[0].output", "up"}},
        {"pin = \"Q\"\nrelated_pin = \"CLK\"", "pin = \"Q\"\nrelated_pin = \"CLOCK\"",
         {"arc[0].related_pin", "CLOCK", "not a pin"}},
    };
    for (const auto& fault : faults) {
        SCOPED_TRACE(fault.to);
        refuses(edited(fault.from, fault.to), fault.pieces);
    }
}
