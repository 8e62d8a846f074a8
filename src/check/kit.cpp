#include "check/kit.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace ebbage::check {

namespace {

const char* const header = "cell,arc,timing_type,table,index,own_ps,kit_ps";

std::vector<std::string> fields(const std::string& line) {
    std::vector<std::string> out;
    std::string field;
    std::istringstream in(line);
    while (std::getline(in, field, ','))
        out.push_back(field);
    if (!line.empty() && line.back() == ',')
        out.emplace_back();
    return out;
}

double finite(const std::string& text, const std::string& where) {
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (text.empty() || used != text.size() || !std::isfinite(value))
        throw std::runtime_error(fmt::format("{}: '{}' is not a finite number", where, text));
    return value;
}

bool constraint_table(const std::string& table) { return table == "rise_constraint" || table == "fall_constraint"; }

}

std::map<std::string, KitMedian> constraint_medians(const std::string& csv, const std::string& source) {
    std::istringstream lines(csv);
    std::string line;
    // signoff writes the CSV with CRLF line ends
    auto next = [&] {
        if (!std::getline(lines, line))
            return false;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        return true;
    };
    if (!next() || line != header)
        throw std::runtime_error(fmt::format("{}:1: the header is not signoff's '{}'", source, header));

    std::map<std::string, std::vector<double>> errors;
    for (int number = 2; next(); ++number) {
        const std::string where = fmt::format("{}:{}", source, number);
        if (line.empty())
            throw std::runtime_error(where + ": empty line");
        const auto row = fields(line);
        if (row.size() != 7)
            throw std::runtime_error(fmt::format("{}: {} fields where the header has 7", where, row.size()));
        if (row[0].empty())
            throw std::runtime_error(where + ": no cell");
        const double own = finite(row[5], where);
        const double kit = finite(row[6], where);
        if (!constraint_table(row[3]))
            continue;
        double error = 0.0;
        if (kit != 0.0)
            error = std::fabs(own - kit) / std::fabs(kit) * 100.0;
        else if (own != 0.0)
            error = std::numeric_limits<double>::infinity();
        errors[row[0]].push_back(error);
    }

    std::map<std::string, KitMedian> out;
    for (auto& [cell, values] : errors) {
        std::sort(values.begin(), values.end());
        const std::size_t n = values.size();
        const double median = n % 2 ? values[n / 2] : (values[n / 2 - 1] + values[n / 2]) / 2.0;
        out[cell] = {n, median};
    }
    return out;
}

std::set<std::string> cells_over(const std::map<std::string, KitMedian>& medians, double bound_pct) {
    std::set<std::string> out;
    for (const auto& [cell, median] : medians)
        if (median.median_pct > bound_pct)
            out.insert(cell);
    return out;
}

int drop_constraint_tables(liberty::Cell& cell) {
    int dropped = 0;
    for (auto& pin : cell.pins) {
        auto constraint = [](const liberty::Timing& timing) {
            return timing.tables.count("rise_constraint") || timing.tables.count("fall_constraint");
        };
        const auto kept = std::remove_if(pin.timings.begin(), pin.timings.end(), constraint);
        dropped += static_cast<int>(pin.timings.end() - kept);
        pin.timings.erase(kept, pin.timings.end());
    }
    return dropped;
}

}
