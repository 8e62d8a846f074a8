#pragma once

#include <filesystem>
#include <map>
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
};

struct PointResult {
    std::string key;
    bool ok = false;
    std::string error;
    bool pass = false;
    std::map<std::string, double> values;
    std::vector<Trial> trials;
    std::vector<std::string> lines;
    // ebb begin lines run for this point; 0 when the result came from the cache
    int transients = 0;
    bool cached = false;
};

// Everything before .control (title, models, netlist, sources), and the control
// lines that run once per session before its points.
struct Deck {
    std::string head;
    std::string setup;
};

struct RunOptions {
    std::filesystem::path run_root = "build/runs";
    std::filesystem::path cache_dir = "build/cache";
    std::filesystem::path spiceinit;
    std::string ngspice = "ngspice";
    int jobs = 1;
    int points_per_session = 40;
    bool use_cache = true;
};

// Totals over every run() of a Runner. points counts cached points too, and transients counts
// only those that ran.
struct Stats {
    int sessions = 0;
    int points = 0;
    int cached_points = 0;
    int transients = 0;
    double seconds = 0.0;
};

// Splits one session's output into point results. keys lists the points of the session in
// order. A point is ok only when its result line is present, every line of it parses, every
// error line within it was a failed measure on a trial that the deck judged failing, and
// ngspice exited with status zero.
std::vector<PointResult> parse_session(const std::string& output, const std::vector<std::string>& keys,
                                       int exit_status);

std::string session_text(const Deck& deck, const std::vector<Point>& points);

// Runs points in sessions of at most points_per_session points, options.jobs sessions at once,
// each worker in its own folder run_root/wN. A failed point's deck and log are copied to
// run_root/failed/KEY. A missing ngspice or a file that cannot be written throws.
class Runner {
public:
    explicit Runner(RunOptions options);
    std::vector<PointResult> run(const Deck& deck, const std::vector<Point>& points);
    const Stats& stats() const { return stats_; }
    const std::string& ngspice_version();

private:
    RunOptions options_;
    Stats stats_;
    std::string version_;
};

}
