#pragma once

#include "netlist/netlist.h"
#include "netlist/trace.h"
#include "scenario/plugin.h"
#include "scenario/scenario.h"

#include <map>
#include <string>
#include <vector>

namespace ebbage::scenario {

// The level of one gate net in one phase: the probability that it is high, and the probability
// that it changes between two half clock periods. A pin that never changes within a phase while
// its sp lies between 0 and 1 holds one level in each circuit, so least and most give the net's
// probability of being high with the frozen pins at their least and most favourable levels.
struct NetStress {
    double high = 0.0;
    double transitions = 0.0;
    double least = 0.0;
    double most = 0.0;
};

struct DeviceDuty {
    std::string device;
    std::string model;
    std::string gate;
    std::string signal;
    netlist::DeviceClass polarity = netlist::DeviceClass::nmos;
    double w_um = 0.0;
    double l_um = 0.0;
    // per phase of the mission, the final state last, and 0 in an off phase
    std::vector<double> duty;
    std::vector<double> transitions;
    // over the mission, each phase weighted by its hours
    double stress = 0.0;
    double shift_mv = 0.0;
};

struct Assignment {
    std::string cell;
    std::string source;
    std::vector<DeviceDuty> devices;
    std::map<std::string, std::vector<NetStress>> nets;
};

// The chain of one pin, a step per half clock period. From high it falls with tp / (2 sp) and from
// low it rises with tp / (2 (1 - sp)), which keeps sp and changes tp times a step on average.
// Throws, naming the pin as given, where sp and tp allow no such chain.
struct PinChain {
    double sp = 0.0;
    double fall = 0.0;
    double rise = 0.0;
};
PinChain pin_chain(const std::string& pin, const Activity& activity);

// The phases of the mission with the final state as the last of them.
std::vector<Phase> mission_phases(const Scenario& scenario);

// The stress of every gate net in each phase of mission_phases. Each pin follows a two-state
// chain with the probability sp of being high and the probability tp of changing per half clock
// period, independent of the other pins. The nodes follow the switch model step by step, with the
// clock pins changing before the others in each step and on entering a phase. Each phase is walked
// until it settles and starts from the states with which the one before it ended, so a node that a
// state never enables keeps the probability that it had when it was last enabled. The mission is
// walked twice so that the first phase inherits from the last. An off phase stresses nothing and
// loses the stored states. A net that no state before it sets is an error.
std::map<std::string, std::vector<NetStress>> gate_stress(const Scenario& scenario, const std::string& instance,
                                                          const netlist::Subckt& kit,
                                                          const std::vector<std::string>& clocks);

// What a plug-in receives for one device.
DeviceStress device_stress(const Scenario& scenario, const std::string& cell, const DeviceDuty& device);

// Every device of the kit subcircuit with its signal, duty and shift. Given shifts are taken as
// written, and a device that no given shift reaches is an error. A scenario that names a plug-in
// needs it loaded, and the plug-in then sets every shift.
Assignment assign(const Scenario& scenario, const std::string& instance, const netlist::Subckt& kit,
                  const std::vector<std::string>& clocks, ShiftPlugin* plugin = nullptr);

// Every given shift of the kit cell must reach a device. A device entry names one of its devices
// as the kit writes it, and a signal entry a signal that a gate of its polarity carries. Throws
// naming the file, the line and the name. assign makes the check for its own cell.
void check_given_shifts(const Scenario& scenario, const netlist::Subckt& kit);

// Shifts in volts by kit device name, as the degraded netlist writer takes them.
std::map<std::string, double> shifts_in_volts(const Assignment& assignment);

// The shift source as every report, Liberty comment and SDF header names it.
std::string given_source(const Scenario& scenario);

}
