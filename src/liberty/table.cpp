#include "liberty/table.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace ebbage::liberty {

namespace {

std::size_t row_length(const Table& table) { return std::max<std::size_t>(1, table.index2.size()); }

std::size_t offset(const Table& table, std::size_t i, std::size_t j)
{
    std::size_t columns = row_length(table);
    if (i >= table.index1.size() || j >= columns || i * columns + j >= table.values.size())
        throw std::out_of_range(fmt::format("table entry ({}, {}) lies outside a {}x{} table with {} values", i, j,
                                            table.index1.size(), table.index2.size(), table.values.size()));
    return i * columns + j;
}

void check_axis(const std::vector<double>& axis, const char* name)
{
    for (std::size_t k = 0; k < axis.size(); ++k) {
        if (!std::isfinite(axis[k]))
            throw std::invalid_argument(fmt::format("{} entry {} is not a finite number", name, k));
        if (k > 0 && !(axis[k] > axis[k - 1]))
            throw std::invalid_argument(fmt::format("{} is not strictly increasing at entry {} ({} after {})", name,
                                                    k, axis[k], axis[k - 1]));
    }
}

struct Position {
    std::size_t lower = 0;
    double fraction = 0.0;
};

// A point beyond either end takes the slope of the nearest interval, so the table
// extrapolates linearly as OpenSTA does. A one-point axis is constant along it.
Position locate(const std::vector<double>& axis, double x)
{
    std::size_t size = axis.size();
    if (size < 2)
        return {};

    std::size_t lower;
    if (x <= axis.front())
        lower = 0;
    else if (x >= axis.back())
        lower = size - 2;
    else
        lower = static_cast<std::size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin()) - 1;

    return {lower, (x - axis[lower]) / (axis[lower + 1] - axis[lower])};
}

}

double Table::at(std::size_t i, std::size_t j) const { return values[offset(*this, i, j)]; }

double& Table::at(std::size_t i, std::size_t j) { return values[offset(*this, i, j)]; }

void check(const Table& table)
{
    if (table.index1.empty())
        throw std::invalid_argument("table has an empty index_1");
    check_axis(table.index1, "index_1");
    check_axis(table.index2, "index_2");

    std::size_t expected = table.index1.size() * row_length(table);
    if (table.values.size() != expected)
        throw std::invalid_argument(fmt::format("table of {}x{} points holds {} values, expected {}",
                                                table.index1.size(), table.index2.size(), table.values.size(),
                                                expected));
    for (std::size_t k = 0; k < table.values.size(); ++k)
        if (!std::isfinite(table.values[k]))
            throw std::invalid_argument(fmt::format("table value {} is not a finite number", k));
}

double interpolate(const Table& table, double x1, double x2)
{
    check(table);

    Position p1 = locate(table.index1, x1);
    std::size_t i1 = table.index1.size() > 1 ? p1.lower + 1 : p1.lower;
    if (!table.two_axes())
        return (1.0 - p1.fraction) * table.at(p1.lower) + p1.fraction * table.at(i1);

    Position p2 = locate(table.index2, x2);
    std::size_t j1 = table.index2.size() > 1 ? p2.lower + 1 : p2.lower;
    double y00 = table.at(p1.lower, p2.lower);
    double y10 = table.at(i1, p2.lower);
    double y01 = table.at(p1.lower, j1);
    double y11 = table.at(i1, j1);
    double f1 = p1.fraction;
    double f2 = p2.fraction;
    return (1.0 - f1) * (1.0 - f2) * y00 + f1 * (1.0 - f2) * y10 + (1.0 - f1) * f2 * y01 + f1 * f2 * y11;
}

}
