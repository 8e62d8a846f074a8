#include "device/check.h"
#include "measure/capacitance.h"
#include "measure/characterise.h"
#include "measure/constraint.h"
#include "measure/delay.h"
#include "spice/deck.h"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "support.h"

#include <unistd.h>

#include <array>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <tuple>
#include <string>

using namespace ebbage;
using namespace ebbage::measure;
using ebbage::testing::expect_error;
namespace fs = std::filesystem;

namespace {

const fs::path root = fs::current_path();

fs::path pdk_root() {
    const char* value = std::getenv("PDK_ROOT");
    if (!value || !*value)
        throw std::runtime_error("PDK_ROOT is not set; the deck tests need the kit");
    return value;
}

fs::path models() { return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"; }

fs::path scratch(const std::string& name) {
    const fs::path folder = fs::temp_directory_path() / fmt::format("ebbage_deck_{}_{}", getpid(), name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

using Values = std::map<std::string, std::string>;

// Every placeholder of each template in decks/, with a value of the kind that the code fills in.
const std::map<std::string, Values>& templates() {
    static const std::map<std::string, Values> all = {
        {"delay.sp",
         {{"key", "delay/CLK/Q/0"},
          {"sources", "alter @vin_clk[pwl] = [ 0 0 1e-09 0 1.1e-09 1.8 ]"},
          {"load", "1e-14"},
          {"step", "5e-12"},
          {"stop", "2e-09"},
          {"input", "clk"},
          {"output", "q"},
          {"input_edge", "rise"},
          {"output_edge", "rise"},
          {"td", "1e-09"},
          {"level_50", "0.9"},
          {"level_20", "0.36"},
          {"level_80", "1.44"},
          {"end_at", "1.995e-09"},
          {"settled", "ge 1.62"}}},
        {"capacitance.sp",
         {{"key", "capacitance/CLK"},
          {"sources", "alter @vin_clk[pwl] = [ 0 0 2e-10 0 3.7e-10 1.8 ]"},
          {"load", "2e-15"},
          {"step", "5e-12"},
          {"stop", "1.7e-09"},
          {"source", "vin_clk"},
          {"first_from", "1.99e-10"},
          {"first_to", "4.7e-10"},
          {"second_from", "5.7e-10"},
          {"second_to", "8.3e-10"},
          {"vdd", "1.8"},
          {"first_edge", "rise"},
          {"second_edge", "fall"}}},
        {"device.sp",
         {{"process", "tt"},
          {"models", "sky130.lib.spice"},
          {"vdd", "1.8"},
          {"devices", "vid0 dn d0 0\nxdut0 d0 gn 0 0 dut0"}}},
        {"device_sweep.sp",
         {{"key", "nmos_vds0.05_t25_offset0mV"},
          {"temperature", "25"},
          {"drain_source", "vdsn"},
          {"vds", "0.05"},
          {"shifts", "alter @v.xdut0.vsh_X0[dc]=0"},
          {"gate_source", "vgsn"},
          {"rail", "1.8"},
          {"step", "0.001"},
          {"writes", "wrdata sweep.dat i(vid0)"}}},
        {"search.sp",
         {{"name", "b"},
          {"criterion", "ok2"},
          {"least_pass", "least_pass2"},
          {"most_fail", "most_fail2"},
          {"resolution", "5e-14"},
          {"secant", "1"},
          {"reach", "1.6e-11"},
          {"widenings", "3"},
          {"lowest", "-2.4e-09"},
          {"highest", "2.4e-09"},
          {"trial", "let ok1 = 1\nlet ok2 = 1\nlet usable = 0\nlet f = 0\nlet ok = ok2"}}},
        {"trial_edge.sp",
         {{"key", "setup"},
          {"tag", "b$&t"},
          {"kind", "trial"},
          {"criterion", "ok2"},
          {"out", "q"},
          {"constrained", "D"},
          {"related_time", "3e-09"},
          {"sign", "-1"},
          {"overhang", "0"},
          {"room_before", "0"},
          {"room_after", "0"},
          {"half_ramp", "4.166666667e-10"},
          {"sources", "compose pwl_d values 0 0 0 0 0 1.8\nlet pwl_d[2] = te0\nlet pwl_d[4] = te1\n"
                      "alter @vin_d[pwl] = pwl_d\ncompose pwl_clk values 0 0 0 0 0 1.8\n"
                      "let pwl_clk[2] = floor((2.9e-09 + shift_before) * 1e15 + 0.5) / 1e15\n"
                      "let pwl_clk[4] = floor((3.1e-09 + shift_before) * 1e15 + 0.5) / 1e15\n"
                      "alter @vin_clk[pwl] = pwl_clk"},
          {"step", "5e-12"},
          {"stop", "6e-09"},
          {"in", "clk"},
          {"in_edge", "rise"},
          {"out_edge", "rise"},
          {"td", "2.9e-09 + shift_before"},
          {"half_vdd", "0.9"},
          {"level", "1.62"},
          {"extreme", "min"},
          {"compare", "ge"},
          {"saves", " v(xcell.a_543_47)"},
          {"pick_test", "let s_picked = 1\nlet s_picked = s_picked and (v(xcell.a_543_47)[0] le 0.18)"}}},
        {"trial_held.sp",
         {{"key", "removal"},
          {"tag", "b$&t"},
          {"kind", "trial"},
          {"criterion", "ok2"},
          {"out", "q"},
          {"level_name", "low"},
          {"constrained", "RESET_B"},
          {"related_time", "3e-09"},
          {"sign", "1"},
          {"overhang", "0"},
          {"room_before", "0"},
          {"room_after", "0"},
          {"half_ramp", "4.166666667e-10"},
          {"sources", "compose pwl_reset_b values 0 0 0 0 0 1.8\nlet pwl_reset_b[2] = te0\n"
                      "let pwl_reset_b[4] = te1\nalter @vin_reset_b[pwl] = pwl_reset_b"},
          {"step", "5e-12"},
          {"stop", "6e-09"},
          {"no_peak", "1e3"},
          {"extreme", "max"},
          {"from", "2e-09"},
          {"compare", "le"},
          {"rail", "0.18"},
          {"glitch", "0.09"},
          {"saves", ""},
          {"pick_test", "let s_picked = 1"}}},
        {"constraint.sp",
         {{"key", "setup"},
          {"load", "2e-15"},
          {"reference_x", "2.4e-09"},
          {"reference", "let ok1 = 1\nlet delay = 3e-10"},
          {"pushout", "1.1"},
          {"second_lo", "-2.4e-09"},
          {"second_hi", "2.4e-09"},
          {"second_known", "0"},
          {"solve_second", "1"},
          {"second_search", "let hi = 5e-11"},
          {"solve_first", "1"},
          {"first_lo", "-2.4e-09"},
          {"first_warm", "0"},
          {"first_centre", "0"},
          {"second_warm", "0"},
          {"second_centre", "0"},
          {"reach", "1.6e-11"},
          {"lowest", "-2.4e-09"},
          {"least_pass1", "1"},
          {"most_fail1", "-1"},
          {"least_pass2", "1"},
          {"most_fail2", "-1"},
          {"first_search", "let hi = 4e-11"}}},
        {"bound.sp",
         {{"key", "bound"},
          {"load", "2e-15"},
          {"reference_x", "2.4e-09"},
          {"reference", "let ok1 = 1\nlet delay = 3e-10"},
          {"pushout", "1.1"},
          {"low", "4.7e-11"},
          {"high", "5.3e-11"},
          {"low_is_ramp", "0"},
          {"trial", "let ok1 = x gt 4e-11\nlet ok2 = x gt 5e-11"}}},
        {"duty.sp",
         {{"key", "duty/active"},
          {"level", "0.9"},
          {"nets", "clk xcell.a_27_47"},
          {"saves", "v(clk) v(xcell.a_27_47)"},
          {"sources", "alter @vin_clk[pwl] = [ 0 0 2e-09 0 2.05e-09 1.8 ]"},
          {"start", "1.6e-08"},
          {"step", "1.7e-11"},
          {"stop", "8.16e-07"},
          {"values", "d0=$&d0 d1=$&d1"}}},
        {"pulse.sp",
         {{"key", "pulse"},
          {"load", "2e-15"},
          {"reference_x", "3e-09"},
          {"reference", "let ok1 = 1\nlet delay = 3e-10"},
          {"pushout", "1.1"},
          {"ramp_width", "1.666666667e-11"},
          {"ramp", "let ok1 = 0\nlet ok2 = 0"},
          {"second_lo", "1.666666667e-11"},
          {"second_hi", "3e-09"},
          {"second_known", "0"},
          {"solve_second", "1"},
          {"second_search", "let hi = 2e-10"},
          {"solve_first", "1"},
          {"first_lo", "1.666666667e-11"},
          {"first_warm", "0"},
          {"first_centre", "0"},
          {"second_warm", "0"},
          {"second_centre", "0"},
          {"reach", "1.6e-11"},
          {"lowest", "1.666666667e-11"},
          {"least_pass1", "1"},
          {"most_fail1", "-1"},
          {"least_pass2", "1"},
          {"most_fail2", "-1"},
          {"first_search", "let hi = 1.9e-10"}}},
    };
    return all;
}

std::string read_deck(const std::string& name) { return spice::read_template(root / "decks" / name); }

Plan kit_plan() {
    Plan plan;
    plan.cell_template = root / "cells/sky130_fd_sc_hd__dfrtp_1.toml";
    plan.netlist = root / "tests/fixtures/sky130_fd_sc_hd__dfrtp_1.kit.spice";
    plan.models = models();
    plan.decks = root / "decks";
    plan.style = "plain";
    plan.corner = {"tt", "tt", 1.8, 25};
    return plan;
}

struct ByHand {
    int status = 0;
    std::string output;
    std::string result;
};

// Writes the head and one point as a deck of its own in a scratch folder, runs ngspice on it as
// a library engineer would, and keeps the point's result line.
ByHand run_by_hand(const std::string& name, const Plan& plan, const CellTemplate& cell, const spice::Point& point) {
    const fs::path folder = scratch(name);
    fs::copy_file(pdk_root() / "sky130A/libs.tech/combined/spinit", folder / ".spiceinit");
    std::ofstream(folder / "deck.sp") << cell_deck(plan, cell).head << ".control\nset num_threads=1\n"
                                      << point.control << ".endc\n.end\n";
    const std::string command = "cd '" + folder.string() + "' && OMP_NUM_THREADS=1 ngspice -b deck.sp 2>&1";
    ByHand run;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw std::runtime_error("cannot run ngspice");
    std::array<char, 2048> buffer;
    while (fgets(buffer.data(), buffer.size(), pipe)) {
        const std::string line = buffer.data();
        run.output += line;
        if (line.rfind("ebb " + point.key + " ", 0) == 0)
            run.result = line;
    }
    run.status = pclose(pipe);
    return run;
}


// Three midpoint checks of setup_rising fall_constraint, D falling, of the extracted dfrtp_1 at
// tt, each warm from the values on either side, as the characteriser writes them.
struct SetupChecks {
    Plan plan = kit_plan();
    CellTemplate cell;
    Conditions conditions;
    std::vector<spice::Point> points;

    SetupChecks() {
        plan.netlist = root / "tests/fixtures/sky130_fd_sc_hd__dfrtp_1.extracted.spice";
        plan.style = "extracted";
        plan.corner = {"tt_025C_1v80", "tt", 1.8, 25};
        cell = read_cell_template(plan.cell_template);
        // the committed session holds setup of a falling D with its steps, as it was first written
        cell.constraints.at(0).cases.at(1).settled = false;
        const double clock_to_output = 0.575e-9;
        conditions = plan.conditions;
        conditions.gap = std::max(conditions.gap, clock_to_output);
        conditions.settle = 2 * clock_to_output;

        const Constraint& setup = cell.constraints.at(0);
        for (const auto& [related, constrained, guess] : {std::tuple{0.5e-9, 0.875e-9, 360.965e-12},
                                                          {0.5e-9, 1.125e-9, 441.386e-12},
                                                          {0.625e-9, 1.0e-9, 388.930e-12}}) {
            ConstraintPoint point;
            point.key = fmt::format("constraint/D/setup_rising/fall_constraint/check/{:g}/{:g}", related / 1e-9,
                                    constrained / 1e-9);
            point.constraint = &setup;
            point.entry = &setup.cases.at(1);
            point.related_slew = related;
            point.constrained_slew = constrained;
            point.solve = Solve::second;
            point.second_guess = guess;
            size_bracket(point, clock_to_output);
            points.push_back(constraint_point(point, conditions, plan.limits, plan.constraint_load, plan.decks));
        }
    }

    spice::Deck deck() const { return cell_deck(plan, cell); }
};

std::string setup_checks_session() {
    const SetupChecks checks;
    std::string text = spice::session_text(checks.deck(), checks.points);
    for (const auto& [path, name] :
         {std::pair{checks.plan.models.string(), "{{models}}"}, {checks.plan.netlist.string(), "{{netlist}}"}}) {
        const std::size_t at = text.find(path);
        if (at == std::string::npos)
            throw std::runtime_error("the session names no " + path);
        text.replace(at, path.size(), name);
    }
    return text;
}

// Runs a whole deck with ngspice in batch mode in a folder of its own that holds the kit's spinit,
// as a library engineer would, and returns what ngspice printed.
std::string run_deck_by_hand(const fs::path& folder, const std::string& text) {
    fs::create_directories(folder);
    fs::copy_file(pdk_root() / "sky130A/libs.tech/combined/spinit", folder / ".spiceinit",
                  fs::copy_options::overwrite_existing);
    std::ofstream(folder / "deck.sp") << text;
    const std::string command = "cd '" + folder.string() + "' && OMP_NUM_THREADS=1 ngspice -b deck.sp 2>&1";
    std::string output;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw std::runtime_error("cannot run ngspice");
    std::array<char, 2048> buffer;
    while (fgets(buffer.data(), buffer.size(), pipe))
        output += buffer.data();
    if (pclose(pipe) != 0)
        throw std::runtime_error("ngspice failed on the deck in " + folder.string() + ":\n" + output);
    return output;
}

const fs::path setup_checks_case = root / "tests/cases/setup_checks_session.sp";
const std::string generated_line = "* written by the test DeckCase.SetupChecksAreTheSessionTheCodeWrites of "
                                   "tests/deck_test.cpp, run with EBBAGE_WRITE_CASES=1\n";

std::string without_generated_line(std::string text) {
    const std::size_t at = text.find(generated_line);
    if (at != std::string::npos)
        text.erase(at, generated_line.size());
    return text;
}
}

TEST(DeckTemplate, FillsFromItsOwnPlaceholders) {
    for (const auto& [name, values] : templates()) {
        std::string text;
        ASSERT_NO_THROW(text = spice::render(read_deck(name), values)) << name;
        EXPECT_EQ(text.find("{{"), std::string::npos) << name;
        EXPECT_EQ(text.find("}}"), std::string::npos) << name;
    }
}

TEST(DeckTemplate, MissingValueIsNamed) {
    for (const auto& [name, values] : templates()) {
        const std::string text = read_deck(name);
        for (const auto& [placeholder, value] : values) {
            SCOPED_TRACE(name + " without " + placeholder);
            Values short_of = values;
            short_of.erase(placeholder);
            expect_error([&] { spice::render(text, short_of); }, {"{{" + placeholder + "}}"});
        }
    }
}

TEST(DeckTemplate, SurplusValueIsNamed) {
    for (const auto& [name, values] : templates()) {
        SCOPED_TRACE(name);
        Values surplus = values;
        surplus["corner"] = "tt_025C_1v80";
        expect_error([&] { spice::render(read_deck(name), surplus); }, {"{{corner}}"});
    }
}

TEST(DeckTemplate, MissingTemplateNamesItsPath) {
    const fs::path empty = scratch("empty");
    CellTemplate cell = read_cell_template(root / "cells/sky130_fd_sc_hd__dfrtp_1.toml");
    Conditions conditions;

    const Arc& arc = cell.arcs.at(0);
    DelayPoint delay{"delay", &arc, &arc.cases.at(0), 0.1e-9, 10e-15};
    expect_error([&] { delay_point(delay, conditions, empty); }, {(empty / "delay.sp").string()});

    CapacitancePoint capacitance{"capacitance", &cell.capacitance.at(0), 0.1e-9};
    expect_error([&] { capacitance_point(capacitance, conditions, empty); }, {(empty / "capacitance.sp").string()});

    // the check stops before it runs any sweep
    device::CheckPlan plan;
    plan.transistors = {{"sky130_fd_pr__nfet_01v8", 0.42}};
    plan.models = models();
    plan.output = empty / "devices";
    plan.decks = empty;
    spice::RunOptions options;
    options.run_root = empty / "runs";
    expect_error([&] { device::run_check(plan, options); }, {(empty / "device.sp").string()});
    EXPECT_FALSE(fs::exists(options.run_root));
}

TEST(DelayDeck, RunsByHandAndPrintsItsResult) {
    Plan plan = kit_plan();
    CellTemplate cell = read_cell_template(plan.cell_template);
    const Arc& arc = cell.arcs.at(0);
    DelayPoint point{"delay/CLK/Q/0", &arc, &arc.cases.at(0), 0.1e-9, 10e-15};
    ByHand run = run_by_hand("delay_by_hand", plan, cell, delay_point(point, plan.conditions, plan.decks));
    ASSERT_EQ(run.status, 0) << run.output;
    EXPECT_EQ(run.output.find("rror"), std::string::npos) << run.output;

    static const std::regex pass(R"(^ebb (\S+) kind=result status=pass delay=(\S+) slew=(\S+)\s*$)");
    std::smatch match;
    ASSERT_TRUE(std::regex_match(run.result, match, pass)) << run.output;
    EXPECT_EQ(match[1], point.key);
    const double delay = std::stod(match[2]);
    const double slew = std::stod(match[3]);
    EXPECT_GT(delay, 50e-12);
    EXPECT_LT(delay, 2e-9);
    EXPECT_GT(slew, 5e-12);
    EXPECT_LT(slew, 2e-9);
}

TEST(BoundDeck, RunsByHandAndPrintsItsResult) {
    Plan plan = kit_plan();
    CellTemplate cell = read_cell_template(plan.cell_template);
    ConstraintPoint point;
    point.key = "constraint/D/setup_rising/rise_constraint/bound/0.1/0.1";
    point.constraint = &cell.constraints.at(0);
    point.entry = &cell.constraints.at(0).cases.at(0);
    point.related_slew = point.constrained_slew = 0.1e-9;
    size_bracket(point, 0.4e-9);
    Conditions conditions = plan.conditions;
    conditions.gap = conditions.settle = 0.4e-9;
    // far from any value that setup can take, so that both trials pass
    ByHand run = run_by_hand("bound_by_hand", plan, cell,
                             bound_point(point, conditions, plan.limits, 2e-15, plan.decks, 1e-9, 3e-12));
    ASSERT_EQ(run.status, 0) << run.output;
    spice::PointResult read = spice::parse_session(run.output, {point.key}, 0).front();
    ASSERT_TRUE(read.ok) << read.error;
    ASSERT_TRUE(read.pass) << run.result;
    EXPECT_EQ(read.transients, 3);
    BoundOutcome outcome = read_bound(point, read, 1e-9, 3e-12);
    EXPECT_TRUE(outcome.low_passes);
    EXPECT_TRUE(outcome.high_passes);
    EXPECT_FALSE(bound_holds({outcome}));
    EXPECT_GT(outcome.reference_delay, 100e-12);
    EXPECT_NEAR(outcome.seen.least_pass2, 997e-12, 1e-18);
}

TEST(ConstraintDeck, RunsByHandAndPrintsItsResult) {
    Plan plan = kit_plan();
    CellTemplate cell = read_cell_template(plan.cell_template);
    ConstraintPoint point;
    point.key = "constraint/D/setup_rising/rise_constraint/0.1/0.1";
    point.constraint = &cell.constraints.at(0);
    point.entry = &cell.constraints.at(0).cases.at(0);
    point.related_slew = point.constrained_slew = 0.1e-9;
    size_bracket(point, 0.4e-9);
    Conditions conditions = plan.conditions;
    conditions.gap = conditions.settle = 0.4e-9;
    ByHand run = run_by_hand("constraint_by_hand", plan, cell,
                             constraint_point(point, conditions, plan.limits, 2e-15, plan.decks));
    ASSERT_EQ(run.status, 0) << run.output;
    EXPECT_EQ(run.output.find("Timestep too small"), std::string::npos) << run.output;
    EXPECT_EQ(run.output.find("aborted"), std::string::npos) << run.output;

    // the runner's reader takes the line as ngspice printed it
    spice::PointResult read = spice::parse_session(run.output, {point.key}, 0).front();
    ASSERT_TRUE(read.ok) << read.error;
    ASSERT_TRUE(read.pass) << run.result;
    ConstraintValue value = read_constraint(point, read, plan.limits);
    EXPECT_GE(value.second, value.pass_fail);
    EXPECT_LE(value.second_bracket, 0.05e-12);
    EXPECT_LE(value.pass_fail_bracket, 0.5e-12);
    EXPECT_GT(value.reference_delay, 100e-12);
    EXPECT_GT(value.second, -500e-12);
    EXPECT_LT(value.second, 500e-12);
}

TEST(DeckCase, SetupChecksAreTheSessionTheCodeWrites) {
    std::string written = setup_checks_session();
    if (const char* write = std::getenv("EBBAGE_WRITE_CASES"); write && std::string(write) == "1") {
        written.insert(written.find('\n') + 1, generated_line);
        std::ofstream(setup_checks_case, std::ios::binary | std::ios::trunc) << written;
    }
    EXPECT_EQ(without_generated_line(spice::read_template(setup_checks_case)), without_generated_line(written))
        << "the deck templates changed; write the case again with EBBAGE_WRITE_CASES=1";
}

TEST(DeckCase, SetupChecksTryNoOffsetTwiceAndAtMostEightTrialsASearch) {
    const std::string output = run_deck_by_hand(
        scratch("setup_checks"),
        spice::render(spice::read_template(setup_checks_case),
                      {{"models", models().string()},
                       {"netlist", (root / "tests/fixtures/sky130_fd_sc_hd__dfrtp_1.extracted.spice").string()}}));

    const std::vector<std::string> keys{"constraint/D/setup_rising/fall_constraint/check/0.5/0.875",
                                        "constraint/D/setup_rising/fall_constraint/check/0.5/1.125",
                                        "constraint/D/setup_rising/fall_constraint/check/0.625/1"};
    const auto results = spice::parse_session(output, keys, 0);
    for (const auto& result : results) {
        SCOPED_TRACE(result.key);
        ASSERT_TRUE(result.ok) << result.error;
        EXPECT_TRUE(result.pass);
        std::set<double> offsets;
        int searched = 0;
        for (const auto& trial : result.trials) {
            if (trial.kind != "trial")
                continue;
            ++searched;
            EXPECT_TRUE(offsets.insert(trial.values.at("x")).second) << "offset tried twice: " << trial.values.at("x");
        }
        EXPECT_GE(searched, 2);
        EXPECT_LE(searched, 8);
    }
}

// The kept instance against a fresh ngspice in batch mode, as each session ran before, on the
// three setup checks, a delay point and a capacitance point of the extracted dfrtp_1.
TEST(DeckCase, KeptInstanceGivesTheResultsOfAWholeDeckByHand) {
    SetupChecks checks;
    const Arc& arc = checks.cell.arcs.at(0);
    DelayPoint delay{"delay/CLK/Q/1/0.5/0.01", &arc, &arc.cases.at(1), 0.5e-9, 10e-15};
    checks.points.push_back(delay_point(delay, checks.conditions, checks.plan.decks));
    CapacitancePoint capacitance{"capacitance/D", &checks.cell.capacitance.at(1), 0.1e-9};
    checks.points.push_back(capacitance_point(capacitance, checks.conditions, checks.plan.decks));

    const fs::path folder = scratch("kept_instance");
    spice::RunOptions options;
    options.run_root = folder / "runs";
    options.spiceinit = pdk_root() / "sky130A/libs.tech/combined/spinit";
    options.use_cache = false;
    options.points_per_session = 2;
    spice::Runner runner(options);
    const auto kept = runner.run(checks.deck(), checks.points);
    EXPECT_EQ(runner.stats().loads, 1);
    EXPECT_EQ(runner.stats().sessions, 3);

    const std::string output = run_deck_by_hand(folder / "whole", spice::session_text(checks.deck(), checks.points));
    std::vector<std::string> keys;
    for (const auto& point : checks.points)
        keys.push_back(point.key);
    const auto by_hand = spice::parse_session(output, keys, 0);

    for (std::size_t i = 0; i < keys.size(); ++i) {
        SCOPED_TRACE(keys[i]);
        ASSERT_TRUE(kept[i].ok) << kept[i].error;
        ASSERT_TRUE(by_hand[i].ok) << by_hand[i].error;
        EXPECT_TRUE(kept[i].pass);
        EXPECT_EQ(kept[i].values, by_hand[i].values);
        ASSERT_EQ(kept[i].trials.size(), by_hand[i].trials.size());
        for (std::size_t t = 0; t < kept[i].trials.size(); ++t)
            EXPECT_EQ(kept[i].trials[t].values, by_hand[i].trials[t].values) << "trial " << t;
    }
}

// A kept instance carries the load that its last point set, so a capacitance point after a delay
// point at a large load must set its own.
TEST(DeckCase, CapacitanceAfterALoadedDelayPointIsThatOfAFreshInstance) {
    SetupChecks checks;
    const Arc& arc = checks.cell.arcs.at(0);
    DelayPoint delay{"delay/CLK/Q/1/0.5/0.175", &arc, &arc.cases.at(1), 0.5e-9, 0.175e-12};
    CapacitancePoint capacitance{"capacitance/RESET_B", &checks.cell.capacitance.at(2), 0.1e-9, 2e-15};
    const spice::Point cap = capacitance_point(capacitance, checks.conditions, checks.plan.decks);

    const fs::path folder = scratch("capacitance_after_delay");
    spice::RunOptions options;
    options.spiceinit = pdk_root() / "sky130A/libs.tech/combined/spinit";
    options.use_cache = false;
    options.points_per_session = 1;
    options.run_root = folder / "kept";
    spice::Runner kept(options);
    const auto after = kept.run(checks.deck(), {delay_point(delay, checks.conditions, checks.plan.decks), cap});
    ASSERT_EQ(kept.stats().loads, 1);
    options.run_root = folder / "fresh";
    const auto fresh = spice::Runner(options).run(checks.deck(), {cap});
    ASSERT_TRUE(after[1].ok && fresh[0].ok) << after[1].error << fresh[0].error;
    EXPECT_EQ(after[1].values, fresh[0].values);
}
