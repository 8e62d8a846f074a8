#pragma once

#include <functional>
#include <map>
#include <utility>
#include <vector>

namespace ebbage::measure {

using Coordinate = std::pair<double, double>;

// A table grid shared by several tables (cell_rise, rise_transition, ...). A one-axis grid
// keeps axis2 as {0}.
struct Grid {
    std::vector<double> axis1;
    std::vector<double> axis2;
    std::map<Coordinate, std::vector<double>> values;
};

// Simulates the given coordinates and returns one value per table at each.
using Measure = std::function<std::vector<std::vector<double>>(const std::vector<Coordinate>&)>;

struct RefineRule {
    double relative = 0.0;
    double absolute = 0.0;
    std::size_t most_points = 12;
    int most_rounds = 8;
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
    std::vector<Midpoint> worst;
    bool capped = false;
};

std::vector<double> grid_table(const Grid& grid, std::size_t table);

// Measures the grid, then the midpoint of every interval on every grid line, adding a midpoint to
// its axis where any table misses, until every interval has been checked or the counts run out.
// Refinement::worst holds, for each table, the midpoint furthest from the final table.
Refinement refine(Grid& grid, const Measure& measure, const RefineRule& rule);

}
