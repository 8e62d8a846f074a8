#include "check/kit.h"

#include <fmt/format.h>
#include <fmt/ranges.h>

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

std::vector<ReferenceRow> read_reference(const std::string& csv, const std::string& source) {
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

    std::vector<ReferenceRow> out;
    for (int number = 2; next(); ++number) {
        const std::string where = fmt::format("{}:{}", source, number);
        if (line.empty())
            throw std::runtime_error(where + ": empty line");
        const auto row = fields(line);
        if (row.size() != 7)
            throw std::runtime_error(fmt::format("{}: {} fields where the header has 7", where, row.size()));
        if (row[0].empty())
            throw std::runtime_error(where + ": no cell");
        ReferenceRow entry{row[0], row[1], row[2], row[3], {}, finite(row[5], where), finite(row[6], where), number};
        std::istringstream index(row[4]);
        std::string part;
        while (index >> part) {
            if (part.find_first_not_of("0123456789") != std::string::npos)
                throw std::runtime_error(fmt::format("{}: index '{}' is not one or two whole numbers", where, row[4]));
            entry.index.push_back(std::stoul(part));
        }
        if (entry.index.empty() || entry.index.size() > 2)
            throw std::runtime_error(fmt::format("{}: index '{}' is not one or two whole numbers", where, row[4]));
        out.push_back(entry);
    }
    return out;
}

std::map<std::string, KitMedian> constraint_medians(const std::vector<ReferenceRow>& rows) {
    std::map<std::string, std::vector<double>> errors;
    for (const auto& row : rows)
        if (constraint_table(row.table))
            errors[row.cell].push_back(std::fabs(row.own_ps - row.kit_ps) / std::max(std::fabs(row.kit_ps), 0.001));

    std::map<std::string, KitMedian> out;
    for (auto& [cell, values] : errors) {
        std::sort(values.begin(), values.end());
        const std::size_t n = values.size();
        const double median = n % 2 ? values[n / 2] : (values[n / 2 - 1] + values[n / 2]) / 2.0;
        out[cell] = {n, median * 100.0};
    }
    return out;
}

std::map<std::string, KitMedian> constraint_medians(const std::string& csv, const std::string& source) {
    return constraint_medians(read_reference(csv, source));
}

std::string reference_mismatch(const liberty::Library& library, const std::vector<ReferenceRow>& rows,
                               const std::string& source) {
    struct Found {
        const liberty::Table* table = nullptr;
        bool named = false;
    };
    // every constraint table of the library, by cell, arc, timing type and table name
    std::map<std::string, Found> tables;
    auto key = [](const std::string& cell, const std::string& arc, const std::string& type, const std::string& name) {
        return cell + " " + arc + " " + type + " " + name;
    };
    for (const auto& cell : library.cells)
        for (const auto& pin : cell.pins)
            for (const auto& timing : pin.timings)
                for (const auto& [name, table] : timing.tables)
                    if (constraint_table(name))
                        tables[key(cell.name, timing.related_pin + "-" + pin.name, timing.timing_type, name)].table =
                            &table;

    std::set<std::string> judged;
    for (const auto& row : rows) {
        if (!constraint_table(row.table))
            continue;
        judged.insert(row.cell);
        const std::string where = fmt::format("{}:{}", source, row.line);
        const auto found = tables.find(key(row.cell, row.arc, row.timing_type, row.table));
        if (found == tables.end())
            return fmt::format("{}: the library has no {} {} {} of {}", where, row.arc, row.timing_type, row.table,
                               row.cell);
        found->second.named = true;
        const liberty::Table& table = *found->second.table;
        const std::size_t columns = table.two_axes() ? table.index2.size() : 1;
        const std::size_t first = row.index[0], second = row.index.size() > 1 ? row.index[1] : 0;
        if (row.index.size() != (table.two_axes() ? 2u : 1u) || first >= table.index1.size() || second >= columns)
            return fmt::format("{}: the {} {} of {} has no grid point {}", where, row.timing_type, row.table,
                               row.cell, fmt::join(row.index, " "));
        const double own_ps = table.values.at(first * columns + second) * 1000.0;
        if (std::fabs(own_ps - row.own_ps) > 6e-6 * std::fabs(own_ps) + 1e-9)
            return fmt::format("{}: {} ps where the library holds {:.6f} ps", where, row.own_ps, own_ps);
    }
    for (const auto& [name, found] : tables)
        if (!found.named && judged.count(name.substr(0, name.find(' '))))
            return fmt::format("{}: no row names the {}", source, name);
    return {};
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
