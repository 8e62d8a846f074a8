#include "spice/cache.h"
#include "spice/session.h"

#include "support.h"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

namespace fs = std::filesystem;
using namespace ebbage::spice;
using ebbage::testing::expect_error;

namespace {

std::string text(const std::vector<std::string>& lines) {
    std::string out;
    for (const auto& line : lines)
        out += line + "\n";
    return out;
}

PointResult only(const std::string& output, int exit_status = 0) {
    auto results = parse_session(output, {"p0"}, exit_status);
    EXPECT_EQ(results.size(), 1u);
    return results.front();
}

const std::string measure_error = "Error: measure  tcq  trig(TARG) : out of interval";

// parse rules

TEST(ParseSession, ReadsTransientsValuesAndLines) {
    auto result = only(text({"Circuit: rc testbench", "ebb begin p0#ref", "No. of Data Rows : 3014",
                             "ebb p0#ref kind=ref status=pass tcq=1.92138E-10 dref=-1 step=5e-12",
                             "ebb begin p0#t3", "ebb p0#t3 kind=trial status=pass tcq=2e-10",
                             "ebb p0 kind=result status=pass first=1.5e-11", "Note: Simulation executed"}));
    EXPECT_TRUE(result.ok) << result.error;
    EXPECT_TRUE(result.pass);
    EXPECT_EQ(result.transients, 2);
    ASSERT_EQ(result.trials.size(), 2u);
    EXPECT_EQ(result.trials[0].tag, "ref");
    EXPECT_EQ(result.trials[0].kind, "ref");
    EXPECT_TRUE(result.trials[0].pass);
    EXPECT_DOUBLE_EQ(result.trials[0].values.at("tcq"), 1.92138e-10);
    EXPECT_DOUBLE_EQ(result.trials[0].values.at("dref"), -1);
    EXPECT_DOUBLE_EQ(result.trials[0].values.at("step"), 5e-12);
    EXPECT_EQ(result.trials[1].kind, "trial");
    EXPECT_DOUBLE_EQ(result.values.at("first"), 1.5e-11);
    EXPECT_EQ(result.lines.front(), "ebb begin p0#ref");
    EXPECT_EQ(result.lines.back(), "ebb p0 kind=result status=pass first=1.5e-11");
    EXPECT_EQ(result.lines.size(), 6u);
}

TEST(ParseSession, ResultStatusFailIsAnOkPointThatDidNotPass) {
    auto result = only(text({"ebb begin p0#ref", "ebb p0#ref kind=ref status=fail", "ebb p0 kind=result status=fail code=1"}));
    EXPECT_TRUE(result.ok) << result.error;
    EXPECT_FALSE(result.pass);
    EXPECT_DOUBLE_EQ(result.values.at("code"), 1);
}

TEST(ParseSession, ForgivesFailedMeasureOnFailingTrial) {
    auto result = only(text({"ebb begin p0#t3", measure_error,
                             " meas tran tcq trig v(in) val=0.5 rise=1 targ v(out) val=1.5 rise=1 failed!",
                             "ebb p0#t3 kind=trial status=fail tcq=-1", "ebb p0 kind=result status=pass"}));
    EXPECT_TRUE(result.ok) << result.error;
    ASSERT_EQ(result.trials.size(), 1u);
    EXPECT_FALSE(result.trials[0].pass);
    ASSERT_EQ(result.trials[0].forgiven.size(), 1u);
    EXPECT_EQ(result.trials[0].forgiven[0], measure_error);
}

TEST(ParseSession, ForgivesOnlyTheTrialItFollows) {
    auto result = only(text({"ebb begin p0#t1", measure_error, "ebb p0#t1 kind=trial status=fail",
                             "ebb begin p0#t2", "ebb p0#t2 kind=trial status=pass", "ebb p0 kind=result status=pass"}));
    EXPECT_TRUE(result.ok) << result.error;
    ASSERT_EQ(result.trials.size(), 2u);
    EXPECT_EQ(result.trials[0].forgiven.size(), 1u);
    EXPECT_TRUE(result.trials[1].forgiven.empty());
}

TEST(ParseSession, RefusesFailedMeasureOnReference) {
    for (const char* status : {"pass", "fail"}) {
        auto result = only(text({"ebb begin p0#ref", measure_error, fmt::format("ebb p0#ref kind=ref status={}", status),
                                 "ebb p0 kind=result status=fail code=1"}));
        EXPECT_FALSE(result.ok) << status;
        EXPECT_NE(result.error.find("line 2"), std::string::npos) << result.error;
        EXPECT_NE(result.error.find("ref"), std::string::npos) << result.error;
        EXPECT_NE(result.error.find("out of interval"), std::string::npos) << result.error;
    }
}

TEST(ParseSession, RefusesFailedMeasureOnPassingTrial) {
    auto result = only(text({"ebb begin p0#t3", measure_error, "ebb p0#t3 kind=trial status=pass tcq=-1",
                             "ebb p0 kind=result status=pass"}));
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.error.find("judged pass"), std::string::npos) << result.error;
}

TEST(ParseSession, RefusesFailedMeasureOnDelayRun) {
    for (const char* status : {"pass", "fail"}) {
        auto result = only(text({"ebb begin p0#run", measure_error, fmt::format("ebb p0#run kind=run status={}", status),
                                 fmt::format("ebb p0 kind=result status={}", status)}));
        EXPECT_FALSE(result.ok) << status;
        EXPECT_NE(result.error.find("run"), std::string::npos) << result.error;
    }
}

TEST(ParseSession, RefusesAMeasureOfAnUnsavedVectorOnAFailingTrial) {
    auto result = only(text({"ebb begin p0#t1", "Error: measure  tcq  trig(TRIG) : no such vector as 'v(d)'",
                             "ebb p0#t1 kind=trial status=fail tcq=-1", "ebb p0 kind=result status=pass"}));
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.error.find("does not save"), std::string::npos) << result.error;
    EXPECT_NE(result.error.find("v(d)"), std::string::npos) << result.error;
}

TEST(ParseSession, RefusesFailedMeasureOutsideTransient) {
    auto result = only(text({"ebb begin p0#t1", "ebb p0#t1 kind=trial status=fail", measure_error,
                             "ebb p0 kind=result status=pass"}));
    EXPECT_FALSE(result.ok);
}

class ErrorLine : public testing::TestWithParam<std::string> {};

TEST_P(ErrorLine, FailsThePointInProgressOnly) {
    auto results = parse_session(text({"ebb begin p0#ref", "ebb p0#ref kind=ref status=pass", "ebb p0 kind=result status=pass",
                                       "ebb begin p1#ref", GetParam(), "ebb p1#ref kind=ref status=pass",
                                       "ebb p1 kind=result status=pass"}),
                                 {"p0", "p1"}, 0);
    ASSERT_EQ(results.size(), 2u);
    EXPECT_TRUE(results[0].ok) << results[0].error;
    EXPECT_FALSE(results[1].ok);
    EXPECT_NE(results[1].error.find("line 5"), std::string::npos) << results[1].error;
}

TEST_P(ErrorLine, FailsEveryPointOutsideAPoint) {
    auto results = parse_session(text({"ebb begin p0#ref", "ebb p0#ref kind=ref status=pass", "ebb p0 kind=result status=pass",
                                       GetParam(), "ebb begin p1#ref", "ebb p1#ref kind=ref status=pass",
                                       "ebb p1 kind=result status=pass"}),
                                 {"p0", "p1"}, 0);
    ASSERT_EQ(results.size(), 2u);
    EXPECT_FALSE(results[0].ok);
    EXPECT_FALSE(results[1].ok);
    EXPECT_NE(results[0].error.find("outside any point"), std::string::npos) << results[0].error;
}

// what ngspice 45 prints for a bad netlist, a missing model, a missing include, a bad control
// line and a transient that does not converge
INSTANTIATE_TEST_SUITE_P(
    Ngspice45, ErrorLine,
    testing::Values("Error on line 5 or its substitute:", "could not find a valid modelname",
                    "    Simulation interrupted due to error!", "Error: incomplete or empty netlist",
                    "warning, can't find model 'nomodel' from line",
                    "Warning: 'r1 in out' is not a valid resistor instance line, ignored!",
                    "Error: Could not find include file nosuchfile.spice", "ERROR: fatal error in ngspice, exit(1)",
                    "Error: no such device or model name r9", "Error: RHS \"nosuchvec + 1\" invalid",
                    "doAnalyses: TRAN:  Timestep too small; time = 2.01123e-05, timestep = 0: cause unrecorded.",
                    "tran simulation(s) aborted", "bsim4v5: fatal error: model parameter out of range",
                    "Warning : voltage source vin_clk has non-increasing PWL time points."));

TEST(ParseSession, NgspiceNotesAndWarningsAreNotErrors) {
    auto result = only(text({"Note: No compatibility mode selected!", "ebb begin p0#ref", "Note: Starting dynamic gmin stepping",
                             "Warning: Dynamic gmin stepping failed", "Warning from checkvalid: vector x is not available",
                             "option SCALE: Scale is set to 1e-06 for instance and model parameters",
                             "ebb p0#ref kind=ref status=pass", "ebb p0 kind=result status=pass",
                             "Note: Simulation executed from .control section "}));
    EXPECT_TRUE(result.ok) << result.error;
}

class GarbledLine : public testing::TestWithParam<std::string> {};

TEST_P(GarbledLine, FailsThePoint) {
    auto result = only(text({"ebb begin p0#t1", "ebb p0#t1 kind=trial status=fail", GetParam(),
                             "ebb p0 kind=result status=pass"}));
    EXPECT_FALSE(result.ok) << GetParam();
    EXPECT_NE(result.error.find("line 3"), std::string::npos) << result.error;
}

INSTANTIATE_TEST_SUITE_P(
    Protocol, GarbledLine,
    testing::Values("ebb", "ebb begin", "ebb begin p0", "ebb begin p0#", "ebb begin #t2", "ebb begin p0#t2 extra",
                    "ebb kind=result status=pass", "ebb #t2 kind=trial status=fail", "ebb p0# kind=trial status=fail",
                    "ebb p0 kind=result", "ebb p0 status=pass", "ebb p0 kind=result status=",
                    "ebb p0 kind=result status=maybe", "ebb p0 kind=result status=PASS", "ebb p0 kind=sweep status=pass",
                    "ebb p0 kind=result status=pass tcq=abc", "ebb p0 kind=result status=pass tcq=1.2.3",
                    "ebb p0 kind=result status=pass tcq=1e-9x", "ebb p0 kind=result status=pass tcq=",
                    "ebb p0 kind=result status=pass tcq=$&tcq", "ebb p0 kind=result status=pass tcq=nan",
                    "ebb p0 kind=result status=pass tcq=inf", "ebb p0 kind=result status=pass tcq=1 tcq=2",
                    "ebb p0 kind=result status=pass kind=result", "ebb p0 kind=result status=pass =1",
                    "ebb p0 kind=result status=pass tcq", "ebb p0#t2 kind=result status=pass",
                    "ebb p0 kind=trial status=fail"));

TEST(ParseSession, MissingResultLineFailsThePoint) {
    auto results = parse_session(text({"ebb begin p0#ref", "ebb p0#ref kind=ref status=pass", "ebb begin p1#ref",
                                       "ebb p1#ref kind=ref status=pass", "ebb p1 kind=result status=pass"}),
                                 {"p0", "p1"}, 0);
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("no result line"), std::string::npos) << results[0].error;
    EXPECT_TRUE(results[1].ok) << results[1].error;
}

TEST(ParseSession, MissingResultLineAtEndFailsThePoint) {
    auto result = only(text({"ebb begin p0#ref", "ebb p0#ref kind=ref status=pass"}));
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.error.find("no result line"), std::string::npos) << result.error;
}

TEST(ParseSession, MissingKeyFailsThePoint) {
    auto results = parse_session(text({"ebb begin p0#ref", "ebb p0#ref kind=ref status=pass", "ebb p0 kind=result status=pass"}),
                                 {"p0", "p1"}, 0);
    EXPECT_TRUE(results[0].ok) << results[0].error;
    EXPECT_FALSE(results[1].ok);
    EXPECT_EQ(results[1].key, "p1");
}

TEST(ParseSession, EmptyOutputFailsEveryPoint) {
    auto results = parse_session("", {"p0", "p1"}, 0);
    EXPECT_FALSE(results[0].ok);
    EXPECT_FALSE(results[1].ok);
}

TEST(ParseSession, ResultLineForUnknownKeyFailsThePointInProgress) {
    auto results = parse_session(text({"ebb begin p0#ref", "ebb p0#ref kind=ref status=pass", "ebb px kind=result status=pass",
                                       "ebb p0 kind=result status=pass", "ebb begin p1#ref", "ebb p1#ref kind=ref status=pass",
                                       "ebb p1 kind=result status=pass"}),
                                 {"p0", "p1"}, 0);
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("px"), std::string::npos) << results[0].error;
    EXPECT_TRUE(results[1].ok) << results[1].error;
}

TEST(ParseSession, ResultLineForUnknownKeyOutsidePointsFailsEveryPoint) {
    auto results = parse_session(text({"ebb begin p0#ref", "ebb p0#ref kind=ref status=pass", "ebb p0 kind=result status=pass",
                                       "ebb px kind=result status=pass", "ebb begin p1#ref", "ebb p1#ref kind=ref status=pass",
                                       "ebb p1 kind=result status=pass"}),
                                 {"p0", "p1"}, 0);
    EXPECT_FALSE(results[0].ok);
    EXPECT_FALSE(results[1].ok);
}

TEST(ParseSession, NonZeroExitFailsEveryPoint) {
    const std::string output = text({"ebb begin p0#ref", "ebb p0#ref kind=ref status=pass", "ebb p0 kind=result status=pass",
                                     "ebb begin p1#ref", measure_error, "ebb p1#ref kind=ref status=pass",
                                     "ebb p1 kind=result status=pass"});
    auto clean = parse_session(output, {"p0", "p1"}, 0);
    EXPECT_TRUE(clean[0].ok);
    EXPECT_FALSE(clean[1].ok);

    auto results = parse_session(output, {"p0", "p1"}, 1);
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("status 1"), std::string::npos) << results[0].error;
    EXPECT_FALSE(results[1].ok);
    EXPECT_NE(results[1].error.find("out of interval"), std::string::npos) << results[1].error;
}

TEST(ParseSession, VerdictWithoutBeginFailsThePoint) {
    auto result = only(text({"ebb p0#t1 kind=trial status=fail", "ebb p0 kind=result status=pass"}));
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.error.find("begin"), std::string::npos) << result.error;
}

TEST(ParseSession, VerdictForAnotherTransientFailsThePoint) {
    auto result = only(text({"ebb begin p0#t1", "ebb p0#t2 kind=trial status=fail", "ebb p0 kind=result status=pass"}));
    EXPECT_FALSE(result.ok);
}

TEST(ParseSession, BeginWithoutVerdictFailsThePoint) {
    auto result = only(text({"ebb begin p0#t1", "ebb begin p0#t2", "ebb p0#t2 kind=trial status=pass",
                             "ebb p0 kind=result status=pass"}));
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.error.find("p0#t1"), std::string::npos) << result.error;

    auto last = only(text({"ebb begin p0#t1", "ebb p0 kind=result status=pass"}));
    EXPECT_FALSE(last.ok);
}

TEST(ParseSession, PointAppearingTwiceFails) {
    auto result = only(text({"ebb begin p0#ref", "ebb p0#ref kind=ref status=pass", "ebb p0 kind=result status=pass",
                             "ebb begin p0#ref", "ebb p0#ref kind=ref status=pass", "ebb p0 kind=result status=pass"}));
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.error.find("twice"), std::string::npos) << result.error;
}

TEST(ParseSession, KeyListedTwiceFails) {
    auto results = parse_session(text({"ebb begin p0#ref", "ebb p0#ref kind=ref status=pass", "ebb p0 kind=result status=pass"}),
                                 {"p0", "p0"}, 0);
    EXPECT_FALSE(results[0].ok);
    EXPECT_FALSE(results[1].ok);
}

TEST(ParseSession, SessionLinesStayOutOfPoints) {
    auto results = parse_session(text({"Circuit: rc testbench", "ebb begin p0#ref", "ebb p0#ref kind=ref status=pass",
                                       "ebb p0 kind=result status=pass", "between points", "ebb begin p1#ref",
                                       "ebb p1#ref kind=ref status=pass", "ebb p1 kind=result status=pass", "Note: done"}),
                                 {"p0", "p1"}, 0);
    EXPECT_EQ(results[0].lines.size(), 3u);
    EXPECT_EQ(results[1].lines.size(), 3u);
    EXPECT_EQ(results[1].lines.front(), "ebb begin p1#ref");
}

TEST(ParseSession, LinesReplayToTheSameResult) {
    auto first = only(text({"Circuit: rc testbench", "ebb begin p0#ref", "ebb p0#ref kind=ref status=pass tcq=7e-11",
                            "ebb begin p0#t1", measure_error, "ebb p0#t1 kind=trial status=fail tcq=-1",
                            "ebb p0 kind=result status=pass first=1.25e-10"}));
    ASSERT_TRUE(first.ok) << first.error;
    auto replay = only(text(first.lines));
    EXPECT_TRUE(replay.ok) << replay.error;
    EXPECT_EQ(replay.transients, first.transients);
    EXPECT_EQ(replay.values, first.values);
    ASSERT_EQ(replay.trials.size(), 2u);
    EXPECT_EQ(replay.trials[1].forgiven, first.trials[1].forgiven);
    EXPECT_EQ(replay.lines, first.lines);
}

TEST(SessionText, WrapsPointsInOneControlBlock) {
    Deck deck{"* rc testbench\nr1 in out 1k", "let vdd = 1\n"};
    std::string session = session_text(deck, {{"p0", "echo a\n"}, {"p1", "echo b"}});
    EXPECT_EQ(session,
              "* rc testbench\nr1 in out 1k\n.control\nset num_threads=1\nlet vdd = 1\necho a\necho b\n.endc\n.end\n");
}

// runs of ngspice on an RC testbench

const std::string rc_head = "* rc testbench\n"
                            "vin in 0 pulse(0 1 100p 10p 10p 1n 2n)\n"
                            "r1 in out 1k\n"
                            "c1 out 0 100f\n";

// One transient as the decks write it: a sentinel, the measure, and the deck's own verdict. A
// level of 1.5 is never reached, so its measure fails.
std::string transient(const std::string& key, const std::string& tag, const std::string& kind, double level) {
    return fmt::format("echo \"ebb begin {0}#{1}\"\n"
                       "tran 2p 600p\n"
                       "let tcq = -1\n"
                       "meas tran tcq trig v(in) val=0.5 rise=1 targ v(out) val={3} rise=1\n"
                       "if tcq gt 0\n"
                       "  echo \"ebb {0}#{1} kind={2} status=pass tcq=$&tcq\"\n"
                       "else\n"
                       "  echo \"ebb {0}#{1} kind={2} status=fail tcq=$&tcq\"\n"
                       "end\n",
                       key, tag, kind, level);
}

Point search_point(const std::string& key) {
    return {key, transient(key, "ref", "ref", 0.5) + transient(key, "t1", "trial", 1.5) +
                     transient(key, "t2", "trial", 0.5) + fmt::format("echo \"ebb {} kind=result status=pass\"\n", key)};
}

Point broken_reference(const std::string& key) {
    return {key, transient(key, "ref", "ref", 1.5) + fmt::format("echo \"ebb {} kind=result status=fail code=1\"\n", key)};
}

// one folder per process, so that builds running the tests at once do not share run folders
const fs::path test_root = fs::path(testing::TempDir()) / ("ebbage_session_test_" + std::to_string(::getpid()));

class RemoveWhenPassed : public testing::Environment {
public:
    void TearDown() override {
        if (testing::UnitTest::GetInstance()->Passed())
            fs::remove_all(test_root);
    }
};

testing::Environment* const cleanup = testing::AddGlobalTestEnvironment(new RemoveWhenPassed);


fs::path fresh_folder(const std::string& name) {
    fs::path folder = test_root / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

// one batch for each worker, so that the points of a small run share a batch
RunOptions options_in(const fs::path& folder) {
    RunOptions options;
    options.run_root = folder / "runs";
    options.cache_dir = folder / "cache";
    options.batches_per_worker = 1;
    return options;
}

std::string read(const fs::path& file) {
    std::ifstream in(file);
    std::ostringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

void write(const fs::path& file, const std::string& text) {
    fs::create_directories(file.parent_path());
    std::ofstream(file, std::ios::binary | std::ios::trunc) << text;
}

TEST(Runner, NamesNgspiceVersion) {
    Runner runner(options_in(fresh_folder("version")));
    EXPECT_NE(runner.ngspice_version().find("ngspice-"), std::string::npos) << runner.ngspice_version();
}

TEST(Runner, ForgivesFailingTrialAndRefusesFailedReference) {
    fs::path folder = fresh_folder("forgive");
    RunOptions options = options_in(folder);
    options.jobs = 1;
    options.points_per_session = 2;
    Runner runner(options);
    auto results = runner.run({rc_head, ""}, {search_point("setup/0.1"), broken_reference("ref/0.1")});
    ASSERT_EQ(results.size(), 2u);

    // the failed measure on stderr lands between the trial's begin and verdict lines
    const PointResult& search = results[0];
    EXPECT_TRUE(search.ok) << search.error;
    EXPECT_TRUE(search.pass);
    EXPECT_EQ(search.transients, 3);
    EXPECT_FALSE(search.cached);
    ASSERT_EQ(search.trials.size(), 3u);
    EXPECT_TRUE(search.trials[0].pass);
    double tcq = search.trials[0].values.at("tcq");
    EXPECT_GT(tcq, 50e-12);
    EXPECT_LT(tcq, 90e-12);
    EXPECT_FALSE(search.trials[1].pass);
    ASSERT_EQ(search.trials[1].forgiven.size(), 1u);
    EXPECT_EQ(search.trials[1].forgiven[0].rfind("Error: measure", 0), 0u) << search.trials[1].forgiven[0];
    EXPECT_TRUE(search.trials[2].pass);
    EXPECT_TRUE(search.trials[2].forgiven.empty());

    const PointResult& reference = results[1];
    EXPECT_FALSE(reference.ok);
    EXPECT_NE(reference.error.find("failed measure on ref transient"), std::string::npos) << reference.error;

    EXPECT_EQ(runner.stats().sessions, 1);
    EXPECT_EQ(runner.stats().points, 2);
    EXPECT_EQ(runner.stats().transients, 4);

    // the failed point keeps its deck and log, the passing one does not
    std::vector<fs::path> kept;
    for (const auto& entry : fs::directory_iterator(folder / "runs" / "failed"))
        kept.push_back(entry.path());
    ASSERT_EQ(kept.size(), 1u);
    EXPECT_EQ(kept[0].filename().string().rfind("ref_0.1-", 0), 0u) << kept[0];
    EXPECT_NE(read(kept[0] / "session.sp").find("ebb begin ref/0.1#ref"), std::string::npos);
    EXPECT_NE(read(kept[0] / "session.log").find("Error: measure"), std::string::npos);
}

TEST(Runner, ErrorBetweenPointsFailsTheWholeSession) {
    // ngspice buffers stdout, and without line buffering this error would land inside the first point
    Runner runner(options_in(fresh_folder("between")));
    Point first = search_point("p0");
    first.control += "alter r9 = 2k\n";
    auto results = runner.run({rc_head, ""}, {first, search_point("p1")});
    ASSERT_EQ(results.size(), 2u);
    for (const auto& result : results) {
        EXPECT_FALSE(result.ok) << result.key;
        EXPECT_NE(result.error.find("outside any point"), std::string::npos) << result.error;
        EXPECT_NE(result.error.find("r9"), std::string::npos) << result.error;
    }
}

TEST(Runner, MissingIncludeWithoutTheCacheFailsEveryPoint) {
    RunOptions options = options_in(fresh_folder("include"));
    options.use_cache = false;
    Runner runner(options);
    auto results = runner.run({rc_head + ".include nosuchfile.spice\n", ""}, {search_point("p0"), search_point("p1")});
    for (const auto& result : results) {
        EXPECT_FALSE(result.ok) << result.key;
        EXPECT_EQ(result.transients, 0);
        EXPECT_NE(result.error.find("include"), std::string::npos) << result.error;
    }
}

TEST(Runner, NonZeroExitAloneFailsACleanPoint) {
    Runner runner(options_in(fresh_folder("quit")));
    Point point = search_point("p0");
    point.control += "quit 3\n";
    auto results = runner.run({rc_head, ""}, {point});
    ASSERT_EQ(results.size(), 1u);
    EXPECT_FALSE(results[0].ok);
    EXPECT_EQ(results[0].transients, 3);
    EXPECT_NE(results[0].error.find("status 3"), std::string::npos) << results[0].error;
}

TEST(Runner, PointThatGaveNoValueKeepsItsDeckAndLog) {
    const fs::path folder = fresh_folder("no_value");
    Runner runner(options_in(folder));
    Point refused{"p1", "echo \"ebb begin p1#run\"\ntran 1n 10n\necho \"ebb p1#run kind=run status=fail\"\n"
                        "echo \"ebb p1 kind=result status=fail code=5\"\n"};
    auto results = runner.run({rc_head, ""}, {search_point("p2"), refused});
    ASSERT_EQ(results.size(), 2u);
    EXPECT_TRUE(results[1].ok) << results[1].error;
    EXPECT_FALSE(results[1].pass);
    EXPECT_TRUE(fs::exists(folder / "runs" / "failed" / "p1" / "session.sp"));
    EXPECT_TRUE(fs::exists(folder / "runs" / "failed" / "p1" / "session.log"));
    EXPECT_FALSE(fs::exists(folder / "runs" / "failed" / "p2"));
}

TEST(Runner, NonConvergingTransientFailsItsPointAndTheRestOfItsBatch) {
    // a behavioural inductor on a stiff source makes ngspice 45 give up with a timestep too small
    // and carry on with the control block
    const std::string head = "* stiff testbench\n"
                             "v1 1 0 400\n"
                             "vsense 1 2 0\n"
                             "bl 2 3 v = 100e-6 * ddt(i(vsense))\n"
                             "r1 3 4 0.001\n"
                             "c1 4 0 1u\n";
    auto point = [](const std::string& key, bool simulate) {
        std::string control = fmt::format("echo \"ebb begin {}#run\"\n", key);
        if (simulate)
            control += "tran 1u 1m\n";
        control += fmt::format("echo \"ebb {0}#run kind=run status=pass\"\necho \"ebb {0} kind=result status=pass\"\n", key);
        return Point{key, control};
    };
    Runner runner(options_in(fresh_folder("converge")));
    auto results = runner.run({head, ""}, {point("p0", true), point("p1", false)});
    ASSERT_EQ(results.size(), 2u);
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("Timestep too small"), std::string::npos) << results[0].error;
    EXPECT_FALSE(results[1].ok);
    EXPECT_NE(results[1].error.find("ngspice printed an error in the batch"), std::string::npos) << results[1].error;
    EXPECT_NE(results[1].error.find("Timestep too small"), std::string::npos) << results[1].error;
}

TEST(Runner, SpreadsSessionsOverWorkers) {
    fs::path folder = fresh_folder("workers");
    fs::path spiceinit = folder / "spinit";
    std::ofstream(spiceinit) << "set ebbmark=7\n";
    RunOptions options = options_in(folder);
    options.jobs = 2;
    options.points_per_session = 1;
    options.transients_per_load = 1;
    options.spiceinit = spiceinit;
    options.use_cache = false;
    Runner runner(options);

    // each point reports the init file's mark and the thread count in its environment
    auto point = [](const std::string& key) {
        Point p = search_point(key);
        p.control = fmt::format("shell printenv OMP_NUM_THREADS\necho \"ebb begin {0}#env\"\n"
                                "echo \"ebb {0}#env kind=run status=pass mark=$ebbmark\"\n",
                                key) +
                    p.control;
        return p;
    };
    auto results = runner.run({rc_head, ""}, {point("p0"), point("p1"), point("p2")});
    ASSERT_EQ(results.size(), 3u);
    for (const auto& result : results) {
        EXPECT_TRUE(result.ok) << result.error;
        EXPECT_EQ(result.key, &result == &results[0] ? "p0" : &result == &results[1] ? "p1" : "p2");
        ASSERT_FALSE(result.trials.empty());
        EXPECT_DOUBLE_EQ(result.trials[0].values.at("mark"), 7);
    }
    EXPECT_EQ(runner.stats().sessions, 3);
    EXPECT_EQ(runner.stats().transients, 12);
    for (const char* worker : {"w0", "w1"}) {
        EXPECT_TRUE(fs::exists(folder / "runs" / worker / ".spiceinit")) << worker;
        EXPECT_TRUE(fs::exists(folder / "runs" / worker / "session.log")) << worker;
    }
    EXPECT_FALSE(fs::exists(folder / "runs" / "w2"));
    EXPECT_FALSE(fs::exists(folder / "cache"));

    // printenv writes straight to the log, so its line may sit anywhere in the session
    std::string logs = read(folder / "runs" / "w0" / "session.log") + read(folder / "runs" / "w1" / "session.log");
    EXPECT_NE(logs.find("\n1\n"), std::string::npos);
}

std::vector<Point> search_points(int count) {
    std::vector<Point> points;
    for (int i = 0; i < count; ++i)
        points.push_back(search_point(fmt::format("p{}", i)));
    return points;
}

TEST(Runner, PointsPerSessionSplitsJustPastTheLimit) {
    // a quarter of eight points is two, the most a session may hold, and of nine three
    RunOptions options = options_in(fresh_folder("limit"));
    options.points_per_session = 2;
    options.batches_per_worker = 4;
    options.use_cache = false;
    Runner runner(options);
    runner.run({rc_head, ""}, search_points(8));
    EXPECT_EQ(runner.stats().sessions, 4);
    auto nine = runner.run({rc_head, ""}, search_points(9));
    EXPECT_EQ(runner.stats().sessions, 9);
    for (const auto& result : nine)
        EXPECT_TRUE(result.ok) << result.error;
}

TEST(Runner, SplitsPointsIntoFourBatchesForEachWorker) {
    RunOptions options = options_in(fresh_folder("balance"));
    options.jobs = 2;
    options.points_per_session = 40;
    options.batches_per_worker = 4;
    options.use_cache = false;
    Runner runner(options);
    runner.run({rc_head, ""}, search_points(16));
    EXPECT_EQ(runner.stats().sessions, 8);
    auto results = runner.run({rc_head, ""}, search_points(17));
    EXPECT_EQ(runner.stats().sessions, 14);
    for (const auto& result : results)
        EXPECT_TRUE(result.ok) << result.error;
}

TEST(Runner, SecondRunComesFromTheCache) {
    fs::path folder = fresh_folder("cache");
    Deck deck{rc_head, ""};
    std::vector<Point> points{search_point("p0"), search_point("p1"), broken_reference("p2")};

    Runner first(options_in(folder));
    auto fresh = first.run(deck, points);
    EXPECT_TRUE(fresh[0].ok && fresh[1].ok) << fresh[0].error << fresh[1].error;
    EXPECT_FALSE(fresh[2].ok);
    EXPECT_EQ(first.stats().cached_points, 0);
    EXPECT_EQ(first.stats().transients, 7);

    Runner second(options_in(folder));
    auto again = second.run(deck, points);
    for (int i : {0, 1}) {
        EXPECT_TRUE(again[i].ok) << again[i].error;
        EXPECT_TRUE(again[i].cached);
        EXPECT_EQ(again[i].transients, 3);
        EXPECT_EQ(again[i].trials.size(), 3u);
        EXPECT_EQ(again[i].trials[0].values, fresh[i].trials[0].values);
        EXPECT_EQ(again[i].trials[1].forgiven, fresh[i].trials[1].forgiven);
    }

    // a failed point is never stored, so it runs again
    EXPECT_FALSE(again[2].ok);
    EXPECT_FALSE(again[2].cached);
    EXPECT_EQ(again[2].transients, 1);
    EXPECT_EQ(second.stats().cached_points, 2);
    EXPECT_EQ(second.stats().points, 3);
    EXPECT_EQ(second.stats().sessions, 1);
    EXPECT_EQ(second.stats().transients, 1);

    // another deck head is another key
    Runner third(options_in(folder));
    auto changed = third.run({rc_head + "r2 out 0 1meg\n", ""}, {points[0]});
    EXPECT_FALSE(changed[0].cached);
    EXPECT_EQ(third.stats().transients, 3);
}

TEST(Runner, TornCacheEntriesRunAgain) {
    fs::path folder = fresh_folder("torn");
    Deck deck{rc_head, ""};
    std::vector<Point> points{search_point("p0"), search_point("p1"), search_point("p2")};
    Runner first(options_in(folder));
    first.run(deck, points);

    Cache cache(folder / "cache");
    fs::path truncated = cache.entry(cache_key(deck, points[0], first.ngspice_version()));
    fs::path rekeyed = cache.entry(cache_key(deck, points[1], first.ngspice_version()));
    std::string whole = read(truncated);
    ASSERT_GT(whole.size(), 100u);
    std::ofstream(truncated, std::ios::trunc) << whole.substr(0, whole.size() / 2);
    std::string other = read(rekeyed);
    std::ofstream(rekeyed, std::ios::trunc) << std::string(32, '0') << other.substr(other.find('\n'));

    Runner second(options_in(folder));
    auto results = second.run(deck, points);
    EXPECT_FALSE(results[0].cached);
    EXPECT_EQ(results[0].transients, 3);
    EXPECT_FALSE(results[1].cached);
    EXPECT_EQ(results[1].transients, 3);
    EXPECT_TRUE(results[2].cached);
    for (const auto& result : results)
        EXPECT_TRUE(result.ok) << result.error;
    EXPECT_EQ(second.stats().cached_points, 1);
    EXPECT_EQ(read(truncated), whole);
    EXPECT_EQ(read(rekeyed), other);
}

// runs of the RC testbench with its resistor in a model library and its capacitor in a netlist

const std::string rc_driver = "* rc testbench\n"
                              "vin in 0 pulse(0 1 100p 10p 10p 1n 2n)\n"
                              "r1 in out {rload}\n";

void write_models(const fs::path& folder) {
    write(folder / "models.lib.spice", ".lib tt\n.include \"parameters/tt.spice\"\n.endl tt\n");
    write(folder / "parameters" / "tt.spice", ".include ../resistors.spice\n");
    write(folder / "resistors.spice", ".param rload = 1k\n");
}

Deck deck_with(const fs::path& models, const fs::path& load) {
    return {rc_driver + ".lib \"" + (models / "models.lib.spice").string() + "\" tt\n.include \"" + load.string() + "\"\n",
            ""};
}

TEST(Runner, IncludedTextChangedUnderTheSamePathRunsAgain) {
    fs::path folder = fresh_folder("rewritten");
    write_models(folder / "pdk");
    write(folder / "load.spice", "c1 out 0 100f\n");
    const Deck deck = deck_with(folder / "pdk", folder / "load.spice");

    Runner first(options_in(folder));
    auto fresh = first.run(deck, {search_point("p0")});
    ASSERT_TRUE(fresh[0].ok) << fresh[0].error;
    EXPECT_EQ(fresh[0].transients, 3);

    write(folder / "load.spice", "c1 out 0 200f\n");
    Runner second(options_in(folder));
    auto again = second.run(deck, {search_point("p0")});
    ASSERT_TRUE(again[0].ok) << again[0].error;
    EXPECT_FALSE(again[0].cached);
    EXPECT_EQ(again[0].transients, 3);
    EXPECT_EQ(second.stats().cached_points, 0);
    EXPECT_EQ(second.stats().transients, 3);
    EXPECT_GT(again[0].trials[0].values.at("tcq"), 1.5 * fresh[0].trials[0].values.at("tcq"));
}

TEST(Runner, SameTextUnderAnotherPathReplaysFromTheCache) {
    fs::path folder = fresh_folder("moved_netlist");
    write_models(folder / "pdk");
    write(folder / "extracted" / "load.spice", "c1 out 0 100f\n");
    Runner first(options_in(folder));
    auto fresh = first.run(deck_with(folder / "pdk", folder / "extracted" / "load.spice"), {search_point("p0")});
    ASSERT_TRUE(fresh[0].ok) << fresh[0].error;

    fs::create_directories(folder / "copy");
    fs::copy(folder / "pdk", folder / "copy" / "pdk", fs::copy_options::recursive);
    fs::copy(folder / "extracted", folder / "copy" / "aged", fs::copy_options::recursive);
    Runner second(options_in(folder));
    auto again = second.run(deck_with(folder / "copy" / "pdk", folder / "copy" / "aged" / "load.spice"), {search_point("p0")});
    ASSERT_TRUE(again[0].ok) << again[0].error;
    EXPECT_TRUE(again[0].cached);
    EXPECT_EQ(again[0].transients, 3);
    EXPECT_EQ(again[0].trials[0].values, fresh[0].trials[0].values);
    EXPECT_EQ(second.stats().transients, 0);
    EXPECT_EQ(second.stats().sessions, 0);
}

TEST(Runner, MissingIncludeFailsNamingIt) {
    fs::path folder = fresh_folder("absent");
    write_models(folder / "pdk");
    const fs::path absent = folder / "extracted" / "load.spice";
    Runner runner(options_in(folder));
    expect_error([&] { runner.run(deck_with(folder / "pdk", absent), {search_point("p0")}); }, {absent.string()});
    EXPECT_FALSE(fs::exists(folder / "runs"));

    // the first Runner has taken the library's hash already, so a fresh one reads it
    fs::remove(folder / "pdk" / "resistors.spice");
    write(absent, "c1 out 0 100f\n");
    expect_error([&] { Runner(options_in(folder)).run(deck_with(folder / "pdk", absent), {search_point("p0")}); },
                 {(folder / "pdk" / "parameters" / "../resistors.spice").string()});
    EXPECT_FALSE(fs::exists(folder / "runs"));
}

TEST(Runner, HashesTheModelLibraryOncePerRunner) {
    fs::path folder = fresh_folder("library_once");
    write_models(folder / "pdk");
    write(folder / "load.spice", "c1 out 0 100f\n");
    std::map<fs::path, int> reads;
    auto counting = [&](const fs::path& file) {
        ++reads[fs::absolute(file).lexically_normal()];
        return read_whole_file(file);
    };
    const Deck deck = deck_with(folder / "pdk", folder / "load.spice");

    Runner runner(options_in(folder), counting);
    for (const auto& batch : {std::vector<Point>{search_point("p0")}, {search_point("p1"), search_point("p2")}}) {
        for (const auto& result : runner.run(deck, batch))
            EXPECT_TRUE(result.ok) << result.error;
    }
    const fs::path models = fs::absolute(folder / "pdk").lexically_normal();
    EXPECT_EQ(reads, (std::map<fs::path, int>{{fs::absolute(folder / "load.spice").lexically_normal(), 2},
                                              {models / "models.lib.spice", 1},
                                              {models / "parameters" / "tt.spice", 1},
                                              {models / "resistors.spice", 1}}));

    // another Runner takes the library's hash again
    Runner other(options_in(folder), counting);
    other.run(deck, {search_point("p0")});
    EXPECT_EQ(reads.at(models / "resistors.spice"), 2);
}

TEST(Runner, SpiceinitTextKeysTheResult) {
    fs::path folder = fresh_folder("spiceinit");
    RunOptions options = options_in(folder);
    options.spiceinit = folder / "spinit";
    auto marked = [] {
        Point point = search_point("p0");
        point.control = "echo \"ebb begin p0#env\"\necho \"ebb p0#env kind=run status=pass mark=$ebbmark\"\n" + point.control;
        return point;
    };

    write(options.spiceinit, "set ebbmark=7\n");
    auto first = Runner(options).run({rc_head, ""}, {marked()});
    ASSERT_TRUE(first[0].ok) << first[0].error;
    EXPECT_DOUBLE_EQ(first[0].trials[0].values.at("mark"), 7);

    write(options.spiceinit, "set ebbmark=8\n");
    auto second = Runner(options).run({rc_head, ""}, {marked()});
    ASSERT_TRUE(second[0].ok) << second[0].error;
    EXPECT_FALSE(second[0].cached);
    EXPECT_DOUBLE_EQ(second[0].trials[0].values.at("mark"), 8);

    auto third = Runner(options).run({rc_head, ""}, {marked()});
    EXPECT_TRUE(third[0].cached);

    fs::remove(options.spiceinit);
    expect_error([&] { Runner(options).run({rc_head, ""}, {marked()}); }, {options.spiceinit.string()});
}

TEST(Runner, MissingNgspiceFails) {
    for (bool use_cache : {true, false}) {
        RunOptions options = options_in(fresh_folder("missing"));
        options.ngspice = "nokit-ngspice";
        options.use_cache = use_cache;
        Runner runner(options);
        SCOPED_TRACE(use_cache ? "cache on" : "cache off");
        expect_error([&] { runner.run({rc_head, ""}, {search_point("p0")}); }, {"nokit-ngspice", "not on PATH"});
    }
}

TEST(Runner, RefusesBadLimitsAndKeys) {
    RunOptions options = options_in(fresh_folder("limits"));
    options.jobs = 0;
    expect_error<std::invalid_argument>([&] { Runner(options).run({rc_head, ""}, {search_point("p0")}); }, {"jobs is 0"});
    options.jobs = 1;
    options.points_per_session = 0;
    expect_error<std::invalid_argument>([&] { Runner(options).run({rc_head, ""}, {search_point("p0")}); }, {"points_per_session is 0"});
    options.points_per_session = 1;
    options.transients_per_load = 0;
    expect_error<std::invalid_argument>([&] { Runner(options).run({rc_head, ""}, {search_point("p0")}); }, {"transients_per_load is 0"});
    options.transients_per_load = 1;
    options.batches_per_worker = 0;
    expect_error<std::invalid_argument>([&] { Runner(options).run({rc_head, ""}, {search_point("p0")}); }, {"batches_per_worker is 0"});
    options.batches_per_worker = 1;
    expect_error<std::invalid_argument>([&] { Runner(options).run({rc_head, ""}, {search_point("p0"), search_point("p0")}); },
                   {"point key p0 is given twice"});
    expect_error<std::invalid_argument>([&] { Runner(options).run({rc_head, ""}, {{"p0", "echo x\n  option temp=25\n"}}); },
                                        {"point p0", "option temp=25", "set the variable"});
    for (const std::string key : {"", "a b", "a#b", "a=b"}) {
        SCOPED_TRACE("key '" + key + "'");
        expect_error<std::invalid_argument>([&] { Runner(options).run({rc_head, ""}, {{key, "echo x\n"}}); }, {"point key '" + key + "'"});
    }
}

// kept instances

TEST(Runner, KeepsOneInstanceForEveryBatchOfTheSameHead) {
    const fs::path folder = fresh_folder("kept");
    RunOptions options = options_in(folder);
    options.points_per_session = 1;
    options.use_cache = false;
    Runner runner(options);
    for (const auto& batch : {std::vector<Point>{search_point("p0"), search_point("p1")}, {search_point("p2")}})
        for (const auto& result : runner.run({rc_head, ""}, batch))
            EXPECT_TRUE(result.ok) << result.error;
    EXPECT_EQ(runner.stats().sessions, 3);
    EXPECT_EQ(runner.stats().loads, 1);
    EXPECT_GT(runner.stats().load_seconds, 0.0);
    EXPECT_GT(runner.stats().batch_seconds, 0.0);

    // the last batch is written out whole, and its log holds its own points alone
    EXPECT_NE(read(folder / "runs" / "w0" / "session.sp").find("ebb begin p2#ref"), std::string::npos);
    EXPECT_EQ(read(folder / "runs" / "w0" / "session.log").find("p1"), std::string::npos);

    // another head loads again
    runner.run({rc_head + "r2 out 0 1meg\n", ""}, {search_point("p3")});
    EXPECT_EQ(runner.stats().loads, 2);
}

TEST(Runner, StartsOneInstanceForEachLoadsWorthOfTransients) {
    RunOptions options = options_in(fresh_folder("few_instances"));
    options.jobs = 4;
    options.points_per_session = 1;
    options.transients_per_load = 2;
    options.use_cache = false;
    Runner runner(options);
    std::vector<Point> five;
    for (int i = 0; i < 5; ++i)
        five.push_back(search_point(fmt::format("p{}", i)));
    for (const auto& result : runner.run({rc_head, ""}, five))
        EXPECT_TRUE(result.ok) << result.error;
    EXPECT_EQ(runner.stats().loads, 3);

    // one point later finds the three instances loaded, and four points stay one short of a
    // fourth instance
    runner.run({rc_head, ""}, {search_point("q0")});
    EXPECT_EQ(runner.stats().loads, 3);
    runner.run({rc_head, ""}, {search_point("r0"), search_point("r1"), search_point("r2"), search_point("r3")});
    EXPECT_EQ(runner.stats().loads, 3);
    std::vector<Point> seven;
    for (int i = 0; i < 7; ++i)
        seven.push_back(search_point(fmt::format("s{}", i)));
    runner.run({rc_head, ""}, seven);
    EXPECT_EQ(runner.stats().loads, 4);

    // three points that each expect three transients are worth three instances, one for each
    // session, where three of one transient are worth two
    std::vector<Point> heavy{search_point("h0"), search_point("h1"), search_point("h2")};
    Runner light(options);
    light.run({rc_head, ""}, heavy);
    EXPECT_EQ(light.stats().loads, 2);
    for (auto& point : heavy)
        point.expected_transients = 3;
    Runner weighted(options);
    weighted.run({rc_head, ""}, heavy);
    EXPECT_EQ(weighted.stats().loads, 3);
}

TEST(Runner, NetlistRewrittenUnderTheSamePathLoadsAgain) {
    const fs::path folder = fresh_folder("kept_rewritten");
    write_models(folder / "pdk");
    write(folder / "load.spice", "c1 out 0 100f\n");
    const Deck deck = deck_with(folder / "pdk", folder / "load.spice");
    RunOptions options = options_in(folder);
    options.use_cache = false;
    Runner runner(options);
    auto before = runner.run(deck, {search_point("p0")});
    write(folder / "load.spice", "c1 out 0 200f\n");
    auto after = runner.run(deck, {search_point("p0")});
    ASSERT_TRUE(before[0].ok && after[0].ok) << before[0].error << after[0].error;
    EXPECT_EQ(runner.stats().loads, 2);
    EXPECT_GT(after[0].trials[0].values.at("tcq"), 1.5 * before[0].trials[0].values.at("tcq"));
}

TEST(Runner, InstanceThatEndsIsReplaced) {
    RunOptions options = options_in(fresh_folder("replaced"));
    options.points_per_session = 1;
    options.use_cache = false;
    Runner runner(options);
    Point quitting = search_point("p0");
    quitting.control += "quit 3\n";
    auto results = runner.run({rc_head, ""}, {quitting, search_point("p1")});
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("status 3"), std::string::npos) << results[0].error;
    EXPECT_TRUE(results[1].ok) << results[1].error;
    EXPECT_EQ(runner.stats().loads, 2);
}

TEST(Runner, InstanceThatPrintsAnErrorIsReplaced) {
    RunOptions options = options_in(fresh_folder("error_replaced"));
    options.points_per_session = 1;
    options.use_cache = false;
    Runner runner(options);
    Point broken = search_point("p0");
    broken.control += "alter r9 = 2k\n";
    auto results = runner.run({rc_head, ""}, {broken, search_point("p1")});
    EXPECT_FALSE(results[0].ok);
    EXPECT_TRUE(results[1].ok) << results[1].error;
    EXPECT_EQ(runner.stats().loads, 2);
}

TEST(Runner, HeadThatDoesNotLoadFailsItsBatchWithoutRunningIt) {
    const fs::path folder = fresh_folder("bad_head");
    RunOptions options = options_in(folder);
    options.use_cache = false;
    Runner runner(options);
    auto results = runner.run({rc_head + "r3 out 0 nosuchmodel_value\n", ""}, {search_point("p0")});
    EXPECT_FALSE(results[0].ok);
    EXPECT_EQ(results[0].transients, 0);
    EXPECT_TRUE(fs::exists(folder / "runs" / "failed" / "p0" / "session.log"));
}

TEST(Runner, BatchReplaysByHandToTheSameResults) {
    // the kept instance against a fresh ngspice in batch mode on the deck written out whole
    const fs::path folder = fresh_folder("by_hand");
    RunOptions options = options_in(folder);
    options.use_cache = false;
    Runner runner(options);
    const std::vector<Point> points{search_point("p0"), search_point("p1")};
    runner.run({rc_head, ""}, {search_point("warm")});
    auto kept = runner.run({rc_head, ""}, points);
    ASSERT_EQ(runner.stats().loads, 1);

    const fs::path deck = folder / "runs" / "w0" / "session.sp";
    const fs::path log = folder / "by_hand.log";
    const int status = std::system(("cd " + (folder / "runs" / "w0").string() + " && ngspice -b session.sp > " +
                                    log.string() + " 2>&1").c_str());
    ASSERT_EQ(status, 0);
    auto by_hand = parse_session(read(log), {"p0", "p1"}, 0);
    for (std::size_t i = 0; i < points.size(); ++i) {
        ASSERT_TRUE(kept[i].ok && by_hand[i].ok) << kept[i].error << by_hand[i].error;
        EXPECT_EQ(kept[i].transients, by_hand[i].transients);
        ASSERT_EQ(kept[i].trials.size(), by_hand[i].trials.size());
        for (std::size_t t = 0; t < kept[i].trials.size(); ++t)
            EXPECT_EQ(kept[i].trials[t].values, by_hand[i].trials[t].values) << points[i].key << " trial " << t;
    }
}

// transient limits

TEST(Runner, PointPastItsTransientLimitIsRefusedAndNeverCached) {
    const fs::path folder = fresh_folder("limit_cache");
    Point over = search_point("p0");
    over.transient_limit = 2;
    Point at = search_point("p1");
    at.transient_limit = 3;
    std::vector<int> counts;
    for (int run = 0; run < 2; ++run) {
        Runner runner(options_in(folder));
        auto results = runner.run({rc_head, ""}, {over, at});
        SCOPED_TRACE(fmt::format("run {}", run));
        EXPECT_FALSE(results[0].ok);
        EXPECT_FALSE(results[0].cached);
        EXPECT_NE(results[0].error.find("3 transients, more than the 2 allowed"), std::string::npos) << results[0].error;
        counts.push_back(results[0].transients);
        EXPECT_TRUE(results[1].ok) << results[1].error;
        EXPECT_EQ(results[1].cached, run == 1);
        EXPECT_EQ(results[1].transients, 3);
    }
    EXPECT_EQ(counts, (std::vector<int>{3, 3}));

    // a refusal is the point's own, and the instance that ran it is kept
    {
        RunOptions uncached = options_in(folder);
        uncached.use_cache = false;
        uncached.points_per_session = 1;
        Runner runner(uncached);
        auto results = runner.run({rc_head, ""}, {over, search_point("p2")});
        EXPECT_FALSE(results[0].ok);
        EXPECT_TRUE(results[1].ok) << results[1].error;
        EXPECT_EQ(runner.stats().loads, 1);
    }

    // a cached point replayed under a lower limit is judged by it
    at.transient_limit = 2;
    auto replayed = Runner(options_in(folder)).run({rc_head, ""}, {at});
    EXPECT_TRUE(replayed[0].cached);
    EXPECT_FALSE(replayed[0].ok);
    EXPECT_NE(replayed[0].error.find("more than the 2 allowed"), std::string::npos) << replayed[0].error;
}

TEST(Runner, MeasureOfAnUnsavedVectorFailsNamingTheDeck) {
    const fs::path folder = fresh_folder("unsaved");
    Runner runner(options_in(folder));
    Point point{"p0", "echo \"ebb begin p0#t1\"\ndelete all\nsave v(out)\ntran 2p 600p\nlet tcq = -1\n"
                      "meas tran tcq trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n"
                      "echo \"ebb p0#t1 kind=trial status=fail tcq=$&tcq\"\necho \"ebb p0 kind=result status=pass\"\n"};
    auto results = runner.run({rc_head, ""}, {point});
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].error.find("does not save"), std::string::npos) << results[0].error;
    EXPECT_NE(results[0].error.find((folder / "runs" / "failed" / "p0").string()), std::string::npos) << results[0].error;
    EXPECT_TRUE(fs::exists(folder / "runs" / "failed" / "p0" / "session.sp"));
}

TEST(Runner, NoPointsRunsNothing) {
    Runner runner(options_in(fresh_folder("empty")));
    EXPECT_TRUE(runner.run({rc_head, ""}, {}).empty());
    EXPECT_EQ(runner.stats().sessions, 0);
}

// progress lines

TEST(ProgressDue, AtEachTenthOfARoundThatDividesByTen) {
    // a tenth of 1120 points is 112
    for (int after = 1; after <= 1120; ++after)
        EXPECT_EQ(progress_due(after - 1, after, 1120), after % 112 == 0 && after < 1120) << after;
    EXPECT_TRUE(progress_due(111, 112, 1120));
    EXPECT_FALSE(progress_due(110, 111, 1120));
    EXPECT_FALSE(progress_due(112, 113, 1120));
    EXPECT_TRUE(progress_due(1007, 1008, 1120));
    EXPECT_FALSE(progress_due(1008, 1119, 1120));
}

TEST(ProgressDue, AtTheFirstCountPastEachTenthOfARoundThatDoesNot) {
    // the tenths of 25 points lie at 2.5, 5, 7.5, 10, 12.5, 15, 17.5, 20 and 22.5
    const std::set<int> due{3, 5, 8, 10, 13, 15, 18, 20, 23};
    for (int after = 1; after <= 25; ++after)
        EXPECT_EQ(progress_due(after - 1, after, 25), due.count(after) == 1) << after;
}

TEST(ProgressDue, NeverInARoundOfFewerThanTenPoints) {
    for (int total = 1; total < 10; ++total)
        for (int before = 0; before <= total; ++before)
            for (int after = before; after <= total; ++after)
                EXPECT_FALSE(progress_due(before, after, total)) << before << " " << after << " of " << total;
}

TEST(ProgressDue, AtEveryPointButTheLastOfARoundOfTen) {
    for (int after = 1; after < 10; ++after)
        EXPECT_TRUE(progress_due(after - 1, after, 10)) << after;
    EXPECT_FALSE(progress_due(9, 10, 10));
}

TEST(ProgressDue, OnceForSeveralTenthsPassedTogether) {
    EXPECT_TRUE(progress_due(0, 35, 100));
    EXPECT_FALSE(progress_due(31, 39, 100));
    EXPECT_TRUE(progress_due(39, 61, 100));
    EXPECT_FALSE(progress_due(0, 100, 100));
    EXPECT_FALSE(progress_due(5, 5, 100));
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line))
        lines.push_back(line);
    return lines;
}

TEST(RoundProgress, PrintsEachTenthOnceWhilePointsFinishInSeveralThreads) {
    std::ostringstream out;
    RoundProgress progress(out, "constraint nokit__cell");
    progress.start_round();
    progress.add(100);
    std::vector<std::thread> threads;
    for (int t = 0; t < 4; ++t)
        threads.emplace_back([&] {
            for (int i = 0; i < 25; ++i)
                progress.finish(1, 2);
        });
    for (auto& thread : threads)
        thread.join();
    progress.start_round();
    progress.add(9);
    progress.finish(4, 1);
    progress.finish(5, 1);
    progress.end_round();
    progress.end_round();

    std::vector<std::string> expected;
    for (int done = 10; done <= 100; done += 10)
        expected.push_back(fmt::format("constraint nokit__cell: round 1, {} of 100 points, {} left, {} transients so far",
                                       done, 100 - done, 2 * done));
    expected.push_back("constraint nokit__cell: round 2, 9 of 9 points, 0 left, 202 transients so far");
    EXPECT_EQ(lines_of(out.str()), expected);
}

TEST(Runner, PrintsProgressAsPointsFinishAndReplay) {
    const fs::path folder = fresh_folder("progress");
    RunOptions options = options_in(folder);
    options.jobs = 2;
    options.points_per_session = 1;
    options.transients_per_load = 1;
    Runner runner(options);
    std::ostringstream out;
    RoundProgress progress(out, "delay rc");
    runner.set_progress(&progress);

    // a point runs one short transient or none
    auto point = [](int n, bool simulate) {
        const std::string key = fmt::format("p{}", n);
        std::string control;
        if (simulate)
            control = fmt::format("echo \"ebb begin {0}#run\"\ntran 2p 600p\necho \"ebb {0}#run kind=run status=pass\"\n", key);
        control += fmt::format("echo \"ebb {} kind=result status=pass\"\n", key);
        return Point{key, control};
    };
    auto points = [&](int first, int last, std::set<int> simulated) {
        std::vector<Point> out;
        for (int n = first; n <= last; ++n)
            out.push_back(point(n, simulated.count(n) == 1));
        return out;
    };
    auto all_ok = [](const std::vector<PointResult>& results) {
        for (const auto& result : results)
            EXPECT_TRUE(result.ok) << result.key << ": " << result.error;
    };

    // ten points in their own batches, then ten of twelve replayed, then three
    progress.start_round();
    all_ok(runner.run({rc_head, ""}, points(0, 9, {0, 1})));
    progress.start_round();
    all_ok(runner.run({rc_head, ""}, points(0, 11, {0, 1})));
    progress.start_round();
    all_ok(runner.run({rc_head, ""}, points(12, 14, {12})));
    progress.end_round();
    runner.set_progress(nullptr);
    EXPECT_EQ(runner.stats().transients, 3);
    EXPECT_EQ(runner.stats().cached_points, 10);

    // the first round's transients depend on which worker finishes first
    const std::vector<std::string> lines = lines_of(out.str());
    ASSERT_EQ(lines.size(), 14u) << out.str();
    int before = 0;
    for (int done = 1; done <= 10; ++done) {
        const std::string& line = lines[static_cast<std::size_t>(done - 1)];
        const std::string head = fmt::format("delay rc: round 1, {} of 10 points, {} left, ", done, 10 - done);
        ASSERT_EQ(line.rfind(head, 0), 0u) << line;
        const std::string tail = line.substr(head.size());
        ASSERT_TRUE(tail == "0 transients so far" || tail == "1 transients so far" || tail == "2 transients so far")
            << line;
        const int transients = tail[0] - '0';
        EXPECT_GE(transients, before) << line;
        before = transients;
    }
    EXPECT_EQ(lines[9], "delay rc: round 1, 10 of 10 points, 0 left, 2 transients so far");
    EXPECT_EQ(lines[10], "delay rc: round 2, 10 of 12 points, 2 left, 2 transients so far");
    EXPECT_EQ(lines[11], "delay rc: round 2, 11 of 12 points, 1 left, 2 transients so far");
    EXPECT_EQ(lines[12], "delay rc: round 2, 12 of 12 points, 0 left, 2 transients so far");
    EXPECT_EQ(lines[13], "delay rc: round 3, 3 of 3 points, 0 left, 3 transients so far");
}

}
