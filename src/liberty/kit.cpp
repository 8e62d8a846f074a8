#include "liberty/kit.h"

#include <fmt/format.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace ebbage::liberty {

namespace {

std::string trim(const std::string& text)
{
    auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return {};
    auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::string unquote(const std::string& text)
{
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
        return text.substr(1, text.size() - 2);
    return text;
}

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && end == text.c_str() + text.size() && std::isfinite(value);
}

const std::string* find(const std::vector<std::pair<std::string, std::string>>& list, const std::string& name)
{
    for (const auto& [key, value] : list)
        if (key == name)
            return &value;
    return nullptr;
}

struct Statement {
    std::size_t line = 0;
    std::string text;
};

// Comments are dropped and backslash continuations joined, so each statement is one string.
class StatementReader {
public:
    explicit StatementReader(std::istream& in) : in_(in) {}

    bool next(Statement& statement)
    {
        std::string joined;
        std::size_t first_line = 0;
        std::string raw;
        while (std::getline(in_, raw)) {
            ++line_;
            std::string text = trim(strip_comments(raw));
            if (text.empty() && joined.empty())
                continue;
            if (first_line == 0)
                first_line = line_;
            if (!text.empty() && text.back() == '\\') {
                joined += text.substr(0, text.size() - 1) + " ";
                continue;
            }
            joined += text;
            statement = {first_line, trim(joined)};
            return true;
        }
        if (!joined.empty()) {
            statement = {first_line, trim(joined)};
            return true;
        }
        return false;
    }

    bool in_comment() const { return in_comment_; }
    std::size_t line() const { return line_; }

private:
    std::string strip_comments(const std::string& raw)
    {
        std::string kept;
        std::size_t at = 0;
        while (at < raw.size()) {
            if (in_comment_) {
                auto close = raw.find("*/", at);
                if (close == std::string::npos)
                    return kept;
                in_comment_ = false;
                at = close + 2;
                continue;
            }
            auto open = raw.find("/*", at);
            if (open == std::string::npos) {
                kept += raw.substr(at);
                break;
            }
            kept += raw.substr(at, open - at) + " ";
            in_comment_ = true;
            at = open + 2;
        }
        return kept;
    }

    std::istream& in_;
    std::size_t line_ = 0;
    bool in_comment_ = false;
};

struct OperatingConditions {
    std::string name;
    std::vector<std::pair<std::string, std::string>> attributes;
};

const std::regex closing_pattern(R"re(^\}\s*;?$)re");
const std::regex group_pattern(R"re(^([A-Za-z_]\w*)\s*\(\s*(.*?)\s*\)\s*\{$)re");
const std::regex complex_pattern(R"re(^([A-Za-z_]\w*)\s*\(\s*(.*?)\s*\)\s*;?$)re");
const std::regex simple_pattern(R"re(^([A-Za-z_]\w*)\s*:\s*("[^"]*"|[^\s";{}()]+)\s*;$)re");
const std::regex voltage_map_pattern(R"re(^"?([A-Za-z_]\w*)"?\s*,\s*(\S+)$)re");

const std::vector<std::string> numeric_attributes = {
    "input_threshold_pct_rise",      "input_threshold_pct_fall",      "output_threshold_pct_rise",
    "output_threshold_pct_fall",     "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
    "nom_process",                   "nom_temperature",               "nom_voltage",
};

}

std::string Header::get(const std::string& attribute) const
{
    if (const std::string* value = find(simple, attribute))
        return unquote(*value);
    if (const std::string* value = find(complex, attribute))
        return *value;
    throw std::runtime_error(fmt::format("{}: attribute {} is missing", source, attribute));
}

double Header::number(const std::string& attribute) const
{
    std::string text = get(attribute);
    double value = 0.0;
    if (!parse_number(text, value))
        throw std::runtime_error(fmt::format("{}: attribute {} is not a number: {}", source, attribute, text));
    return value;
}

const std::vector<std::string>& required_simple_attributes()
{
    static const std::vector<std::string> names = {
        "time_unit",
        "voltage_unit",
        "current_unit",
        "pulling_resistance_unit",
        "leakage_power_unit",
        "input_threshold_pct_rise",
        "input_threshold_pct_fall",
        "output_threshold_pct_rise",
        "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise",
        "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
        "nom_process",
        "nom_temperature",
        "nom_voltage",
    };
    return names;
}

void check_header(const Header& header)
{
    for (const std::string& name : required_simple_attributes())
        if (!find(header.simple, name))
            throw std::runtime_error(fmt::format("{}: required attribute {} is missing", header.source, name));
    for (const std::string& name : numeric_attributes)
        header.number(name);

    if (!find(header.complex, "capacitive_load_unit"))
        throw std::runtime_error(
            fmt::format("{}: required attribute capacitive_load_unit is missing", header.source));

    const std::string* chosen = find(header.simple, "default_operating_conditions");
    if (!chosen)
        throw std::runtime_error(
            fmt::format("{}: required attribute default_operating_conditions is missing", header.source));
    if (header.operating_conditions_name.empty())
        throw std::runtime_error(fmt::format("{}: required group operating_conditions ({}) is missing",
                                             header.source, unquote(*chosen)));
    if (unquote(*chosen) != header.operating_conditions_name)
        throw std::runtime_error(fmt::format("{}: default_operating_conditions {} differs from the group {}",
                                             header.source, *chosen, header.operating_conditions_name));
    for (const char* name : {"process", "temperature", "voltage"})
        if (!find(header.operating_conditions, name))
            throw std::runtime_error(fmt::format("{}: operating_conditions ({}) lacks required attribute {}",
                                                 header.source, header.operating_conditions_name, name));

    if (header.voltage_map.empty())
        throw std::runtime_error(fmt::format("{}: required attribute voltage_map is missing", header.source));
    for (const auto& [name, voltage] : header.voltage_map)
        if (name.empty() || !std::isfinite(voltage))
            throw std::runtime_error(fmt::format("{}: voltage_map entry '{}' is garbled", header.source, name));
}

std::filesystem::path kit_liberty_path(const std::filesystem::path& pdk_root, const std::string& kit,
                                       const std::string& corner)
{
    return pdk_root / "sky130A" / "libs.ref" / kit / "lib" / (kit + "__" + corner + ".lib");
}

Header read_kit_header(const std::filesystem::path& liberty_file)
{
    std::string file = liberty_file.string();
    std::ifstream in(liberty_file);
    if (!std::filesystem::is_regular_file(liberty_file) || !in)
        throw std::runtime_error(fmt::format("{}: no such Liberty file", file));

    Header header;
    header.source = file;
    std::vector<OperatingConditions> operating_conditions;

    auto fail = [&](std::size_t line, const std::string& problem) {
        return std::runtime_error(fmt::format("{}:{}: {}", file, line, problem));
    };

    // groups open around the current statement, outermost first
    std::vector<std::string> groups;
    bool library_seen = false;
    bool reached_cell = false;
    StatementReader reader(in);
    Statement statement;
    std::smatch match;
    while (reader.next(statement)) {
        const std::string& text = statement.text;

        if (std::regex_match(text, closing_pattern)) {
            if (groups.empty())
                throw fail(statement.line, "unbalanced braces: '}' closes no group");
            groups.pop_back();
            continue;
        }

        if (std::regex_match(text, match, group_pattern)) {
            std::string name = match[1];
            if (groups.empty()) {
                if (name != "library" || library_seen)
                    throw fail(statement.line,
                               fmt::format("unbalanced braces: group {} outside the library group", name));
                library_seen = true;
            } else if (name == "cell") {
                if (groups.size() != 1)
                    throw fail(statement.line,
                               fmt::format("unbalanced braces: the first cell opens inside group {}", groups.back()));
                reached_cell = true;
                break;
            } else if (groups.size() == 1 && name == "operating_conditions") {
                operating_conditions.push_back({unquote(trim(match[2])), {}});
            }
            groups.push_back(name);
            continue;
        }

        bool is_simple = std::regex_match(text, match, simple_pattern);
        bool is_complex = !is_simple && std::regex_match(text, match, complex_pattern);
        if (!is_simple && !is_complex)
            throw fail(statement.line, fmt::format("cannot parse '{}'", text));
        if (groups.empty())
            throw fail(statement.line, fmt::format("unbalanced braces: '{}' lies outside the library group", text));

        std::string name = match[1];
        std::string value = trim(match[2]);
        if (groups.size() == 2 && groups.back() == "operating_conditions" && is_simple) {
            operating_conditions.back().attributes.emplace_back(name, value);
            continue;
        }
        if (groups.size() != 1)
            continue;

        if (is_simple) {
            if (find(header.simple, name))
                throw fail(statement.line, fmt::format("attribute {} is given twice", name));
            header.simple.emplace_back(name, value);
        } else if (name == "voltage_map") {
            std::smatch entry;
            double voltage = 0.0;
            std::string voltage_text;
            if (std::regex_match(value, entry, voltage_map_pattern))
                voltage_text = entry[2];
            if (voltage_text.empty() || !parse_number(voltage_text, voltage))
                throw fail(statement.line, fmt::format("cannot parse voltage_map({})", value));
            header.voltage_map.emplace_back(entry[1], voltage);
        } else {
            header.complex.emplace_back(name, value);
        }
    }

    if (reader.in_comment())
        throw fail(reader.line(), "comment is not closed");
    if (!library_seen)
        throw std::runtime_error(fmt::format("{}: no library group", file));
    if (!reached_cell && !groups.empty())
        throw fail(reader.line(), fmt::format("unbalanced braces: group {} is not closed", groups.back()));

    // keep the operating conditions that default_operating_conditions names
    if (const std::string* chosen = find(header.simple, "default_operating_conditions")) {
        for (const auto& conditions : operating_conditions)
            if (conditions.name == unquote(*chosen)) {
                header.operating_conditions_name = conditions.name;
                header.operating_conditions = conditions.attributes;
            }
    }

    check_header(header);
    return header;
}

double read_lef_area(const std::filesystem::path& lef_file, const std::string& cell)
{
    std::string file = lef_file.string();
    std::ifstream in(lef_file);
    if (!std::filesystem::is_regular_file(lef_file) || !in)
        throw std::runtime_error(fmt::format("{}: no such LEF file", file));

    std::string raw;
    std::size_t line = 0;
    bool inside = false;
    while (std::getline(in, raw)) {
        ++line;
        std::istringstream words(raw);
        std::vector<std::string> tokens;
        for (std::string token; words >> token;)
            tokens.push_back(token);
        if (tokens.empty())
            continue;

        if (!inside) {
            inside = tokens.size() >= 2 && tokens[0] == "MACRO" && tokens[1] == cell;
            continue;
        }
        if (tokens[0] == "END" && tokens.size() >= 2 && tokens[1] == cell)
            throw std::runtime_error(fmt::format("{}: MACRO {} has no SIZE", file, cell));
        if (tokens[0] != "SIZE")
            continue;

        // the closing semicolon may stand alone or stick to the height
        if (tokens.back() == ";")
            tokens.pop_back();
        else if (tokens.back().back() == ';')
            tokens.back().pop_back();
        double width = 0.0;
        double height = 0.0;
        if (tokens.size() != 4 || tokens[2] != "BY" || !parse_number(tokens[1], width) ||
            !parse_number(tokens[3], height) || !(width > 0.0) || !(height > 0.0))
            throw std::runtime_error(fmt::format("{}:{}: cannot parse SIZE of MACRO {}: '{}'", file, line, cell,
                                                 trim(raw)));
        return width * height;
    }

    if (inside)
        throw std::runtime_error(fmt::format("{}: MACRO {} is not closed by END {}", file, cell, cell));
    throw std::runtime_error(fmt::format("{}: no MACRO {}", file, cell));
}

Header header_for(const Header& kit, const OperatingPoint& point) {
    Header header = kit;
    header.source = fmt::format("{} with the operating point of {}", kit.source, point.name);
    const std::string voltage = fmt::format("{:.10f}", point.vdd);
    const std::string temperature = fmt::format("{:.10f}", point.temperature);
    const std::string process = fmt::format("{:.10f}", 1.0);
    for (auto& [name, value] : header.simple) {
        if (name == "nom_voltage")
            value = voltage;
        else if (name == "nom_temperature")
            value = temperature;
        else if (name == "nom_process")
            value = process;
        else if (name == "default_operating_conditions")
            value = "\"" + point.name + "\"";
    }
    header.operating_conditions_name = point.name;
    for (auto& [name, value] : header.operating_conditions) {
        if (name == "voltage")
            value = voltage;
        else if (name == "temperature")
            value = temperature;
        else if (name == "process")
            value = process;
    }
    for (auto& [name, level] : header.voltage_map)
        if (level > 0.0)
            level = point.vdd;
    check_header(header);
    return header;
}

}
