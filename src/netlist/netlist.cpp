#include "netlist/netlist.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

// The netlist library links no xxHash library, so the hash is compiled in from the header.
#define XXH_INLINE_ALL
#include <xxhash.h>

namespace ebbage::netlist {

namespace {

struct Line {
    int number = 0;
    std::string text;
};

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r\f\v");
    if (first == std::string::npos) {
        return {};
    }
    const auto last = text.find_last_not_of(" \t\r\f\v");
    return text.substr(first, last - first + 1);
}

std::runtime_error line_error(const std::string& cell, const Line& line, const std::string& what)
{
    return std::runtime_error(fmt::format("{}: line {}: {}: '{}'", cell, line.number, what, line.text));
}

// Comment lines are dropped before joining, so a '+' line after a comment continues the
// statement above the comment, as ngspice reads it.
std::vector<Line> logical_lines(const std::string& text, const std::string& cell)
{
    std::vector<Line> lines;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        const std::string content = trim(raw);
        if (content.empty() || content.front() == '*') {
            continue;
        }
        if (content.front() == '+') {
            if (lines.empty()) {
                throw line_error(cell, Line{number, content}, "continuation with no line before it");
            }
            const std::string rest = trim(content.substr(1));
            if (!rest.empty()) {
                lines.back().text += ' ' + rest;
            }
            continue;
        }
        lines.push_back(Line{number, content});
    }
    return lines;
}

// SPICE allows blanks around '=', so they are closed up before splitting.
std::vector<std::string> tokens_of(const std::string& text)
{
    std::string joined;
    joined.reserve(text.size());
    for (std::size_t i = 0; i < text.size(); ++i) {
        const char c = text[i];
        if (std::isspace(static_cast<unsigned char>(c))) {
            const auto next = text.find_first_not_of(" \t\r\f\v", i);
            const bool before_equals = next != std::string::npos && text[next] == '=';
            const bool after_equals = !joined.empty() && joined.back() == '=';
            if (before_equals || after_equals) {
                continue;
            }
        }
        joined += c;
    }

    std::vector<std::string> tokens;
    std::istringstream stream(joined);
    std::string token;
    while (stream >> token) {
        tokens.push_back(token);
    }
    return tokens;
}

std::optional<double> parse_number(const std::string& text)
{
    std::size_t position = 0;
    bool negative = false;
    if (position < text.size() && (text[position] == '+' || text[position] == '-')) {
        negative = text[position] == '-';
        ++position;
    }
    const std::size_t mantissa_start = position;

    // mantissa
    std::size_t digits = 0;
    while (position < text.size() && std::isdigit(static_cast<unsigned char>(text[position]))) {
        ++position;
        ++digits;
    }
    if (position < text.size() && text[position] == '.') {
        ++position;
        while (position < text.size() && std::isdigit(static_cast<unsigned char>(text[position]))) {
            ++position;
            ++digits;
        }
    }
    if (digits == 0) {
        return std::nullopt;
    }

    // exponent
    if (position < text.size() && (text[position] == 'e' || text[position] == 'E')) {
        std::size_t exponent = position + 1;
        if (exponent < text.size() && (text[exponent] == '+' || text[exponent] == '-')) {
            ++exponent;
        }
        const std::size_t exponent_digits = exponent;
        while (exponent < text.size() && std::isdigit(static_cast<unsigned char>(text[exponent]))) {
            ++exponent;
        }
        if (exponent == exponent_digits) {
            return std::nullopt;
        }
        position = exponent;
    }

    double value = 0.0;
    const char* first = text.data() + mantissa_start;
    const char* last = text.data() + position;
    const auto [end, error] = std::from_chars(first, last, value);
    if (error != std::errc() || end != last) {
        return std::nullopt;
    }

    // scale suffix
    static const std::map<std::string, double> scales = {
        {"", 1.0},     {"t", 1e12},  {"g", 1e9},   {"meg", 1e6}, {"k", 1e3},    {"mil", 25.4e-6},
        {"m", 1e-3},   {"u", 1e-6},  {"n", 1e-9},  {"p", 1e-12}, {"f", 1e-15},  {"a", 1e-18},
    };
    const auto scale = scales.find(lower(text.substr(position)));
    if (scale == scales.end()) {
        return std::nullopt;
    }
    const double result = (negative ? -value : value) * scale->second;
    if (!std::isfinite(result)) {
        return std::nullopt;
    }
    return result;
}

bool is_mos_model(const std::string& model)
{
    const std::string prefix = "sky130_fd_pr__";
    if (model.compare(0, prefix.size(), prefix) != 0) {
        return false;
    }
    const std::string kind = model.substr(prefix.size());
    return kind.find("nfet_") != std::string::npos || kind.find("pfet_") != std::string::npos;
}

Device parse_device(const std::string& cell, const Line& line, const std::vector<std::string>& tokens,
                    std::size_t positional)
{
    if (positional < 6) {
        throw line_error(cell, line, "too few fields for a MOS device (name drain gate source bulk model)");
    }
    if (positional > 6) {
        throw line_error(cell, line, "too many terminals for a MOS device");
    }

    Device device;
    device.name = tokens[0];
    device.drain = tokens[1];
    device.gate = tokens[2];
    device.source = tokens[3];
    device.bulk = tokens[4];
    device.model = tokens[5];

    std::set<std::string> keys;
    std::optional<double> w;
    std::optional<double> l;
    for (std::size_t i = positional; i < tokens.size(); ++i) {
        const auto equals = tokens[i].find('=');
        if (equals == std::string::npos) {
            throw line_error(cell, line, fmt::format("field '{}' after the parameters", tokens[i]));
        }
        const std::string key = tokens[i].substr(0, equals);
        const std::string value = tokens[i].substr(equals + 1);
        if (key.empty()) {
            throw line_error(cell, line, fmt::format("parameter without a name in '{}'", tokens[i]));
        }
        if (!keys.insert(lower(key)).second) {
            throw line_error(cell, line, fmt::format("parameter '{}' given twice", key));
        }
        const auto number = parse_number(value);
        if (!number) {
            throw line_error(cell, line, fmt::format("unparsable number '{}' for '{}'", value, key));
        }
        if (lower(key) == "w") {
            w = number;
        } else if (lower(key) == "l") {
            l = number;
        }
        device.parameters.emplace_back(key, value);
    }

    if (!w || !l) {
        throw line_error(cell, line, "MOS device without w and l");
    }
    if (*w <= 0.0 || *l <= 0.0) {
        throw line_error(cell, line, "MOS device with w or l not above zero");
    }
    device.w = *w;
    device.l = *l;
    return device;
}

bool within_tolerance(double a, double b)
{
    return std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b));
}

std::pair<std::string, std::string> channel(const Device& device)
{
    auto drain = normalise_net(device.drain);
    auto source = normalise_net(device.source);
    if (source < drain) {
        std::swap(drain, source);
    }
    return {drain, source};
}

bool same_device(const Device& kit, const Device& extracted)
{
    if (kit.model != extracted.model || !within_tolerance(kit.w, extracted.w) ||
        !within_tolerance(kit.l, extracted.l)) {
        return false;
    }
    if (normalise_net(kit.gate) != normalise_net(extracted.gate)) {
        return false;
    }
    return channel(kit) == channel(extracted);
}

std::string describe(const Device& device)
{
    return fmt::format("{} ({} d={} g={} s={} w={:g} l={:g})", device.name, device.model, device.drain,
                       device.gate, device.source, device.w, device.l);
}

std::string join(const std::vector<std::string>& items, const std::string& separator)
{
    std::string text;
    for (const auto& item : items) {
        if (!text.empty()) {
            text += separator;
        }
        text += item;
    }
    return text;
}

void require_unique_names(const Subckt& subckt, const std::string& style)
{
    std::set<std::string> names;
    for (const auto& device : subckt.devices) {
        if (!names.insert(lower(device.name)).second) {
            throw std::runtime_error(
                fmt::format("{}: {} netlist has two devices named {}", subckt.name, style, device.name));
        }
    }
}

}

DeviceClass classify(const std::string& model)
{
    static const std::map<std::string, DeviceClass> classes = {
        {"sky130_fd_pr__nfet_01v8", DeviceClass::nmos},
        {"sky130_fd_pr__special_nfet_01v8", DeviceClass::nmos},
        {"sky130_fd_pr__nfet_01v8_lvt", DeviceClass::nmos},
        {"sky130_fd_pr__pfet_01v8", DeviceClass::pmos},
        {"sky130_fd_pr__pfet_01v8_hvt", DeviceClass::pmos},
        {"sky130_fd_pr__pfet_01v8_lvt", DeviceClass::pmos},
    };
    const auto found = classes.find(model);
    if (found == classes.end()) {
        throw std::runtime_error(fmt::format("unknown device model '{}'", model));
    }
    return found->second;
}

std::string normalise_net(const std::string& net)
{
    std::string result = net;
    result.erase(std::remove(result.begin(), result.end(), '#'), result.end());
    return result;
}

Subckt parse_subckt(const std::string& text, const std::string& cell)
{
    const auto lines = logical_lines(text, cell);

    // find the cell
    auto start = lines.end();
    for (auto line = lines.begin(); line != lines.end(); ++line) {
        const auto tokens = tokens_of(line->text);
        if (tokens.size() >= 2 && lower(tokens[0]) == ".subckt" && tokens[1] == cell) {
            start = line;
            break;
        }
    }
    if (start == lines.end()) {
        throw std::runtime_error(fmt::format("{}: no .subckt {} in the netlist", cell, cell));
    }

    Subckt subckt;
    subckt.name = cell;
    const auto header = tokens_of(start->text);
    for (std::size_t i = 2; i < header.size(); ++i) {
        if (header[i].find('=') != std::string::npos) {
            throw line_error(cell, *start, "subcircuit parameters are not supported");
        }
        subckt.ports.push_back(header[i]);
    }

    std::set<std::string> names;
    for (auto line = std::next(start); line != lines.end(); ++line) {
        const auto tokens = tokens_of(line->text);
        const std::string head = lower(tokens.front());

        if (head == ".ends") {
            if (tokens.size() > 1 && tokens[1] != cell) {
                throw line_error(cell, *line, ".ends names another cell");
            }
            return subckt;
        }
        if (head == ".subckt" || head == ".end") {
            throw line_error(cell, *line, fmt::format("{} before the .ends of the cell", tokens[0]));
        }

        if (head.front() != 'x') {
            subckt.other_lines.push_back(line->text);
            continue;
        }

        std::size_t positional = 0;
        while (positional < tokens.size() && tokens[positional].find('=') == std::string::npos) {
            ++positional;
        }
        if (positional < 3) {
            throw line_error(cell, *line, "too few fields for a subcircuit instance");
        }
        if (!is_mos_model(tokens[positional - 1])) {
            subckt.other_lines.push_back(line->text);
            continue;
        }

        auto device = parse_device(cell, *line, tokens, positional);
        if (!names.insert(lower(device.name)).second) {
            throw line_error(cell, *line, fmt::format("device {} is defined twice", device.name));
        }
        subckt.devices.push_back(std::move(device));
    }

    throw std::runtime_error(
        fmt::format("{}: line {}: no .ends after '.subckt {}'", cell, start->number, cell));
}

Subckt read_subckt(const std::filesystem::path& file, const std::string& cell)
{
    std::ifstream stream(file, std::ios::binary);
    if (!stream) {
        throw std::runtime_error(fmt::format("{}: cannot read {}", cell, file.string()));
    }
    std::ostringstream text;
    text << stream.rdbuf();
    if (stream.bad()) {
        throw std::runtime_error(fmt::format("{}: cannot read {}", cell, file.string()));
    }

    try {
        return parse_subckt(text.str(), cell);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(fmt::format("{}: {}", file.string(), error.what()));
    }
}

std::map<std::string, std::string> map_to_kit(const Subckt& kit, const Subckt& extracted)
{
    if (kit.name != extracted.name) {
        throw std::runtime_error(
            fmt::format("extracted netlist of {} cannot map onto the kit's {}", extracted.name, kit.name));
    }
    if (kit.ports != extracted.ports) {
        throw std::runtime_error(fmt::format("{}: ports differ, kit '{}', extracted '{}'", kit.name,
                                             join(kit.ports, " "), join(extracted.ports, " ")));
    }
    require_unique_names(kit, "kit");
    require_unique_names(extracted, "extracted");

    // a cell whose X lines are all of other models would otherwise map onto an empty map
    if (kit.devices.empty()) {
        throw std::runtime_error(fmt::format("{}: the kit netlist has no transistor to map onto", kit.name));
    }

    // candidates both ways
    std::vector<std::vector<std::size_t>> kit_matches(extracted.devices.size());
    std::vector<std::vector<std::size_t>> extracted_matches(kit.devices.size());
    for (std::size_t e = 0; e < extracted.devices.size(); ++e) {
        for (std::size_t k = 0; k < kit.devices.size(); ++k) {
            if (same_device(kit.devices[k], extracted.devices[e])) {
                kit_matches[e].push_back(k);
                extracted_matches[k].push_back(e);
            }
        }
    }

    std::vector<std::string> problems;
    for (std::size_t e = 0; e < extracted.devices.size(); ++e) {
        const auto& device = extracted.devices[e];
        if (kit_matches[e].empty()) {
            problems.push_back(fmt::format("extracted {} matches no kit device", describe(device)));
        } else if (kit_matches[e].size() > 1) {
            std::vector<std::string> names;
            for (const auto k : kit_matches[e]) {
                names.push_back(kit.devices[k].name);
            }
            problems.push_back(
                fmt::format("extracted {} matches kit devices {}", describe(device), join(names, ", ")));
        }
    }
    for (std::size_t k = 0; k < kit.devices.size(); ++k) {
        const auto& device = kit.devices[k];
        if (extracted_matches[k].empty()) {
            problems.push_back(fmt::format("kit {} matches no extracted device", describe(device)));
        } else if (extracted_matches[k].size() > 1) {
            std::vector<std::string> names;
            for (const auto e : extracted_matches[k]) {
                names.push_back(extracted.devices[e].name);
            }
            problems.push_back(
                fmt::format("kit {} matches extracted devices {}", describe(device), join(names, ", ")));
        }
    }
    if (!problems.empty()) {
        throw std::runtime_error(fmt::format("{}: extracted devices do not map one to one onto the kit: {}",
                                             kit.name, join(problems, "; ")));
    }

    std::map<std::string, std::string> names;
    for (std::size_t e = 0; e < extracted.devices.size(); ++e) {
        names.emplace(extracted.devices[e].name, kit.devices[kit_matches[e].front()].name);
    }
    return names;
}

Subckt rename_to_kit(const Subckt& kit, const Subckt& extracted)
{
    const auto names = map_to_kit(kit, extracted);
    Subckt renamed = extracted;
    for (auto& device : renamed.devices) {
        device.name = names.at(device.name);
    }
    return renamed;
}

// A parameter keeps the text it was read with, so the simulator applies the same scale to
// it as to the input. The kit's combined library sets `.option scale=1.0u`, under which
// both w=360000u and w=0.36 are 0.36 um. A value that no longer agrees with the device's
// w or l is written from the number instead.
std::string write_subckt(const Subckt& subckt)
{
    std::string text = fmt::format(".subckt {}", subckt.name);
    for (const auto& port : subckt.ports) {
        text += ' ' + port;
    }
    text += '\n';

    for (const auto& device : subckt.devices) {
        text += fmt::format("{} {} {} {} {} {}", device.name, device.drain, device.gate, device.source,
                            device.bulk, device.model);
        bool wrote_w = false;
        bool wrote_l = false;
        for (const auto& [key, value] : device.parameters) {
            const std::string name = lower(key);
            std::string written = value;
            if (name == "w" || name == "l") {
                const double wanted = name == "w" ? device.w : device.l;
                const auto read = parse_number(value);
                if (!read || *read != wanted) {
                    written = fmt::format("{}", wanted);
                }
                (name == "w" ? wrote_w : wrote_l) = true;
            }
            text += fmt::format(" {}={}", key, written);
        }
        if (!wrote_w) {
            text += fmt::format(" w={}", device.w);
        }
        if (!wrote_l) {
            text += fmt::format(" l={}", device.l);
        }
        text += '\n';
    }

    for (const auto& line : subckt.other_lines) {
        text += line + '\n';
    }
    text += fmt::format(".ends {}\n", subckt.name);
    return text;
}

std::string content_hash(const std::string& text)
{
    const XXH128_hash_t hash = XXH3_128bits(text.data(), text.size());
    return fmt::format("{:016x}{:016x}", hash.high64, hash.low64);
}

}
