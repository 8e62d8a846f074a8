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

void check_grids(const std::vector<Grid>& grids) {
    for (const auto& grid : grids)
        if (grid.axis1.size() < 2 || grid.axis2.empty())
            throw std::invalid_argument("a grid needs two points on its first axis");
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

double interpolated_at(const Grid& grid, const Coordinate& at) { return value_at(grid, 0, at.first, at.second); }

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
    check_grids(grids);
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

namespace {

using CheckId = std::tuple<int, double, double, double, double>;

struct Placed {
    CheckId id;
    Coordinate at;
    int axis;
};

// line midpoints of every interval on every grid line, and the centre of every cell
std::vector<Placed> checks_of(const Grid& grid) {
    std::vector<Placed> out;
    const bool two_axes = grid.axis2.size() > 1;
    for (std::size_t i = 0; i + 1 < grid.axis1.size(); ++i) {
        const double middle = (grid.axis1[i] + grid.axis1[i + 1]) / 2;
        for (double line : grid.axis2)
            out.push_back({{1, grid.axis1[i], grid.axis1[i + 1], line, 0.0}, {middle, line}, 1});
    }
    if (!two_axes)
        return out;
    for (std::size_t j = 0; j + 1 < grid.axis2.size(); ++j) {
        const double middle = (grid.axis2[j] + grid.axis2[j + 1]) / 2;
        for (double line : grid.axis1)
            out.push_back({{2, grid.axis2[j], grid.axis2[j + 1], line, 0.0}, {line, middle}, 2});
    }
    for (std::size_t i = 0; i + 1 < grid.axis1.size(); ++i)
        for (std::size_t j = 0; j + 1 < grid.axis2.size(); ++j)
            out.push_back({{0, grid.axis1[i], grid.axis1[i + 1], grid.axis2[j], grid.axis2[j + 1]},
                           {(grid.axis1[i] + grid.axis1[i + 1]) / 2, (grid.axis2[j] + grid.axis2[j + 1]) / 2},
                           0});
    return out;
}

// the interval of axis that holds x, as the index of its lower end
std::size_t interval_of(const std::vector<double>& axis, double x) {
    auto upper = std::upper_bound(axis.begin(), axis.end(), x);
    std::size_t lower = upper == axis.begin() ? 0 : static_cast<std::size_t>(upper - axis.begin()) - 1;
    return std::min(lower, axis.size() - 2);
}

std::size_t cap_of(const Grid& grid, std::size_t most_points) {
    return grid.most_points ? grid.most_points : most_points;
}

bool has_room(const Grid& grid, int axis, std::size_t most_points) {
    const auto& values = axis == 1 ? grid.axis1 : grid.axis2;
    return values.size() < cap_of(grid, most_points);
}

}

double axis_error(const Grid& grid, int axis, const Coordinate& at) {
    const auto& along = axis == 1 ? grid.axis1 : grid.axis2;
    const auto& across = axis == 1 ? grid.axis2 : grid.axis1;
    if (along.size() < 3)
        return 0.0;
    const std::size_t i = interval_of(along, axis == 1 ? at.first : at.second);
    std::vector<std::size_t> lines;
    if (across.size() < 2) {
        lines.push_back(0);
    } else {
        const std::size_t j = interval_of(across, axis == 1 ? at.second : at.first);
        lines = {j, j + 1};
    }
    auto value = [&](std::size_t k, std::size_t line) {
        Coordinate point = axis == 1 ? Coordinate{along[k], across[line]} : Coordinate{across[line], along[k]};
        auto found = grid.values.find(point);
        if (found == grid.values.end() || found->second.empty())
            throw std::runtime_error("grid has no value at a grid point");
        return found->second.front();
    };
    auto divided = [&](std::size_t a, std::size_t line) {
        const double left = (value(a + 1, line) - value(a, line)) / (along[a + 1] - along[a]);
        const double right = (value(a + 2, line) - value(a + 1, line)) / (along[a + 2] - along[a + 1]);
        return (right - left) / (along[a + 2] - along[a]);
    };
    const double width = along[i + 1] - along[i];
    double largest = 0.0;
    for (std::size_t line : lines) {
        if (i >= 1)
            largest = std::max(largest, std::fabs(divided(i - 1, line)));
        if (i + 2 < along.size())
            largest = std::max(largest, std::fabs(divided(i, line)));
    }
    return largest * width * width / 4;
}

int centre_axis(const Grid& grid, const Coordinate& at, std::size_t most_points) {
    const int preferred = axis_error(grid, 2, at) > axis_error(grid, 1, at) ? 2 : 1;
    const int other = 3 - preferred;
    if (has_room(grid, preferred, most_points))
        return preferred;
    if (has_room(grid, other, most_points))
        return other;
    return 0;
}

std::vector<BoundRefinement> refine_bounded(std::vector<Grid>& grids, const Measure& measure,
                                            const ProbeMeasure& probe, const BoundRule& rule) {
    check_grids(grids);
    std::vector<BoundRefinement> results(grids.size());
    std::vector<std::set<CheckId>> held(grids.size());
    std::vector<bool> done(grids.size(), false);

    for (int round = 0;; ++round) {
        // grid points, including lines that the last round added
        std::vector<Request> requests;
        for (std::size_t g = 0; g < grids.size(); ++g) {
            if (done[g] || grids[g].failed)
                continue;
            for (double x1 : grids[g].axis1)
                for (double x2 : grids[g].axis2)
                    if (!grids[g].values.count({x1, x2}))
                        requests.push_back({g, {x1, x2}, false});
        }
        if (!requests.empty()) {
            auto values = measure(requests);
            if (values.size() != requests.size())
                throw std::runtime_error("a grid measure returned the wrong number of points");
            for (std::size_t i = 0; i < requests.size(); ++i) {
                grids[requests[i].grid].values[requests[i].at] = values[i];
                ++results[requests[i].grid].points;
            }
        }

        // bound tests of the checks that neither held nor were searched before
        std::vector<Probe> probes;
        std::vector<CheckId> ids;
        for (std::size_t g = 0; g < grids.size(); ++g) {
            if (done[g])
                continue;
            if (grids[g].failed) {
                done[g] = true;
                continue;
            }
            results[g].rounds = round + 1;
            for (const auto& check : checks_of(grids[g]))
                if (!held[g].count(check.id) && !grids[g].checks.count(check.at)) {
                    probes.push_back({g, check.at, check.axis, value_at(grids[g], 0, check.at.first, check.at.second)});
                    ids.push_back(check.id);
                }
        }
        if (!probes.empty()) {
            auto verdicts = probe(probes);
            if (verdicts.size() != probes.size())
                throw std::runtime_error("a probe measure returned the wrong number of checks");
            for (std::size_t i = 0; i < probes.size(); ++i) {
                Grid& grid = grids[probes[i].grid];
                BoundRefinement& result = results[probes[i].grid];
                CheckTally& tally = probes[i].axis == 0 ? result.centres : result.lines;
                ++tally.run;
                if (grid.failed)
                    continue;
                if (verdicts[i].within) {
                    held[probes[i].grid].insert(ids[i]);
                    continue;
                }
                const Coordinate where = verdicts[i].at.value_or(probes[i].at);
                grid.checks[where] = std::vector<double>(1, verdicts[i].value);
                ++tally.searched;
                const double error = std::fabs(verdicts[i].value - value_at(grid, 0, where.first, where.second));
                tally.worst = std::max(tally.worst, error);
                result.largest = std::max(result.largest, error);
            }
        }

        // each axis gains the line through its worst failing point
        for (std::size_t g = 0; g < grids.size(); ++g) {
            if (done[g])
                continue;
            Grid& grid = grids[g];
            if (grid.failed) {
                done[g] = true;
                continue;
            }
            double worst[3] = {-1.0, -1.0, -1.0};
            double where[3] = {0.0, 0.0, 0.0};
            bool stuck = false;
            for (const auto& [at, searched] : grid.checks) {
                if (on_grid(grid, at))
                    continue;
                const double error = std::fabs(searched.front() - value_at(grid, 0, at.first, at.second));
                if (error <= rule.bound)
                    continue;
                const bool on_line1 = std::binary_search(grid.axis1.begin(), grid.axis1.end(), at.first);
                const bool on_line2 = std::binary_search(grid.axis2.begin(), grid.axis2.end(), at.second);
                int axis = on_line2 ? 1 : on_line1 ? 2 : centre_axis(grid, at, rule.most_points);
                if (axis == 0 || !has_room(grid, axis, rule.most_points)) {
                    stuck = true;
                    continue;
                }
                if (error > worst[axis]) {
                    worst[axis] = error;
                    where[axis] = axis == 1 ? at.first : at.second;
                }
            }
            if (stuck) {
                results[g].capped = true;
                done[g] = true;
                continue;
            }
            if (worst[1] < 0 && worst[2] < 0) {
                results[g].met = true;
                done[g] = true;
                continue;
            }
            if (round + 1 >= rule.most_rounds) {
                results[g].capped = true;
                done[g] = true;
                continue;
            }
            for (int axis : {1, 2}) {
                if (worst[axis] < 0)
                    continue;
                auto& values = axis == 1 ? grid.axis1 : grid.axis2;
                values.insert(std::upper_bound(values.begin(), values.end(), where[axis]), where[axis]);
            }
        }
        if (std::all_of(done.begin(), done.end(), [](bool d) { return d; }))
            break;
    }

    // every searched point against the final table
    for (std::size_t g = 0; g < grids.size(); ++g) {
        const Grid& grid = grids[g];
        if (grid.failed) {
            results[g].met = false;
            continue;
        }
        for (const auto& [at, searched] : grid.checks) {
            if (on_grid(grid, at))
                continue;
            Midpoint point{at, 0, searched.front(), value_at(grid, 0, at.first, at.second)};
            if (std::fabs(point.simulated - point.interpolated) >
                std::fabs(results[g].worst.simulated - results[g].worst.interpolated))
                results[g].worst = point;
        }
    }
    return results;
}

}
