#include "measure/grid.h"

#include "liberty/table.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <tuple>
#include <stdexcept>

namespace ebbage::measure {

namespace {

liberty::Table as_table(const Grid& grid, std::size_t table) {
    liberty::Table out;
    out.index1 = grid.axis1;
    if (grid.axis2.size() > 1)
        out.index2 = grid.axis2;
    out.values = grid_table(grid, table);
    return out;
}

double value_at(const Grid& grid, std::size_t table, double x1, double x2) {
    liberty::Table out = as_table(grid, table);
    return out.two_axes() ? liberty::interpolate(out, x1, x2) : liberty::interpolate(out, x1);
}

void measure_missing(Grid& grid, const std::vector<Coordinate>& wanted, const Measure& measure, int& points) {
    std::vector<Coordinate> missing;
    for (const auto& at : wanted)
        if (!grid.values.count(at) && std::find(missing.begin(), missing.end(), at) == missing.end())
            missing.push_back(at);
    if (missing.empty())
        return;
    auto results = measure(missing);
    if (results.size() != missing.size())
        throw std::runtime_error("a grid measure returned the wrong number of points");
    for (std::size_t i = 0; i < missing.size(); ++i)
        grid.values[missing[i]] = results[i];
    points += static_cast<int>(missing.size());
}

// a check is one interval of one axis on one line of the other axis
struct Check {
    int axis;
    double low, high, line;
    bool operator<(const Check& other) const {
        return std::tie(axis, low, high, line) < std::tie(other.axis, other.low, other.high, other.line);
    }
};

Coordinate midpoint_of(const Check& check) {
    double middle = (check.low + check.high) / 2;
    return check.axis == 1 ? Coordinate{middle, check.line} : Coordinate{check.line, middle};
}

// the worst midpoints go in first, so that a full axis keeps the ones that matter most
void add_worst_first(std::vector<double>& axis, const std::map<double, double>& errors, std::size_t most,
                     bool& capped) {
    std::vector<std::pair<double, double>> order(errors.begin(), errors.end());
    std::stable_sort(order.begin(), order.end(), [](const auto& a, const auto& b) { return a.second > b.second; });
    for (const auto& [x, error] : order) {
        if (axis.size() >= most) {
            capped = true;
            return;
        }
        axis.insert(std::upper_bound(axis.begin(), axis.end(), x), x);
    }
}

}

bool misses(double simulated, double interpolated, const RefineRule& rule) {
    double error = std::fabs(simulated - interpolated);
    return error > rule.absolute && error > rule.relative * std::fabs(simulated);
}

std::vector<double> grid_table(const Grid& grid, std::size_t table) {
    std::vector<double> values;
    for (double x1 : grid.axis1)
        for (double x2 : grid.axis2) {
            auto found = grid.values.find({x1, x2});
            if (found == grid.values.end() || found->second.size() <= table)
                throw std::runtime_error("grid has no value at a grid point");
            values.push_back(found->second[table]);
        }
    return values;
}

Refinement refine(Grid& grid, const Measure& measure, const RefineRule& rule) {
    if (grid.axis1.size() < 2 || grid.axis2.empty())
        throw std::invalid_argument("a grid needs two points on its first axis");
    Refinement result;
    std::set<Check> checked;
    const bool two_axes = grid.axis2.size() > 1;

    for (int round = 0;; ++round) {
        std::vector<Coordinate> corners;
        for (double x1 : grid.axis1)
            for (double x2 : grid.axis2)
                corners.push_back({x1, x2});
        measure_missing(grid, corners, measure, result.points);

        std::vector<Check> pending;
        for (std::size_t i = 0; i + 1 < grid.axis1.size(); ++i)
            for (double line : grid.axis2) {
                Check check{1, grid.axis1[i], grid.axis1[i + 1], line};
                if (!checked.count(check))
                    pending.push_back(check);
            }
        if (two_axes)
            for (std::size_t j = 0; j + 1 < grid.axis2.size(); ++j)
                for (double line : grid.axis1) {
                    Check check{2, grid.axis2[j], grid.axis2[j + 1], line};
                    if (!checked.count(check))
                        pending.push_back(check);
                }
        if (pending.empty())
            break;
        if (round >= rule.most_rounds) {
            result.capped = true;
            break;
        }
        result.rounds = round + 1;

        std::vector<Coordinate> middles;
        for (const auto& check : pending)
            middles.push_back(midpoint_of(check));
        measure_missing(grid, middles, measure, result.points);

        std::map<double, double> add1, add2;
        for (const auto& check : pending) {
            checked.insert(check);
            Coordinate at = midpoint_of(check);
            const auto& simulated = grid.values.at(at);
            double error = -1.0;
            for (std::size_t table = 0; table < simulated.size(); ++table) {
                double interpolated = value_at(grid, table, at.first, at.second);
                if (misses(simulated[table], interpolated, rule))
                    error = std::max(error, std::fabs(simulated[table] - interpolated));
            }
            if (error >= 0) {
                auto& slot = (check.axis == 1 ? add1 : add2)[check.axis == 1 ? at.first : at.second];
                slot = std::max(slot, error);
            }
        }

        add_worst_first(grid.axis1, add1, rule.most_points, result.capped);
        add_worst_first(grid.axis2, add2, rule.most_points, result.capped);
    }

    // remaining error of each table against the final grid
    std::size_t tables = grid.values.begin()->second.size();
    result.worst.assign(tables, Midpoint{});
    for (const auto& check : checked) {
        Coordinate at = midpoint_of(check);
        bool on_grid = std::binary_search(grid.axis1.begin(), grid.axis1.end(), at.first) &&
                       std::binary_search(grid.axis2.begin(), grid.axis2.end(), at.second);
        if (on_grid)
            continue;
        const auto& simulated = grid.values.at(at);
        for (std::size_t table = 0; table < tables; ++table) {
            double interpolated = value_at(grid, table, at.first, at.second);
            Midpoint point{at, table, simulated[table], interpolated};
            auto& slot = result.worst[table];
            if (std::fabs(point.simulated - point.interpolated) > std::fabs(slot.simulated - slot.interpolated))
                slot = point;
        }
    }
    return result;
}

}
