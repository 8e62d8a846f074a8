#include "measure/cell.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <initializer_list>
#include <optional>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace ebbage::measure {

namespace {

constexpr double ns = 1e-9;
constexpr double pf = 1e-12;

const std::regex identifier("[A-Za-z_][A-Za-z0-9_]*");

const std::set<std::string> pg_types = {"primary_power", "primary_ground", "backup_power", "backup_ground",
                                        "internal_power", "internal_ground", "nwell", "pwell",
                                        "deepnwell", "deeppwell"};

// The writer emits only ff and latch groups.
const std::map<std::string, std::set<std::string>> storage_attributes = {
    {"ff", {"clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2",
            "clocked_on_also", "power_down_function"}},
    {"latch", {"enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2", "enable_also",
               "power_down_function"}},
};

// Delay arcs and timing checks that the delay and constraint stages know how to drive.
const std::set<std::string> arc_types = {"combinational", "combinational_rise", "combinational_fall",
                                         "rising_edge",   "falling_edge",       "preset",
                                         "clear"};
const std::set<std::string> arc_senses = {"positive_unate", "negative_unate", "non_unate"};
const std::set<std::string> constraint_types = {"setup_rising",    "setup_falling",   "hold_rising",
                                                "hold_falling",    "recovery_rising", "recovery_falling",
                                                "removal_rising",  "removal_falling", "min_pulse_width"};
const std::set<std::string> constraint_tables = {"rise_constraint", "fall_constraint"};

std::string listed(const std::vector<std::string>& words) {
    std::string text;
    for (std::size_t k = 0; k < words.size(); ++k)
        text += (k == 0 ? "" : k + 1 == words.size() ? " or " : ", ") + words[k];
    return text;
}

std::string listed(const std::set<std::string>& words) {
    return listed(std::vector<std::string>(words.begin(), words.end()));
}

std::string kind(const toml::node& node) {
    switch (node.type()) {
    case toml::node_type::table:
        return "a table";
    case toml::node_type::array:
        return "an array";
    case toml::node_type::string:
        return "a string";
    case toml::node_type::integer:
        return "an integer";
    case toml::node_type::floating_point:
        return "a float";
    case toml::node_type::boolean:
        return "a boolean";
    default:
        return "a date or time";
    }
}

std::string indexed(const std::string& key, std::size_t index) { return key + "[" + std::to_string(index) + "]"; }

// Liberty quotes these strings as they stand, so they may hold no quote, backslash or line break.
bool quotable(const std::string& value) { return value.find_first_of("\"\\\n\r") == std::string::npos; }

toml::table parse(const std::string& file) {
    try {
        return toml::parse_file(file);
    } catch (const toml::parse_error& error) {
        std::string place = file;
        if (error.source().begin.line > 0)
            place += ":" + std::to_string(error.source().begin.line);
        throw std::runtime_error(place + ": does not parse: " + std::string(error.description()));
    }
}

// A table of the template with its key path from the root, such as constraint[2].case[0], so
// that every refusal names the file, the line and the key.
class Entry {
public:
    Entry(std::string file, const toml::table& table, std::string path)
        : file_(std::move(file)), table_(table), path_(std::move(path)) {}

    const std::string& file() const { return file_; }
    std::string key(const std::string& name) const { return path_.empty() ? name : path_ + "." + name; }

    // the table header that a key is written under, such as [[arc.case]] for arc[0].case
    std::string header(const std::string& name) const {
        static const std::regex index("\\[[0-9]+\\]");
        return "[[" + std::regex_replace(key(name), index, "") + "]]";
    }

    [[noreturn]] void fail(const toml::node* node, const std::string& name, const std::string& problem) const {
        std::string place = file_;
        if (node && node->source().begin.line > 0)
            place += ":" + std::to_string(node->source().begin.line);
        throw std::runtime_error(place + ": " + key(name) + " " + problem);
    }

    [[noreturn]] void fail(const std::string& name, const std::string& problem) const {
        const toml::node* node = table_.get(name);
        fail(node ? node : &table_, name, problem);
    }

    void allow(const std::vector<std::string>& names, const std::string& what) const {
        for (const auto& [key, node] : table_)
            if (std::find(names.begin(), names.end(), key.str()) == names.end())
                fail(&node, std::string(key.str()), "is not a key of " + what + ", which takes " + listed(names));
    }

    const toml::node* find(const std::string& name, bool required) const {
        const toml::node* node = table_.get(name);
        if (!node && required)
            fail(&table_, name, "is missing");
        return node;
    }

    std::string text(const std::string& name, bool required = true) const {
        const toml::node* node = find(name, required);
        if (!node)
            return {};
        if (!node->is_string())
            fail(node, name, "is " + kind(*node) + ", not a string");
        std::string value = node->as_string()->get();
        if (required && value.empty())
            fail(node, name, "is empty");
        return value;
    }

    std::string word(const std::string& name, const std::set<std::string>& allowed) const {
        std::string value = text(name);
        if (!allowed.count(value))
            fail(name, "is '" + value + "', not " + listed(allowed));
        return value;
    }

    std::string identifier_text(const std::string& name, bool required = true) const {
        std::string value = text(name, required);
        if (!value.empty() && !std::regex_match(value, identifier))
            fail(name, "'" + value + "' is not an identifier");
        return value;
    }

    double number(const std::string& name) const {
        const toml::node* node = find(name, true);
        if (!node->is_number())
            fail(node, name, "is " + kind(*node) + ", not a number");
        const double value = node->value<double>().value_or(std::nan(""));
        if (!std::isfinite(value))
            fail(node, name, "is not a finite number");
        return value;
    }

    bool flag(const std::string& name) const {
        const toml::node* node = find(name, false);
        if (!node)
            return false;
        if (!node->is_boolean())
            fail(node, name, "is " + kind(*node) + ", not true or false");
        return node->as_boolean()->get();
    }

    const toml::table* table(const std::string& name, bool required) const {
        const toml::node* node = find(name, required);
        if (node && !node->is_table())
            fail(node, name, "is " + kind(*node) + ", not a table");
        return node ? node->as_table() : nullptr;
    }

    const toml::array* array(const std::string& name, bool required) const {
        const toml::node* node = find(name, required);
        if (node && !node->is_array())
            fail(node, name, "is " + kind(*node) + ", not an array");
        return node ? node->as_array() : nullptr;
    }

    // [[name]] tables, each with its index in its path
    std::vector<Entry> tables(const std::string& name, bool required) const {
        std::vector<Entry> entries;
        const toml::node* node = find(name, required);
        if (!node)
            return entries;
        const toml::array* array = node->as_array();
        if (!array)
            fail(node, name, "is " + kind(*node) + ", not " + header(name) + " tables");
        if (array->empty() && required)
            fail(node, name, "is empty");
        for (std::size_t k = 0; k < array->size(); ++k) {
            const toml::node* item = array->get(k);
            if (!item->is_table())
                fail(item, indexed(name, k), "is " + kind(*item) + ", not a " + header(name) + " table");
            entries.emplace_back(file_, *item->as_table(), key(indexed(name, k)));
        }
        return entries;
    }

    // every string of an array, with the node of each for the refusals
    std::vector<std::pair<std::string, const toml::node*>> strings(const std::string& name, bool required) const {
        std::vector<std::pair<std::string, const toml::node*>> values;
        const toml::array* items = array(name, required);
        if (!items)
            return values;
        for (std::size_t k = 0; k < items->size(); ++k) {
            const toml::node* item = items->get(k);
            if (!item->is_string())
                fail(item, indexed(name, k), "is " + kind(*item) + ", not a string");
            values.emplace_back(item->as_string()->get(), item);
        }
        return values;
    }

private:
    std::string file_;
    const toml::table& table_;
    std::string path_;
};

const liberty::Pin* find_pin(const CellTemplate& cell, const std::string& name) {
    for (const auto& pin : cell.pins)
        if (pin.name == name)
            return &pin;
    return nullptr;
}

void check_pin(const CellTemplate& cell, const Entry& entry, const toml::node* node, const std::string& key,
               const std::string& pin, const std::string& direction) {
    const liberty::Pin* found = find_pin(cell, pin);
    if (!found)
        entry.fail(node, key, "names " + pin + ", which is not a pin of " + cell.name);
    if (found->direction != direction)
        entry.fail(node, key, "names " + pin + ", which is an " + found->direction + ", not an " + direction);
}

std::string pin_text(const CellTemplate& cell, const Entry& entry, const std::string& key,
                     const std::string& direction) {
    std::string pin = entry.text(key);
    check_pin(cell, entry, entry.find(key, true), key, pin, direction);
    return pin;
}

std::optional<Step> parse_step(const std::string& word) {
    std::istringstream in(word);
    std::string pin, edge, rest;
    in >> pin >> edge;
    if (pin.empty() || edge.empty() || (in >> rest))
        return std::nullopt;
    Step step;
    step.pin = pin;
    if (edge.back() == '*' || edge.back() == '~') {
        step.related = edge.back() == '*';
        step.constrained = edge.back() == '~';
        edge.pop_back();
    }
    if (edge != "rise" && edge != "fall")
        return std::nullopt;
    step.edge = parse_edge(edge);
    return step;
}

std::map<std::string, int> read_levels(const CellTemplate& cell, const Entry& entry) {
    std::map<std::string, int> levels;
    for (const auto& [key, node] : *entry.table("start", true)) {
        const std::string pin(key.str());
        const std::string name = "start." + pin;
        check_pin(cell, entry, &node, name, pin, "input");
        if (!node.is_integer())
            entry.fail(&node, name, "is " + kind(node) + ", not 0 or 1");
        int64_t level = node.as_integer()->get();
        if (level != 0 && level != 1)
            entry.fail(&node, name, "is " + std::to_string(level) + ", not 0 or 1");
        levels[pin] = static_cast<int>(level);
    }
    for (const auto& input : cell.inputs())
        if (!levels.count(input))
            entry.fail("start", "gives no level for " + input);
    return levels;
}

Stimulus read_stimulus(const CellTemplate& cell, const Entry& entry) {
    Stimulus stimulus;
    stimulus.start = read_levels(cell, entry);
    auto steps = entry.strings("steps", true);
    if (steps.empty())
        entry.fail("steps", "is empty");
    for (std::size_t k = 0; k < steps.size(); ++k) {
        const auto& [word, node] = steps[k];
        const std::string name = indexed("steps", k);
        auto step = parse_step(word);
        if (!step)
            entry.fail(node, name, "'" + word + "' is not 'PIN rise' or 'PIN fall', marked with * or ~ or neither");
        check_pin(cell, entry, node, name, step->pin, "input");
        stimulus.steps.push_back(*step);
    }
    return stimulus;
}

Outcome read_outcome(const CellTemplate& cell, const Entry& entry) {
    const std::string words = entry.text("expect");
    std::istringstream in(words);
    std::string pin, first, second, rest;
    in >> pin >> first >> second >> rest;
    Outcome outcome;
    outcome.pin = pin;
    if (first == "held" && (second == "low" || second == "high") && rest.empty()) {
        outcome.held = true;
        outcome.high = second == "high";
    } else if ((first == "rise" || first == "fall") && second.empty()) {
        outcome.edge = parse_edge(first);
        outcome.high = outcome.edge == Edge::rise;
    } else {
        entry.fail("expect", "'" + words + "' is not 'PIN rise', 'PIN fall' or 'PIN held low|high'");
    }
    check_pin(cell, entry, entry.find("expect", true), "expect", pin, "output");
    return outcome;
}

liberty::Storage read_storage(const Entry& top) {
    const Entry entry(top.file(), *top.table("storage", true), "storage");
    entry.allow({"group", "variables", "attributes"}, "[storage]");
    liberty::Storage storage;
    storage.group = entry.text("group");
    auto group = storage_attributes.find(storage.group);
    if (group == storage_attributes.end())
        entry.fail("group", "is '" + storage.group + "', not ff or latch");

    if (entry.find("variables", false)) {
        auto variables = entry.strings("variables", false);
        if (variables.size() != 2)
            entry.fail("variables", "holds " + std::to_string(variables.size()) + " names, not a pair");
        for (std::size_t k = 0; k < 2; ++k)
            if (!std::regex_match(variables[k].first, identifier))
                entry.fail(variables[k].second, indexed("variables", k),
                           "'" + variables[k].first + "' is not an identifier");
        if (variables[0].first == variables[1].first)
            entry.fail("variables", "names " + variables[0].first + " twice");
        storage.variable1 = variables[0].first;
        storage.variable2 = variables[1].first;
    }

    const toml::array* attributes = entry.array("attributes", false);
    for (std::size_t k = 0; attributes && k < attributes->size(); ++k) {
        const toml::node* item = attributes->get(k);
        const std::string name = indexed("attributes", k);
        const toml::array* pair = item->as_array();
        if (!pair || pair->size() != 2 || !pair->get(0)->is_string() || !pair->get(1)->is_string())
            entry.fail(item, name, "is not a [name, value] pair of strings");
        const std::string attribute = pair->get(0)->as_string()->get();
        const std::string value = pair->get(1)->as_string()->get();
        if (!group->second.count(attribute))
            entry.fail(item, name, "names '" + attribute + "', which is not an attribute of a Liberty " +
                                       storage.group + " group: " + listed(group->second));
        for (const auto& [known, given] : storage.attributes)
            if (known == attribute)
                entry.fail(item, name, "gives " + attribute + " a second time");
        if (value.empty() || !quotable(value))
            entry.fail(item, name, "gives " + attribute + " a value that is empty or holds a quote, backslash or "
                                                          "line break");
        storage.attributes.emplace_back(attribute, value);
    }
    return storage;
}

void read_pins(const Entry& top, CellTemplate& cell) {
    std::set<std::string> names;
    for (const Entry& entry : top.tables("pg_pin", false)) {
        entry.allow({"name", "voltage_name", "pg_type"}, "[[pg_pin]]");
        liberty::PgPin pin;
        pin.name = entry.identifier_text("name");
        pin.voltage_name = entry.identifier_text("voltage_name", false);
        if (pin.voltage_name.empty())
            pin.voltage_name = pin.name;
        pin.pg_type = entry.word("pg_type", pg_types);
        if (!names.insert(pin.name).second)
            entry.fail("name", "repeats " + pin.name);
        cell.pg_pins.push_back(pin);
    }

    // Every pin relates to VPWR and VGND in the Liberty, so both must be pg_pins once any is given.
    const liberty::Pin defaults;
    for (const auto& supply : {defaults.related_power_pin, defaults.related_ground_pin})
        if (!cell.pg_pins.empty() && !names.count(supply))
            top.fail("pg_pin", "has no " + supply + ", which every pin relates to");

    for (const Entry& entry : top.tables("pin", true)) {
        entry.allow({"name", "direction", "function", "clock"}, "[[pin]]");
        liberty::Pin pin;
        pin.name = entry.identifier_text("name");
        pin.direction = entry.word("direction", {"input", "output"});
        pin.function = entry.text("function", false);
        if (!quotable(pin.function))
            entry.fail("function", "holds a quote, backslash or line break");
        pin.clock = entry.flag("clock");
        if (pin.clock && pin.direction != "input")
            entry.fail("clock", "is set on an output");
        if (!names.insert(pin.name).second)
            entry.fail("name", "repeats " + pin.name);
        cell.pins.push_back(pin);
    }
}

void read_arcs(const Entry& top, CellTemplate& cell) {
    for (const Entry& entry : top.tables("arc", false)) {
        entry.allow({"pin", "related_pin", "timing_type", "timing_sense", "case"}, "[[arc]]");
        Arc arc;
        arc.pin = pin_text(cell, entry, "pin", "output");
        arc.related_pin = pin_text(cell, entry, "related_pin", "input");
        arc.timing_type = entry.word("timing_type", arc_types);
        arc.timing_sense = entry.word("timing_sense", arc_senses);

        for (const Entry& item : entry.tables("case", true)) {
            item.allow({"output", "side", "start", "steps"}, "[[arc.case]]");
            DelayCase delay;
            delay.output_edge = parse_edge(item.word("output", {"rise", "fall"}));
            delay.side = item.text("side", false);
            delay.stimulus = read_stimulus(cell, item);
            int related = 0;
            for (const auto& step : delay.stimulus.steps) {
                related += step.related;
                if (step.constrained)
                    item.fail("steps", "holds a constrained step, which a delay case may not");
                if (step.related && step.pin != arc.related_pin)
                    item.fail("steps", "has its related step on " + step.pin + ", not on " + arc.related_pin);
            }
            if (related != 1)
                item.fail("steps", "holds " + std::to_string(related) + " related steps, not one");
            arc.cases.push_back(delay);
        }
        cell.arcs.push_back(arc);
    }
}

void read_constraints(const Entry& top, CellTemplate& cell) {
    for (const Entry& entry : top.tables("constraint", false)) {
        entry.allow({"pin", "related_pin", "timing_type", "case"}, "[[constraint]]");
        Constraint constraint;
        constraint.pin = pin_text(cell, entry, "pin", "input");
        constraint.related_pin = pin_text(cell, entry, "related_pin", "input");
        constraint.timing_type = entry.word("timing_type", constraint_types);
        if (constraint.pulse() && constraint.pin != constraint.related_pin)
            entry.fail("related_pin", "is " + constraint.related_pin + ", but a min_pulse_width names its pin " +
                                          constraint.pin + " as both pin and related_pin");

        for (const Entry& item : entry.tables("case", true)) {
            item.allow({"table", "side", "start", "steps", "expect", "delay_from", "history", "settled_steps",
                        "quiet_ns"},
                       "[[constraint.case]]");
            ConstraintCase entry_case;
            entry_case.table = item.word("table", constraint_tables);
            entry_case.side = item.text("side", false);
            entry_case.stimulus = read_stimulus(cell, item);
            entry_case.outcome = read_outcome(cell, item);
            if (item.find("delay_from", false))
                entry_case.delay_from_constrained = item.word("delay_from", {"constrained", "related"}) ==
                                                    "constrained";
            if (item.find("history", false))
                entry_case.settled = item.word("history", {"steps", "settled"}) == "settled";
            if (item.find("settled_steps", false)) {
                const double count = item.number("settled_steps");
                if (!entry_case.settled)
                    item.fail("settled_steps", "is given for a case whose history is not settled");
                if (count != std::floor(count) || count < 1)
                    item.fail("settled_steps", "is not a count of one or more steps");
                entry_case.settled_steps = static_cast<int>(count);
            }
            if (item.find("quiet_ns", false)) {
                entry_case.quiet = item.number("quiet_ns") * 1e-9;
                if (!(entry_case.quiet >= 0))
                    item.fail("quiet_ns", "is below 0");
            }
            int related = 0, constrained = 0;
            for (const auto& step : entry_case.stimulus.steps) {
                related += step.related;
                constrained += step.constrained;
                if (step.related && step.pin != constraint.related_pin)
                    item.fail("steps", "has its related step on " + step.pin + ", not on " + constraint.related_pin);
                if (step.constrained && step.pin != constraint.pin)
                    item.fail("steps", "has its constrained step on " + step.pin + ", not on " + constraint.pin);
            }
            if (related != 1 || constrained != 1)
                item.fail("steps", "holds " + std::to_string(related) + " related and " +
                                       std::to_string(constrained) + " constrained steps, not one of each");
            constraint.cases.push_back(entry_case);
        }
        cell.constraints.push_back(constraint);
    }
}

void read_capacitance(const Entry& top, CellTemplate& cell) {
    for (const Entry& entry : top.tables("capacitance", false)) {
        entry.allow({"pin", "start"}, "[[capacitance]]");
        CapacitanceCase measured;
        measured.pin = pin_text(cell, entry, "pin", "input");
        measured.start = read_levels(cell, entry);
        cell.capacitance.push_back(measured);
    }
}

std::vector<double> read_axis(const Entry& grid, const std::string& name, double unit) {
    const toml::array* items = grid.array(name, true);
    if (items->size() < 2)
        grid.fail(name, "needs at least two values");
    std::vector<double> values;
    for (std::size_t k = 0; k < items->size(); ++k) {
        const toml::node* item = items->get(k);
        if (!item->is_number())
            grid.fail(item, indexed(name, k), "is " + kind(*item) + ", not a number");
        double value = item->value<double>().value_or(0.0);
        if (!std::isfinite(value) || value <= 0)
            grid.fail(item, indexed(name, k), "is not a positive number");
        if (!values.empty() && !(value * unit > values.back()))
            grid.fail(item, indexed(name, k), "is not above the value before it; " + name +
                                                  " must be strictly increasing");
        values.push_back(value * unit);
    }
    return values;
}

std::tuple<std::vector<double>, std::vector<double>, std::vector<double>> read_grid(const Entry& top) {
    const Entry grid(top.file(), *top.table("grid", true), "grid");
    grid.allow({"delay_slews", "delay_loads", "constraint_slews"}, "[grid]");
    return {read_axis(grid, "delay_slews", ns), read_axis(grid, "delay_loads", pf),
            read_axis(grid, "constraint_slews", ns)};
}

}

Edge parse_edge(const std::string& word) {
    if (word == "rise")
        return Edge::rise;
    if (word == "fall")
        return Edge::fall;
    throw std::runtime_error("'" + word + "' is not rise or fall");
}

std::string edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

std::vector<std::string> CellTemplate::inputs() const {
    std::vector<std::string> names;
    for (const auto& pin : pins)
        if (pin.direction == "input")
            names.push_back(pin.name);
    return names;
}

std::vector<std::string> CellTemplate::outputs() const {
    std::vector<std::string> names;
    for (const auto& pin : pins)
        if (pin.direction == "output")
            names.push_back(pin.name);
    return names;
}

CellTemplate read_cell_template(const std::filesystem::path& path) {
    const std::string file = path.string();
    const toml::table root = parse(file);
    const Entry top(file, root, "");
    top.allow({"name", "storage", "pg_pin", "pin", "arc", "constraint", "capacitance", "grid"}, "a cell template");

    CellTemplate cell;
    cell.name = top.identifier_text("name");
    cell.storage = read_storage(top);
    read_pins(top, cell);
    read_arcs(top, cell);
    read_constraints(top, cell);
    read_capacitance(top, cell);
    if (top.find("grid", false))
        read_grid(top);
    return cell;
}

std::tuple<std::vector<double>, std::vector<double>, std::vector<double>>
read_grid_values(const std::filesystem::path& path) {
    const std::string file = path.string();
    const toml::table root = parse(file);
    return read_grid(Entry(file, root, ""));
}

}
