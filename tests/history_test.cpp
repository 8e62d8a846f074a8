#include "measure/characterise.h"
#include "measure/constraint.h"
#include "measure/history.h"
#include "measure/stimulus.h"
#include "netlist/netlist.h"
#include "netlist/trace.h"
#include "spice/session.h"
#include "support.h"

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>

using namespace ebbage;
using namespace ebbage::measure;
namespace fs = std::filesystem;

namespace {

const fs::path root = fs::current_path();

fs::path pdk_root() {
    const char* value = std::getenv("PDK_ROOT");
    if (!value)
        throw std::runtime_error("PDK_ROOT is not set");
    return value;
}

CellTemplate dfrtp() { return read_cell_template(root / "cells" / "sky130_fd_sc_hd__dfrtp_1.toml"); }

netlist::Subckt kit() {
    return netlist::read_subckt(root / "tests/fixtures/sky130_fd_sc_hd__dfrtp_1.kit.spice", "sky130_fd_sc_hd__dfrtp_1");
}

netlist::Subckt extracted() {
    return netlist::read_subckt(root / "tests/fixtures/sky130_fd_sc_hd__dfrtp_1.extracted.spice",
                                "sky130_fd_sc_hd__dfrtp_1");
}

fs::path write_case(const std::string& name, const std::string& text) {
    auto path = fs::temp_directory_path() / ("ebbage_history_" + std::to_string(::getpid()) + "_" + name + ".toml");
    std::ofstream(path) << text;
    return path;
}

ConstraintValue written(double pass_fail, double second) {
    ConstraintValue value;
    value.pass_fail = pass_fail;
    value.second = second;
    value.value = safer(pass_fail, second);
    return value;
}

}

TEST(History, SettledStimulusStartsWhereTheStepsBeforeTheMeasuredEdgesLeaveIt) {
    CellTemplate cell = dfrtp();
    // RESET_B low pulse with CLK and D high: the clock rise before it becomes the starting level
    const Stimulus pulse = settled_stimulus(cell.constraints.at(5).cases.at(0).stimulus);
    EXPECT_EQ(pulse.start.at("CLK"), 1);
    EXPECT_EQ(pulse.start.at("D"), 1);
    EXPECT_EQ(pulse.start.at("RESET_B"), 1);
    ASSERT_EQ(pulse.steps.size(), 2u);
    EXPECT_TRUE(pulse.steps.at(0).related);
    EXPECT_TRUE(pulse.steps.at(1).constrained);
    // setup of a falling D keeps its constrained step before the related one
    const Stimulus setup = settled_stimulus(cell.constraints.at(0).cases.at(1).stimulus);
    EXPECT_EQ(setup.start.at("CLK"), 0);
    ASSERT_EQ(setup.steps.size(), 2u);
    EXPECT_TRUE(setup.steps.at(0).constrained);
    // recovery after a reset from Q high starts with RESET_B low, and setup of a rising D at its
    // measured edges already after the reset is released
    const Stimulus recovery = settled_stimulus(cell.constraints.at(2).cases.at(0).stimulus);
    EXPECT_EQ(recovery.steps.size(), 2u);
    EXPECT_EQ(recovery.start, (std::map<std::string, int>{{"CLK", 0}, {"D", 1}, {"RESET_B", 0}}));
    Stimulus measured = settled_stimulus(cell.constraints.at(0).cases.at(0).stimulus);
    EXPECT_EQ(settled_stimulus(measured).start, measured.start);
    EXPECT_EQ(settled_stimulus(measured).steps.size(), measured.steps.size());
}

TEST(History, SettledAfterTheFirstFewStepsKeepsTheRest) {
    CellTemplate cell = dfrtp();
    // setup of a falling D settled with CLK high: the clock's fall still runs before the measured edges
    const Stimulus& setup = cell.constraints.at(0).cases.at(1).stimulus;
    const Stimulus high = settled_stimulus(setup, 1);
    EXPECT_EQ(high.start.at("CLK"), 1);
    ASSERT_EQ(high.steps.size(), 3u);
    EXPECT_EQ(high.steps.at(0).pin, "CLK");
    EXPECT_EQ(high.steps.at(0).edge, Edge::fall);
    EXPECT_EQ(settled_stimulus(setup, 2).steps.size(), 2u);
    ebbage::testing::expect_error([&] { settled_stimulus(setup, 3); }, {"3 steps", "2 come before"});
    ebbage::testing::expect_error([&] { settled_stimulus(setup, 0); }, {"0 steps"});

    const netlist::Subckt subckt = kit();
    const netlist::SwitchModel model(subckt);
    const auto storage = storage_nets(model, subckt);
    // with CLK high after the clock rise, the master holds what D gave it
    EXPECT_EQ(stored_levels(model, storage, setup, 1).at("a_543_47"), 0);
}

TEST(History, StoredLevelsFollowTheStepsAndRefuseAnUndeterminedNet) {
    CellTemplate cell = dfrtp();
    const netlist::Subckt subckt = kit();
    const netlist::SwitchModel model(subckt);
    const auto storage = storage_nets(model, subckt);
    EXPECT_EQ(storage, (std::vector<std::string>{"a_1108_47", "a_1283_21", "a_543_47", "a_761_289"}));

    // a clock rise with D high leaves the master holding a low on a_543_47 and Q high
    const auto high = stored_levels(model, storage, cell.constraints.at(5).cases.at(0).stimulus);
    EXPECT_EQ(high, (std::map<std::string, int>{{"a_1108_47", 1}, {"a_1283_21", 0}, {"a_543_47", 0}, {"a_761_289", 1}}));
    // with the clock low again and D fallen after it, the open master follows D while the slave
    // keeps Q high
    const auto open = stored_levels(model, storage, cell.constraints.at(5).cases.at(3).stimulus);
    EXPECT_EQ(open, (std::map<std::string, int>{{"a_1108_47", 1}, {"a_1283_21", 0}, {"a_543_47", 1}, {"a_761_289", 0}}));

    // with RESET_B high and no clock edge before the measured ones, nothing sets the stored state
    Stimulus undetermined;
    undetermined.start = {{"CLK", 0}, {"D", 1}, {"RESET_B", 1}};
    undetermined.steps = {{"RESET_B", Edge::fall, true, false}, {"RESET_B", Edge::rise, false, true}};
    ebbage::testing::expect_error([&] { stored_levels(model, storage, undetermined); },
                                  {"storage net", "the state that the cell started in"});
}

TEST(History, SettledCasesPickTheirNetsInTheSimulatedSpelling) {
    CellTemplate cell = dfrtp();
    for (auto& constraint : cell.constraints)
        for (auto& entry : constraint.cases)
            entry.settled = false;
    EXPECT_FALSE(has_settled_case(cell));
    EXPECT_TRUE(settle_cases(cell, kit(), extracted()).empty());

    cell.constraints.at(5).cases.at(0).settled = true;
    const auto storage = settle_cases(cell, kit(), extracted());
    EXPECT_EQ(storage, (std::vector<std::string>{"a_1108_47", "a_1283_21", "a_543_47", "a_761_289"}));
    EXPECT_EQ(cell.constraints.at(5).cases.at(0).picks.at("a_543_47"), 0);

    // the kit's own netlist keeps the '#' of its net names
    CellTemplate plain = dfrtp();
    const auto kept = settle_cases(plain, kit(), kit());
    EXPECT_EQ(kept.at(2), "a_543_47#");
    ebbage::testing::expect_error([&] { spelled_in(kit(), "a_999_1"); }, {"has no net a_999_1"});
}

TEST(History, WorstHistoryTakesTheLargerWrittenValueInBothOrders) {
    // the criteria disagree: the first history has the larger push-out, the second the larger
    // pass-fail, and the Liberty takes the larger of the two in each
    const ConstraintValue settled = written(40e-12, 52e-12);
    const ConstraintValue layout = written(48e-12, 50e-12);
    EXPECT_EQ(worst_history({settled, layout}), 0u);
    EXPECT_EQ(worst_history({layout, settled}), 1u);
    const ConstraintValue held = written(-70e-12, -66e-12);
    const ConstraintValue edge = written(-60e-12, -68e-12);
    EXPECT_EQ(worst_history({held, edge}), 1u);
    EXPECT_EQ(worst_history({edge, held}), 0u);
    EXPECT_THROW(worst_history({}), std::invalid_argument);
    // a value just inside the resolution of the worst ties with it, one just past it does not
    EXPECT_EQ(worst_histories({settled, written(40e-12, 51.96e-12)}, history_tie), (std::vector<std::size_t>{0, 1}));
    EXPECT_EQ(worst_histories({written(40e-12, 51.94e-12), settled}, history_tie), (std::vector<std::size_t>{1}));
}

TEST(History, PickSourcesCloseOnlyThePickedRail) {
    Conditions conditions;
    conditions.storage = {"a_543_47", "a_761_289"};
    const std::string text = pick_sources(conditions, {{"a_761_289", 1}});
    EXPECT_EQ(text, "alter @vpick0_0[pwl] = [ 0 0 1 0 ]\n"
                    "alter @vpick0_1[pwl] = [ 0 0 1 0 ]\n"
                    "alter @vpick1_0[pwl] = [ 0 0 1 0 ]\n"
                    "alter @vpick1_1[pwl] = [ 0 1 5e-12 0 ]\n");
    // every point sets every switch, so a point without picks opens them all
    EXPECT_EQ(pick_sources(conditions, {}).find("[ 0 1"), std::string::npos);
    EXPECT_THROW(pick_sources(conditions, {{"a_1_1", 1}}), std::invalid_argument);
    EXPECT_THROW(pick_sources(conditions, {{"a_543_47", 2}}), std::invalid_argument);
}

TEST(History, QuietTimeComesBeforeTheFirstMeasuredEdgeOnly) {
    CellTemplate cell = dfrtp();
    Conditions conditions;
    const Stimulus& pulse = cell.constraints.at(5).cases.at(0).stimulus;
    const Layout own = lay_out(pulse, conditions, 0.1e-9, 0.1e-9);
    const Layout quiet = lay_out(pulse, conditions, 0.1e-9, 0.1e-9, std::nullopt, 45e-9);
    EXPECT_DOUBLE_EQ(quiet.steps.at(0).time, own.steps.at(0).time);
    EXPECT_NEAR(quiet.steps.at(quiet.related).time - own.steps.at(own.related).time, 45e-9, 1e-18);
    // a stimulus that starts at its measured edges has nothing to be quiet after
    const Stimulus settled = settled_stimulus(pulse);
    EXPECT_DOUBLE_EQ(lay_out(settled, conditions, 0.1e-9, 0.1e-9, std::nullopt, 45e-9).steps.at(0).time,
                     lay_out(settled, conditions, 0.1e-9, 0.1e-9).steps.at(0).time);
}

TEST(History, TemplateTakesAHistoryAndAQuietTime) {
    const std::string base = "name = \"c\"\n[storage]\ngroup = \"ff\"\n"
                             "[[pin]]\nname = \"A\"\ndirection = \"input\"\nclock = true\n"
                             "[[pin]]\nname = \"D\"\ndirection = \"input\"\n"
                             "[[pin]]\nname = \"Y\"\ndirection = \"output\"\n"
                             "[[constraint]]\npin = \"D\"\nrelated_pin = \"A\"\ntiming_type = \"setup_rising\"\n"
                             "[[constraint.case]]\ntable = \"rise_constraint\"\nstart = { A = 0, D = 0 }\n"
                             "steps = [\"D rise~\", \"A rise*\"]\nexpect = \"Y rise\"\n";
    CellTemplate cell = read_cell_template(write_case("history", base + "history = \"settled\"\nquiet_ns = 45\n"));
    EXPECT_TRUE(cell.constraints.at(0).cases.at(0).settled);
    EXPECT_DOUBLE_EQ(cell.constraints.at(0).cases.at(0).quiet, 45e-9);
    EXPECT_FALSE(read_cell_template(write_case("steps", base + "history = \"steps\"\n")).constraints.at(0).cases.at(0).settled);
    ebbage::testing::expect_error([&] { read_cell_template(write_case("settld", base + "history = \"settld\"\n")); },
                                  {"constraint[0].case[0].history", "settld"});
    ebbage::testing::expect_error([&] { read_cell_template(write_case("negative", base + "quiet_ns = -1\n")); },
                                  {"constraint[0].case[0].quiet_ns", "below 0"});
    ebbage::testing::expect_error([&] { read_cell_template(write_case("text", base + "quiet_ns = \"45\"\n")); },
                                  {"constraint[0].case[0].quiet_ns", "not a number"});
    EXPECT_EQ(read_cell_template(write_case("held", base + "history = \"settled\"\nsettled_steps = 2\n"))
                  .constraints.at(0).cases.at(0).settled_steps,
              2);
    ebbage::testing::expect_error([&] { read_cell_template(write_case("unsettled", base + "settled_steps = 1\n")); },
                                  {"constraint[0].case[0].settled_steps", "not settled"});
    ebbage::testing::expect_error(
        [&] { read_cell_template(write_case("half", base + "history = \"settled\"\nsettled_steps = 1.5\n")); },
        {"constraint[0].case[0].settled_steps", "count"});
}

// Both stored states that CLK and D high allow, one after the other on one deck head: Q high,
// which the RESET_B pulse clears, and Q low, which it leaves low. One worker loads the models once
// for all four points, and each of the last two, which followed the other state, gives what it
// gives alone in a fresh instance.
TEST(History, KeptInstanceAlternatesStoredStatesAsFreshOnesDo) {
    Plan plan;
    plan.cell_template = root / "cells/sky130_fd_sc_hd__dfrtp_1.toml";
    plan.netlist = root / "tests/fixtures/sky130_fd_sc_hd__dfrtp_1.extracted.spice";
    plan.kit_netlist = root / "tests/fixtures/sky130_fd_sc_hd__dfrtp_1.kit.spice";
    plan.models = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice";
    plan.style = "extracted";
    plan.corner = {"tt", "tt", 1.8, 25};
    CellTemplate cell = read_cell_template(plan.cell_template);
    cell.constraints.at(5).cases.at(0).settled = true;
    Conditions conditions;
    conditions.storage = settle_cases(cell, kit(), extracted());

    ConstraintCase high = cell.constraints.at(5).cases.at(0);
    ConstraintCase low = high;
    for (auto& [net, level] : low.picks)
        level = 1 - level;
    low.outcome.held = true;
    low.outcome.high = false;
    SearchLimits limits;
    auto point_of = [&](const ConstraintCase& entry, const std::string& key) {
        ConstraintPoint point;
        point.key = key;
        point.constraint = &cell.constraints.at(5);
        point.entry = &entry;
        point.related_slew = point.constrained_slew = 0.1e-9;
        size_bracket(point, 0.4e-9);
        return offset_point(point, conditions, limits, 2e-15, root / "decks", 0.5e-9);
    };
    const std::vector<spice::Point> points{point_of(high, "high0"), point_of(low, "low0"), point_of(high, "high1"),
                                           point_of(low, "low1")};
    auto options_in = [&](const std::string& name) {
        spice::RunOptions options;
        options.run_root = fs::temp_directory_path() / ("ebbage_history_" + std::to_string(::getpid()) + "_" + name);
        fs::remove_all(options.run_root);
        options.spiceinit = pdk_root() / "sky130A/libs.tech/combined/spinit";
        options.use_cache = false;
        options.points_per_session = 1;
        options.batches_per_worker = 4;
        return options;
    };
    const spice::Deck deck = cell_deck(plan, cell, conditions.storage);
    spice::Runner kept(options_in("kept"));
    const auto together = kept.run(deck, points);
    EXPECT_EQ(kept.stats().loads, 1);
    EXPECT_EQ(kept.stats().sessions, 4);
    for (std::size_t i = 0; i < points.size(); ++i) {
        SCOPED_TRACE(points[i].key);
        ASSERT_TRUE(together[i].ok) << together[i].error;
        EXPECT_TRUE(together[i].pass);
        EXPECT_EQ(together[i].values.at("pass_fail"), 1);
        // the last two each followed the other state in the kept instance
        if (i < 2)
            continue;
        spice::Runner fresh(options_in("fresh_" + points[i].key));
        const auto alone = fresh.run(deck, {points[i]}).at(0);
        ASSERT_TRUE(alone.ok) << alone.error;
        for (const char* name : {"pass_fail", "second", "delay", "peak", "dref"})
            EXPECT_EQ(together[i].values.at(name), alone.values.at(name)) << name;
    }
    // Q high falls and Q low holds, so the two states were picked and not carried over
    EXPECT_GT(together[0].values.at("delay"), 100e-12);
    EXPECT_LT(together[1].values.at("peak"), 0.09);
}

TEST(History, StudyReportGivesEachHistoryAndTheWorstAtEachPair) {
    const Coordinate narrow{0.1e-9, 0.1e-9}, wide{0.5e-9, 0.5e-9};
    std::vector<HistoryPoint> points{
        {"RESET_B min_pulse_width fall_constraint", "layout", narrow, written(344e-12, 344e-12)},
        {"RESET_B min_pulse_width fall_constraint", "settled", narrow, written(352.05e-12, 352.05e-12)},
        {"RESET_B min_pulse_width fall_constraint", "layout", wide, written(830e-12, 833.34e-12)},
        {"RESET_B min_pulse_width fall_constraint", "settled", wide, written(830e-12, 833.2e-12)},
    };
    const std::string text = history_markdown(points);
    EXPECT_NE(text.find("### RESET_B min_pulse_width fall_constraint"), std::string::npos) << text;
    EXPECT_NE(text.find("| settled | 352.05 | 352.05 | 352.05 | +8.05 |"), std::string::npos) << text;
    EXPECT_NE(text.find("the table needs layout and settled."), std::string::npos) << text;
    // a tie within the resolution at the wide pair leaves settled the worst at both
    points[3].value = written(830e-12, 833.31e-12);
    EXPECT_NE(history_markdown(points).find("The worst history is settled at every slew pair."), std::string::npos);
    // and the wider value at both pairs in the other order
    std::swap(points[0], points[1]);
    std::swap(points[2], points[3]);
    points[2].value = written(830e-12, 833.4e-12);
    EXPECT_NE(history_markdown(points).find("The worst history is settled at every slew pair."), std::string::npos);
}

TEST(History, FewestHistoriesHoldTheWorstAtEveryPair) {
    const std::vector<std::string> histories{"layout", "settled", "clock in reset"};
    // one history ties for the worst at every pair
    EXPECT_EQ(covering_histories(histories, {{"layout", "settled"}, {"settled"}, {"settled", "clock in reset"}}),
              std::vector<std::string>{"settled"});
    // no one history does, and the one worst at more pairs comes first in both orders
    EXPECT_EQ(covering_histories(histories, {{"clock in reset"}, {"clock in reset"}, {"layout"}}),
              (std::vector<std::string>{"clock in reset", "layout"}));
    EXPECT_EQ(covering_histories(histories, {{"layout"}, {"clock in reset"}, {"clock in reset"}}),
              (std::vector<std::string>{"clock in reset", "layout"}));
    EXPECT_THROW(covering_histories(histories, {{}}), std::invalid_argument);
}

