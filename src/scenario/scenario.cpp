#include "scenario/scenario.h"

#include <fmt/format.h>
#include <pugixml.hpp>

#include <algorithm>
#include <charconv>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iterator>
#include <set>
#include <sstream>
#include <stdexcept>

namespace ebbage::scenario {

namespace {

const std::vector<std::string> processes = {"tt", "ss", "ff", "sf", "fs"};

std::string listed(const std::vector<std::string>& names, const std::string& last_joint)
{
    std::string text;
    for (std::size_t i = 0; i < names.size(); ++i) {
        if (i > 0) {
            text += i + 1 == names.size() ? last_joint : ", ";
        }
        text += names[i];
    }
    return text;
}

bool blank(const char* text)
{
    return std::all_of(text, text + std::char_traits<char>::length(text),
                       [](unsigned char c) { return std::isspace(c); });
}

bool letter(char c)
{
    return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || c == '_';
}

bool plain_name(const std::string& name)
{
    return !name.empty() && letter(name.front()) &&
           std::all_of(name.begin(), name.end(), [](char c) { return letter(c) || (c >= '0' && c <= '9'); });
}

// The power of ten of the leading digit of a number as written, 1 for 12.5 and -3 for 0.004e0,
// which tells a value too large for a double from one too small.
long long leading_power(const std::string& value)
{
    const auto exponent_at = value.find_first_of("eE");
    const std::string mantissa = value.substr(0, exponent_at);
    long long exponent = 0;
    if (exponent_at != std::string::npos) {
        const std::string digits = value.substr(exponent_at + 1);
        const bool negative = !digits.empty() && digits.front() == '-';
        for (char c : digits) {
            if (c >= '0' && c <= '9' && exponent < 1000000) {
                exponent = exponent * 10 + (c - '0');
            }
        }
        exponent = negative ? -exponent : exponent;
    }
    const auto point = std::min(mantissa.find('.'), mantissa.size());
    const auto first = mantissa.find_first_of("123456789");
    if (first == std::string::npos) {
        return exponent;
    }
    const long long place = first < point ? static_cast<long long>(point - first) - 1
                                          : -static_cast<long long>(first - point);
    return place + exponent;
}

class Reader {
public:
    Reader(const std::filesystem::path& file, const CellPins& pins, const std::vector<std::string>* cells)
        : file_(file), pins_(pins), cells_(cells)
    {
    }

    Scenario read();

private:
    std::filesystem::path file_;
    const CellPins& pins_;
    const std::vector<std::string>* cells_;
    std::string text_;
    std::vector<std::size_t> line_starts_;
    std::map<std::string, std::vector<std::string>> pins_of_cell_;

    int line_at(std::ptrdiff_t offset) const;
    int line_of(const pugi::xml_node& node) const { return line_at(node.offset_debug()); }

    std::runtime_error error(const pugi::xml_node& node, const std::string& what) const;
    std::runtime_error error(const pugi::xml_node& node, const char* attribute, const std::string& what) const;

    void check_bytes() const;
    void check_declaration(const pugi::xml_document& document) const;
    void check_utf8() const;
    void check_attributes(const pugi::xml_node& node, const std::set<std::string>& allowed) const;
    void check_leaf(const pugi::xml_node& node) const;
    std::string text(const pugi::xml_node& node, const char* attribute) const;
    double number(const pugi::xml_node& node, const char* attribute) const;
    double probability(const pugi::xml_node& node, const char* attribute) const;
    void check_range(const pugi::xml_node& node, const char* attribute, double value, double lowest, double highest,
                     const std::string& unit, const std::string& what) const;
    const std::vector<std::string>& pins_of(const std::string& cell);
    const std::vector<std::string>& cell_pins(const pugi::xml_node& node, const std::string& cell);
    void check_pin(const pugi::xml_node& node, const char* attribute, const std::string& cell,
                   const std::string& pin);
    void check_pin_of_any_cell(const pugi::xml_node& node, const std::string& pin, const std::string& entry);

    Phase phase(const pugi::xml_node& node) const;
    PinEntry pin(const pugi::xml_node& node);
    FinalState final_state(const pugi::xml_node& node) const;
    GivenShift shift(const pugi::xml_node& node);
    Plugin plugin(const pugi::xml_node& node) const;
};

int Reader::line_at(std::ptrdiff_t offset) const
{
    if (offset < 0) {
        return 0;
    }
    const auto next = std::upper_bound(line_starts_.begin(), line_starts_.end(), static_cast<std::size_t>(offset));
    return static_cast<int>(std::distance(line_starts_.begin(), next));
}

std::runtime_error Reader::error(const pugi::xml_node& node, const std::string& what) const
{
    return std::runtime_error(fmt::format("{}:{}: <{}> {}", file_.string(), line_of(node), node.name(), what));
}

std::runtime_error Reader::error(const pugi::xml_node& node, const char* attribute, const std::string& what) const
{
    return error(node, fmt::format("{}=\"{}\" {}", attribute, node.attribute(attribute).value(), what));
}

void Reader::check_bytes() const
{
    const auto starts_with = [this](const std::string& mark) { return text_.compare(0, mark.size(), mark) == 0; };
    if (starts_with("\xFF\xFE") || starts_with("\xFE\xFF")) {
        throw std::runtime_error(fmt::format("{}:1: starts with the byte order mark of UTF-16, where a scenario is "
                                             "UTF-8 text",
                                             file_.string()));
    }

    // XML 1.0 allows tab, line feed and carriage return alone of the control characters
    for (std::size_t i = 0; i < text_.size(); ++i) {
        const auto byte = static_cast<unsigned char>(text_[i]);
        if (byte >= 0x20 || byte == '\t' || byte == '\n' || byte == '\r') {
            continue;
        }
        const auto where = fmt::format("{}:{}:", file_.string(), line_at(static_cast<std::ptrdiff_t>(i)));
        if (byte == 0) {
            throw std::runtime_error(fmt::format("{} holds a NUL byte, as UTF-16 text does, where a scenario is UTF-8 "
                                                 "text",
                                                 where));
        }
        throw std::runtime_error(
            fmt::format("{} holds the control character 0x{:02X}, which XML does not allow", where, byte));
    }
}

void Reader::check_declaration(const pugi::xml_document& document) const
{
    const auto declaration = document.first_child();
    if (declaration.type() != pugi::node_declaration) {
        return;
    }
    const auto encoding = declaration.attribute("encoding");
    std::string name = encoding.value();
    std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
    if (encoding && name != "utf-8") {
        throw std::runtime_error(fmt::format("{}:{}: <?xml?> declares encoding=\"{}\", where a scenario is UTF-8 text",
                                             file_.string(), line_of(declaration), encoding.value()));
    }
}

void Reader::check_utf8() const
{
    const auto outside = first_byte_outside_utf8(text_);
    if (outside) {
        throw std::runtime_error(fmt::format("{}:{}: byte 0x{:02X} is not UTF-8, where a scenario is UTF-8 text",
                                             file_.string(), line_at(static_cast<std::ptrdiff_t>(*outside)),
                                             static_cast<unsigned char>(text_[*outside])));
    }
}

void Reader::check_attributes(const pugi::xml_node& node, const std::set<std::string>& allowed) const
{
    std::set<std::string> seen;
    for (const auto& attribute : node.attributes()) {
        if (!allowed.count(attribute.name())) {
            throw error(node, fmt::format("has an unknown attribute {}, where it takes {}", attribute.name(),
                                          listed({allowed.begin(), allowed.end()}, " and ")));
        }
        if (!seen.insert(attribute.name()).second) {
            throw error(node, fmt::format("gives {} twice", attribute.name()));
        }
    }
}

void Reader::check_leaf(const pugi::xml_node& node) const
{
    for (const auto& child : node.children()) {
        if (child.type() == pugi::node_element) {
            throw std::runtime_error(fmt::format("{}:{}: unknown element <{}> in <{}>, which holds no elements",
                                                 file_.string(), line_of(child), child.name(), node.name()));
        }
        if (!blank(child.value())) {
            throw error(node, "holds text, where it takes attributes only");
        }
    }
}

std::string Reader::text(const pugi::xml_node& node, const char* attribute) const
{
    const auto found = node.attribute(attribute);
    if (!found) {
        throw error(node, fmt::format("lacks {}", attribute));
    }
    if (blank(found.value())) {
        throw error(node, attribute, "is empty");
    }
    return found.value();
}

// from_chars reads the C locale's numbers whatever the process locale, and the whole value must
// be the number, so "1.8V" and "0.5 " are refused rather than cut short.
double Reader::number(const pugi::xml_node& node, const char* attribute) const
{
    const std::string value = text(node, attribute);
    if (value.front() == '+') {
        throw error(node, attribute, "starts with a plus sign, which a number here does not take");
    }
    double result = 0.0;
    const char* end = value.data() + value.size();
    const auto [stop, failure] = std::from_chars(value.data(), end, result);
    if (failure == std::errc::result_out_of_range && stop == end) {
        throw error(node, attribute,
                    leading_power(value) > 0 ? "is out of range, larger than any double-precision number"
                                             : "is out of range, nearer to zero than any double-precision number");
    }
    if (failure != std::errc() || stop != end) {
        throw error(node, attribute, "is not a number");
    }
    if (!std::isfinite(result)) {
        throw error(node, attribute, "is not a finite number");
    }
    return result;
}

double Reader::probability(const pugi::xml_node& node, const char* attribute) const
{
    const double value = number(node, attribute);
    if (value < 0.0 || value > 1.0) {
        throw error(node, attribute, "lies outside 0 to 1");
    }
    return value;
}

void Reader::check_range(const pugi::xml_node& node, const char* attribute, double value, double lowest,
                         double highest, const std::string& unit, const std::string& what) const
{
    if (value < lowest) {
        throw error(node, attribute,
                    fmt::format("lies below {} {}, the lowest {} that a scenario takes", lowest, unit, what));
    }
    if (value > highest) {
        throw error(node, attribute,
                    fmt::format("lies above {} {}, the highest {} that a scenario takes", highest, unit, what));
    }
}

const std::vector<std::string>& Reader::pins_of(const std::string& cell)
{
    auto found = pins_of_cell_.find(cell);
    if (found == pins_of_cell_.end()) {
        found = pins_of_cell_.emplace(cell, pins_ ? pins_(cell) : std::vector<std::string>{}).first;
    }
    return found->second;
}

const std::vector<std::string>& Reader::cell_pins(const pugi::xml_node& node, const std::string& cell)
{
    const auto& pins = pins_of(cell);
    if (pins.empty()) {
        throw error(node, "cell", "has no cell template");
    }
    return pins;
}

void Reader::check_pin(const pugi::xml_node& node, const char* attribute, const std::string& cell,
                       const std::string& pin)
{
    const auto& names = cell_pins(node, cell);
    if (std::find(names.begin(), names.end(), pin) == names.end()) {
        throw error(node, attribute,
                    fmt::format("is not a pin of {}, whose pins are {}", cell, listed(names, " and ")));
    }
}

void Reader::check_pin_of_any_cell(const pugi::xml_node& node, const std::string& pin, const std::string& entry)
{
    if (!cells_) {
        throw error(node, "name",
                    fmt::format("cannot be checked, since the reader was given no list of cell templates for {}",
                                entry));
    }
    std::vector<std::string> with_template;
    for (const auto& cell : *cells_) {
        const auto& names = pins_of(cell);
        if (std::find(names.begin(), names.end(), pin) != names.end()) {
            return;
        }
        if (!names.empty()) {
            with_template.push_back(cell);
        }
    }
    if (with_template.empty()) {
        throw error(node, "name", fmt::format("cannot be checked for {}, since there is no cell template", entry));
    }
    throw error(node, "name",
                fmt::format("is a pin of no cell template, so {} reaches no pin; the templates are {}", entry,
                            listed(with_template, " and ")));
}

Phase Reader::phase(const pugi::xml_node& node) const
{
    check_attributes(node, {"hours", "temp_c", "vdd", "state"});
    check_leaf(node);

    Phase phase;
    phase.line = line_of(node);
    phase.hours = number(node, "hours");
    if (phase.hours <= 0.0) {
        throw error(node, "hours", "is not a positive length");
    }
    check_range(node, "hours", phase.hours, 0.0, longest_hours, "h", "number of hours");
    phase.temp_c = number(node, "temp_c");
    check_range(node, "temp_c", phase.temp_c, lowest_temp_c, highest_temp_c, "C", "temperature");
    phase.vdd = number(node, "vdd");
    phase.state = text(node, "state");
    if (phase.state == off_state && phase.vdd != 0.0) {
        throw error(node, "vdd", "gives the off state a supply");
    }
    if (phase.state != off_state && phase.vdd <= 0.0) {
        throw error(node, "vdd", fmt::format("is no supply for the powered state {}", phase.state));
    }
    check_range(node, "vdd", phase.vdd, 0.0, highest_vdd, "V", "supply");
    return phase;
}

PinEntry Reader::pin(const pugi::xml_node& node)
{
    check_attributes(node, {"instance", "cell", "name", "state", "sp", "tp"});
    check_leaf(node);

    PinEntry entry;
    entry.line = line_of(node);
    if (node.attribute("instance")) {
        entry.instance = text(node, "instance");
    }
    if (node.attribute("cell")) {
        entry.cell = text(node, "cell");
    }
    if (entry.instance.empty() && entry.cell.empty()) {
        throw error(node, "names neither an instance nor a cell");
    }
    if (!entry.instance.empty() && entry.cell == "*") {
        throw error(node, "cell", "stands for every cell, where an instance entry may name its own cell only");
    }

    entry.pin = text(node, "name");
    if (entry.cell.empty()) {
        check_pin_of_any_cell(node, entry.pin, "the entry for instance " + entry.instance);
    } else if (entry.cell == "*") {
        check_pin_of_any_cell(node, entry.pin, "the entry for every cell");
    } else {
        check_pin(node, "name", entry.cell, entry.pin);
    }

    entry.state = text(node, "state");
    if (entry.state == off_state) {
        throw error(node, "state", "has no supply, so its pins carry no signal");
    }

    entry.activity.sp = probability(node, "sp");
    entry.activity.tp = probability(node, "tp");
    const double bound = 2.0 * std::min(entry.activity.sp, 1.0 - entry.activity.sp);
    if (entry.activity.tp > bound + 1e-12) {
        throw error(node, "tp",
                    fmt::format("exceeds 2*min(sp, 1-sp) = {:g}, the most transitions per cycle of a pin that is "
                                "high for a share sp = {} of the cycles",
                                bound, entry.activity.sp));
    }
    return entry;
}

FinalState Reader::final_state(const pugi::xml_node& node) const
{
    check_attributes(node, {"hours", "temp_c", "vdd", "process", "state"});
    check_leaf(node);

    FinalState state;
    state.line = line_of(node);
    state.hours = number(node, "hours");
    if (state.hours <= 0.0) {
        throw error(node, "hours", "is not a positive length");
    }
    check_range(node, "hours", state.hours, 0.0, longest_hours, "h", "number of hours");
    state.temp_c = number(node, "temp_c");
    check_range(node, "temp_c", state.temp_c, lowest_temp_c, highest_temp_c, "C", "temperature");
    state.vdd = number(node, "vdd");
    if (state.vdd <= 0.0) {
        throw error(node, "vdd", "is no supply to evaluate timing at");
    }
    check_range(node, "vdd", state.vdd, lowest_final_vdd, highest_vdd, "V", "final supply");
    state.process = text(node, "process");
    if (std::find(processes.begin(), processes.end(), state.process) == processes.end()) {
        throw error(node, "process", fmt::format("is not one of {}", listed(processes, " and ")));
    }
    state.state = text(node, "state");
    if (state.state == off_state) {
        throw error(node, "state", "has no supply, so timing cannot be evaluated in it");
    }
    return state;
}

GivenShift Reader::shift(const pugi::xml_node& node)
{
    check_attributes(node, {"cell", "device", "signal", "polarity", "mv"});
    check_leaf(node);

    GivenShift shift;
    shift.line = line_of(node);
    shift.cell = text(node, "cell");
    if (shift.cell != "*") {
        cell_pins(node, shift.cell);
    }

    if (node.attribute("device")) {
        shift.device = text(node, "device");
        if (shift.cell == "*") {
            throw error(node, "device", "needs a named cell, since kit device names belong to one cell");
        }
        if (node.attribute("polarity") || node.attribute("signal")) {
            throw error(node, "device", "names one device, so polarity and signal are not given with it");
        }
    } else {
        const std::string polarity = text(node, "polarity");
        if (polarity == "nmos") {
            shift.polarity = netlist::DeviceClass::nmos;
        } else if (polarity == "pmos") {
            shift.polarity = netlist::DeviceClass::pmos;
        } else {
            throw error(node, "polarity", "is neither nmos nor pmos");
        }
        if (node.attribute("signal")) {
            shift.signal = text(node, "signal");
            if (shift.cell == "*") {
                throw error(node, "signal", "needs a named cell, since signals are pins of one cell");
            }
            const std::string pin = shift.signal.front() == '!' ? shift.signal.substr(1) : shift.signal;
            check_pin(node, "signal", shift.cell, pin);
        }
    }

    shift.mv = number(node, "mv");
    check_range(node, "mv", shift.mv, lowest_shift_mv, highest_shift_mv, "mV", "shift");
    return shift;
}

Plugin Reader::plugin(const pugi::xml_node& node) const
{
    check_attributes(node, {"path"});

    Plugin plugin;
    plugin.line = line_of(node);
    plugin.path = text(node, "path");
    if (plugin.path.is_relative()) {
        plugin.path = file_.parent_path() / plugin.path;
    }

    std::map<std::string, int> seen;
    for (const auto& child : node.children()) {
        if (child.type() != pugi::node_element) {
            if (!blank(child.value())) {
                throw error(node, "holds text, where it takes <parameter> elements only");
            }
            continue;
        }
        if (std::string(child.name()) != "parameter") {
            throw std::runtime_error(fmt::format("{}:{}: unknown element <{}> in <plugin>, which takes <parameter>",
                                                 file_.string(), line_of(child), child.name()));
        }
        check_attributes(child, {"name", "value"});
        check_leaf(child);
        const std::string name = text(child, "name");
        const auto first = seen.emplace(name, line_of(child));
        if (!first.second) {
            throw error(child, "name", fmt::format("is given before, at line {}", first.first->second));
        }
        plugin.parameters.emplace_back(name, text(child, "value"));
    }
    return plugin;
}

Scenario Reader::read()
{
    const std::string source = file_.string();

    std::error_code failure;
    if (std::filesystem::is_directory(file_, failure)) {
        throw std::runtime_error(source + ": is a folder, not a scenario file");
    }
    std::ifstream stream(file_, std::ios::binary);
    if (!stream) {
        throw std::runtime_error(source + ": cannot be read");
    }
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    if (stream.bad()) {
        throw std::runtime_error(source + ": cannot be read to its end");
    }
    text_ = buffer.str();

    line_starts_.assign(1, 0);
    for (std::size_t i = 0; i < text_.size(); ++i) {
        if (text_[i] == '\n') {
            line_starts_.push_back(i + 1);
        }
    }

    // check the encoding, parse and find the root
    check_bytes();
    pugi::xml_document document;
    const auto parsed = document.load_buffer(text_.data(), text_.size(), pugi::parse_default | pugi::parse_declaration,
                                             pugi::encoding_utf8);
    if (!parsed) {
        throw std::runtime_error(
            fmt::format("{}:{}: garbled XML, {}", source, line_at(parsed.offset), parsed.description()));
    }
    check_declaration(document);
    check_utf8();

    pugi::xml_node root;
    for (const auto& node : document.children()) {
        if (node.type() != pugi::node_element) {
            if (!blank(node.value())) {
                throw std::runtime_error(fmt::format("{}:{}: text outside <mission>", source, line_of(node)));
            }
            continue;
        }
        if (std::string(node.name()) != "mission") {
            throw std::runtime_error(fmt::format("{}:{}: unknown element <{}>, where the root is <mission>", source,
                                                 line_of(node), node.name()));
        }
        if (root) {
            throw error(node, fmt::format("is a second root, after the one at line {}", line_of(root)));
        }
        root = node;
    }
    if (!root) {
        throw std::runtime_error(source + ": holds no <mission>");
    }

    Scenario scenario;
    scenario.file = file_;
    check_attributes(root, {"name"});
    scenario.name = text(root, "name");
    if (!plain_name(scenario.name)) {
        throw error(root, "name",
                    "is not a plain name of ASCII letters, digits and underscores that starts with a letter or an "
                    "underscore, as the corner, its folders and its Liberty library take their names from it");
    }
    if (scenario.name.size() > longest_name) {
        throw error(root, "name", fmt::format("has {} characters, more than the {} that a mission name may have",
                                              scenario.name.size(), longest_name));
    }

    // read the elements in file order
    pugi::xml_node final_node;
    pugi::xml_node shift_node;
    pugi::xml_node plugin_node;
    const std::string mixed = "comes with the {} at line {}, and a scenario takes its shifts from given <shift> "
                              "elements or from one <plugin>, never both";
    for (const auto& node : root.children()) {
        if (node.type() != pugi::node_element) {
            if (!blank(node.value())) {
                throw error(root, "holds text, where it takes elements only");
            }
            continue;
        }
        const std::string name = node.name();
        if (name == "phase") {
            scenario.phases.push_back(phase(node));
        } else if (name == "pin") {
            scenario.pins.push_back(pin(node));
        } else if (name == "final") {
            if (final_node) {
                throw error(node,
                            fmt::format("is a second final state, after the one at line {}", line_of(final_node)));
            }
            scenario.final_state = final_state(node);
            final_node = node;
        } else if (name == "shift") {
            if (plugin_node) {
                throw error(node, fmt::format(mixed, "<plugin>", line_of(plugin_node)));
            }
            scenario.shifts.push_back(shift(node));
            if (!shift_node) {
                shift_node = node;
            }
        } else if (name == "plugin") {
            if (shift_node) {
                throw error(node, fmt::format(mixed, "given <shift>", line_of(shift_node)));
            }
            if (plugin_node) {
                throw error(node, fmt::format("is a second plug-in, after the one at line {}", line_of(plugin_node)));
            }
            scenario.plugin = plugin(node);
            plugin_node = node;
        } else {
            throw std::runtime_error(fmt::format(
                "{}:{}: unknown element <{}> in <mission>, which takes <phase>, <pin>, <final>, <shift> and <plugin>",
                source, line_of(node), name));
        }
    }

    // whole-scenario rules
    if (scenario.phases.empty()) {
        throw error(root, "has no <phase>");
    }
    if (!final_node) {
        throw error(root, "has no <final> state");
    }
    if (!shift_node && !plugin_node) {
        throw error(root, "has no shift source, neither given <shift> elements nor a <plugin>");
    }
    if (scenario.total_hours() > longest_hours) {
        throw error(root, fmt::format("lasts {} h in all, above {} h, the longest mission that a scenario takes",
                                      scenario.total_hours(), longest_hours));
    }

    std::set<std::string> states;
    for (const auto& phase : scenario.phases) {
        states.insert(phase.state);
    }
    if (!states.count(scenario.final_state.state)) {
        throw error(final_node, "state", "is named by no phase");
    }

    auto pin_node = root.child("pin");
    std::map<std::string, int> pin_keys;
    for (const auto& entry : scenario.pins) {
        if (!states.count(entry.state)) {
            throw error(pin_node, "state", "is named by no phase");
        }
        const std::string owner = entry.instance.empty() ? "cell " + entry.cell : "instance " + entry.instance;
        const std::string key = fmt::format("{} pin {} state {}", owner, entry.pin, entry.state);
        const auto first = pin_keys.emplace(key, entry.line);
        if (!first.second) {
            throw error(pin_node, fmt::format("gives the {} again, after line {}", key, first.first->second));
        }
        pin_node = pin_node.next_sibling("pin");
    }

    auto each_shift = root.child("shift");
    std::map<std::string, int> shift_keys;
    for (const auto& shift : scenario.shifts) {
        const std::string key =
            !shift.device.empty()
                ? fmt::format("device {} of {}", shift.device, shift.cell)
                : fmt::format("{}{} devices of {}", shift.polarity == netlist::DeviceClass::nmos ? "nmos" : "pmos",
                              shift.signal.empty() ? "" : " " + shift.signal, shift.cell);
        const auto first = shift_keys.emplace(key, shift.line);
        if (!first.second) {
            throw error(each_shift, fmt::format("gives the {} again, after line {}", key, first.first->second));
        }
        each_shift = each_shift.next_sibling("shift");
    }

    return scenario;
}

}

double Scenario::total_hours() const
{
    double total = final_state.hours;
    for (const auto& phase : phases) {
        total += phase.hours;
    }
    return total;
}

std::map<std::string, double> Scenario::shares() const
{
    std::map<std::string, double> hours;
    for (const auto& phase : phases) {
        hours[phase.state] += phase.hours;
    }
    hours[final_state.state] += final_state.hours;
    const double total = total_hours();
    for (auto& [state, share] : hours) {
        share /= total;
    }
    return hours;
}

std::optional<Activity> Scenario::activity(const std::string& instance, const std::string& cell,
                                           const std::string& pin, const std::string& state) const
{
    const PinEntry* by_cell = nullptr;
    const PinEntry* by_any = nullptr;
    for (const auto& entry : pins) {
        if (entry.pin != pin || entry.state != state) {
            continue;
        }
        if (!entry.instance.empty()) {
            if (entry.instance != instance) {
                continue;
            }
            if (!entry.cell.empty() && entry.cell != cell) {
                throw std::runtime_error(
                    fmt::format("{}:{}: <pin> gives instance {} as a {}, where the netlist has a {}", file.string(),
                                entry.line, instance, entry.cell, cell));
            }
            return entry.activity;
        }
        if (entry.cell == cell) {
            by_cell = &entry;
        } else if (entry.cell == "*") {
            by_any = &entry;
        }
    }
    if (by_cell) {
        return by_cell->activity;
    }
    if (by_any) {
        return by_any->activity;
    }
    return std::nullopt;
}

std::optional<double> Scenario::given_shift_mv(const std::string& cell, const std::string& device,
                                               netlist::DeviceClass polarity, const std::string& signal) const
{
    const GivenShift* by_signal = nullptr;
    const GivenShift* by_polarity = nullptr;
    const GivenShift* by_any = nullptr;
    for (const auto& shift : shifts) {
        if (!shift.device.empty()) {
            if (shift.cell == cell && shift.device == device) {
                return shift.mv;
            }
            continue;
        }
        if (shift.polarity != polarity) {
            continue;
        }
        if (shift.cell == cell && !shift.signal.empty() && shift.signal == signal) {
            by_signal = &shift;
        } else if (shift.cell == cell && shift.signal.empty()) {
            by_polarity = &shift;
        } else if (shift.cell == "*") {
            by_any = &shift;
        }
    }
    for (const auto* shift : {by_signal, by_polarity, by_any}) {
        if (shift) {
            return shift->mv;
        }
    }
    return std::nullopt;
}

std::vector<std::string> Scenario::shifted_cells() const
{
    std::vector<std::string> cells;
    for (const auto& shift : shifts) {
        if (shift.cell != "*" && std::find(cells.begin(), cells.end(), shift.cell) == cells.end()) {
            cells.push_back(shift.cell);
        }
    }
    return cells;
}

Scenario read(const std::filesystem::path& file, const std::map<std::string, std::vector<std::string>>& templates)
{
    std::vector<std::string> cells;
    for (const auto& [cell, pins] : templates) {
        cells.push_back(cell);
    }
    return read(
        file,
        [&templates](const std::string& cell) {
            const auto found = templates.find(cell);
            return found == templates.end() ? std::vector<std::string>{} : found->second;
        },
        cells);
}

Scenario read(const std::filesystem::path& file, const CellPins& pins, const std::vector<std::string>& cells)
{
    return Reader(file, pins, &cells).read();
}

Scenario read(const std::filesystem::path& file, const CellPins& pins)
{
    return Reader(file, pins, nullptr).read();
}

std::optional<std::size_t> first_byte_outside_utf8(std::string_view text)
{
    std::size_t at = 0;
    while (at < text.size()) {
        const auto lead = static_cast<unsigned char>(text[at]);
        if (lead < 0x80) {
            ++at;
            continue;
        }

        // the second byte's range excludes overlong forms, surrogates and code points past U+10FFFF
        std::size_t following = 0;
        unsigned char low = 0x80;
        unsigned char high = 0xBF;
        if (lead >= 0xC2 && lead <= 0xDF) {
            following = 1;
        } else if (lead == 0xE0) {
            following = 2;
            low = 0xA0;
        } else if (lead == 0xED) {
            following = 2;
            high = 0x9F;
        } else if (lead >= 0xE1 && lead <= 0xEF) {
            following = 2;
        } else if (lead == 0xF0) {
            following = 3;
            low = 0x90;
        } else if (lead >= 0xF1 && lead <= 0xF3) {
            following = 3;
        } else if (lead == 0xF4) {
            following = 3;
            high = 0x8F;
        } else {
            return at;
        }
        for (std::size_t k = 1; k <= following; ++k) {
            if (at + k >= text.size()) {
                return at;
            }
            const auto next = static_cast<unsigned char>(text[at + k]);
            if (next < (k == 1 ? low : 0x80) || next > (k == 1 ? high : 0xBF)) {
                return at;
            }
        }
        at += following + 1;
    }
    return std::nullopt;
}

bool extrapolated(double temp_c)
{
    return temp_c < -40.0 || temp_c > 125.0;
}

std::vector<std::string> extrapolated_states(const Scenario& scenario)
{
    std::vector<std::string> states;
    for (std::size_t i = 0; i < scenario.phases.size(); ++i) {
        const auto& phase = scenario.phases[i];
        if (extrapolated(phase.temp_c)) {
            states.push_back(fmt::format("phase {} ({}, {} h, {} V) at {} C, outside the models' -40 to 125 C", i + 1,
                                         phase.state, phase.hours, phase.vdd, phase.temp_c));
        }
    }
    const auto& final_state = scenario.final_state;
    if (extrapolated(final_state.temp_c)) {
        states.push_back(fmt::format("final state ({}, {}, {} V) at {} C, outside the models' -40 to 125 C",
                                     final_state.state, final_state.process, final_state.vdd, final_state.temp_c));
    }
    return states;
}

namespace {

// fixed notation with the fewest decimals, and at least the given number, that reads back as the value
std::string exact_decimals(double value, int least)
{
    for (int decimals = least;; ++decimals) {
        const std::string text = fmt::format("{:.{}f}", value, decimals);
        double back = 0.0;
        std::from_chars(text.data(), text.data() + text.size(), back);
        if (back == value) {
            return text;
        }
    }
}

}

std::string kit_corner_name(const FinalState& state)
{
    if (!(state.temp_c >= lowest_temp_c && state.temp_c <= highest_temp_c)) {
        throw std::runtime_error(fmt::format("a corner at {} C has no name, since the temperature lies outside {} to "
                                             "{} C",
                                             state.temp_c, lowest_temp_c, highest_temp_c));
    }
    if (!(state.vdd >= lowest_final_vdd && state.vdd <= highest_vdd)) {
        throw std::runtime_error(fmt::format("a corner at {} V has no name, since the supply lies outside {} to {} V",
                                             state.vdd, lowest_final_vdd, highest_vdd));
    }

    // the kit writes whole temperatures in three characters, 025C, 100C and n40C
    std::string temperature = exact_decimals(std::fabs(state.temp_c), 0);
    const std::size_t width = state.temp_c < 0 ? 2 : 3;
    if (temperature.find('.') == std::string::npos && temperature.size() < width) {
        temperature.insert(0, width - temperature.size(), '0');
    }
    std::replace(temperature.begin(), temperature.end(), '.', 'p');
    std::string supply = exact_decimals(state.vdd, 2);
    std::replace(supply.begin(), supply.end(), '.', 'v');
    return fmt::format("{}_{}{}C_{}", state.process, state.temp_c < 0 ? "n" : "", temperature, supply);
}

}
