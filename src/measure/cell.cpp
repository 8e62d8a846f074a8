#include "measure/cell.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <set>
#include <sstream>
#include <stdexcept>

namespace ebbage::measure {

namespace {

[[noreturn]] void fail(const std::string& file, const std::string& what) {
    throw std::runtime_error(file + ": " + what);
}

std::string text(const toml::table& table, const std::string& key, const std::string& file,
                 bool required = true) {
    auto value = table[key].value<std::string>();
    if (!value) {
        if (required)
            fail(file, "missing string '" + key + "'");
        return {};
    }
    return *value;
}

Step parse_step(const std::string& word, const std::string& file) {
    std::istringstream in(word);
    std::string pin, edge;
    in >> pin >> edge;
    std::string rest;
    if (pin.empty() || edge.empty() || (in >> rest))
        fail(file, "step '" + word + "' is not 'PIN rise' or 'PIN fall'");
    Step step;
    step.pin = pin;
    while (!edge.empty() && (edge.back() == '*' || edge.back() == '~')) {
        if (edge.back() == '*')
            step.related = true;
        else
            step.constrained = true;
        edge.pop_back();
    }
    step.edge = parse_edge(edge);
    return step;
}

std::map<std::string, int> parse_levels(const toml::table& table, const std::string& file) {
    std::map<std::string, int> levels;
    auto* start = table["start"].as_table();
    if (!start)
        fail(file, "a case has no start levels");
    for (const auto& [pin, level] : *start) {
        auto value = level.value<int64_t>();
        if (!value || (*value != 0 && *value != 1))
            fail(file, "start level of " + std::string(pin.str()) + " is not 0 or 1");
        levels[std::string(pin.str())] = static_cast<int>(*value);
    }
    return levels;
}

Stimulus parse_stimulus(const toml::table& table, const std::string& file) {
    Stimulus stimulus;
    stimulus.start = parse_levels(table, file);
    auto* steps = table["steps"].as_array();
    if (!steps || steps->empty())
        fail(file, "a case has no steps");
    for (const auto& node : *steps) {
        auto word = node.value<std::string>();
        if (!word)
            fail(file, "a step is not a string");
        stimulus.steps.push_back(parse_step(*word, file));
    }
    return stimulus;
}

Outcome parse_outcome(const std::string& words, const std::string& file) {
    std::istringstream in(words);
    std::string pin, first, second;
    in >> pin >> first >> second;
    Outcome outcome;
    outcome.pin = pin;
    if (first == "held" && (second == "low" || second == "high")) {
        outcome.held = true;
        outcome.high = second == "high";
    } else if ((first == "rise" || first == "fall") && second.empty()) {
        outcome.edge = parse_edge(first);
        outcome.high = outcome.edge == Edge::rise;
    } else {
        fail(file, "expect '" + words + "' is not 'PIN rise', 'PIN fall' or 'PIN held low|high'");
    }
    return outcome;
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
    toml::table root;
    try {
        root = toml::parse_file(file);
    } catch (const toml::parse_error& error) {
        fail(file, std::string("does not parse: ") + std::string(error.description()));
    }

    CellTemplate cell;
    cell.name = text(root, "name", file);

    auto* storage = root["storage"].as_table();
    if (!storage)
        fail(file, "missing [storage]");
    cell.storage.group = text(*storage, "group", file);
    if (auto* variables = (*storage)["variables"].as_array(); variables && variables->size() == 2) {
        cell.storage.variable1 = variables->get(0)->value_or(std::string());
        cell.storage.variable2 = variables->get(1)->value_or(std::string());
    }
    if (auto* attributes = (*storage)["attributes"].as_array()) {
        for (const auto& node : *attributes) {
            auto* pair = node.as_array();
            if (!pair || pair->size() != 2)
                fail(file, "a storage attribute is not a [name, value] pair");
            cell.storage.attributes.emplace_back(pair->get(0)->value_or(std::string()),
                                                 pair->get(1)->value_or(std::string()));
        }
    }

    if (auto* pg = root["pg_pin"].as_array()) {
        for (const auto& node : *pg) {
            const auto& table = *node.as_table();
            liberty::PgPin pin;
            pin.name = text(table, "name", file);
            pin.voltage_name = text(table, "voltage_name", file, false);
            if (pin.voltage_name.empty())
                pin.voltage_name = pin.name;
            pin.pg_type = text(table, "pg_type", file);
            cell.pg_pins.push_back(pin);
        }
    }

    std::set<std::string> names;
    auto* pins = root["pin"].as_array();
    if (!pins)
        fail(file, "no [[pin]]");
    for (const auto& node : *pins) {
        const auto& table = *node.as_table();
        liberty::Pin pin;
        pin.name = text(table, "name", file);
        pin.direction = text(table, "direction", file);
        if (pin.direction != "input" && pin.direction != "output")
            fail(file, "pin " + pin.name + " has direction " + pin.direction);
        pin.function = text(table, "function", file, false);
        pin.clock = table["clock"].value_or(false);
        names.insert(pin.name);
        cell.pins.push_back(pin);
    }
    auto known = [&](const std::string& pin) {
        if (!names.count(pin))
            fail(file, "'" + pin + "' is not a pin of " + cell.name);
    };
    auto check_stimulus = [&](const Stimulus& stimulus) {
        for (const auto& [pin, level] : stimulus.start)
            known(pin);
        for (const auto& input : cell.inputs())
            if (!stimulus.start.count(input))
                fail(file, "a case gives no start level for " + input);
        for (const auto& step : stimulus.steps)
            known(step.pin);
    };

    if (auto* arcs = root["arc"].as_array()) {
        for (const auto& node : *arcs) {
            const auto& table = *node.as_table();
            Arc arc;
            arc.pin = text(table, "pin", file);
            arc.related_pin = text(table, "related_pin", file);
            arc.timing_type = text(table, "timing_type", file);
            arc.timing_sense = text(table, "timing_sense", file);
            known(arc.pin);
            known(arc.related_pin);
            auto* cases = table["case"].as_array();
            if (!cases || cases->empty())
                fail(file, "arc " + arc.related_pin + "->" + arc.pin + " has no case");
            for (const auto& item : *cases) {
                const auto& entry = *item.as_table();
                DelayCase delay;
                delay.output_edge = parse_edge(text(entry, "output", file));
                delay.side = text(entry, "side", file, false);
                delay.stimulus = parse_stimulus(entry, file);
                check_stimulus(delay.stimulus);
                int related = 0;
                for (const auto& step : delay.stimulus.steps) {
                    related += step.related;
                    if (step.constrained)
                        fail(file, "a delay case has a constrained step");
                    if (step.related && step.pin != arc.related_pin)
                        fail(file, "the related step of arc " + arc.related_pin + "->" + arc.pin +
                                       " is on " + step.pin);
                }
                if (related != 1)
                    fail(file, "a delay case needs exactly one related step");
                arc.cases.push_back(delay);
            }
            cell.arcs.push_back(arc);
        }
    }

    if (auto* constraints = root["constraint"].as_array()) {
        for (const auto& node : *constraints) {
            const auto& table = *node.as_table();
            Constraint constraint;
            constraint.pin = text(table, "pin", file);
            constraint.related_pin = text(table, "related_pin", file);
            constraint.timing_type = text(table, "timing_type", file);
            known(constraint.pin);
            known(constraint.related_pin);
            auto* cases = table["case"].as_array();
            if (!cases || cases->empty())
                fail(file, "constraint " + constraint.timing_type + " has no case");
            for (const auto& item : *cases) {
                const auto& entry = *item.as_table();
                ConstraintCase entry_case;
                entry_case.table = text(entry, "table", file);
                if (entry_case.table != "rise_constraint" && entry_case.table != "fall_constraint")
                    fail(file, "constraint table '" + entry_case.table + "'");
                entry_case.stimulus = parse_stimulus(entry, file);
                check_stimulus(entry_case.stimulus);
                entry_case.outcome = parse_outcome(text(entry, "expect", file), file);
                known(entry_case.outcome.pin);
                std::string from = text(entry, "delay_from", file, false);
                if (!from.empty() && from != "constrained" && from != "related")
                    fail(file, "delay_from '" + from + "'");
                entry_case.delay_from_constrained = from == "constrained";
                int related = 0, constrained = 0;
                for (const auto& step : entry_case.stimulus.steps) {
                    related += step.related;
                    constrained += step.constrained;
                    if (step.related && step.pin != constraint.related_pin)
                        fail(file, "related step of " + constraint.timing_type + " is on " + step.pin);
                    if (step.constrained && step.pin != constraint.pin)
                        fail(file, "constrained step of " + constraint.timing_type + " is on " + step.pin);
                }
                if (related != 1 || constrained != 1)
                    fail(file, "constraint " + constraint.timing_type +
                                   " needs one related and one constrained step");
                constraint.cases.push_back(entry_case);
            }
            cell.constraints.push_back(constraint);
        }
    }

    if (auto* capacitance = root["capacitance"].as_array()) {
        for (const auto& node : *capacitance) {
            const auto& table = *node.as_table();
            CapacitanceCase entry;
            entry.pin = text(table, "pin", file);
            known(entry.pin);
            entry.start = parse_levels(table, file);
            for (const auto& input : cell.inputs())
                if (!entry.start.count(input))
                    fail(file, "capacitance of " + entry.pin + " gives no start level for " + input);
            cell.capacitance.push_back(entry);
        }
    }
    return cell;
}

}
