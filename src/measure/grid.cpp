#include "measure/grid.h"

#include "liberty/table.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>
#include <tuple>

namespace ebbage::measure {

namespace {

double value_at(const Grid& grid, std::size_t table, double x1, double x2) {
    liberty::Table out;
    out.index1 = grid.axis1;
    if (grid.axis2.size() > 1)
        out.index2 = grid.axis2;
    out.values = grid_table(grid, table);
    return out.two_axes() ? liberty::interpolate(out, x1, x2) : liberty::interpolate(out, x1);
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

bool on_grid(const Grid& grid, const Coordinate& at) {
    return std::binary_search(grid.axis1.begin(), grid.axis1.end(), at.first) &&
           std::binary_search(grid.axis2.begin(), grid.axis2.end(), at.second);
}

std::vector<Check> unchecked(const Grid& grid, const std::set<Check>& checked) {
    std::vector<Check> pending;
    for (std::size_t i = 0; i + 1 < grid.axis1.size(); ++i)
        for (double line : grid.axis2) {
            Check check{1, grid.axis1[i], grid.axis1[i + 1], line};
            if (!checked.count(check))
                pending.push_back(check);
        }
    if (grid.axis2.size() > 1)
        for (std::size_t j = 0; j + 1 < grid.axis2.size(); ++j)
            for (double line : grid.axis1) {
                Check check{2, grid.axis2[j], grid.axis2[j + 1], line};
                if (!checked.count(check))
                    pending.push_back(check);
            }
    return pending;
}

// largest error over tables where a midpoint misses, or a negative number where none does
double missed_by(const Grid& grid, const Coordinate& at, const RefineRule& rule) {
    const auto& simulated = grid.checks.at(at);
    double error = -1.0;
    for (std::size_t table = 0; table < simulated.size(); ++table) {
        double interpolated = value_at(grid, table, at.first, at.second);
        if (misses(simulated[table], interpolated, rule))
            error = std::max(error, std::fabs(simulated[table] - interpolated));
    }
    return error;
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

std::vector<Refinement> refine(std::vector<Grid>& grids, const Measure& measure, const RefineRule& rule) {
    for (const auto& grid : grids)
        if (grid.axis1.size() < 2 || grid.axis2.empty())
            throw std::invalid_argument("a grid needs two points on its first axis");
    std::vector<Refinement> results(grids.size());
    std::vector<std::set<Check>> checked(grids.size());
    std::vector<bool> done(grids.size(), false);

    auto run = [&](const std::vector<Request>& requests) {
        if (requests.empty())
            return;
        auto values = measure(requests);
        if (values.size() != requests.size())
            throw std::runtime_error("a grid measure returned the wrong number of points");
        for (std::size_t i = 0; i < requests.size(); ++i) {
            Grid& grid = grids[requests[i].grid];
            (requests[i].check ? grid.checks : grid.values)[requests[i].at] = values[i];
            ++(requests[i].check ? results[requests[i].grid].checks : results[requests[i].grid].points);
        }
    };

    for (int round = 0;; ++round) {
        // grid points, including lines that the last round added
        std::vector<Request> requests;
        for (std::size_t g = 0; g < grids.size(); ++g) {
            Grid& grid = grids[g];
            if (grid.failed)
                continue;
            for (double x1 : grid.axis1)
                for (double x2 : grid.axis2) {
                    Coordinate at{x1, x2};
                    if (grid.values.count(at))
                        continue;
                    if (rule.checks_are_grid_points && grid.checks.count(at))
                        grid.values[at] = grid.checks.at(at);
                    else
                        requests.push_back({g, at, false});
                }
        }
        run(requests);

        // midpoints of intervals not yet checked
        requests.clear();
        std::vector<std::vector<Check>> pending(grids.size());
        for (std::size_t g = 0; g < grids.size(); ++g) {
            if (done[g])
                continue;
            if (grids[g].failed) {
                done[g] = true;
                continue;
            }
            pending[g] = unchecked(grids[g], checked[g]);
            if (pending[g].empty() || round >= rule.most_rounds) {
                results[g].capped = results[g].capped || !pending[g].empty();
                done[g] = true;
                pending[g].clear();
                continue;
            }
            results[g].rounds = round + 1;
            for (const auto& check : pending[g]) {
                Coordinate at = midpoint_of(check);
                if (!grids[g].checks.count(at) &&
                    std::none_of(requests.begin(), requests.end(),
                                 [&](const Request& r) { return r.grid == g && r.at == at; }))
                    requests.push_back({g, at, true});
            }
        }
        if (std::all_of(done.begin(), done.end(), [](bool d) { return d; }))
            break;
        run(requests);

        // each axis takes its worst missing midpoint while it has room; the other misses wait
        for (std::size_t g = 0; g < grids.size(); ++g) {
            Grid& grid = grids[g];
            if (grid.failed)
                continue;
            std::vector<Check> missed[3];
            double worst[3] = {-1.0, -1.0, -1.0};
            double where[3] = {0.0, 0.0, 0.0};
            for (const auto& check : pending[g]) {
                Coordinate at = midpoint_of(check);
                double error = missed_by(grid, at, rule);
                if (error < 0) {
                    checked[g].insert(check);
                    continue;
                }
                missed[check.axis].push_back(check);
                if (error > worst[check.axis]) {
                    worst[check.axis] = error;
                    where[check.axis] = check.axis == 1 ? at.first : at.second;
                }
            }
            for (int axis : {1, 2}) {
                if (missed[axis].empty())
                    continue;
                auto& values = axis == 1 ? grid.axis1 : grid.axis2;
                if (values.size() >= (grid.most_points ? grid.most_points : rule.most_points)) {
                    results[g].capped = true;
                    checked[g].insert(missed[axis].begin(), missed[axis].end());
                    continue;
                }
                values.insert(std::upper_bound(values.begin(), values.end(), where[axis]), where[axis]);
            }
        }
    }

    // remaining error of each table against the final grid, over every checked midpoint
    for (std::size_t g = 0; g < grids.size(); ++g) {
        const Grid& grid = grids[g];
        if (grid.values.empty() || grid.failed)
            continue;
        std::size_t tables = grid.values.begin()->second.size();
        results[g].worst.assign(tables, Midpoint{});
        for (const auto& [at, simulated] : grid.checks) {
            if (on_grid(grid, at))
                continue;
            for (std::size_t table = 0; table < tables; ++table) {
                double interpolated = value_at(grid, table, at.first, at.second);
                Midpoint point{at, table, simulated[table], interpolated};
                auto& slot = results[g].worst[table];
                if (std::fabs(point.simulated - point.interpolated) > std::fabs(slot.simulated - slot.interpolated))
                    slot = point;
            }
        }
    }
    return results;
}

}
