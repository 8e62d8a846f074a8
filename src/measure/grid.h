#pragma once

#include <functional>
#include <map>
#include <optional>
#include <utility>
#include <vector>

namespace ebbage::measure {

using Coordinate = std::pair<double, double>;

// A table grid shared by several tables (cell_rise, rise_transition, ...). A one-axis grid
// keeps axis2 as {0}. values holds the grid points; checks holds the midpoints that were
// simulated to judge the grid. most_points, where set, takes the place of the rule's. A measure
// sets failed when a point of the grid could not be measured, and refinement of that grid stops.
struct Grid {
    std::vector<double> axis1;
    std::vector<double> axis2;
    std::map<Coordinate, std::vector<double>> values;
    std::map<Coordinate, std::vector<double>> checks;
    std::size_t most_points = 0;
    bool failed = false;
};

// One simulation wanted: a coordinate of one grid, as a grid point or as a midpoint check.
struct Request {
    std::size_t grid = 0;
    Coordinate at;
    bool check = false;
};

// Simulates the requests and returns one value per table for each.
using Measure = std::function<std::vector<std::vector<double>>(const std::vector<Request>&)>;

struct RefineRule {
    double relative = 0.0;
    double absolute = 0.0;
    std::size_t most_points = 12;
    int most_rounds = 12;
    bool checks_are_grid_points = true;
};

// A midpoint misses when it lies further from the bilinear value than both the relative and the
// absolute bound allow.
bool misses(double simulated, double interpolated, const RefineRule& rule);

struct Midpoint {
    Coordinate at;
    std::size_t table = 0;
    double simulated = 0.0;
    double interpolated = 0.0;
};

struct Refinement {
    int rounds = 0;
    int points = 0;
    int checks = 0;
    std::vector<Midpoint> worst;
    bool capped = false;
};

std::vector<double> grid_table(const Grid& grid, std::size_t table);

// Measures each grid, then the midpoint of every interval on every grid line. In each round an
// axis gains its single worst missing midpoint, while it has room, and the new intervals and lines
// are checked in the next round. Every round of every grid is measured in one call. Refinement::worst
// holds, for each table, the checked midpoint furthest from the final table.
std::vector<Refinement> refine(std::vector<Grid>& grids, const Measure& measure, const RefineRule& rule);

// A check of a grid between its points: the midpoint of an interval on a grid line, named by the
// axis that the interval runs along, or the centre of a cell, axis 0.
struct Probe {
    std::size_t grid = 0;
    Coordinate at;
    int axis = 0;
    double interpolated = 0.0;
};

// A probe either holds its interpolated value within the bound, or gives the value searched in
// full at its point, or at another point where it found the table further off.
struct Verdict {
    bool within = false;
    double value = 0.0;
    std::optional<Coordinate> at;
};

// The bilinear value of a grid's first table, linear on a one-axis grid.
double interpolated_at(const Grid& grid, const Coordinate& at);

using ProbeMeasure = std::function<std::vector<Verdict>(const std::vector<Probe>&)>;

struct BoundRule {
    double bound = 3e-12;
    std::size_t most_points = 10;
    int most_rounds = 24;
};

// bound tests of one kind of check, those searched in full, and the largest error found
struct CheckTally {
    int run = 0;
    int searched = 0;
    double worst = 0.0;
};

struct BoundRefinement {
    int rounds = 0;
    int points = 0;
    CheckTally lines;
    CheckTally centres;
    bool capped = false;
    bool met = false;
    // the searched point furthest from the final table, and the largest error found at any time
    Midpoint worst;
    double largest = 0.0;
};

// What the axis alone leaves at the middle of the cell around at: the largest second divided
// difference on the cell's two lines, over the cell's interval and each neighbouring one, times a
// quarter of the cell's squared width. It is 0 on an axis of two points.
double axis_error(const Grid& grid, int axis, const Coordinate& at);

// The axis that a failing point inside a cell goes to: the one whose second difference across
// the cell is larger, the first on a tie, or the other one where that is at its cap. 0 where both
// are at their caps.
int centre_axis(const Grid& grid, const Coordinate& at, std::size_t most_points);

// Measures each grid, then checks it at the midpoint of every interval on every grid line and at
// the centre of every cell. A probe that does not hold its bound comes back searched, and each
// axis gains the grid line through its worst failing point while it has room. A line midpoint
// goes to its own axis, and a point inside a cell to centre_axis(). A grid stops as not met when
// a failing point has no axis with room. The misses that wait are judged again against the refined
// table, and probes that held are kept while their interval or cell stands.
std::vector<BoundRefinement> refine_bounded(std::vector<Grid>& grids, const Measure& measure,
                                            const ProbeMeasure& probe, const BoundRule& rule);

}
