#include "netlist/trace.h"

#include <fmt/format.h>

#include <algorithm>
#include <functional>
#include <numeric>
#include <queue>
#include <set>
#include <stdexcept>

namespace ebbage::netlist {

namespace {

std::string upper(std::string text) {
    for (char& c : text)
        c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return text;
}

std::uint64_t bit(int index) { return std::uint64_t{1} << index; }

std::string join(const std::vector<std::string>& items, const std::string& separator) {
    std::string out;
    for (const auto& item : items)
        out += (out.empty() ? "" : separator) + item;
    return out;
}

}

bool is_supply(const std::string& net) {
    const std::string name = upper(normalise_net(net));
    return name == "VPWR" || name == "VPB" || name == "VGND" || name == "VNB" || name == "0";
}

bool supply_level(const std::string& net) {
    const std::string name = upper(normalise_net(net));
    return name == "VPWR" || name == "VPB";
}

SwitchModel::SwitchModel(const Subckt& subckt) : cell_(subckt.name) {
    std::set<std::string> channel;
    for (const auto& device : subckt.devices) {
        channel.insert(normalise_net(device.drain));
        channel.insert(normalise_net(device.source));
    }
    for (const auto& port : subckt.ports) {
        const std::string net = normalise_net(port);
        if (!is_supply(net) && !channel.count(net))
            inputs_.push_back(net);
    }
    std::set<std::string> nodes;
    for (const auto& device : subckt.devices)
        for (const auto& net : {device.drain, device.gate, device.source}) {
            const std::string name = normalise_net(net);
            if (!is_supply(name) && std::find(inputs_.begin(), inputs_.end(), name) == inputs_.end())
                nodes.insert(name);
        }
    nodes_.assign(nodes.begin(), nodes.end());
    if (inputs_.size() > 64 || nodes_.size() > 64)
        throw std::runtime_error(fmt::format("{}: {} inputs and {} nodes, more than a switch model holds", cell_,
                                             inputs_.size(), nodes_.size()));
    for (const auto& device : subckt.devices)
        switches_.push_back({terminal(device.gate), terminal(device.drain), terminal(device.source),
                             classify(device.model) == DeviceClass::nmos});
}

int SwitchModel::input_index(const std::string& net) const {
    auto found = std::find(inputs_.begin(), inputs_.end(), normalise_net(net));
    if (found == inputs_.end())
        throw std::runtime_error(fmt::format("{}: {} is not an input", cell_, net));
    return static_cast<int>(found - inputs_.begin());
}

int SwitchModel::node_index(const std::string& net) const {
    auto found = std::find(nodes_.begin(), nodes_.end(), normalise_net(net));
    if (found == nodes_.end())
        throw std::runtime_error(fmt::format("{}: {} is not a node", cell_, net));
    return static_cast<int>(found - nodes_.begin());
}

SwitchModel::Terminal SwitchModel::terminal(const std::string& net) const {
    const std::string name = normalise_net(net);
    if (is_supply(name))
        return {Terminal::rail, supply_level(name) ? 1 : 0};
    auto input = std::find(inputs_.begin(), inputs_.end(), name);
    if (input != inputs_.end())
        return {Terminal::input, static_cast<int>(input - inputs_.begin())};
    return {Terminal::node, node_index(name)};
}

bool SwitchModel::value(const Terminal& terminal, std::uint64_t inputs, std::uint64_t nodes) const {
    switch (terminal.kind) {
    case Terminal::rail:
        return terminal.index != 0;
    case Terminal::input:
        return inputs & bit(terminal.index);
    case Terminal::node:
        return nodes & bit(terminal.index);
    }
    return false;
}

bool SwitchModel::level(const std::string& net, std::uint64_t inputs, std::uint64_t nodes) const {
    return value(terminal(net), inputs, nodes);
}

std::uint64_t SwitchModel::settle(std::uint64_t inputs, std::uint64_t previous) const {
    const int count = static_cast<int>(nodes_.size());
    std::uint64_t nodes = previous;

    // The groups are visited one at a time with the levels as they stand, since a storage loop
    // whose nodes all flip together in one pass would flip back in the next and never settle.
    for (int round = 0; round <= 4 * count + 4; ++round) {
        std::uint64_t before = nodes;
        std::vector<std::string> fights;
        std::uint64_t visited = 0;
        for (int start = 0; start < count; ++start) {
            if (visited & bit(start))
                continue;

            // the group of nodes joined to this one by conducting channels, and the rails it reaches
            std::uint64_t group = bit(start);
            int reached = 0;
            for (bool grew = true; grew;) {
                grew = false;
                for (const auto& device : switches_) {
                    if (value(device.gate, inputs, nodes) != device.on_high)
                        continue;
                    for (const auto& [end, other] :
                         {std::pair{device.drain, device.source}, std::pair{device.source, device.drain}}) {
                        if (end.kind != Terminal::node || !(group & bit(end.index)))
                            continue;
                        if (other.kind == Terminal::node) {
                            if (!(group & bit(other.index))) {
                                group |= bit(other.index);
                                grew = true;
                            }
                        } else {
                            reached |= value(other, inputs, nodes) ? 2 : 1;
                        }
                    }
                }
            }
            visited |= group;

            // a group that reaches both rails keeps its levels while the nodes that gate it settle,
            // and only a fight that outlasts the settling is an error
            if (reached == 3) {
                for (int n = 0; n < count; ++n)
                    if (group & bit(n))
                        fights.push_back(nodes_[n]);
            } else if (reached == 2) {
                nodes |= group;
            } else if (reached == 1) {
                nodes &= ~group;
            }
        }
        if (nodes == before) {
            if (!fights.empty())
                throw std::runtime_error(fmt::format("{}: {} reach both rails", cell_, join(fights, ", ")));
            return nodes;
        }
    }
    throw std::runtime_error(fmt::format("{}: the nodes do not settle for inputs {:#x}", cell_, inputs));
}

std::vector<std::uint64_t> reachable_states(const SwitchModel& model) {
    const std::uint64_t patterns = std::uint64_t{1} << model.inputs().size();
    std::set<std::uint64_t> seen;
    std::queue<std::uint64_t> waiting;
    auto visit = [&](std::uint64_t state) {
        if (seen.insert(state).second)
            waiting.push(state);
    };
    for (std::uint64_t pattern = 0; pattern < patterns; ++pattern)
        visit(model.settle(pattern, 0));
    while (!waiting.empty()) {
        std::uint64_t state = waiting.front();
        waiting.pop();
        for (std::uint64_t pattern = 0; pattern < patterns; ++pattern)
            visit(model.settle(pattern, state));
    }
    return {seen.begin(), seen.end()};
}

std::map<std::string, std::string> trace_signals(const SwitchModel& model, const Subckt& subckt) {
    const auto& nodes = model.nodes();
    const auto& inputs = model.inputs();
    const std::uint64_t patterns = std::uint64_t{1} << inputs.size();

    // stages: nodes joined by channels, and the stages whose gates they drive
    std::vector<int> stage(nodes.size());
    std::iota(stage.begin(), stage.end(), 0);
    std::function<int(int)> root = [&](int n) { return stage[n] == n ? n : stage[n] = root(stage[n]); };
    auto node_of = [&](const std::string& net) {
        auto found = std::find(nodes.begin(), nodes.end(), normalise_net(net));
        return found == nodes.end() ? -1 : static_cast<int>(found - nodes.begin());
    };
    for (const auto& device : subckt.devices) {
        int drain = node_of(device.drain), source = node_of(device.source);
        if (drain >= 0 && source >= 0)
            stage[root(drain)] = root(source);
    }
    std::map<int, std::set<std::string>> gates_of;
    std::map<int, std::set<int>> drives;
    for (const auto& device : subckt.devices) {
        int channel = node_of(device.drain) >= 0 ? node_of(device.drain) : node_of(device.source);
        if (channel < 0)
            continue;
        const std::string gate = normalise_net(device.gate);
        if (is_supply(gate))
            continue;
        gates_of[root(channel)].insert(gate);
        if (node_of(gate) >= 0)
            drives[root(node_of(gate))].insert(root(channel));
    }

    // a stage lies in a storage loop when it drives itself through other stages
    auto in_loop = [&](int from) {
        std::set<int> seen;
        std::vector<int> waiting(drives[from].begin(), drives[from].end());
        while (!waiting.empty()) {
            int next = waiting.back();
            waiting.pop_back();
            if (next == from)
                return true;
            if (seen.insert(next).second)
                waiting.insert(waiting.end(), drives[next].begin(), drives[next].end());
        }
        return false;
    };

    const auto states = reachable_states(model);
    std::set<std::string> gate_nets;
    for (const auto& device : subckt.devices)
        gate_nets.insert(normalise_net(device.gate));

    std::map<std::string, std::string> signals;
    for (const auto& net : gate_nets) {
        if (is_supply(net)) {
            signals[net] = supply_level(net) ? "1" : "0";
            continue;
        }
        if (std::find(inputs.begin(), inputs.end(), net) != inputs.end()) {
            signals[net] = net;
            continue;
        }
        const int n = model.node_index(net);

        // a net that follows one input, directly or through inverting stages
        std::vector<int> same(inputs.size(), 1), opposite(inputs.size(), 1);
        std::map<std::uint64_t, int> table;
        bool function = true;
        const auto& gates = gates_of[root(n)];
        for (std::uint64_t state : states)
            for (std::uint64_t pattern = 0; pattern < patterns; ++pattern) {
                std::uint64_t settled = model.settle(pattern, state);
                bool high = settled & bit(n);
                for (std::size_t i = 0; i < inputs.size(); ++i) {
                    bool in = pattern & bit(static_cast<int>(i));
                    same[i] &= high == in;
                    opposite[i] &= high != in;
                }
                std::uint64_t row = 0;
                int k = 0;
                for (const auto& gate : gates)
                    row |= model.level(gate, pattern, settled) ? bit(k++) : (k++, 0);
                auto [slot, fresh] = table.emplace(row, high);
                function = function && (fresh || slot->second == high);
            }
        std::string signal;
        for (std::size_t i = 0; i < inputs.size() && signal.empty(); ++i) {
            if (same[i])
                signal = inputs[i];
            else if (opposite[i])
                signal = "!" + inputs[i];
        }
        if (signal.empty() && (in_loop(root(n)) || !function))
            signal = "stored";
        if (signal.empty()) {
            // the function of the stage over its gate inputs, from the patterns that occur
            std::vector<std::string> names(gates.begin(), gates.end());
            auto term = [&](std::uint64_t row) {
                std::vector<std::string> literals;
                for (std::size_t k = 0; k < names.size(); ++k)
                    literals.push_back((row & bit(static_cast<int>(k)) ? "" : "!") + names[k]);
                return join(literals, " & ");
            };
            std::vector<std::uint64_t> ones, zeros;
            for (const auto& [row, high] : table)
                (high ? ones : zeros).push_back(row);
            if (zeros.size() == 1 && !ones.empty())
                signal = "!(" + term(zeros.front()) + ")";
            else if (ones.size() == 1)
                signal = term(ones.front());
            else {
                std::vector<std::string> terms;
                for (auto row : ones)
                    terms.push_back("(" + term(row) + ")");
                signal = join(terms, " | ");
            }
        }
        signals[net] = signal;
    }
    return signals;
}

}
