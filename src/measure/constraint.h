#pragma once

#include "measure/cell.h"
#include "measure/stimulus.h"
#include "spice/session.h"

#include <optional>
#include <string>

namespace ebbage::measure {

struct SearchLimits {
    double resolution = 0.5e-12;
    double warm_half_width = 16e-12;
    int widenings = 3;
    double pushout = 0.10;
    double glitch = 0.05;
    double rail = 0.10;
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
    std::optional<double> guess;
    std::optional<double> second_guess;
    bool both = true;
};

// The cold bracket for a table point, from the corner's own fresh clock-to-output delay.
void size_bracket(ConstraintPoint& point, double clock_to_output);

int bisection_steps(double width, double resolution);

// The x that the trials may reach: the cold bracket, or around a warm start as far as its
// widenings go. A warm search that cannot bracket within it is run again cold.
std::pair<double, double> search_range(const ConstraintPoint& point, const SearchLimits& limits);

// The most transients that a point may take: reference, both ends of each bracket with their
// widenings, and the bisection steps of both criteria.
int trial_limit(const ConstraintPoint& point, const SearchLimits& limits);

spice::Point constraint_point(const ConstraintPoint& point, const Conditions& conditions,
                              const SearchLimits& limits, double load);

struct ConstraintValue {
    double pass_fail = 0.0;
    double second = 0.0;
    double value = 0.0;
    double reference_delay = 0.0;
    bool ramp_limited = false;
    bool pushout = true;
    bool both = true;
    int trials = 0;
};

// The Liberty value is the larger, safer, of the two criteria.
double safer(double pass_fail, double second);

// Throws when the point failed, when a bracket did not hold, or when the deck ran more
// transients than the point allows.
ConstraintValue read_constraint(const ConstraintPoint& point, const spice::PointResult& result,
                                const SearchLimits& limits);

}
