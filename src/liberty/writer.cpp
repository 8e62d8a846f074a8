#include "liberty/writer.h"

#include "liberty/kit.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace ebbage::liberty {

namespace {

const std::vector<std::string> table_order = {"cell_rise",       "cell_fall",       "rise_transition",
                                              "fall_transition", "rise_constraint", "fall_constraint"};

const std::regex identifier("[A-Za-z_][A-Za-z0-9_]*");

std::string number(double value)
{
    std::string text = fmt::format("{:.10f}", value);
    if (text.find_first_not_of("-0.") == std::string::npos)
        return "0.0000000000";
    return text;
}

std::string numbers(const std::vector<double>& values, std::size_t first, std::size_t count)
{
    std::string text;
    for (std::size_t k = first; k < first + count; ++k)
        text += (k == first ? "" : ", ") + number(values[k]);
    return text;
}

std::string quoted(const std::string& value, const std::string& what)
{
    if (value.find_first_of("\"\\\n\r") != std::string::npos)
        throw std::invalid_argument(fmt::format("{} holds a quote, backslash or line break: {}", what, value));
    return "\"" + value + "\"";
}

void require(bool condition, const std::string& problem)
{
    if (!condition)
        throw std::invalid_argument(problem);
}

std::string template_kind(const std::string& table_name, const std::string& timing_type)
{
    if (table_name.find("constraint") == std::string::npos)
        return "delay";
    return timing_type == "min_pulse_width" ? "pulse" : "constraint";
}

std::string template_key(const Table& table)
{
    return table.variable1 + "|" + table.variable2 + "|" + numbers(table.index1, 0, table.index1.size()) + "|" +
           numbers(table.index2, 0, table.index2.size());
}

class Templates {
public:
    void add(const Table& table, const std::string& kind)
    {
        std::string key = template_key(table);
        if (names_.count(key))
            return;
        std::string size = table.two_axes() ? fmt::format("{}x{}", table.index1.size(), table.index2.size())
                                            : fmt::format("{}", table.index1.size());
        std::string stem = kind + "_template_" + size;
        std::string name = fmt::format("{}_{}", stem, ++counts_[stem]);
        names_[key] = name;
        order_.push_back(&table);
    }

    std::string name(const Table& table) const { return names_.at(template_key(table)); }

    void write(std::ostream& out) const
    {
        for (const Table* table : order_) {
            out << fmt::format("    lu_table_template ({}) {{\n", quoted(name(*table), "template name"));
            out << fmt::format("        variable_1 : {};\n", quoted(table->variable1, "variable_1"));
            if (table->two_axes())
                out << fmt::format("        variable_2 : {};\n", quoted(table->variable2, "variable_2"));
            out << fmt::format("        index_1 (\"{}\");\n", numbers(table->index1, 0, table->index1.size()));
            if (table->two_axes())
                out << fmt::format("        index_2 (\"{}\");\n", numbers(table->index2, 0, table->index2.size()));
            out << "    }\n";
        }
    }

private:
    std::map<std::string, std::string> names_;
    std::map<std::string, int> counts_;
    std::vector<const Table*> order_;
};

void check_table(const Table& table, const std::string& where)
{
    try {
        check(table);
    } catch (const std::invalid_argument& error) {
        throw std::invalid_argument(fmt::format("{}: {}", where, error.what()));
    }
    require(!table.variable1.empty(), where + ": table has no variable_1");
    require(table.two_axes() == !table.variable2.empty(),
            where + ": table names variable_2 without index_2, or index_2 without variable_2");
}

void check_cell(const Cell& cell, const Header& header)
{
    require(!cell.name.empty(), "a cell has no name");
    require(cell.area > 0.0 && std::isfinite(cell.area), fmt::format("cell {} has no area", cell.name));

    std::set<std::string> pg_names;
    for (const PgPin& pg : cell.pg_pins) {
        require(!pg.name.empty() && pg_names.insert(pg.name).second,
                fmt::format("cell {} has an unnamed or repeated pg_pin {}", cell.name, pg.name));
        require(!pg.pg_type.empty(), fmt::format("pg_pin {} of cell {} has no pg_type", pg.name, cell.name));
        bool mapped = std::any_of(header.voltage_map.begin(), header.voltage_map.end(),
                                  [&](const auto& entry) { return entry.first == pg.voltage_name; });
        require(mapped, fmt::format("pg_pin {} of cell {} names voltage {}, which no voltage_map gives", pg.name,
                                    cell.name, pg.voltage_name));
    }

    const Storage& storage = cell.storage;
    if (!storage.group.empty()) {
        require(storage.group == "ff" || storage.group == "latch",
                fmt::format("cell {} has storage group {}; the writer knows ff and latch", cell.name, storage.group));
        require(!storage.variable1.empty() && !storage.variable2.empty(),
                fmt::format("storage group of cell {} lacks its variables", cell.name));
        for (const auto& [name, value] : storage.attributes)
            require(std::regex_match(name, identifier),
                    fmt::format("storage group of cell {} has an attribute named '{}'", cell.name, name));
    }

    std::set<std::string> pin_names;
    for (const Pin& pin : cell.pins)
        require(!pin.name.empty() && pin_names.insert(pin.name).second,
                fmt::format("cell {} has an unnamed or repeated pin {}", cell.name, pin.name));

    for (const Pin& pin : cell.pins) {
        std::string where = fmt::format("pin {} of cell {}", pin.name, cell.name);
        require(pin.direction == "input" || pin.direction == "output" || pin.direction == "inout" ||
                    pin.direction == "internal",
                fmt::format("{} has direction '{}'", where, pin.direction));
        for (const auto& value : {pin.capacitance, pin.rise_capacitance, pin.fall_capacitance, pin.max_transition,
                                  pin.max_capacitance})
            require(!value || std::isfinite(*value), where + " has a number that is not finite");
        for (const std::string* supply : {&pin.related_power_pin, &pin.related_ground_pin})
            require(supply->empty() || pg_names.count(*supply),
                    fmt::format("{} relates to {}, which is no pg_pin of the cell", where, *supply));

        for (const Timing& timing : pin.timings) {
            std::string arc = fmt::format("{} timing {} from {}", where, timing.timing_type, timing.related_pin);
            require(!timing.timing_type.empty(), arc + " has no timing_type");
            std::istringstream related(timing.related_pin);
            std::size_t count = 0;
            for (std::string name; related >> name; ++count)
                require(pin_names.count(name), fmt::format("{} relates to {}, which is no pin of the cell", arc, name));
            require(count > 0, arc + " has no related_pin");
            require(!timing.tables.empty(), arc + " holds no table");
            for (const auto& [name, table] : timing.tables) {
                require(std::find(table_order.begin(), table_order.end(), name) != table_order.end(),
                        fmt::format("{} holds a table named {}", arc, name));
                check_table(table, fmt::format("{} {}", arc, name));
            }
        }
    }
}

void write_table(std::ostream& out, const std::string& name, const Table& table, const Templates& templates)
{
    out << fmt::format("                {} ({}) {{\n", name, quoted(templates.name(table), "template name"));
    out << fmt::format("                    index_1 (\"{}\");\n", numbers(table.index1, 0, table.index1.size()));
    if (!table.two_axes()) {
        out << fmt::format("                    values (\"{}\");\n", numbers(table.values, 0, table.values.size()));
    } else {
        std::size_t columns = table.index2.size();
        out << fmt::format("                    index_2 (\"{}\");\n", numbers(table.index2, 0, columns));
        out << "                    values (";
        for (std::size_t row = 0; row < table.index1.size(); ++row) {
            if (row > 0)
                out << ", \\\n                        ";
            out << "\"" << numbers(table.values, row * columns, columns) << "\"";
        }
        out << ");\n";
    }
    out << "                }\n";
}

void write_header(std::ostream& out, const Header& header)
{
    auto simple = [&](const std::string& name) {
        for (const auto& [key, value] : header.simple)
            if (key == name)
                return value;
        return std::string();
    };
    auto complex = [&](const std::string& name) {
        for (const auto& [key, value] : header.complex)
            if (key == name)
                return value;
        return std::string();
    };

    std::string technology = complex("technology");
    if (!technology.empty())
        out << fmt::format("    technology ({});\n", technology);
    out << "    delay_model : table_lookup;\n";
    out << fmt::format("    capacitive_load_unit ({});\n", complex("capacitive_load_unit"));
    for (const std::string& name : required_simple_attributes())
        out << fmt::format("    {} : {};\n", name, simple(name));

    out << fmt::format("    operating_conditions ({}) {{\n",
                       quoted(header.operating_conditions_name, "operating_conditions name"));
    for (const auto& [name, value] : header.operating_conditions)
        out << fmt::format("        {} : {};\n", name, value);
    out << "    }\n";
    out << fmt::format("    default_operating_conditions : {};\n",
                       quoted(header.operating_conditions_name, "operating_conditions name"));

    for (const auto& [name, voltage] : header.voltage_map)
        out << fmt::format("    voltage_map ({}, {});\n", quoted(name, "voltage_map name"), number(voltage));
}

void write_cell(std::ostream& out, const Cell& cell, const Templates& templates)
{
    out << fmt::format("    cell ({}) {{\n", quoted(cell.name, "cell name"));
    out << fmt::format("        area : {};\n", number(cell.area));

    for (const PgPin& pg : cell.pg_pins) {
        out << fmt::format("        pg_pin ({}) {{\n", quoted(pg.name, "pg_pin name"));
        out << fmt::format("            voltage_name : {};\n", quoted(pg.voltage_name, "voltage_name"));
        out << fmt::format("            pg_type : {};\n", quoted(pg.pg_type, "pg_type"));
        out << "        }\n";
    }

    const Storage& storage = cell.storage;
    if (!storage.group.empty()) {
        out << fmt::format("        {} ({},{}) {{\n", storage.group, quoted(storage.variable1, "storage variable"),
                           quoted(storage.variable2, "storage variable"));
        for (const auto& [name, value] : storage.attributes)
            out << fmt::format("            {} : {};\n", name, quoted(value, name));
        out << "        }\n";
    }

    for (const Pin& pin : cell.pins) {
        out << fmt::format("        pin ({}) {{\n", quoted(pin.name, "pin name"));
        out << fmt::format("            direction : {};\n", quoted(pin.direction, "direction"));
        if (!pin.function.empty())
            out << fmt::format("            function : {};\n", quoted(pin.function, "function"));
        if (pin.clock)
            out << "            clock : true;\n";
        const std::pair<const char*, const std::optional<double>*> numeric[] = {
            {"capacitance", &pin.capacitance},       {"rise_capacitance", &pin.rise_capacitance},
            {"fall_capacitance", &pin.fall_capacitance}, {"max_transition", &pin.max_transition},
            {"max_capacitance", &pin.max_capacitance},
        };
        for (const auto& [name, value] : numeric)
            if (value->has_value())
                out << fmt::format("            {} : {};\n", name, number(**value));
        if (!pin.related_power_pin.empty())
            out << fmt::format("            related_power_pin : {};\n", quoted(pin.related_power_pin, "pg_pin"));
        if (!pin.related_ground_pin.empty())
            out << fmt::format("            related_ground_pin : {};\n", quoted(pin.related_ground_pin, "pg_pin"));

        for (const Timing& timing : pin.timings) {
            out << "            timing () {\n";
            out << fmt::format("                related_pin : {};\n", quoted(timing.related_pin, "related_pin"));
            out << fmt::format("                timing_type : {};\n", quoted(timing.timing_type, "timing_type"));
            if (!timing.timing_sense.empty())
                out << fmt::format("                timing_sense : {};\n",
                                   quoted(timing.timing_sense, "timing_sense"));
            if (!timing.when.empty())
                out << fmt::format("                when : {};\n", quoted(timing.when, "when"));
            if (!timing.sdf_cond.empty())
                out << fmt::format("                sdf_cond : {};\n", quoted(timing.sdf_cond, "sdf_cond"));
            for (const std::string& name : table_order) {
                auto found = timing.tables.find(name);
                if (found != timing.tables.end())
                    write_table(out, name, found->second, templates);
            }
            out << "            }\n";
        }
        out << "        }\n";
    }
    out << "    }\n";
}

}

std::string library_text(const Library& library)
{
    require(!library.name.empty(), "library has no name");
    check_header(library.header);
    for (const std::string& comment : library.comments)
        require(comment.find("*/") == std::string::npos && comment.find('\n') == std::string::npos,
                fmt::format("library comment holds '*/' or a line break: {}", comment));

    std::set<std::string> cell_names;
    for (const Cell& cell : library.cells) {
        require(cell_names.insert(cell.name).second, fmt::format("cell {} is given twice", cell.name));
        check_cell(cell, library.header);
    }

    // templates in the order the cells first use them
    Templates templates;
    for (const Cell& cell : library.cells)
        for (const Pin& pin : cell.pins)
            for (const Timing& timing : pin.timings)
                for (const std::string& name : table_order) {
                    auto found = timing.tables.find(name);
                    if (found != timing.tables.end())
                        templates.add(found->second, template_kind(name, timing.timing_type));
                }

    std::ostringstream out;
    out << fmt::format("library ({}) {{\n", quoted(library.name, "library name"));
    for (const std::string& comment : library.comments)
        out << fmt::format("    /* {} */\n", comment);
    write_header(out, library.header);
    templates.write(out);
    for (const Cell& cell : library.cells)
        write_cell(out, cell, templates);
    out << "}\n";
    return out.str();
}

void write_library(const Library& library, std::ostream& out)
{
    out << library_text(library);
    if (!out)
        throw std::runtime_error(fmt::format("cannot write library {}", library.name));
}

}
