#include "netlist/degrade.h"

#include <cctype>
#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

namespace ebbage::netlist {

namespace {

std::string lower(std::string text)
{
    for (char& c : text) {
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    }
    return text;
}

std::vector<std::string> words(const std::string& line)
{
    std::vector<std::string> out;
    std::istringstream stream(line);
    std::string word;
    while (stream >> word) {
        out.push_back(word);
    }
    return out;
}

// The device name becomes part of a parameter name, which ngspice reads as an identifier.
void require_plain_name(const Subckt& subckt, const Device& device)
{
    bool plain = !device.name.empty();
    for (const char c : device.name) {
        plain = plain && (std::isalnum(static_cast<unsigned char>(c)) || c == '_');
    }
    if (!plain) {
        throw std::runtime_error(fmt::format(
            "{}: device name '{}' cannot name a shift parameter (letters, digits and '_' only)", subckt.name,
            device.name));
    }
}

std::set<std::string> names_in_use(const Subckt& subckt)
{
    std::set<std::string> names;
    for (const auto& port : subckt.ports) {
        names.insert(lower(port));
    }
    for (const auto& device : subckt.devices) {
        for (const auto& name : {device.name, device.drain, device.gate, device.source, device.bulk}) {
            names.insert(lower(name));
        }
    }
    for (const auto& line : subckt.other_lines) {
        for (const auto& word : words(line)) {
            names.insert(lower(word));
        }
    }
    return names;
}

std::string number(double value)
{
    return fmt::format("{}", value);
}

}

std::string shift_source(const std::string& device)
{
    return "vsh_" + device;
}

std::string shift_parameter(const std::string& device)
{
    return "sh_" + device;
}

std::string shifted_gate(const std::string& device)
{
    return device + "__g";
}

std::string write_degraded(const Subckt& subckt)
{
    return write_degraded(subckt, {});
}

std::string write_degraded(const Subckt& subckt, const std::map<std::string, double>& shifts)
{
    // instances the reader did not take as transistors
    for (const auto& line : subckt.other_lines) {
        const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(line.front())));
        if (kind == 'x' || kind == 'm') {
            const auto fields = words(line);
            std::size_t positional = 0;
            while (positional < fields.size() && fields[positional].find('=') == std::string::npos) {
                ++positional;
            }
            const std::string model = positional > 0 ? fields[positional - 1] : std::string();
            throw std::runtime_error(fmt::format("{}: cannot shift instance '{}': unknown device model '{}'",
                                                 subckt.name, line, model));
        }
    }

    if (subckt.devices.empty()) {
        throw std::runtime_error(fmt::format("{}: no transistors to shift", subckt.name));
    }

    // shifts given by name
    std::map<std::string, double> values;
    for (const auto& device : subckt.devices) {
        values.emplace(device.name, 0.0);
    }
    for (const auto& [name, shift] : shifts) {
        const auto found = values.find(name);
        if (found == values.end()) {
            throw std::runtime_error(fmt::format("{}: shift given for device {}, which the cell does not have",
                                                 subckt.name, name));
        }
        if (!std::isfinite(shift)) {
            throw std::runtime_error(fmt::format("{}: shift of device {} is not finite", subckt.name, name));
        }
        found->second = shift;
    }

    // series gate sources
    const auto used = names_in_use(subckt);
    Subckt degraded = subckt;
    std::vector<std::string> sources;
    std::string text;
    for (auto& device : degraded.devices) {
        const DeviceClass kind = classify(device.model);
        require_plain_name(subckt, device);
        const std::string source = shift_source(device.name);
        const std::string gate = shifted_gate(device.name);
        for (const auto& name : {source, gate}) {
            if (used.count(lower(name))) {
                throw std::runtime_error(
                    fmt::format("{}: '{}' is already used in the cell, so device {} cannot be shifted",
                                subckt.name, name, device.name));
            }
        }

        // ΔV lowers an n gate and raises a p gate, so either threshold magnitude rises
        const std::string parameter = shift_parameter(device.name);
        if (kind == DeviceClass::nmos) {
            sources.push_back(fmt::format("{} {} {} dc {{{}}}", source, device.gate, gate, parameter));
        } else {
            sources.push_back(fmt::format("{} {} {} dc {{{}}}", source, gate, device.gate, parameter));
        }
        text += fmt::format(".param {}={}\n", parameter, number(values.at(device.name)));
        device.gate = gate;
    }

    degraded.other_lines.insert(degraded.other_lines.begin(), sources.begin(), sources.end());
    return text + write_subckt(degraded);
}

std::map<std::string, double> class_shifts(const Subckt& subckt, DeviceClass kind, double shift)
{
    std::map<std::string, double> shifts;
    for (const auto& device : subckt.devices) {
        if (classify(device.model) == kind) {
            shifts[device.name] = shift;
        }
    }
    return shifts;
}

// A source inside a subcircuit instance is known to ngspice only by its flattened name
// v.INSTANCE.vsh_NAME. Plain `alter vsh_NAME` fails with "no such device", and `alterparam` takes
// effect only after a `reset` that loads the whole circuit again.
std::string alter_shift(const std::string& instance, const std::string& device, double shift)
{
    if (!std::isfinite(shift)) {
        throw std::runtime_error(fmt::format("shift of device {} in {} is not finite", device, instance));
    }
    return fmt::format("alter @v.{}.{}[dc]={}", instance, shift_source(device), number(shift));
}

}
