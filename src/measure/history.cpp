#include "measure/history.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

namespace ebbage::measure {

namespace {

std::size_t first_measured(const Stimulus& stimulus) {
    for (std::size_t i = 0; i < stimulus.steps.size(); ++i)
        if (stimulus.steps[i].related || stimulus.steps[i].constrained)
            return i;
    throw std::runtime_error("a stimulus has no measured step");
}

// the steps held at the operating point: all those before the first measured step, or the first
// count of them
std::size_t held_steps(const Stimulus& stimulus, int count) {
    const std::size_t first = first_measured(stimulus);
    if (count < 0)
        return first;
    if (count == 0 || static_cast<std::size_t>(count) > first)
        throw std::runtime_error(fmt::format("{} steps cannot be held at the operating point where {} come before "
                                             "the first measured step",
                                             count, first));
    return static_cast<std::size_t>(count);
}

std::uint64_t pattern_of(const netlist::SwitchModel& model, const std::map<std::string, int>& levels) {
    std::uint64_t pattern = 0;
    for (const auto& [pin, level] : levels) {
        const int index = model.input_index(pin);
        if (index < 0)
            throw std::runtime_error("the switch model has no input " + pin);
        if (level)
            pattern |= std::uint64_t{1} << index;
    }
    return pattern;
}

}

Stimulus settled_stimulus(const Stimulus& stimulus, int count) {
    const std::size_t first = held_steps(stimulus, count);
    Stimulus out;
    out.start = stimulus.start;
    for (std::size_t i = 0; i < first; ++i)
        out.start[stimulus.steps[i].pin] = stimulus.steps[i].edge == Edge::rise ? 1 : 0;
    out.steps.assign(stimulus.steps.begin() + static_cast<std::ptrdiff_t>(first), stimulus.steps.end());
    return out;
}

std::vector<std::string> storage_nets(const netlist::SwitchModel& model, const netlist::Subckt& kit) {
    std::vector<std::string> out;
    for (const auto& [net, signal] : netlist::trace_signals(model, kit))
        if (signal == "stored")
            out.push_back(net);
    return out;
}

std::map<std::string, int> stored_levels(const netlist::SwitchModel& model, const std::vector<std::string>& storage,
                                         const Stimulus& stimulus, int count) {
    const std::size_t first = held_steps(stimulus, count);
    std::vector<std::uint64_t> patterns{pattern_of(model, stimulus.start)};
    std::map<std::string, int> levels = stimulus.start;
    for (std::size_t i = 0; i < first; ++i) {
        levels[stimulus.steps[i].pin] = stimulus.steps[i].edge == Edge::rise ? 1 : 0;
        patterns.push_back(pattern_of(model, levels));
    }
    std::map<std::string, int> out;
    std::set<std::uint64_t> finals;
    for (std::uint64_t state : netlist::reachable_states(model)) {
        for (std::uint64_t pattern : patterns)
            state = model.settle(pattern, state);
        finals.insert(state);
    }
    for (const auto& net : storage) {
        const int index = model.node_index(net);
        if (index < 0)
            throw std::runtime_error("the switch model has no node " + net);
        std::set<int> seen;
        for (std::uint64_t state : finals)
            seen.insert(static_cast<int>((state >> index) & 1));
        if (seen.size() != 1)
            throw std::runtime_error(fmt::format("the steps before the first measured edge leave storage net {} to "
                                                 "the state that the cell started in",
                                                 net));
        out[net] = *seen.begin();
    }
    return out;
}

std::string spelled_in(const netlist::Subckt& simulated, const std::string& net) {
    std::set<std::string> nets(simulated.ports.begin(), simulated.ports.end());
    for (const auto& device : simulated.devices)
        nets.insert({device.drain, device.gate, device.source});
    for (const auto& name : nets)
        if (netlist::normalise_net(name) == netlist::normalise_net(net))
            return name;
    throw std::runtime_error(fmt::format("{} has no net {}", simulated.name, net));
}

bool has_settled_case(const CellTemplate& cell) {
    return std::any_of(cell.constraints.begin(), cell.constraints.end(), [](const Constraint& constraint) {
        return std::any_of(constraint.cases.begin(), constraint.cases.end(),
                           [](const ConstraintCase& entry) { return entry.settled; });
    });
}

std::vector<std::string> settle_cases(CellTemplate& cell, const netlist::Subckt& kit, const netlist::Subckt& simulated) {
    if (!has_settled_case(cell))
        return {};
    const netlist::SwitchModel model(kit);
    const std::vector<std::string> storage = storage_nets(model, kit);
    std::vector<std::string> spelled;
    for (const auto& net : storage)
        spelled.push_back(spelled_in(simulated, net));
    for (auto& constraint : cell.constraints)
        for (auto& entry : constraint.cases) {
            if (!entry.settled)
                continue;
            try {
                const auto levels = stored_levels(model, storage, entry.stimulus, entry.settled_steps);
                entry.picks.clear();
                for (std::size_t i = 0; i < storage.size(); ++i)
                    entry.picks[spelled[i]] = levels.at(storage[i]);
                entry.stimulus = settled_stimulus(entry.stimulus, entry.settled_steps);
            } catch (const std::exception& error) {
                throw std::runtime_error(fmt::format("{}: the settled {} {} case{}: {}", cell.name, constraint.pin,
                                                     constraint.timing_type,
                                                     entry.side.empty() ? "" : " " + entry.side, error.what()));
            }
        }
    return spelled;
}

std::vector<std::string> covering_histories(const std::vector<std::string>& histories,
                                            const std::vector<std::vector<std::string>>& worst) {
    std::vector<std::string> needed;
    std::vector<bool> covered(worst.size(), false);
    while (std::find(covered.begin(), covered.end(), false) != covered.end()) {
        std::string best;
        std::size_t most = 0;
        for (const auto& history : histories) {
            std::size_t count = 0;
            for (std::size_t p = 0; p < worst.size(); ++p)
                if (!covered[p] && std::find(worst[p].begin(), worst[p].end(), history) != worst[p].end())
                    ++count;
            if (count > most) {
                most = count;
                best = history;
            }
        }
        if (most == 0)
            throw std::invalid_argument("a slew pair has no worst history");
        needed.push_back(best);
        for (std::size_t p = 0; p < worst.size(); ++p)
            if (std::find(worst[p].begin(), worst[p].end(), best) != worst[p].end())
                covered[p] = true;
    }
    return needed;
}

std::vector<std::size_t> worst_histories(const std::vector<ConstraintValue>& values, double tie) {
    const std::size_t worst = worst_history(values);
    std::vector<std::size_t> out;
    for (std::size_t i = 0; i < values.size(); ++i)
        if (values[i].value >= values[worst].value - tie)
            out.push_back(i);
    return out;
}

std::size_t worst_history(const std::vector<ConstraintValue>& values) {
    if (values.empty())
        throw std::invalid_argument("no history to choose from");
    std::size_t worst = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (values[i].value > values[worst].value)
            worst = i;
    return worst;
}

std::string history_markdown(const std::vector<HistoryPoint>& points) {
    std::vector<std::string> tables;
    for (const auto& point : points)
        if (std::find(tables.begin(), tables.end(), point.table) == tables.end())
            tables.push_back(point.table);
    auto ps = [](double seconds) { return fmt::format("{:.2f}", seconds / 1e-12); };
    std::string out;
    for (const auto& table : tables) {
        std::vector<Coordinate> pairs;
        for (const auto& point : points)
            if (point.table == table && std::find(pairs.begin(), pairs.end(), point.slews) == pairs.end())
                pairs.push_back(point.slews);
        out += "### " + table + "\n\n| history |";
        std::string rule = "|---|";
        for (const auto& pair : pairs) {
            const std::string slews = pair.second > 0 ? fmt::format("{:g} and {:g} ns", pair.first / 1e-9, pair.second / 1e-9)
                                                      : fmt::format("{:g} ns", pair.first / 1e-9);
            out += fmt::format(" pass-fail at {0} (ps) | second at {0} (ps) | written at {0} (ps) | move (ps) |", slews);
            rule += "---|---|---|---|";
        }
        out += "\n" + rule + "\n";
        std::vector<std::string> histories;
        for (const auto& point : points)
            if (point.table == table && std::find(histories.begin(), histories.end(), point.history) == histories.end())
                histories.push_back(point.history);
        auto find = [&](const std::string& history, const Coordinate& pair) -> const HistoryPoint* {
            for (const auto& point : points)
                if (point.table == table && point.history == history && point.slews == pair)
                    return &point;
            return nullptr;
        };
        for (const auto& history : histories) {
            out += "| " + history + " |";
            for (const auto& pair : pairs) {
                const HistoryPoint* point = find(history, pair);
                const HistoryPoint* first = find(histories.front(), pair);
                if (!point) {
                    out += " | | | |";
                    continue;
                }
                out += fmt::format(" {} | {} | {} | {} |", ps(point->value.pass_fail), ps(point->value.second),
                                   ps(point->value.value),
                                   first ? fmt::format("{:+.2f}", (point->value.value - first->value.value) / 1e-12)
                                         : "");
            }
            out += "\n";
        }
        out += "\n";
        std::vector<std::vector<std::string>> worst;
        for (const auto& pair : pairs) {
            std::vector<ConstraintValue> values;
            std::vector<std::string> names;
            for (const auto& history : histories)
                if (const HistoryPoint* point = find(history, pair)) {
                    values.push_back(point->value);
                    names.push_back(history);
                }
            std::vector<std::string> tied;
            for (std::size_t i : worst_histories(values, history_tie))
                tied.push_back(names[i]);
            worst.push_back(tied);
        }
        const std::vector<std::string> needed = covering_histories(histories, worst);
        if (needed.size() == 1) {
            out += "The worst history is " + needed.front() + " at every slew pair.\n\n";
        } else {
            std::string list;
            for (std::size_t i = 0; i < needed.size(); ++i)
                list += (i == 0 ? "" : i + 1 == needed.size() ? " and " : ", ") + needed[i];
            out += "No one history is the worst at every slew pair, and the table needs " + list + ".\n\n";
        }
    }
    return out;
}

}
