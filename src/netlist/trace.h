#pragma once

#include "netlist/netlist.h"

#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace ebbage::netlist {

// A switch-level view of a subcircuit. A transistor conducts when its gate is at the level that
// turns it on, and a node takes the rail that it reaches through conducting transistors, or keeps
// its value when it reaches neither, as a storage node keeps its charge. Net names are normalised.
// A port that no channel touches is an input; every other net but the supplies is a node.
class SwitchModel {
public:
    explicit SwitchModel(const Subckt& subckt);

    const std::vector<std::string>& inputs() const { return inputs_; }
    const std::vector<std::string>& nodes() const { return nodes_; }
    int input_index(const std::string& net) const;
    int node_index(const std::string& net) const;

    // Bit i of a pattern is input or node i, so a subcircuit may have at most 64 nodes.
    // Throws, naming the nets, where a node reaches both rails or the nodes do not settle.
    std::uint64_t settle(std::uint64_t inputs, std::uint64_t previous) const;

    // The level of a gate net: an input's bit, a node's bit, or the rail of a supply.
    bool level(const std::string& net, std::uint64_t inputs, std::uint64_t nodes) const;

private:
    struct Terminal {
        enum Kind { rail, input, node } kind = rail;
        int index = 0;
    };
    struct Switch {
        Terminal gate, drain, source;
        bool on_high = true;
    };

    Terminal terminal(const std::string& net) const;
    bool value(const Terminal& terminal, std::uint64_t inputs, std::uint64_t nodes) const;

    std::string cell_;
    std::vector<std::string> inputs_;
    std::vector<std::string> nodes_;
    std::vector<Switch> switches_;
};

bool is_supply(const std::string& net);
bool supply_level(const std::string& net);

// The signal on each gate net: PIN or !PIN where the net follows one input, else the function of
// the stage that drives it over its gate inputs, or "stored" for a net whose value depends on
// what the cell held before. Every reachable state of the model and every input pattern is tried.
std::map<std::string, std::string> trace_signals(const SwitchModel& model, const Subckt& subckt);

// Every node pattern reached from all nodes low by any sequence of input patterns.
std::vector<std::uint64_t> reachable_states(const SwitchModel& model);

}
