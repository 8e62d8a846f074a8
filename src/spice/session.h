#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <mutex>
#include <ostream>
#include <string>
#include <vector>

namespace ebbage::spice {

// One transient of a point, as the deck judged it.
struct Trial {
    std::string tag;
    std::string kind;
    bool pass = false;
    std::map<std::string, double> values;
    std::vector<std::string> forgiven;
};

struct Point {
    std::string key;
    std::string control;
    // The most transients that the point may run, or 0 for no bound. A point past it fails, is
    // never stored in the cache, and fails the same way when a cached result is replayed.
    int transient_limit = 0;
    // The transients that the point is expected to run, which sizes the instances that a run
    // starts.
    int expected_transients = 1;
};

struct PointResult {
    std::string key;
    bool ok = false;
    std::string error;
    bool pass = false;
    std::map<std::string, double> values;
    std::vector<Trial> trials;
    std::vector<std::string> lines;
    // ebb begin lines of the point, also when its result was replayed from the cache
    int transients = 0;
    bool cached = false;
};

// Everything before .control (title, models, netlist, sources), and the control
// lines that run once per session before its points.
struct Deck {
    std::string head;
    std::string setup;
};

using FileReader = std::function<std::string(const std::filesystem::path&)>;

// The whole text of a regular file. Throws naming the file when it is absent or cannot be read.
std::string read_whole_file(const std::filesystem::path& file);

// Hashes what a deck head includes, so that a cache key follows the text of a file and never its
// path. A file named on a .include or .lib line is hashed together with every file that it
// includes in turn, a relative path being taken from the folder of the file that names it. A
// model library named on a .lib line is hashed once for each absolute path over the hasher's life.
class IncludeHasher {
public:
    explicit IncludeHasher(FileReader read = read_whole_file);

    // The head with the path on each .include and .lib line replaced by the hash of what it names.
    // A path in the head must be absolute, since the session resolves it from its own run folder.
    std::string keyed_head(const std::string& head);

    // 32 hex digits over FILE and the files that it includes in turn, read again on every call.
    std::string tree_hash(const std::filesystem::path& file);

    // tree_hash() of a model library, taken at the first call for its absolute path and kept.
    const std::string& library_hash(const std::filesystem::path& library);

private:
    FileReader read_;
    std::map<std::filesystem::path, std::string> libraries_;
};

struct RunOptions {
    std::filesystem::path run_root = "build/runs";
    std::filesystem::path cache_dir = "build/cache";
    std::filesystem::path spiceinit;
    std::string ngspice = "ngspice";
    int jobs = 1;
    int points_per_session = 40;
    // A run cuts its points into this many batches for each worker, or fewer where a batch
    // would pass points_per_session, so that a worker that finishes early takes another batch.
    int batches_per_worker = 4;
    // A run starts one new instance for each of these transients that its points are expected to
    // run. A load costs about as much as 30 transients, and an instance kept over a stage's rounds
    // serves many runs, so this keeps the loads below a tenth of a stage's core time.
    int transients_per_load = 250;
    bool use_cache = true;
};

// Totals over every run() of a Runner. points counts cached points too, and transients counts
// only those that ran. A load is one instance reading the deck head with its model library, and
// load_seconds and batch_seconds are the wall time of each instance spent on its loads and on its
// batches, which is core time, since every instance runs one thread.
struct Stats {
    int sessions = 0;
    int points = 0;
    int cached_points = 0;
    int transients = 0;
    int loads = 0;
    double load_seconds = 0.0;
    double batch_seconds = 0.0;
    double seconds = 0.0;
};

// Splits one session's output into point results. keys lists the points of the session in
// order. A point is ok only when its result line is present, every line of it parses, every
// error line within it was a failed measure on a trial that the deck judged failing, and
// ngspice exited with status zero.
std::vector<PointResult> parse_session(const std::string& output, const std::vector<std::string>& keys,
                                       int exit_status);

// The whole deck of a batch, which runs by hand with ngspice -b and prints the batch's lines.
std::string session_text(const Deck& deck, const std::vector<Point>& points);

// The control block of a batch as a script for an instance that holds the deck head already.
std::string batch_script(const std::vector<Point>& points);

// A progress line is due when the points done pass another tenth of the round's points. None is
// due in a round of fewer than ten points, nor when every point has finished, since the round
// then ends with a line of its own or starts another run.
bool progress_due(int before, int after, int total);

// Counts the points of a stage's rounds as they finish in any worker, and prints on out a line
// whenever progress_due() says so and after each round. The round's points are those of the runs
// that it has started so far, and the transients are those run since the stage began.
class RoundProgress {
public:
    // name: the stage and the cell, as "constraint sky130_fd_sc_hd__dfrtp_1"
    RoundProgress(std::ostream& out, std::string name);
    RoundProgress(const RoundProgress&) = delete;
    RoundProgress& operator=(const RoundProgress&) = delete;

    // ends the round before it, if that one is still open
    void start_round();
    void end_round();

    // points of a run, which start a round when none is open
    void add(int points);

    // points finished, replayed ones among them, and the transients that they ran
    void finish(int points, int transients);

private:
    void open_round();
    void print();

    std::mutex mutex_;
    std::ostream& out_;
    std::string name_;
    int round_ = 0;
    int done_ = 0;
    int total_ = 0;
    int transients_ = 0;
    bool open_ = false;
};

struct Instance;

// Runs points in batches of at most points_per_session points, options.jobs batches at once.
// Each worker keeps one ngspice instance in its own folder run_root/wN, with the deck head and
// its model library loaded once and every batch sourced into it as a script, and keeps it across
// run() calls while the head stays the same. An instance that ends, or that prints an error
// line, fails the points of its batch and is replaced by a fresh one. Each batch is also written
// out whole as session.sp, and its output as session.log. The deck and log of a point that
// failed, or whose result did not pass, are copied to run_root/failed/KEY. A missing ngspice, a
// .spiceinit that cannot be read, a file that cannot be written, or, with the cache on, a file
// that the deck head includes and that cannot be read throws. read takes the text of every
// included file for the cache keys. A run counts its points on the progress given, if any,
// replayed ones as soon as they are read and the others as each batch ends.
class Runner {
public:
    explicit Runner(RunOptions options, FileReader read = read_whole_file);
    ~Runner();
    Runner(const Runner&) = delete;
    Runner& operator=(const Runner&) = delete;
    std::vector<PointResult> run(const Deck& deck, const std::vector<Point>& points);
    const Stats& stats() const { return stats_; }
    const std::string& ngspice_version();
    void set_progress(RoundProgress* progress) { progress_ = progress; }

private:
    RunOptions options_;
    IncludeHasher includes_;
    Stats stats_;
    RoundProgress* progress_ = nullptr;
    std::string version_;
    std::vector<std::unique_ptr<Instance>> idle_;
};

}
