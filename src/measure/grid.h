#pragma once

#include <functional>
#include <map>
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

}
