#include "check/kit.h"
#include "check/lists.h"

#include "support.h"

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <cmath>
#include <fstream>
#include <sstream>

using namespace ebbage::check;
using ebbage::testing::expect_error;
namespace fs = std::filesystem;

namespace {

fs::path write_case(const std::string& name, const std::string& text) {
    const fs::path file = fs::temp_directory_path() / ("ebbage_check_" + std::to_string(::getpid()) + "_" + name);
    std::ofstream(file) << text;
    return file;
}

const std::string pending = "# comment\n\n"
                            "hd_seq:arcs   plain corner dropped\n"
                            "ebbage:table:dfrtp_1/extracted/RESET_B/recovery_rising/rise_constraint   3.01 ps\n";

nlohmann::json report_missing(const std::vector<std::string>& keys) {
    nlohmann::json report = {{"missing", nlohmann::json::array()}};
    for (const auto& key : keys)
        report["missing"].push_back({{"constraint", "a table"}, {"key", key}, {"error", "why"}});
    return report;
}

}

TEST(Pending, ReadsKeysAndSkipsComments) {
    auto keys = pending_keys(pending, "pending");
    EXPECT_EQ(keys.size(), 2u);
    EXPECT_TRUE(keys.count("hd_seq:arcs"));
}

TEST(Pending, RowWithoutReasonOrListedTwiceFails) {
    expect_error([] { pending_keys("ebbage:fits\n", "signoff/pending"); }, {"signoff/pending:1", "ebbage:fits", "no reason"});
    expect_error([] { pending_keys("a why\nb why\na again\n", "signoff/pending"); },
                 {"signoff/pending:3", "a", "twice"});
}

TEST(Pending, TableThatPendingLacksIsUnlisted) {
    auto keys = pending_keys(pending, "pending");
    auto listed = report_missing({"ebbage:table:dfrtp_1/extracted/RESET_B/recovery_rising/rise_constraint"});
    EXPECT_TRUE(unlisted(listed, keys, "report").empty());
    auto lacking = report_missing({"ebbage:table:dfrtp_1/extracted/RESET_B/recovery_rising/rise_constraint",
                                   "ebbage:table:dfrtp_1/extracted/D/setup_rising/rise_constraint"});
    auto out = unlisted(lacking, keys, "report");
    ASSERT_EQ(out.size(), 1u);
    EXPECT_EQ(out[0], "ebbage:table:dfrtp_1/extracted/D/setup_rising/rise_constraint");
    EXPECT_TRUE(unlisted(report_missing({}), keys, "report").empty());
}

TEST(Pending, GarbledReportFails) {
    auto keys = pending_keys(pending, "pending");
    expect_error([&] { unlisted(nlohmann::json::object(), keys, "cell.json"); }, {"cell.json", "no missing list"});
    nlohmann::json keyless = {{"missing", {{{"constraint", "x"}}}}};
    expect_error([&] { unlisted(keyless, keys, "cell.json"); }, {"cell.json", "no key"});
}

TEST(Goals, ConstraintTableIsFound) {
    EXPECT_TRUE(holds_constraint_table("pin (D) {\n timing () {\n  rise_constraint (tmpl) {\n"));
    EXPECT_TRUE(holds_constraint_table("timing(){fall_constraint(t){values(\"1\");}}"));
    EXPECT_FALSE(holds_constraint_table("cell_rise (tmpl) {\n rise_transition (tmpl) {\n"));
    EXPECT_FALSE(holds_constraint_table("/* no rise_constraint here */ lu_table_template (rise_constraintless) {"));
}

TEST(Goals, PairingFailsInBothDirections) {
    const fs::path with_goal = write_case("with_goal.toml", "include = \"x\"\n[[goal]]\n"
                                                            "figure = \"kit_median_error_tt_025C_1v80_constraints_pct\"\nmax = 25\n");
    const fs::path without = write_case("without.toml", "include = \"x\"\n[[goal]]\nfigure = \"core_area_um2\"\nmax = 1\n");
    auto goals = constraint_goals(with_goal);
    ASSERT_EQ(goals.size(), 1u);
    EXPECT_TRUE(constraint_goals(without).empty());

    EXPECT_EQ(goal_pairing(true, goals), "");
    EXPECT_EQ(goal_pairing(false, {}), "");
    EXPECT_NE(goal_pairing(true, {}).find("no goal"), std::string::npos);
    EXPECT_NE(goal_pairing(false, goals).find("no constraint table"), std::string::npos);

    expect_error([] { constraint_goals(write_case("garbled.toml", "[[goal]\n")); }, {"garbled.toml", "does not parse"});
    expect_error([] { constraint_goals(write_case("flat.toml", "goal = 3\n")); }, {"flat.toml", "goal"});
    fs::remove(with_goal);
    fs::remove(without);
}

namespace {

const std::string reference_header = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";

std::string reference_row(const std::string& cell, const std::string& table, double own, double kit) {
    return fmt::format("{},CLK-D,setup_rising,{},0 0,{},{}\r\n", cell, table, own, kit);
}

}

TEST(KitMedian, HandCalculatedMedianOfOddAndEvenCounts) {
    // a: 1, 4, 20, 10 and 0 % sort to 0 1 4 10 20, so 4 %; b: 10 and 30 %, so 20 %; the delay row
    // of a (100 %) is no constraint entry
    const std::string csv = reference_header + reference_row("a", "rise_constraint", 101, 100) +
                            reference_row("a", "fall_constraint", 104, 100) +
                            reference_row("a", "rise_constraint", -120, -100) +
                            reference_row("a", "cell_rise", 200, 100) + reference_row("a", "fall_constraint", 45, 50) +
                            reference_row("a", "rise_constraint", 0, 0) + reference_row("b", "rise_constraint", 110, 100) +
                            reference_row("b", "fall_constraint", 130, 100);
    const auto medians = constraint_medians(csv, "reference.csv");
    ASSERT_EQ(medians.size(), 2u);
    EXPECT_EQ(medians.at("a").entries, 5u);
    EXPECT_NEAR(medians.at("a").median_pct, 4.0, 1e-9);
    EXPECT_EQ(medians.at("b").entries, 2u);
    EXPECT_NEAR(medians.at("b").median_pct, 20.0, 1e-9);
}

// signoff divides by the kit value but never by less than 0.001 ps
TEST(KitMedian, OppositeSignAndZeroKitValues) {
    const auto medians = constraint_medians(reference_header + reference_row("a", "rise_constraint", 100, -100) +
                                                reference_row("b", "rise_constraint", 0.002, 0) +
                                                reference_row("c", "rise_constraint", 0.0015, 0.0005),
                                            "reference.csv");
    EXPECT_NEAR(medians.at("a").median_pct, 200.0, 1e-9);
    EXPECT_NEAR(medians.at("b").median_pct, 200.0, 1e-9);
    EXPECT_NEAR(medians.at("c").median_pct, 100.0, 1e-9);
}

// The per-cell median of a library of one cell is signoff's own figure, up to the CSV's rounding of
// each entry to six significant digits.
TEST(KitMedian, OneCellAgreesWithSignoffsFigure) {
    const auto file = ebbage::testing::fixture("signoff_reference_dfrtp_1_tt_025C_1v80.csv");
    std::ifstream in(file);
    std::stringstream text;
    text << in.rdbuf();
    const auto medians = constraint_medians(text.str(), file.string());
    ASSERT_EQ(medians.size(), 1u);
    EXPECT_EQ(medians.at("sky130_fd_sc_hd__dfrtp_1").entries, 371u);
    EXPECT_NEAR(medians.at("sky130_fd_sc_hd__dfrtp_1").median_pct, 10.445189965046147, 0.001);
}

TEST(KitMedian, BoundIsExceededOnlyAbove) {
    const auto medians = constraint_medians(reference_header + reference_row("at", "rise_constraint", 12.5, 10) +
                                                reference_row("past", "rise_constraint", 12.5001, 10),
                                            "reference.csv");
    EXPECT_EQ(medians.at("at").median_pct, 25.0);
    EXPECT_EQ(cells_over(medians, 25.0), std::set<std::string>{"past"});
}

TEST(KitMedian, EachCellIsJudgedAloneInEitherOrder) {
    // x alone is at 8 %, y at 12 % and z at 9 %; together their 9 entries have a median of 9 %
    std::vector<std::string> rows;
    for (double own : {108.0, 107.0, 109.0})
        rows.push_back(reference_row("x", "rise_constraint", own, 100));
    for (double own : {112.0, 111.0, 113.0})
        rows.push_back(reference_row("y", "fall_constraint", own, 100));
    for (double own : {109.0, 108.5, 109.5})
        rows.push_back(reference_row("z", "rise_constraint", own, 100));
    std::string forward = reference_header, backward = reference_header;
    for (const auto& row : rows)
        forward += row;
    for (auto row = rows.rbegin(); row != rows.rend(); ++row)
        backward += *row;
    const auto one = cells_over(constraint_medians(forward, "forward.csv"), 10.0);
    const auto other = cells_over(constraint_medians(backward, "backward.csv"), 10.0);
    EXPECT_EQ(one, std::set<std::string>{"y"});
    EXPECT_EQ(one, other);
}

TEST(KitMedian, GarbledReferenceFails) {
    expect_error([] { constraint_medians("", "empty.csv"); }, {"empty.csv:1", "header"});
    expect_error([] { constraint_medians("cell,arc,table,own_ps,kit_ps\n", "other.csv"); }, {"other.csv:1", "header"});
    expect_error([] { constraint_medians(reference_header + "a,CLK-D,setup_rising,rise_constraint,0 0,1\n", "short.csv"); },
                 {"short.csv:2", "6 fields"});
    expect_error([] { constraint_medians(reference_header + "a,CLK-D,setup_rising,rise_constraint,0 0,1,2,3\n", "long.csv"); },
                 {"long.csv:2", "8 fields"});
    expect_error([] { constraint_medians(reference_header + "a,CLK-D,setup_rising,rise_constraint,0 0,1x,2\n", "text.csv"); },
                 {"text.csv:2", "'1x'"});
    expect_error([] { constraint_medians(reference_header + "a,CLK-D,setup_rising,rise_constraint,0 0,1,nan\n", "nan.csv"); },
                 {"nan.csv:2", "'nan'"});
    expect_error([] { constraint_medians(reference_header + reference_row("a", "rise_constraint", 1, 2) + "\n", "blank.csv"); },
                 {"blank.csv:3", "empty line"});
    expect_error([] { constraint_medians(reference_header + "a,CLK-D,setup_rising,rise_constraint,0 x,1,2\n", "index.csv"); },
                 {"index.csv:2", "'0 x'"});
    expect_error([] { constraint_medians(reference_header + "a,CLK-D,setup_rising,rise_constraint,0 1 2,1,2\n", "three.csv"); },
                 {"three.csv:2", "'0 1 2'"});
}

TEST(KitMedian, DropsEveryConstraintTimingAndNoOther) {
    ebbage::liberty::Cell cell;
    cell.pins.resize(2);
    ebbage::liberty::Timing delay, setup, pulse;
    delay.tables["cell_rise"] = {};
    setup.tables["rise_constraint"] = {};
    setup.tables["fall_constraint"] = {};
    pulse.tables["fall_constraint"] = {};
    cell.pins[0].timings = {delay, setup};
    cell.pins[1].timings = {pulse};
    EXPECT_EQ(drop_constraint_tables(cell), 2);
    ASSERT_EQ(cell.pins[0].timings.size(), 1u);
    EXPECT_TRUE(cell.pins[0].timings[0].tables.count("cell_rise"));
    EXPECT_TRUE(cell.pins[1].timings.empty());
    EXPECT_EQ(drop_constraint_tables(cell), 0);
}

namespace {

// a cell with a 2 x 2 setup table on D and a 2-point pulse width on CLK, in ns
ebbage::liberty::Library judged_library() {
    ebbage::liberty::Library library;
    ebbage::liberty::Cell cell;
    cell.name = "a";
    ebbage::liberty::Pin d, clk;
    d.name = "D";
    clk.name = "CLK";
    ebbage::liberty::Timing setup, pulse;
    setup.related_pin = "CLK";
    setup.timing_type = "setup_rising";
    setup.tables["rise_constraint"] = {"", "", {0.01, 0.5}, {0.01, 0.5}, {0.1, 0.2, 0.3, 0.4}};
    pulse.related_pin = "CLK";
    pulse.timing_type = "min_pulse_width";
    pulse.tables["fall_constraint"] = {"", "", {0.01, 0.5}, {}, {0.25, 0.8333}};
    d.timings = {setup};
    clk.timings = {pulse};
    cell.pins = {d, clk};
    library.cells = {cell};
    return library;
}

const std::string judged_rows = reference_header + "a,CLK-D,setup_rising,rise_constraint,0 0,100,90\r\n"
                                "a,CLK-D,setup_rising,rise_constraint,0 1,200,190\r\n"
                                "a,CLK-D,setup_rising,rise_constraint,1 0,300,290\r\n"
                                "a,CLK-D,setup_rising,rise_constraint,1 1,400,390\r\n"
                                "a,CLK-CLK,min_pulse_width,fall_constraint,0,250,240\r\n"
                                "a,CLK-CLK,min_pulse_width,fall_constraint,1,833.3,800\r\n";

}

TEST(KitMedian, RowsThatDescribeTheLibraryMatch) {
    EXPECT_EQ(reference_mismatch(judged_library(), read_reference(judged_rows, "r.csv"), "r.csv"), "");
}

TEST(KitMedian, RowsOfAnotherLibraryAreRefused) {
    auto changed = judged_rows;
    changed.replace(changed.find(",300,"), 5, ",300.01,");
    EXPECT_NE(reference_mismatch(judged_library(), read_reference(changed, "r.csv"), "r.csv").find("r.csv:4"),
              std::string::npos);

    // a table that no row names, as in a CSV cut short
    const std::string cut = judged_rows.substr(0, judged_rows.find("a,CLK-CLK"));
    EXPECT_NE(reference_mismatch(judged_library(), read_reference(cut, "r.csv"), "r.csv").find("no row names"),
              std::string::npos);

    const std::string other = reference_header + "a,CLK-D,hold_rising,rise_constraint,0 0,100,90\r\n";
    EXPECT_NE(reference_mismatch(judged_library(), read_reference(other, "r.csv"), "r.csv").find("has no"),
              std::string::npos);
    const std::string outside = reference_header + "a,CLK-D,setup_rising,rise_constraint,2 0,100,90\r\n";
    EXPECT_NE(reference_mismatch(judged_library(), read_reference(outside, "r.csv"), "r.csv").find("no grid point"),
              std::string::npos);
    const std::string flat = reference_header + "a,CLK-D,setup_rising,rise_constraint,1,100,90\r\n";
    EXPECT_NE(reference_mismatch(judged_library(), read_reference(flat, "r.csv"), "r.csv").find("no grid point"),
              std::string::npos);
}

namespace {

nlohmann::json read_case(const std::string& name) {
    std::ifstream in(fs::path("tests") / "cases" / name);
    return nlohmann::json::parse(in);
}

}

TEST(LeftOut, EachItemNamesItsTableErrorAndKey) {
    const nlohmann::json report = {
        {"cell", "a"},
        {"missing",
         {{{"arc", "CLK->Q rising_edge"}, {"key", "ebbage:arc:a/plain/CLK/Q/rising_edge"}, {"error", "no edge"}},
          {{"constraint", "D setup_rising rise_constraint"},
           {"key", "ebbage:table:a/plain/D/setup_rising/rise_constraint"},
           {"error", "a check lies 3.20 ps from the table"}},
          {{"constraints", "all"}, {"key", "ebbage:constraints:a/plain"}, {"error", "for time"}}}}};
    const std::vector<std::string> expected = {
        "Left out: the arc CLK->Q rising_edge of a, no edge; signoff/pending ebbage:arc:a/plain/CLK/Q/rising_edge.",
        "Left out: the table D setup_rising rise_constraint of a, a check lies 3.20 ps from the table; "
        "signoff/pending ebbage:table:a/plain/D/setup_rising/rise_constraint.",
        "Left out: every constraint table of a, for time; signoff/pending ebbage:constraints:a/plain."};
    EXPECT_EQ(left_out_comments(report, "a.json"), expected);
    EXPECT_TRUE(left_out_comments({{"cell", "a"}, {"missing", nlohmann::json::array()}}, "a.json").empty());
}

TEST(LeftOut, GarbledItemFails) {
    expect_error([] { left_out_comments({{"missing", nlohmann::json::array()}}, "a.json"); }, {"a.json", "no cell"});
    expect_error([] { left_out_comments({{"cell", "a"}}, "a.json"); }, {"a.json", "no missing list"});
    expect_error([] { left_out_comments({{"cell", "a"}, {"missing", {{{"arc", "x"}, {"key", "k"}}}}}, "a.json"); },
                 {"a.json", "no error"});
    expect_error([] { left_out_comments({{"cell", "a"}, {"missing", {{{"error", "e"}, {"key", "k"}}}}}, "a.json"); },
                 {"a.json", "no arc, table or class"});
}

// The comment of each committed extracted sample names exactly what the report of its run left out:
// one class of tables at the fresh corner, and nothing at the aged one.
TEST(LeftOut, SamplesNameWhatTheirRunsLeftOut) {
    struct Pair {
        std::string report, sample;
        std::size_t count;
    };
    const std::vector<Pair> pairs = {{"left_out_aged_report.json", "ebbage_hd_seq__ten_year_tt_125C_1v62.extracted.lib", 0},
                                     {"left_out_fresh_report.json", "ebbage_hd_seq__tt_025C_1v80.extracted.lib", 1}};
    for (const auto& [report, sample, count] : pairs) {
        SCOPED_TRACE(sample);
        const auto comments = left_out_comments(read_case(report), report);
        EXPECT_EQ(comments.size(), count);
        std::ifstream in(fs::path("samples") / sample);
        std::stringstream liberty;
        liberty << in.rdbuf();
        ASSERT_FALSE(liberty.str().empty());

        std::vector<std::string> written;
        const std::string text = liberty.str();
        for (auto at = text.find("/* Left out: "); at != std::string::npos; at = text.find("/* Left out: ", at + 1))
            written.push_back(text.substr(at + 3, text.find(" */", at) - at - 3));
        EXPECT_EQ(written, comments);
    }
}
