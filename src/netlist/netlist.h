#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace ebbage::netlist {

enum class DeviceClass { nmos, pmos };

// The class follows from the model name alone, and an unknown model throws.
DeviceClass classify(const std::string& model);

struct Device {
    std::string name;
    std::string drain;
    std::string gate;
    std::string source;
    std::string bulk;
    std::string model;
    double w = 0.0;
    double l = 0.0;
    std::vector<std::pair<std::string, std::string>> parameters;
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::vector<std::string> other_lines;
};

std::string normalise_net(const std::string& net);

Subckt parse_subckt(const std::string& text, const std::string& cell);
Subckt read_subckt(const std::filesystem::path& file, const std::string& cell);

// For each extracted device, the name of the kit device that it is, matched by model, W, L,
// gate net and the unordered drain-source pair with '#' removed. Throws unless one to one.
std::map<std::string, std::string> map_to_kit(const Subckt& kit, const Subckt& extracted);

// The extracted subcircuit with every device renamed to its kit name.
Subckt rename_to_kit(const Subckt& kit, const Subckt& extracted);

std::string write_subckt(const Subckt& subckt);

// xxHash3-128 of the subcircuit's text, as 32 hex digits.
std::string content_hash(const std::string& text);

}
