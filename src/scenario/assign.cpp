#include "scenario/assign.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <stdexcept>

namespace ebbage::scenario {

namespace {

// A phase is walked until two steps change no probability by more than this, within a count of
// steps; two steps, because a running clock repeats every second half period.
constexpr double settled_change = 1e-12;
constexpr int most_steps = 1000000;

// A net whose probability differs by more than this between two starts is set by no state.
constexpr double start_spread = 1e-6;

// The file, line and element of a phase of mission_phases, where the final state is the last.
std::string place(const Scenario& scenario, const std::vector<Phase>& phases, std::size_t phase) {
    return fmt::format("{}:{}: <{}>", scenario.file.string(), phases[phase].line,
                       phase + 1 == phases.size() ? "final" : "phase");
}

// The chain of a pin in a phase of mission_phases.
PinChain state_chain(const Scenario& scenario, const std::string& instance, const std::string& cell,
                     const std::string& pin, const std::vector<Phase>& phases, std::size_t phase) {
    const std::string& state = phases[phase].state;
    auto activity = scenario.activity(instance, cell, pin, state);
    if (!activity)
        throw std::runtime_error(fmt::format("{} state=\"{}\": no <pin> gives {} of {} in state {}",
                                             place(scenario, phases, phase), state, pin, cell, state));
    try {
        return pin_chain(fmt::format("{} of {} in state {}", pin, cell, state), *activity);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(
            fmt::format("{} state=\"{}\": {}", place(scenario, phases, phase), state, error.what()));
    }
}

std::uint64_t bit(std::size_t index) { return std::uint64_t{1} << index; }

}

namespace {

struct Walk {
    std::vector<std::string> gates;
    std::map<std::string, std::vector<NetStress>> stress;
};

// The mission walked from one distribution of node states over all input patterns.
Walk walk(const Scenario& scenario, const std::string& instance, const netlist::Subckt& kit,
          const netlist::SwitchModel& model, const std::vector<std::uint64_t>& states, std::uint64_t clock_bits,
          std::uint64_t start) {
    const auto& inputs = model.inputs();
    const std::size_t patterns = std::size_t{1} << inputs.size();
    const std::size_t count = states.size();
    auto state_index = [&](std::uint64_t state) {
        return static_cast<std::size_t>(std::lower_bound(states.begin(), states.end(), state) - states.begin());
    };

    // the node state that a pattern settles from each state
    std::vector<std::size_t> settled(patterns * count);
    for (std::size_t s = 0; s < count; ++s)
        for (std::size_t p = 0; p < patterns; ++p)
            settled[p * count + s] = state_index(model.settle(p, states[s]));

    Walk out;
    for (const auto& device : kit.devices) {
        const std::string gate = netlist::normalise_net(device.gate);
        if (std::find(out.gates.begin(), out.gates.end(), gate) == out.gates.end())
            out.gates.push_back(gate);
    }
    const std::size_t gates = out.gates.size();
    std::vector<std::vector<char>> level(gates, std::vector<char>(patterns * count));
    for (std::size_t g = 0; g < gates; ++g)
        for (std::size_t p = 0; p < patterns; ++p)
            for (std::size_t s = 0; s < count; ++s)
                level[g][p * count + s] = model.level(out.gates[g], p, states[s]);

    const std::vector<Phase> phases = mission_phases(scenario);
    for (const auto& gate : out.gates)
        out.stress[gate].assign(phases.size(), NetStress{});

    // every pattern settled from the start, as after power-up
    std::vector<double> powered_up(patterns * count, 0.0);
    for (std::size_t p = 0; p < patterns; ++p)
        powered_up[p * count + state_index(model.settle(p, start))] += 1.0 / patterns;
    std::vector<double> joint = powered_up;

    for (int pass = 0; pass < 2; ++pass)
        for (std::size_t phase = 0; phase < phases.size(); ++phase) {
            const Phase& now = phases[phase];
            if (now.state == off_state) {
                for (const auto& gate : out.gates)
                    out.stress[gate][phase] = NetStress{};
                joint = powered_up;
                continue;
            }
            std::vector<PinChain> chains;
            std::uint64_t frozen_bits = 0;
            for (std::size_t i = 0; i < inputs.size(); ++i) {
                chains.push_back(state_chain(scenario, instance, kit.name, inputs[i], phases, phase));
                if (chains[i].fall == 0.0 && chains[i].rise == 0.0 && chains[i].sp > 0.0 && chains[i].sp < 1.0)
                    frozen_bits |= bit(i);
            }

            std::vector<double> step(patterns * patterns, 1.0), drawn(patterns, 1.0);
            for (std::size_t from = 0; from < patterns; ++from) {
                for (std::size_t i = 0; i < inputs.size(); ++i)
                    drawn[from] *= from & bit(i) ? chains[i].sp : 1 - chains[i].sp;
                for (std::size_t to = 0; to < patterns; ++to)
                    for (std::size_t i = 0; i < inputs.size(); ++i) {
                        bool was = from & bit(i), is = to & bit(i);
                        double change = was ? chains[i].fall : chains[i].rise;
                        step[from * patterns + to] *= was == is ? 1 - change : change;
                    }
            }

            // One step carries the joint of pattern and node state forward. Where asked, it adds
            // each net's time high, by the values of the frozen pins, and its changes.
            std::vector<std::vector<double>> high(gates, std::vector<double>(patterns, 0.0));
            std::vector<double> weight(patterns, 0.0), changes(gates, 0.0);
            auto advance = [&](const std::vector<double>& from_joint, const std::vector<double>& moves, bool tally) {
                std::vector<double> after(patterns * count, 0.0);
                for (std::size_t from = 0; from < patterns; ++from)
                    for (std::size_t s = 0; s < count; ++s) {
                        const double held = from_joint[from * count + s];
                        if (held == 0.0)
                            continue;
                        for (std::size_t to = 0; to < patterns; ++to) {
                            const double moved = held * moves[from * patterns + to];
                            if (moved == 0.0)
                                continue;
                            // clocks first, the other pins half a step later
                            const std::size_t edge = (from & ~clock_bits) | (to & clock_bits);
                            const std::size_t middle = settled[edge * count + s];
                            const std::size_t halfway = edge * count + middle;
                            const std::size_t target = to * count + settled[to * count + middle];
                            after[target] += moved;
                            if (!tally)
                                continue;
                            const std::size_t branch = to & frozen_bits;
                            weight[branch] += moved;
                            for (std::size_t g = 0; g < gates; ++g) {
                                const auto& on = level[g];
                                high[g][branch] += moved * 0.5 * (on[halfway] + on[target]);
                                changes[g] += moved * ((on[from * count + s] != on[halfway]) + (on[halfway] != on[target]));
                            }
                        }
                    }
                return after;
            };

            // enter the phase with the pins drawn at their own probabilities
            std::vector<double> entering(patterns * patterns);
            for (std::size_t from = 0; from < patterns; ++from)
                for (std::size_t to = 0; to < patterns; ++to)
                    entering[from * patterns + to] = drawn[to];
            joint = advance(joint, entering, false);

            int steps = 0;
            for (bool settling = true; settling;) {
                std::vector<double> before = joint;
                joint = advance(advance(joint, step, false), step, false);
                steps += 2;
                double change = 0.0;
                for (std::size_t i = 0; i < joint.size(); ++i)
                    change = std::max(change, std::fabs(joint[i] - before[i]));
                settling = change > settled_change;
                if (settling && steps >= most_steps)
                    throw std::runtime_error(fmt::format(
                        "{}: {} does not settle within {} half clock periods in phase {} ({}); its rarest pin "
                        "changes too seldom",
                        place(scenario, phases, phase), kit.name, most_steps, phase + 1, now.state));
            }
            joint = advance(advance(joint, step, true), step, true);

            for (std::size_t g = 0; g < gates; ++g) {
                NetStress net;
                net.least = 1.0;
                net.most = 0.0;
                for (std::size_t branch = 0; branch < patterns; ++branch) {
                    if (weight[branch] <= 0.0)
                        continue;
                    net.high += high[g][branch] / 2;
                    net.least = std::min(net.least, high[g][branch] / weight[branch]);
                    net.most = std::max(net.most, high[g][branch] / weight[branch]);
                }
                net.transitions = changes[g] / 2;
                out.stress[out.gates[g]][phase] = net;
            }
        }
    return out;
}

}

std::map<std::string, std::vector<NetStress>> gate_stress(const Scenario& scenario, const std::string& instance,
                                                          const netlist::Subckt& kit,
                                                          const std::vector<std::string>& clocks) {
    const netlist::SwitchModel model(kit);
    const auto states = netlist::reachable_states(model);
    std::uint64_t clock_bits = 0;
    for (const auto& clock : clocks)
        clock_bits |= bit(static_cast<std::size_t>(model.input_index(clock)));

    // A node that no state of the mission sets keeps whatever it powered up with, so the mission
    // is walked from all nodes low and from all nodes high, and such a node is an error.
    const std::uint64_t all_high = model.nodes().size() == 64 ? ~std::uint64_t{0} : bit(model.nodes().size()) - 1;
    Walk low = walk(scenario, instance, kit, model, states, clock_bits, 0);
    Walk high = walk(scenario, instance, kit, model, states, clock_bits, all_high);
    const auto phases = mission_phases(scenario);
    for (const auto& gate : low.gates)
        for (std::size_t phase = 0; phase < phases.size(); ++phase) {
            const NetStress& a = low.stress.at(gate)[phase];
            const NetStress& b = high.stress.at(gate)[phase];
            if (std::fabs(a.most - b.most) > start_spread || std::fabs(a.least - b.least) > start_spread)
                throw std::runtime_error(fmt::format(
                    "{}: {} net {} is high {:.4f} or {:.4f} of phase {} ({}) as the cell powered up low or high, "
                    "since no state of the mission before it sets the net",
                    place(scenario, phases, phase), kit.name, gate, a.high, b.high, phase + 1, phases[phase].state));
        }
    return low.stress;
}

PinChain pin_chain(const std::string& pin, const Activity& activity) {
    if (!(activity.sp >= 0.0 && activity.sp <= 1.0 && activity.tp >= 0.0))
        throw std::runtime_error(fmt::format("{} has sp {:g} and tp {:g}, outside a chain's range", pin, activity.sp,
                                             activity.tp));
    PinChain chain{activity.sp, 0.0, 0.0};
    if (activity.sp > 0.0 && activity.sp < 1.0) {
        chain.fall = activity.tp / (2 * activity.sp);
        chain.rise = activity.tp / (2 * (1 - activity.sp));
    } else if (activity.tp > 0.0) {
        throw std::runtime_error(fmt::format("{} has sp {:g}, so it cannot change {:g} times a step", pin,
                                             activity.sp, activity.tp));
    }
    if (chain.fall > 1.0 + 1e-12 || chain.rise > 1.0 + 1e-12)
        throw std::runtime_error(fmt::format("{} has tp {:g}, more than 2 min(sp, 1 - sp) = {:g}", pin, activity.tp,
                                             2 * std::min(activity.sp, 1 - activity.sp)));
    chain.fall = std::min(chain.fall, 1.0);
    chain.rise = std::min(chain.rise, 1.0);
    return chain;
}

std::vector<Phase> mission_phases(const Scenario& scenario) {
    std::vector<Phase> phases = scenario.phases;
    const FinalState& last = scenario.final_state;
    phases.push_back({last.hours, last.temp_c, last.vdd, last.state, last.line});
    return phases;
}

DeviceStress device_stress(const Scenario& scenario, const std::string& cell, const DeviceDuty& device) {
    DeviceStress out{cell, device.device, device.polarity, device.w_um, device.l_um, {}};
    const auto phases = mission_phases(scenario);
    for (std::size_t i = 0; i < phases.size(); ++i)
        out.phases.push_back({phases[i].hours, phases[i].temp_c, phases[i].vdd, phases[i].state, device.duty.at(i),
                              device.transitions.at(i)});
    return out;
}

void check_given_shifts(const Scenario& scenario, const netlist::Subckt& kit) {
    const netlist::SwitchModel model(kit);
    const auto signals = netlist::trace_signals(model, kit);
    const auto lower = [](std::string text) {
        std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
        return text;
    };

    for (const auto& shift : scenario.shifts) {
        if (shift.cell != kit.name)
            continue;
        const std::string where = fmt::format("{}:{}: <shift>", scenario.file.string(), shift.line);

        // device names as the kit writes them
        if (!shift.device.empty()) {
            const auto& devices = kit.devices;
            const auto named = [&](const netlist::Device& device) { return device.name == shift.device; };
            if (std::any_of(devices.begin(), devices.end(), named))
                continue;
            const auto alike = std::find_if(devices.begin(), devices.end(), [&](const netlist::Device& device) {
                return lower(device.name) == lower(shift.device);
            });
            if (alike != devices.end())
                throw std::runtime_error(fmt::format("{} device=\"{}\" is no device of {}, which writes it {}, and "
                                                     "device names are compared as the kit writes them",
                                                     where, shift.device, kit.name, alike->name));
            std::string all;
            for (const auto& device : devices)
                all += (all.empty() ? "" : " ") + device.name;
            throw std::runtime_error(fmt::format("{} device=\"{}\" is no device of {}, whose devices are {}", where,
                                                 shift.device, kit.name, all));
        }

        // signals that gates of the polarity carry
        if (!shift.signal.empty()) {
            std::set<std::string> carried;
            for (const auto& device : kit.devices)
                if (netlist::classify(device.model) == *shift.polarity)
                    carried.insert(signals.at(netlist::normalise_net(device.gate)));
            if (carried.count(shift.signal))
                continue;
            const std::string polarity = *shift.polarity == netlist::DeviceClass::nmos ? "nmos" : "pmos";
            std::string all;
            for (auto signal = carried.begin(); signal != carried.end(); ++signal)
                all += (signal == carried.begin() ? "" : std::next(signal) == carried.end() ? " and " : ", ") + *signal;
            throw std::runtime_error(fmt::format("{} signal=\"{}\" reaches no device, since no {} gate of {} carries "
                                                 "it; its {} gates carry {}",
                                                 where, shift.signal, polarity, kit.name, polarity, all));
        }
    }
}

std::string given_source(const Scenario& scenario) {
    return fmt::format("shifts given in {}", scenario.file.string());
}

Assignment assign(const Scenario& scenario, const std::string& instance, const netlist::Subckt& kit,
                  const std::vector<std::string>& clocks, ShiftPlugin* plugin) {
    if (scenario.plugin && !plugin)
        throw std::runtime_error(fmt::format("{}: the scenario names a plug-in, and none was loaded",
                                             scenario.file.string()));
    if (!scenario.plugin && plugin)
        throw std::runtime_error(fmt::format("{}: the scenario gives its shifts, and a plug-in was loaded as well",
                                             scenario.file.string()));
    if (!plugin)
        check_given_shifts(scenario, kit);
    Assignment out;
    out.cell = kit.name;
    out.nets = gate_stress(scenario, instance, kit, clocks);
    const netlist::SwitchModel model(kit);
    const auto signals = netlist::trace_signals(model, kit);
    const auto phases = mission_phases(scenario);
    const double hours = scenario.total_hours();

    for (const auto& device : kit.devices) {
        DeviceDuty duty;
        duty.device = device.name;
        duty.model = device.model;
        duty.gate = netlist::normalise_net(device.gate);
        duty.signal = signals.at(duty.gate);
        duty.polarity = netlist::classify(device.model);
        duty.w_um = device.w;
        duty.l_um = device.l;
        const auto& net = out.nets.at(duty.gate);
        for (std::size_t phase = 0; phase < phases.size(); ++phase) {
            const bool off = phases[phase].state == off_state;
            double on = duty.polarity == netlist::DeviceClass::nmos ? net[phase].most : 1 - net[phase].least;
            duty.duty.push_back(off ? 0.0 : on);
            duty.transitions.push_back(off ? 0.0 : net[phase].transitions);
            duty.stress += duty.duty.back() * phases[phase].hours / hours;
        }
        if (plugin) {
            duty.shift_mv = plugin->shift_volts(device_stress(scenario, kit.name, duty)) * 1e3;
        } else {
            auto given = scenario.given_shift_mv(kit.name, device.name, duty.polarity, duty.signal);
            if (!given)
                throw std::runtime_error(fmt::format("{}: no <shift> reaches {} {} ({}, gate {} on {})",
                                                     scenario.file.string(), kit.name, device.name, device.model,
                                                     duty.gate, duty.signal));
            duty.shift_mv = *given;
        }
        out.devices.push_back(duty);
    }
    out.source = plugin ? fmt::format("plug-in {}, law: {}", plugin->path().string(), plugin->law())
                        : given_source(scenario);
    return out;
}

std::map<std::string, double> shifts_in_volts(const Assignment& assignment) {
    std::map<std::string, double> shifts;
    for (const auto& device : assignment.devices)
        shifts[device.device] = device.shift_mv * 1e-3;
    return shifts;
}

}
