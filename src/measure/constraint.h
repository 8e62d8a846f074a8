#pragma once

#include "measure/cell.h"
#include "measure/stimulus.h"
#include "spice/session.h"

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace ebbage::measure {

struct SearchLimits {
    double resolution = 0.5e-12;
    double root_resolution = 0.05e-12;
    double warm_half_width = 16e-12;
    int widenings = 3;
    double pushout = 0.10;
    double glitch = 0.05;
    double rail = 0.10;
};

// What a point searches. A grid point solves both criteria. A check that fails its bound test
// solves only the second criterion, which gives the Liberty value, and a searched check that joins
// the grid keeps that value and solves only pass-fail below it.
enum class Solve { both, second, first };

// The least passing and greatest failing offsets of a point's trials under each criterion.
// Seconds of +1 and -1 stand for none.
struct TrialBounds {
    double least_pass1 = 1.0;
    double most_fail1 = -1.0;
    double least_pass2 = 1.0;
    double most_fail2 = -1.0;
};

// One entry of a constraint table. x is the constrained edge's offset from the related edge
// (setup, recovery: before it; hold, removal: after it; pulse width: the width). Larger x passes.
struct ConstraintPoint {
    std::string key;
    const Constraint* constraint = nullptr;
    const ConstraintCase* entry = nullptr;
    double related_slew = 0.0;
    double constrained_slew = 0.0;
    double fail_end = 0.0;
    double pass_end = 0.0;
    Solve solve = Solve::both;
    std::optional<double> guess;
    std::optional<double> second_guess;
    std::optional<double> known_second;
    // The reference delay where a run at this point already gave it, or 0 for a held output,
    // whose reference gives no value; the point then runs no reference of its own.
    std::optional<double> known_reference;
    TrialBounds seen;
};

// The cold bracket for a table point, from the corner's own fresh clock-to-output delay. A
// pulse's failing end is the width of its ramps.
void size_bracket(ConstraintPoint& point, double clock_to_output);

int bisection_steps(double width, double resolution);

// The most narrowing steps of a search over a bracket: its bisection steps and two more.
int step_cap(double width, double resolution);

// The x that the trials may reach: the cold bracket, or around the warm starts as far as their
// widenings go. A warm search that cannot bracket within it is run again cold.
std::pair<double, double> search_range(const ConstraintPoint& point, const SearchLimits& limits);

// The bracket that the second criterion's search starts from: around its warm start, from the
// trials of a bound test at the point, or the cold bracket.
std::pair<double, double> second_bracket(const ConstraintPoint& point, const SearchLimits& limits);

// The most transients that a point may take: the reference, a pulse's ramp trial, both ends of
// each bracket with their widenings, and the capped steps of each criterion that it solves.
int trial_limit(const ConstraintPoint& point, const SearchLimits& limits);

spice::Point constraint_point(const ConstraintPoint& point, const Conditions& conditions,
                              const SearchLimits& limits, double load, const std::filesystem::path& decks);

// A reference and one trial with the constrained edge at x, judged by both criteria.
spice::Point offset_point(const ConstraintPoint& point, const Conditions& conditions, const SearchLimits& limits,
                          double load, const std::filesystem::path& decks, double x);

struct OffsetTrial {
    bool pass_fail = false;
    bool second = false;
    double delay = 0.0;
    double peak = 0.0;
    double reference_delay = 0.0;
};

OffsetTrial read_offset(const ConstraintPoint& point, const spice::PointResult& result);

// A bound test: the reference and two trials on the written criterion, the bound below and above
// the table's interpolated value. A pulse's lower trial is no narrower than its ramps.
spice::Point bound_point(const ConstraintPoint& point, const Conditions& conditions, const SearchLimits& limits,
                         double load, const std::filesystem::path& decks, double interpolated, double bound);

struct BoundOutcome {
    double low = 0.0;
    double high = 0.0;
    bool low_passes = false;
    bool high_passes = false;
    bool high_run = false;
    // the lower trial was a pulse as wide as its ramps, which then is the value where it passes
    bool low_is_ramp = false;
    double reference_delay = 0.0;
    TrialBounds seen;

    bool ramp_limited() const { return low_is_ramp && low_passes; }
};

BoundOutcome read_bound(const ConstraintPoint& point, const spice::PointResult& result, double interpolated,
                        double bound);

// Of a point measured in several side states the widest value counts, so its bound holds where
// every side passes above it and some side lies at or above the lower trial.
bool bound_holds(const std::vector<BoundOutcome>& sides);

// The sides of a point whose bound does not hold that need a search: those that failed above the
// bound, or every side where all passed below it. A ramp-limited side has its value already.
std::vector<std::size_t> sides_to_search(const std::vector<BoundOutcome>& sides);

// The search of one side after its bound test, on the second criterion, from the bracket that the
// test found and with the test's reference delay.
ConstraintPoint search_after_bound(ConstraintPoint point, const BoundOutcome& outcome);

struct ConstraintValue {
    double pass_fail = 0.0;
    double second = 0.0;
    double value = 0.0;
    double reference_delay = 0.0;
    double pass_fail_bracket = 0.0;
    double second_bracket = 0.0;
    int pass_fail_steps = 0;
    int second_steps = 0;
    bool ramp_limited = false;
    bool pass_fail_ramp_limited = false;
    bool pushout = true;
    TrialBounds seen;
    Solve solve = Solve::both;
    int trials = 0;
};

// A time that the deck printed as NAME_ps, whole picoseconds, and NAME_fs, the femtoseconds
// left, because ngspice's echo gives six digits.
double split_time(const ConstraintPoint& point, const spice::PointResult& result, const std::string& name);

// Of a table point measured in several side states, the widest value is kept.
double widest(const std::vector<double>& values);

// The Liberty value is the larger, safer, of the two criteria.
double safer(double pass_fail, double second);

// the widest final brackets of a table's searches
struct Brackets {
    double second = 0.0;
    double pass_fail = 0.0;
};

// A pass-fail search at a kept value has no second bracket of its own. Throws on a bracket that
// is negative or not a finite number, which the widest would otherwise pass over.
void keep_widest(Brackets& widest, const ConstraintValue& value);

// Throws when the point failed, when a bracket did not hold, when a trial passed below one that
// failed, when a final bracket is crossed, or when the deck ran more transients than the point
// allows.
ConstraintValue read_constraint(const ConstraintPoint& point, const spice::PointResult& result,
                                const SearchLimits& limits);

}
