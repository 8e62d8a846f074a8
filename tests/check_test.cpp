#include "check/lists.h"

#include "support.h"

#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>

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
