#include "measure/capacitance.h"
#include "measure/characterise.h"
#include "measure/constraint.h"
#include "measure/delay.h"
#include "measure/history.h"
#include "netlist/degrade.h"
#include "netlist/netlist.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "support.h"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include <array>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>

#include <unistd.h>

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

fs::path models() { return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"; }

fs::path scratch(const std::string& name) {
    fs::path folder = fs::temp_directory_path() / ("ebbage_measure_" + std::to_string(::getpid()) + "_" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

struct Bench {
    CellTemplate cell = read_cell_template(root / "cells/sky130_fd_sc_hd__dfrtp_1.toml");
    Plan plan;
    Conditions conditions;
    SearchLimits limits;

    explicit Bench(const std::string& corner = "tt", double vdd = 1.8, double temperature = 25) {
        plan.cell_template = root / "cells/sky130_fd_sc_hd__dfrtp_1.toml";
        plan.netlist = root / "tests/fixtures/sky130_fd_sc_hd__dfrtp_1.kit.spice";
        plan.kit_netlist = plan.netlist;
        plan.models = models();
        plan.decks = root / "decks";
        plan.style = "plain";
        plan.corner = {corner, corner, vdd, temperature};
        conditions.vdd = vdd;
        conditions.storage = settle_cases(cell, netlist::read_subckt(plan.kit_netlist, cell.name),
                                          netlist::read_subckt(plan.netlist, cell.name));
    }

    std::vector<spice::PointResult> run(const std::string& name, const std::vector<spice::Point>& points) {
        spice::RunOptions options;
        options.run_root = scratch(name);
        options.cache_dir = options.run_root / "cache";
        options.spiceinit = pdk_root() / "sky130A/libs.tech/combined/spinit";
        options.jobs = 2;
        options.transients_per_load = 1;
        spice::Runner runner(options);
        return runner.run(cell_deck(plan, cell, conditions.storage), points);
    }

    // Recovery and removal with RESET_B low from the operating point, as the hand-written decks run
    // them, where the template measures them after a recent reset.
    void from_operating_point(int constraint) {
        ConstraintCase& entry = cell.constraints.at(constraint).cases.at(0);
        entry.stimulus.start = {{"CLK", 0}, {"D", 1}, {"RESET_B", 0}};
        const Step release{"RESET_B", Edge::rise, false, true}, clock{"CLK", Edge::rise, true, false};
        entry.stimulus.steps = cell.constraints.at(constraint).timing_type == "recovery_rising"
                                   ? std::vector<Step>{release, clock}
                                   : std::vector<Step>{clock, release};
        entry.quiet = 0.0;
    }

    // the extracted fixture, with the stored state of each settled case picked at the operating point
    void settle_on_extraction() {
        plan.netlist = root / "tests/fixtures/sky130_fd_sc_hd__dfrtp_1.extracted.spice";
        plan.style = "extracted";
        cell = read_cell_template(plan.cell_template);
        conditions.storage = settle_cases(cell, netlist::read_subckt(plan.kit_netlist, cell.name),
                                          netlist::read_subckt(plan.netlist, cell.name));
    }

    ConstraintPoint point(int constraint, int entry, double related, double constrained, double clock_to_output) {
        ConstraintPoint point;
        point.key = fmt::format("c{}e{}", constraint, entry);
        point.constraint = &cell.constraints.at(constraint);
        point.entry = &cell.constraints.at(constraint).cases.at(entry);
        point.related_slew = related;
        point.constrained_slew = constrained;
        size_bracket(point, clock_to_output);
        return point;
    }
};

// Runs a hand-written deck and returns each "name = value" that ngspice printed.
std::map<std::string, double> run_direct(const std::string& deck, const std::map<std::string, std::string>& values,
                                         const std::string& name) {
    fs::path folder = scratch(name);
    fs::copy_file(pdk_root() / "sky130A/libs.tech/combined/spinit", folder / ".spiceinit");
    std::map<std::string, std::string> all = values;
    all["models"] = models().string();
    all.emplace("netlist", (root / "tests/fixtures/sky130_fd_sc_hd__dfrtp_1.kit.spice").string());
    std::ofstream(folder / "direct.sp") << spice::render(spice::read_template(root / "tests/cases" / deck), all);
    std::string command = "cd '" + folder.string() + "' && OMP_NUM_THREADS=1 ngspice -b direct.sp 2>&1";
    std::map<std::string, double> out;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw std::runtime_error("cannot run ngspice");
    std::array<char, 512> buffer;
    static const std::regex line(R"(^\s*(\w+)\s*=\s*([-+0-9.eE]+))");
    while (fgets(buffer.data(), buffer.size(), pipe)) {
        std::cmatch match;
        if (std::regex_search(buffer.data(), match, line))
            out[match[1]] = std::stod(match[2]);
    }
    if (pclose(pipe) != 0)
        throw std::runtime_error("ngspice failed on " + deck);
    return out;
}

std::string ns(double seconds) { return fmt::format("{:.6f}n", seconds * 1e9); }

// a time on the 1 fs grid of the input breakpoints, as a number that an alter vector takes
std::string femtoseconds(double seconds) { return fmt::format("{:.9g}", on_femtoseconds(seconds)); }

// One transient of a hand-written deck that prints NAME_delay, NAME_reached, NAME_dip and
// NAME_final, judged as the trial decks judge a rising Q.
struct DirectTrial {
    double delay = -1;
    double reached = -1;
    double dip = -1;
    double final = -1;

    bool pass_fail() const { return delay > 0 && reached > 0 && dip >= 0.9 && final >= 1.62; }
    bool second(double reference) const { return pass_fail() && delay <= 1.1 * reference; }
};

DirectTrial direct_trial(const std::map<std::string, double>& out, const std::string& name) {
    DirectTrial trial;
    for (auto [field, value] : {std::pair{"_delay", &trial.delay}, std::pair{"_reached", &trial.reached},
                                std::pair{"_dip", &trial.dip}, std::pair{"_final", &trial.final}}) {
        auto found = out.find(name + field);
        if (found == out.end())
            throw std::runtime_error("the direct deck printed no " + name + field);
        *value = found->second;
    }
    return trial;
}

// the reference, the trial at the searched value and the trial 2 ps short of it, against the product
void expect_holds_at_the_value(const std::string& name, const ConstraintValue& value,
                               const std::map<std::string, double>& out) {
    const DirectTrial reference = direct_trial(out, "reference");
    const DirectTrial at_value = direct_trial(out, "value");
    const DirectTrial short_of = direct_trial(out, "short");
    std::cout << fmt::format("{}: value {:.3f} ps (pass-fail {:.3f} ps, second {:.3f} ps), reference {:.4f} ps "
                             "against {:.4f} ps, limit {:.4f} ps, delay {:.4f} ps at the value and {:.4f} ps 2 ps "
                             "short\n",
                             name, value.value / 1e-12, value.pass_fail / 1e-12, value.second / 1e-12,
                             reference.delay / 1e-12, value.reference_delay / 1e-12, 1.1 * reference.delay / 1e-12,
                             at_value.delay / 1e-12, short_of.delay / 1e-12);
    EXPECT_TRUE(reference.pass_fail());
    EXPECT_NEAR(reference.delay, value.reference_delay, 0.01e-12);
    EXPECT_TRUE(at_value.second(reference.delay))
        << "delay " << at_value.delay << " against the limit " << 1.1 * reference.delay;
    EXPECT_FALSE(short_of.second(reference.delay))
        << "delay " << short_of.delay << " against the limit " << 1.1 * reference.delay;
}

}

TEST(Measure, PushOutAgreesWithADirectRun) {
    Bench bench;
    ConstraintPoint point = bench.point(0, 0, 0.5e-9, 0.5e-9, 0.4e-9);
    auto results = bench.run("pushout", {constraint_point(point, bench.conditions, bench.limits, 2e-15, root / "decks")});
    ConstraintValue value = read_constraint(point, results.at(0), bench.limits);
    EXPECT_FALSE(value.ramp_limited);
    EXPECT_GE(value.second, value.pass_fail);

    // the direct deck steps as the search does, 5 ps, so that the two differ only in their text
    const double clock = 3e-9, ramp = ramp_of(0.5e-9);
    auto trial = [&](double offset, const std::string& name) {
        double data = clock - offset;
        return run_direct("direct_setup.sp",
                          {{"clock_start", ns(clock - ramp / 2)}, {"clock_end", ns(clock + ramp / 2)},
                           {"data_start", ns(data - ramp / 2)}, {"data_end", ns(data + ramp / 2)},
                           {"stop", ns(clock + 2e-9)}, {"final", ns(clock + 1.9e-9)}, {"step", "5p"}},
                          name);
    };
    auto reference = trial(2e-9, "pushout_reference");
    auto at_value = trial(value.second, "pushout_value");
    ASSERT_TRUE(reference.count("delay") && at_value.count("delay"));
    EXPECT_NEAR(reference.at("delay"), value.reference_delay, 1e-12);
    EXPECT_NEAR(at_value.at("delay"), 1.10 * reference.at("delay"), 0.2e-12)
        << "reference " << reference.at("delay") << " at the value " << at_value.at("delay");
    EXPECT_LE(value.second_bracket, 0.05e-12);

    auto below = trial(value.pass_fail - 2e-12, "pushout_below");
    EXPECT_LT(below.at("final"), 0.9);
}

// Recovery of RESET_B in its case "clock pulsed in reset", at slews of 0.1 ns on CLK and RESET_B on
// the extracted cell, where the history study found that clock to move the value, against a deck
// written by hand with the same history: CLK rises, RESET_B falls, and CLK falls, rises and falls
// again before the release and the measured clock edge. The gap and settling time are those of a
// clock-to-output delay of 0.575 ns, as in RecoveryAfterAClockInResetNeedsTheLargerValue. The
// direct deck places each edge where the search's layout does and steps as the search does, 5 ps,
// so that the two differ only in their text.
TEST(Measure, RecoveryAgreesWithADirectRunAtItsValue) {
    Bench bench;
    bench.settle_on_extraction();
    ASSERT_EQ(bench.cell.constraints.at(2).cases.at(0).side, "clock pulsed in reset");
    bench.conditions.gap = 0.575e-9;
    bench.conditions.settle = 2 * 0.575e-9;
    ConstraintPoint point = bench.point(2, 0, 0.1e-9, 0.1e-9, 0.575e-9);
    auto results =
        bench.run("recovery", {constraint_point(point, bench.conditions, bench.limits, 2e-15, root / "decks")});
    ConstraintValue value = read_constraint(point, results.at(0), bench.limits);
    EXPECT_FALSE(value.ramp_limited);

    // Edges from a lead of 20 ps, gaps of 0.575 ns and ramps of 16.667 ps and 166.667 ps. x is the
    // release before the clock edge. The layout leaves no room around the clock edge, so a release
    // before it moves the clock edge and the window's end later by x, and one after it moves the
    // window's end by -x.
    const double clock_start = 2978.333e-12, clock_end = 3145e-12, half_ramp = 83.333e-12;
    const double centre = 3061.667e-12, stop = 4295e-12;
    std::map<std::string, std::string> values;
    auto place = [&](const std::string& name, double x) {
        x = on_femtoseconds(x);
        const double before = std::max(0.0, x), after = std::max(0.0, -x);
        const double end = std::ceil((stop + before + after) * 1e12) / 1e12;
        values[name + "_clock"] = fmt::format("{} 0 {} 1.8", femtoseconds(clock_start + before),
                                              femtoseconds(clock_end + before));
        values[name + "_release"] =
            fmt::format("{} 0 {} 1.8 {:.12g} 1.8", femtoseconds(centre + before - x - half_ramp),
                        femtoseconds(centre + before - x + half_ramp), end - 2.5e-12);
        values[name + "_stop"] = fmt::format("{:.12g}", end);
        values[name + "_end"] = fmt::format("{:.12g}", end - 5e-12);
        values[name + "_td"] = fmt::format("{:.12g}", 2978.333333e-12 + before);
    };
    place("reference", point.pass_end);
    place("value", value.value);
    place("short", value.value - 2e-12);
    values["netlist"] = bench.plan.netlist.string();
    expect_holds_at_the_value("recovery", value, run_direct("direct_recovery.sp", values, "recovery_direct"));
}

// The high and the low pulse width of CLK at a slew of 0.01 ns, where neither is as narrow as its
// ramps, against decks written by hand that place and step each edge as the search does. For the
// high pulse RESET_B rises and CLK rises 0.2 ns later, and the delay runs from that rising edge.
// For the low pulse CLK starts high, RESET_B and D rise 0.2 ns apart, CLK falls 0.2 ns later, and
// the delay runs from the rising edge that ends the pulse.
TEST(Measure, ClockPulseWidthAgreesWithADirectRunAtItsValue) {
    Bench bench;
    const std::vector<ConstraintPoint> points{bench.point(4, 0, 0.01e-9, 0.01e-9, 0.4e-9),
                                              bench.point(4, 1, 0.01e-9, 0.01e-9, 0.4e-9)};
    std::vector<spice::Point> decks;
    for (const auto& point : points)
        decks.push_back(constraint_point(point, bench.conditions, bench.limits, 2e-15, root / "decks"));
    auto results = bench.run("clock_pulse", decks);
    const double half_ramp = 8.333e-12;
    for (int entry : {0, 1}) {
        const bool high = entry == 0;
        SCOPED_TRACE(high ? "high pulse" : "low pulse");
        const ConstraintPoint& point = points[entry];
        const std::string name = high ? "clock_high" : "clock_low";
        ConstraintValue value = read_constraint(point, results.at(entry), bench.limits);
        EXPECT_FALSE(value.ramp_limited);

        // Edges from a lead of 20 ps, gaps of 0.2 ns and ramps of 16.667 ps. x is the width,
        // midpoint to midpoint, and the window ends that much later.
        const double centre = high ? 245e-12 : 461.667e-12, stop = high ? 1253.333333e-12 : 1470e-12;
        std::map<std::string, std::string> values;
        auto place = [&](const std::string& trial, double x) {
            x = on_femtoseconds(x);
            const double end = std::ceil((stop + x) * 1e12) / 1e12;
            const double start = on_femtoseconds(centre + x - half_ramp);
            values[trial + (high ? "_fall" : "_rise")] =
                fmt::format(high ? "{} 1.8 {} 0 {:.12g} 0" : "{} 0 {} 1.8 {:.12g} 1.8", femtoseconds(start),
                            femtoseconds(centre + x + half_ramp), end - 2.5e-12);
            values[trial + "_stop"] = fmt::format("{:.12g}", end);
            values[trial + "_end"] = fmt::format("{:.12g}", end - 5e-12);
            if (!high)
                values[trial + "_td"] = fmt::format("{:.12g}", start - 1e-12);
        };
        place("reference", point.pass_end);
        place("value", value.value);
        place("short", value.value - 2e-12);
        const std::string deck = high ? "direct_clock_high_pulse.sp" : "direct_clock_low_pulse.sp";
        expect_holds_at_the_value(name, value, run_direct(deck, values, name + "_direct"));
    }
}

// Recovery at the centre of the kit's cell of slews 0.01 to 0.5 ns and 0.5 to 1.5 ns, searched by
// a deck written by hand. A bound test holds 2.5 ps from that value and fails 3.5 ps from it, so a
// bound with its sign turned round would find the two trials out of order.
TEST(Measure, CentreBoundTestAgreesWithADirectSearch) {
    const double clock = 4e-9, related = 0.255e-9, constrained = 1.0e-9;
    auto direct = run_direct("direct_recovery_search.sp",
                             {{"clock_start", ns(clock - ramp_of(related) / 2)},
                              {"clock_end", ns(clock + ramp_of(related) / 2)},
                              {"clock", fmt::format("{:g}", clock)},
                              {"reset_ramp", fmt::format("{:.12g}", ramp_of(constrained))},
                              {"far", "1.5e-9"},
                              {"fail_end", "-1e-9"},
                              {"stop", "8n"},
                              {"final", "7.9n"},
                              {"step", "5p"}},
                             "recovery_search");
    ASSERT_TRUE(direct.count("value") && direct.count("reference"));
    const double value = direct.at("value") * 1e-12;

    Bench bench;
    bench.from_operating_point(2);
    ConstraintPoint point = bench.point(2, 0, related, constrained, 0.4e-9);
    point.key = "recovery/bound";
    const double inside = value - 2.5e-12, past = value - 3.5e-12;
    ConstraintPoint beyond = point;
    beyond.key = "recovery/beyond";
    auto results = bench.run("centre_bound",
                             {bound_point(point, bench.conditions, bench.limits, 2e-15, root / "decks", inside, 3e-12),
                              bound_point(beyond, bench.conditions, bench.limits, 2e-15, root / "decks", past, 3e-12)});
    BoundOutcome held = read_bound(point, results.at(0), inside, 3e-12);
    EXPECT_NEAR(held.reference_delay, direct.at("reference") * 1e-12, 0.5e-12);
    EXPECT_FALSE(held.low_passes);
    EXPECT_TRUE(held.high_passes);
    EXPECT_TRUE(bound_holds({held}));
    BoundOutcome missed = read_bound(beyond, results.at(1), past, 3e-12);
    EXPECT_FALSE(missed.high_passes);
    EXPECT_FALSE(bound_holds({missed}));
}

// Each edge time is rounded to the 1 fs grid on its own, so a pulse just wider than its ramps can
// still put the end of one ramp on the start of the next, which ngspice warns of and the runner
// refuses. The narrowest pulse must stay clear of that at every slew.
TEST(Measure, NarrowestPulseRunsWithoutAWarningAtManySlews) {
    Bench bench;
    std::vector<ConstraintPoint> points;
    std::vector<spice::Point> decks;
    for (int k = 0; k < 16; ++k) {
        const double slew = (0.01 + 0.0937 * k + 0.000123 * k * k) * 1e-9;
        for (int entry : {0, 1}) {
            ConstraintPoint point = bench.point(4, entry, slew, slew, 0.4e-9);
            point.key = fmt::format("narrowest/{}/{}", entry, k);
            decks.push_back(offset_point(point, bench.conditions, bench.limits, 2e-15, root / "decks", point.fail_end));
        }
    }
    for (const auto& result : bench.run("narrowest", decks))
        EXPECT_TRUE(result.ok) << result.key << ": " << result.error;
}

// The low pulse of RESET_B with CLK and D high, searched from the operating point with the stored
// state picked by the deck head's switches, against a deck written by hand with .nodeset.
TEST(Measure, SettledResetPulseAgreesWithAHandWrittenDeck) {
    Bench bench;
    bench.settle_on_extraction();
    const ConstraintCase& settled = bench.cell.constraints.at(5).cases.at(0);
    EXPECT_EQ(settled.picks.size(), 4u);
    EXPECT_EQ(settled.stimulus.steps.size(), 2u);
    ConstraintPoint point = bench.point(5, 0, 0.1e-9, 0.1e-9, 0.4e-9);
    auto results =
        bench.run("settled_pulse", {constraint_point(point, bench.conditions, bench.limits, 2e-15, root / "decks")});
    ConstraintValue value = read_constraint(point, results.at(0), bench.limits);

    auto direct = run_direct("settled_reset_pulse_search.sp", {{"netlist", bench.plan.netlist.string()}},
                             "settled_direct");
    ASSERT_TRUE(direct.count("value") && direct.count("reference"));
    EXPECT_NEAR(value.value, direct.at("value") * 1e-12, 0.2e-12);
    EXPECT_NEAR(value.reference_delay, direct.at("reference") * 1e-12, 0.2e-12);
}

// The same point with its switches left open starts in the state that the operating point finds
// by itself, where the master holds a low, so its picked nets lie off their rails.
TEST(Measure, SettledCaseWithoutItsPickFailsTheOperatingPointCheck) {
    Bench bench;
    bench.settle_on_extraction();
    ConstraintPoint point = bench.point(5, 0, 0.1e-9, 0.1e-9, 0.4e-9);
    spice::Point deck = constraint_point(point, bench.conditions, bench.limits, 2e-15, root / "decks");
    const std::string closed = "[ 0 1 5e-12 0 ]";
    ASSERT_NE(deck.control.find(closed), std::string::npos);
    for (std::size_t at = deck.control.find(closed); at != std::string::npos; at = deck.control.find(closed))
        deck.control.replace(at, closed.size(), "[ 0 0 1 0 ]");
    auto results = bench.run("unpicked_pulse", {deck});
    ebbage::testing::expect_error([&] { read_constraint(point, results.at(0), bench.limits); },
                                  {point.key, "picked storage net lies off its rail"});
}

// With CLK high the slave is open and follows the master, so a pick of the two loops in opposite
// states is one that the switches hold and the cell does not. At 125 C and 1.62 V the picked nets
// sat within their bands at the operating point and left them before the first edge.
TEST(Measure, PickThatTheCellCannotHoldFailsBeforeTheFirstEdge) {
    for (auto [temperature, vdd] : {std::pair{25.0, 1.8}, std::pair{125.0, 1.62}}) {
        SCOPED_TRACE(temperature);
        Bench bench("tt", vdd, temperature);
        bench.settle_on_extraction();
        ConstraintCase& entry = bench.cell.constraints.at(5).cases.at(0);
        entry.picks = {{"a_543_47", 1}, {"a_761_289", 0}, {"a_1108_47", 1}, {"a_1283_21", 0}};
        ConstraintPoint point = bench.point(5, 0, 0.1e-9, 0.1e-9, 0.4e-9);
        auto results = bench.run(fmt::format("unheld_{:g}", temperature),
                                 {offset_point(point, bench.conditions, bench.limits, 2e-15, root / "decks", 0.5e-9)});
        ASSERT_TRUE(results.at(0).ok) << results.at(0).error;
        EXPECT_FALSE(results.at(0).pass);
        ebbage::testing::expect_error([&] { read_offset(point, results.at(0)); },
                                      {"picked storage net lies off its rail"});
    }
}

// Recovery after a clock pulsed while RESET_B was low, at slews of 0.1 ns on the extracted cell. The
// history study gave -214.58 ps for a reset 3 ns old from Q high, without a clock in it, and
// -200.10 ps for this one. A release at the older value pushes Q out past its limit, and one at
// the new value does not.
TEST(Measure, RecoveryAfterAClockInResetNeedsTheLargerValue) {
    Bench bench;
    bench.settle_on_extraction();
    ASSERT_EQ(bench.cell.constraints.at(2).cases.at(0).side, "clock pulsed in reset");
    ConstraintPoint point = bench.point(2, 0, 0.1e-9, 0.1e-9, 0.575e-9);
    bench.conditions.gap = 0.575e-9;
    bench.conditions.settle = 2 * 0.575e-9;
    ConstraintPoint older = point, newer = point;
    older.key = "recovery/older";
    newer.key = "recovery/newer";
    auto results =
        bench.run("clock_in_reset", {offset_point(older, bench.conditions, bench.limits, 2e-15, root / "decks", -214.58e-12),
                                     offset_point(newer, bench.conditions, bench.limits, 2e-15, root / "decks", -200.05e-12)});
    const OffsetTrial at_older = read_offset(older, results.at(0));
    const OffsetTrial at_newer = read_offset(newer, results.at(1));
    EXPECT_FALSE(at_older.second) << at_older.delay << " against " << at_older.reference_delay;
    EXPECT_TRUE(at_newer.second) << at_newer.delay << " against " << at_newer.reference_delay;
}

TEST(Measure, GlitchBoundAgreesWithADirectRun) {
    Bench bench;
    bench.from_operating_point(3);
    ConstraintPoint point = bench.point(3, 0, 0.5e-9, 0.5e-9, 0.4e-9);
    auto results = bench.run("glitch", {constraint_point(point, bench.conditions, bench.limits, 2e-15, root / "decks")});
    ConstraintValue value = read_constraint(point, results.at(0), bench.limits);
    EXPECT_FALSE(value.pushout);

    const double clock = 3e-9, ramp = ramp_of(0.5e-9);
    auto trial = [&](double offset, const std::string& name) {
        double reset = clock + offset;
        return run_direct("direct_removal.sp",
                          {{"clock_start", ns(clock - ramp / 2)}, {"clock_end", ns(clock + ramp / 2)},
                           {"reset_start", ns(reset - ramp / 2)}, {"reset_end", ns(reset + ramp / 2)},
                           {"stop", ns(clock + 3e-9)}},
                          name);
    };
    auto at_value = trial(value.value, "glitch_value");
    auto short_of = trial(value.value - 5e-12, "glitch_short");
    ASSERT_TRUE(at_value.count("peak") && short_of.count("peak"));
    EXPECT_LE(at_value.at("peak"), 0.05 * 1.8 + 0.005);
    EXPECT_GT(short_of.at("peak"), 0.05 * 1.8 - 0.005);
}

// With a sharp clock and a 2.5 ns data ramp, Q can switch on time and then leave its band while D
// is still moving, so push-out alone would pass where pass-fail fails.
TEST(Measure, HoldWithASlowDataRampPassesPassFailAtItsValue) {
    Bench bench;
    for (int entry : {0, 1}) {
        SCOPED_TRACE(entry == 0 ? "rise_constraint" : "fall_constraint");
        ConstraintPoint point = bench.point(1, entry, 0.01e-9, 1.5e-9, 0.4e-9);
        const std::string name = "hold" + std::to_string(entry);
        auto results = bench.run(name, {constraint_point(point, bench.conditions, bench.limits, 2e-15, root / "decks")});
        ConstraintValue value = read_constraint(point, results.at(0), bench.limits);
        EXPECT_FALSE(std::isnan(value.pass_fail));
        EXPECT_GE(value.value, value.pass_fail);
        EXPECT_DOUBLE_EQ(value.value, safer(value.pass_fail, value.second));

        auto direct = bench.run(name + "_at",
                                {offset_point(point, bench.conditions, bench.limits, 2e-15, root / "decks", value.value)});
        // a trial in another window lands a few tenths of a picosecond off in delay, so the push-out
        // of the written value is held to 1 ps of its limit rather than judged pass or fail
        OffsetTrial at = read_offset(point, direct.at(0));
        EXPECT_TRUE(at.pass_fail);
        EXPECT_NEAR(at.reference_delay, value.reference_delay, 0.01e-12);
        EXPECT_NEAR(at.delay, 1.1 * at.reference_delay, 1e-12);
    }
}

// A trial's window follows its own offset. Against windows sized for the whole cold bracket, as
// every trial of a search had before, each criterion moves by no more than 0.1 ps. Hold of D
// misses that, because its value follows the time from the step before the clock edge to the
// clock edge, which a window of its own shortens. Those cases stand in signoff/pending with their
// measured moves, and the test fails if one of them comes within the bound, so that the list
// stays true.
TEST(Measure, TrialWindowsGiveTheValuesOfFixedWindows) {
    Bench bench;
    Conditions fixed = bench.conditions;
    fixed.fixed_windows = true;
    struct Case {
        std::string name;
        int constraint, entry;
        double related, constrained;
        bool listed;
    };
    const std::vector<Case> cases{{"setup rise", 0, 0, 0.01e-9, 1.5e-9, false},
                                  {"setup fall", 0, 1, 0.5e-9, 0.5e-9, false},
                                  {"hold rise", 1, 0, 0.5e-9, 0.5e-9, true},
                                  {"hold fall", 1, 1, 0.5e-9, 0.5e-9, true},
                                  {"recovery", 2, 0, 0.01e-9, 1.5e-9, true},
                                  {"removal", 3, 0, 0.5e-9, 0.5e-9, false},
                                  {"CLK high pulse", 4, 0, 0.01e-9, 0.01e-9, false},
                                  {"CLK low pulse", 4, 1, 0.01e-9, 0.01e-9, false},
                                  {"RESET_B pulse", 5, 0, 0.01e-9, 0.01e-9, false}};
    std::vector<ConstraintPoint> points;
    std::vector<spice::Point> decks;
    for (std::size_t i = 0; i < cases.size(); ++i) {
        const Case& c = cases[i];
        ConstraintPoint own = bench.point(c.constraint, c.entry, c.related, c.constrained, 0.4e-9);
        own.key = fmt::format("case{}", i);
        ConstraintPoint wide = own;
        wide.key += "/fixed";
        decks.push_back(constraint_point(own, bench.conditions, bench.limits, 2e-15, root / "decks"));
        decks.push_back(constraint_point(wide, fixed, bench.limits, 2e-15, root / "decks"));
        points.push_back(own);
        points.push_back(wide);
    }
    auto results = bench.run("windows", decks);
    for (std::size_t i = 0; i < cases.size(); ++i) {
        SCOPED_TRACE(cases[i].name);
        ConstraintValue own = read_constraint(points[2 * i], results.at(2 * i), bench.limits);
        ConstraintValue wide = read_constraint(points[2 * i + 1], results.at(2 * i + 1), bench.limits);
        const double moved = std::max(std::fabs(own.second - wide.second), std::fabs(own.pass_fail - wide.pass_fail));
        std::cout << fmt::format("{}: second {:.3f} against {:.3f} ps, pass-fail {:.3f} against {:.3f} ps\n",
                                 cases[i].name, own.second / 1e-12, wide.second / 1e-12, own.pass_fail / 1e-12,
                                 wide.pass_fail / 1e-12);
        if (cases[i].listed)
            EXPECT_GT(moved, 0.1e-12) << "a listed miss is within the bound; take it off signoff/pending";
        else
            EXPECT_LE(moved, 0.1e-12);
    }
}

TEST(Measure, BracketThatDoesNotHoldFailsInNgspice) {
    Bench bench;
    ConstraintPoint lower = bench.point(0, 0, 0.01e-9, 0.01e-9, 0.4e-9);
    lower.key = "lower";
    lower.fail_end = 0.5e-9;
    ConstraintPoint upper = bench.point(0, 0, 0.01e-9, 0.01e-9, 0.4e-9);
    upper.key = "upper";
    upper.pass_end = -0.2e-9;
    upper.fail_end = -0.6e-9;
    auto results = bench.run("bracket", {constraint_point(lower, bench.conditions, bench.limits, 2e-15, root / "decks"),
                                         constraint_point(upper, bench.conditions, bench.limits, 2e-15, root / "decks")});
    ASSERT_EQ(results.size(), 2u);
    EXPECT_TRUE(results[0].ok) << results[0].error;
    EXPECT_FALSE(results[0].pass);
    EXPECT_THROW(read_constraint(lower, results[0], bench.limits), std::runtime_error);
    EXPECT_FALSE(results[1].pass);
    EXPECT_THROW(read_constraint(upper, results[1], bench.limits), std::runtime_error);
}

TEST(Measure, RemovalSearchHoldsAtTheSlowCorner) {
    Bench bench("ss", 1.28, -40);
    DelayPoint delay{"tcq", &bench.cell.arcs.at(0), &bench.cell.arcs.at(0).cases.at(0), 5e-9, 2e-15};
    ConstraintPoint point = bench.point(3, 0, 5e-9, 5e-9, 1e-9);
    auto first = bench.run("slow_delay", {delay_point(delay, bench.conditions)});
    DelayValue tcq = read_delay(delay, first.at(0));
    point = bench.point(3, 0, 5e-9, 5e-9, tcq.delay);
    auto results = bench.run("slow", {constraint_point(point, bench.conditions, bench.limits, 2e-15, root / "decks")});
    ConstraintValue value = read_constraint(point, results.at(0), bench.limits);
    EXPECT_GT(value.value, 0.0);
    EXPECT_LT(value.value, point.pass_end);
}

// A pin that sees only a linear 2 fF capacitor to ground, through the deck and the reader of the
// capacitance stage.
TEST(Capacitance, LinearCapacitorReadsAsItsValueOnBothEdges) {
    Bench bench;
    bench.plan.netlist = root / "tests/cases/capacitance_linear_cell.sp";
    bench.cell = CellTemplate{};
    bench.cell.name = "linear_capacitor_cell";
    for (auto [name, direction] : {std::pair{"A", "input"}, std::pair{"Y", "output"}}) {
        liberty::Pin pin;
        pin.name = name;
        pin.direction = direction;
        bench.cell.pins.push_back(pin);
    }
    bench.cell.capacitance = {{"A", {{"A", 0}}}};
    bench.conditions.storage.clear();
    CapacitancePoint point{"capacitance/A", &bench.cell.capacitance.at(0), 0.1e-9, 2e-15};
    auto results = bench.run("linear_capacitor", {capacitance_point(point, bench.conditions, root / "decks")});
    CapacitanceValue value = read_capacitance(point, results.at(0));
    std::cout << fmt::format("A: rise {:.5f} fF, fall {:.5f} fF\n", value.rise / 1e-15, value.fall / 1e-15);
    EXPECT_NEAR(value.rise, 2e-15, 0.02e-15);
    EXPECT_NEAR(value.fall, 2e-15, 0.02e-15);
}

// D of the extracted dfrtp_1 with CLK low and RESET_B high, against a deck written by hand that
// integrates the current of D with meas over the same windows. The two edges lie more than twice
// the bound of 1 % apart, so edges swapped or a charge off by a factor of 2 fail.
TEST(Capacitance, DPinAgreesWithADirectRunOnEachEdge) {
    Bench bench;
    bench.settle_on_extraction();
    ASSERT_EQ(bench.cell.capacitance.at(1).pin, "D");
    CapacitancePoint point{"capacitance/D", &bench.cell.capacitance.at(1), 0.1e-9, 2e-15};
    auto results = bench.run("d_capacitance", {capacitance_point(point, bench.conditions, root / "decks")});
    CapacitanceValue value = read_capacitance(point, results.at(0));
    auto direct =
        run_direct("capacitance_d_pin.sp", {{"netlist", bench.plan.netlist.string()}}, "d_capacitance_direct");
    ASSERT_TRUE(direct.count("rise") && direct.count("fall"));
    const double rise = direct.at("rise"), fall = direct.at("fall");
    std::cout << fmt::format("D: rise {:.5f} fF against {:.5f} fF, fall {:.5f} fF against {:.5f} fF\n",
                             value.rise / 1e-15, rise / 1e-15, value.fall / 1e-15, fall / 1e-15);
    EXPECT_GT(std::fabs(rise - fall), 2 * 0.01 * std::max(rise, fall));
    EXPECT_NEAR(value.rise, rise, 0.01 * rise);
    EXPECT_NEAR(value.fall, fall, 0.01 * fall);
}

namespace {

// reads a clean result of the D capacitance point that holds these values
void read_d_capacitance(const std::map<std::string, double>& values) {
    CapacitanceCase entry{"D", {{"CLK", 0}, {"D", 0}, {"RESET_B", 1}}};
    CapacitancePoint point{"capacitance/D", &entry, 0.1e-9, 2e-15};
    spice::PointResult result;
    result.key = point.key;
    result.ok = true;
    result.pass = true;
    result.values = values;
    read_capacitance(point, result);
}

}

TEST(Capacitance, ReadingRefusesAResultWithoutAFallValue) {
    ebbage::testing::expect_error([] { read_d_capacitance({{"rise", 1.8e-15}}); },
                                  {"capacitance/D", "no charge was measured"});
}

TEST(Capacitance, ReadingRefusesARiseOfZero) {
    ebbage::testing::expect_error([] { read_d_capacitance({{"rise", 0.0}, {"fall", 1.8e-15}}); },
                                  {"capacitance/D", "capacitance is not positive"});
}

TEST(Aged, ShiftSlowsTheOutputEdgeOfItsClass) {
    Bench bench;
    const fs::path folder = scratch("aged_netlists");
    netlist::Subckt kit = netlist::read_subckt(bench.plan.netlist, bench.cell.name);

    // CLK->Q rise and fall at one table point, on a netlist with the given shifts
    auto clock_to_output = [&](const std::string& name, const std::map<std::string, double>& shifts) {
        fs::path file = folder / (name + ".sp");
        std::ofstream(file) << netlist::write_degraded(kit, shifts);
        bench.plan.netlist = file;
        const Arc& arc = bench.cell.arcs.at(0);
        DelayPoint rise{"rise", &arc, &arc.cases.at(0), 0.1e-9, 100e-15};
        DelayPoint fall{"fall", &arc, &arc.cases.at(1), 0.1e-9, 100e-15};
        auto results = bench.run("aged_" + name, {delay_point(rise, bench.conditions), delay_point(fall, bench.conditions)});
        return std::pair<double, double>{read_delay(rise, results.at(0)).delay, read_delay(fall, results.at(1)).delay};
    };
    auto fresh = clock_to_output("fresh", {});
    auto pmos = clock_to_output("pmos", netlist::class_shifts(kit, netlist::DeviceClass::pmos, 0.1));
    auto nmos = clock_to_output("nmos", netlist::class_shifts(kit, netlist::DeviceClass::nmos, 0.1));
    auto slower = [](double aged, double fresh) { return (aged - fresh) / fresh; };

    // A 100 mV shift at a 100 fF load, where the output stage carries most of the delay. The first run
    // gave PMOS 13.8 % on rise against 3.7 % on fall, and NMOS 10.0 % on fall against 2.0 % on rise;
    // each bound lies about halfway, so a shift on the wrong class fails on value.
    EXPECT_GT(slower(pmos.first, fresh.first), 0.08);
    EXPECT_LT(slower(pmos.second, fresh.second), 0.06);
    EXPECT_GT(slower(nmos.second, fresh.second), 0.06);
    EXPECT_LT(slower(nmos.first, fresh.first), 0.05);
}

// The warm start of an aged grid point moves its fresh value by the difference that the aged
// corner showed at the kit's slews. f(x, y) = 1 + 2x + 3y + 5xy is bilinear with unequal corners,
// so the bilinear value between known points is f itself.
namespace {

double bilinear_drift(double x, double y) { return 1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y; }

std::map<Coordinate, double> kit_slew_drifts() {
    std::map<Coordinate, double> drift;
    for (double x : {0.01, 0.5, 1.5})
        for (double y : {0.01, 0.5, 1.5})
            drift[{x * 1e-9, y * 1e-9}] = bilinear_drift(x, y);
    return drift;
}

}

TEST(Drift, BilinearOffTheGridInBothAxesAndInTheLastInterval) {
    const auto drift = kit_slew_drifts();
    EXPECT_NEAR(drift_at(drift, {1.0e-9, 1.2e-9}), bilinear_drift(1.0, 1.2), 1e-12);
    EXPECT_NEAR(drift_at(drift, {0.2e-9, 0.3e-9}), bilinear_drift(0.2, 0.3), 1e-12);
    EXPECT_NEAR(drift_at(drift, {1.5e-9, 0.01e-9}), bilinear_drift(1.5, 0.01), 1e-12);
}

TEST(Drift, NearestKnownPointWhereTheGridIsNotWhole) {
    auto drift = kit_slew_drifts();
    drift.erase({0.5e-9, 0.5e-9});
    EXPECT_DOUBLE_EQ(drift_at(drift, {1.4e-9, 1.3e-9}), bilinear_drift(1.5, 1.5));
    EXPECT_DOUBLE_EQ(drift_at(drift, {0.02e-9, 0.4e-9}), bilinear_drift(0.01, 0.5));
    EXPECT_DOUBLE_EQ(drift_at({}, {0.3e-9, 0.3e-9}), 0.0);
}

TEST(Drift, OneAxisForAPulseTable) {
    const std::map<Coordinate, double> drift = {{{0.01e-9, 0.0}, 4.0}, {{0.5e-9, 0.0}, 6.0}, {{1.5e-9, 0.0}, 1.0}};
    EXPECT_NEAR(drift_at(drift, {1.0e-9, 0.0}), 3.5, 1e-12);
    EXPECT_NEAR(drift_at(drift, {0.255e-9, 0.0}), 5.0, 1e-12);
    EXPECT_DOUBLE_EQ(drift_at(drift, {2.0e-9, 0.0}), 1.0);
}

TEST(Fresh, ReadsGridsAndGridPointValues) {
    const auto report = nlohmann::json::parse(R"({
        "arcs": {"CLK->Q rising_edge": {"index1": [1e-11, 1.5e-9], "index2": [5e-16, 1e-13]}},
        "constraints": {"D setup_rising rise_constraint": {
            "index1": [1e-11, 5e-10], "index2": [1e-11, 5e-10],
            "searches": [
                {"check": "", "related_slew_ns": 0.5, "constrained_slew_ns": 0.01, "side": "",
                 "pass_fail_ns": 0.02, "second_ns": 0.03},
                {"check": "line", "related_slew_ns": 0.255, "constrained_slew_ns": 0.01, "side": "",
                 "pass_fail_ns": null, "second_ns": 0.9},
                {"check": "centre", "related_slew_ns": 0.255, "constrained_slew_ns": 0.255, "side": "",
                 "pass_fail_ns": null, "second_ns": 0.8}]}}})");
    const Fresh fresh = read_fresh(report);
    EXPECT_EQ(fresh.arcs.at("CLK->Q rising_edge").axis2.back(), 1e-13);
    const auto& solved = fresh.solved.at("D setup_rising rise_constraint").at("");
    ASSERT_EQ(solved.size(), 1u);
    EXPECT_NEAR(solved.begin()->first.first, 0.5e-9, 1e-18);
    EXPECT_NEAR(solved.begin()->second.pass_fail, 0.02e-9, 1e-18);
    EXPECT_NEAR(solved.begin()->second.second, 0.03e-9, 1e-18);
}

TEST(Fresh, AReportWithoutGridsFails) {
    EXPECT_THROW(read_fresh(nlohmann::json::parse(R"({"cell": "x"})")), std::runtime_error);
    EXPECT_THROW(read_fresh(nlohmann::json::parse(R"({"arcs": {"a": {"index1": [1e-11], "index2": [1e-13]}}})")),
                 std::runtime_error);
}
