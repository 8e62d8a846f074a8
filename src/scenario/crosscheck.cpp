#include "scenario/crosscheck.h"

#include "scenario/assign.h"
#include "spice/deck.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <random>
#include <set>
#include <stdexcept>

namespace ebbage::scenario {

namespace {

std::uint64_t bit(std::size_t index) { return std::uint64_t{1} << index; }

// Takes the top 53 bits of the engine, since the standard libraries differ in how their
// distributions draw, and a fixed seed must give the same stream on every build.
double uniform(std::mt19937_64& engine) { return static_cast<double>(engine() >> 11) * 0x1.0p-53; }

std::string lower(std::string text) {
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string join(const std::vector<std::string>& items, const std::string& separator) {
    std::string out;
    for (const auto& item : items)
        out += (out.empty() ? "" : separator) + item;
    return out;
}

std::string point_key(const std::string& state) {
    std::string key = "duty_";
    for (char c : state)
        key += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
    return key;
}

// One PWL source a pin, each change a ramp centred on its time.
std::string pin_sources(const Stream& stream, const DutyCheckSettings& settings) {
    std::string out;
    for (std::size_t i = 0; i < stream.pins.size(); ++i) {
        const bool clock = stream.clock_bits & bit(i);
        auto volts = [&](std::uint64_t pattern) { return fmt::format("{:g}", pattern & bit(i) ? settings.vdd : 0.0); };
        std::vector<std::string> points{"0", volts(stream.patterns[0])};
        for (std::size_t k = 1; k < stream.patterns.size(); ++k) {
            if (((stream.patterns[k] ^ stream.patterns[k - 1]) & bit(i)) == 0)
                continue;
            const double time = settings.half_period * (static_cast<double>(k) + (clock ? 0.0 : 0.5));
            points.insert(points.end(), {spice::seconds(time - settings.ramp / 2), volts(stream.patterns[k - 1]),
                                         spice::seconds(time + settings.ramp / 2), volts(stream.patterns[k])});
        }
        out += fmt::format("alter @vin_{}[pwl] = [ {} ]\n", lower(stream.pins[i]), join(points, " "));
    }
    return out;
}

std::string probe(const netlist::SwitchModel& model, const std::string& net) {
    const auto& inputs = model.inputs();
    if (std::find(inputs.begin(), inputs.end(), net) != inputs.end())
        return lower(net);
    return "xcell." + lower(net);
}

}

Stream draw_stream(const std::vector<std::string>& pins, const std::vector<std::string>& clocks,
                   const std::vector<Activity>& preceding, const std::vector<Activity>& checked, std::uint64_t seed,
                   int preamble, int steps) {
    if (pins.size() != preceding.size() || pins.size() != checked.size())
        throw std::invalid_argument(fmt::format("{} pins with {} preceding and {} checked activities", pins.size(),
                                                preceding.size(), checked.size()));
    if (pins.size() > 64)
        throw std::invalid_argument(fmt::format("{} pins, more than a pattern holds", pins.size()));
    if (preamble < 0 || steps < 1)
        throw std::invalid_argument(fmt::format("a stream of {} preamble steps and {} steps", preamble, steps));

    Stream stream;
    stream.pins = pins;
    stream.preamble = preamble;
    for (const auto& clock : clocks) {
        auto found = std::find(pins.begin(), pins.end(), clock);
        if (found == pins.end())
            throw std::invalid_argument(fmt::format("clock {} is not among the pins {}", clock, join(pins, " ")));
        stream.clock_bits |= bit(static_cast<std::size_t>(found - pins.begin()));
    }
    std::vector<PinChain> before, during;
    for (std::size_t i = 0; i < pins.size(); ++i) {
        before.push_back(pin_chain(pins[i], preceding[i]));
        during.push_back(pin_chain(pins[i], checked[i]));
    }

    // Every pin draws one number a step whether it can change or not, so that a pin's stream does
    // not depend on the activity of the others.
    std::mt19937_64 engine(seed);
    auto fresh = [&](const std::vector<PinChain>& chains) {
        std::uint64_t pattern = 0;
        for (std::size_t i = 0; i < pins.size(); ++i)
            if (uniform(engine) < chains[i].sp)
                pattern |= bit(i);
        return pattern;
    };
    auto next = [&](std::uint64_t pattern, const std::vector<PinChain>& chains) {
        for (std::size_t i = 0; i < pins.size(); ++i) {
            const bool high = pattern & bit(i);
            if (uniform(engine) < (high ? chains[i].fall : chains[i].rise))
                pattern ^= bit(i);
        }
        return pattern;
    };

    stream.patterns.push_back(fresh(before));
    for (int k = 0; k < preamble; ++k)
        stream.patterns.push_back(next(stream.patterns.back(), before));
    stream.patterns.push_back(fresh(during));
    for (int k = 1; k < steps; ++k)
        stream.patterns.push_back(next(stream.patterns.back(), during));
    return stream;
}

std::vector<PinActivity> realised(const Stream& stream) {
    const auto first = static_cast<std::size_t>(stream.preamble) + 1;
    const double steps = stream.steps();
    std::vector<PinActivity> out;
    for (std::size_t i = 0; i < stream.pins.size(); ++i) {
        const bool clock = stream.clock_bits & bit(i);
        int halves = 0, changes = 0;
        for (std::size_t k = first; k < stream.patterns.size(); ++k) {
            const bool was = stream.patterns[k - 1] & bit(i), is = stream.patterns[k] & bit(i);
            halves += (clock ? is : was) + is;
            changes += was != is;
        }
        out.push_back({stream.pins[i], {halves / (2 * steps), changes / steps}});
    }
    return out;
}

std::vector<double> switch_duty(const netlist::SwitchModel& model, const std::vector<std::string>& gates,
                                const Stream& stream, const std::string& state) {
    const auto& inputs = model.inputs();
    if (stream.pins.size() != inputs.size())
        throw std::invalid_argument(fmt::format("the stream drives {} pins and the cell has {} inputs",
                                                stream.pins.size(), inputs.size()));
    std::vector<std::size_t> slot;
    for (const auto& pin : stream.pins)
        slot.push_back(static_cast<std::size_t>(model.input_index(pin)));
    auto in_model = [&](std::uint64_t pattern) {
        std::uint64_t out = 0;
        for (std::size_t i = 0; i < slot.size(); ++i)
            if (pattern & bit(i))
                out |= bit(slot[i]);
        return out;
    };

    std::set<std::uint64_t> nodes;
    const std::uint64_t start = in_model(stream.patterns.front());
    for (std::uint64_t reached : netlist::reachable_states(model))
        nodes.insert(model.settle(start, reached));

    std::vector<int> halves(gates.size(), 0);
    std::vector<char> undetermined(gates.size(), 0);
    auto apply = [&](std::uint64_t pattern, bool counted) {
        std::set<std::uint64_t> after;
        for (std::uint64_t node : nodes)
            after.insert(model.settle(pattern, node));
        nodes.swap(after);
        if (!counted)
            return;
        for (std::size_t g = 0; g < gates.size(); ++g) {
            const bool high = model.level(gates[g], pattern, *nodes.begin());
            for (std::uint64_t node : nodes)
                undetermined[g] |= model.level(gates[g], pattern, node) != high;
            halves[g] += high;
        }
    };

    const auto first = static_cast<std::size_t>(stream.preamble) + 1;
    for (std::size_t k = 1; k < stream.patterns.size(); ++k) {
        const std::uint64_t was = stream.patterns[k - 1], is = stream.patterns[k];
        const std::uint64_t edge = (was & ~stream.clock_bits) | (is & stream.clock_bits);
        apply(in_model(edge), k >= first);
        apply(in_model(is), k >= first);
    }

    std::vector<std::string> open;
    for (std::size_t g = 0; g < gates.size(); ++g)
        if (undetermined[g])
            open.push_back(gates[g]);
    if (!open.empty())
        throw std::runtime_error(fmt::format("duty cross-check of state {}: {} keep what the operating point gave "
                                             "them, since no step of the preamble or the window enables them",
                                             state, join(open, ", ")));

    std::vector<double> duty;
    for (int high : halves)
        duty.push_back(high / (2.0 * stream.steps()));
    return duty;
}

void compare(const std::string& state, const std::vector<NetDuty>& nets, double bound) {
    // A net held high all through the window sums its intervals to a little over 1.
    constexpr double rounding = 1e-9;
    std::vector<std::string> apart;
    for (const auto& net : nets) {
        const bool fraction = std::isfinite(net.measured) && net.measured >= -rounding && net.measured <= 1.0 + rounding;
        if (fraction && std::abs(net.expected - net.measured) <= bound)
            continue;
        apart.push_back(fmt::format("{} is high {:.4f} of the time by the switch model and {:.4f} by the transient",
                                    net.net, net.expected, net.measured));
    }
    if (!apart.empty())
        throw std::runtime_error(fmt::format("duty cross-check of state {} differs by more than {:g}: {}", state,
                                             bound, join(apart, "; ")));
}

double worst_difference(const std::vector<NetDuty>& nets) {
    double worst = 0.0;
    for (const auto& net : nets) {
        if (!std::isfinite(net.expected) || !std::isfinite(net.measured))
            throw std::invalid_argument(fmt::format("{} is high {} of the time by the switch model and {} by the "
                                                    "transient, not two numbers to compare",
                                                    net.net, net.expected, net.measured));
        worst = std::max(worst, std::fabs(net.measured - net.expected));
    }
    return worst;
}

DutyCheck check_duty(const Scenario& scenario, const std::string& instance, const netlist::Subckt& kit,
                     const std::vector<std::string>& clocks, const std::string& state, const std::string& preceding,
                     const spice::Deck& deck, spice::Runner& runner, const DutyCheckSettings& settings) {
    for (const auto& name : {state, preceding})
        if (name == off_state)
            throw std::invalid_argument(fmt::format("{}: the duty of {} cannot be checked in state off, which has no "
                                                    "supply",
                                                    scenario.file.string(), kit.name));
    const netlist::SwitchModel model(kit);
    const auto& pins = model.inputs();

    // activities of both states
    auto activities = [&](const std::string& name) {
        std::vector<Activity> out;
        for (const auto& pin : pins) {
            auto activity = scenario.activity(instance, kit.name, pin, name);
            if (!activity)
                throw std::runtime_error(fmt::format("{}: no <pin> gives {} of {} in state {}", scenario.file.string(),
                                                     pin, kit.name, name));
            out.push_back(*activity);
        }
        return out;
    };
    const Stream stream = draw_stream(pins, clocks, activities(preceding), activities(state), settings.seed,
                                      settings.preamble, settings.steps);

    // gate nets in the order of the devices
    std::vector<std::string> gates;
    for (const auto& device : kit.devices) {
        const std::string gate = netlist::normalise_net(device.gate);
        if (!netlist::is_supply(gate) && std::find(gates.begin(), gates.end(), gate) == gates.end())
            gates.push_back(gate);
    }
    const std::vector<double> expected = switch_duty(model, gates, stream, state);

    // transient
    std::vector<std::string> probes, saves, values;
    for (std::size_t g = 0; g < gates.size(); ++g) {
        probes.push_back(probe(model, gates[g]));
        saves.push_back("v(" + probes.back() + ")");
        values.push_back(fmt::format("d{0}=$&d{0}", g));
    }
    const std::string key = point_key(state);
    const double start = settings.half_period * (stream.preamble + 1);
    const double stop = settings.half_period * static_cast<double>(stream.patterns.size());
    const std::string text =
        spice::render(spice::read_template(settings.decks / "duty.sp"),
                      {{"key", key},
                       {"sources", spice::without_final_newline(pin_sources(stream, settings))},
                       {"step", spice::seconds(settings.time_step)},
                       {"start", spice::seconds(start)},
                       {"stop", spice::seconds(stop)},
                       {"level", fmt::format("{:g}", settings.vdd / 2)},
                       {"nets", join(probes, " ")},
                       {"saves", join(saves, " ")},
                       {"values", join(values, " ")}});
    const spice::PointResult result = runner.run(deck, {{key, text}}).at(0);
    const std::string where = fmt::format("{}: duty of {} in state {}", key, kit.name, state);
    if (!result.ok)
        throw std::runtime_error(where + ": " + result.error);
    if (!result.pass)
        throw std::runtime_error(where + ": the transient gave a time high outside 0 to 1");

    DutyCheck check;
    check.state = state;
    check.pins = realised(stream);
    for (std::size_t g = 0; g < gates.size(); ++g) {
        auto found = result.values.find(fmt::format("d{}", g));
        if (found == result.values.end())
            throw std::runtime_error(fmt::format("{}: the result has no d{} for {}", where, g, gates[g]));
        check.nets.push_back({gates[g], expected[g], found->second});
    }
    try {
        compare(state, check.nets, settings.bound);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(kit.name + ": " + error.what());
    }
    return check;
}

}
