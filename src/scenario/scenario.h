#pragma once

#include "netlist/netlist.h"

#include <cstddef>
#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <string_view>
#include <utility>
#include <vector>

namespace ebbage::scenario {

// The limits of what a scenario may give. doc/scenario.rst gives the reason for each.
inline constexpr double lowest_temp_c = -55.0;
inline constexpr double highest_temp_c = 150.0;
inline constexpr double lowest_final_vdd = 1.28;
inline constexpr double highest_vdd = 1.95;
inline constexpr double longest_hours = 1e6;
inline constexpr double lowest_shift_mv = -100.0;
inline constexpr double highest_shift_mv = 100.0;
inline constexpr std::size_t longest_name = 64;

// The pin names of a cell's template, or none when the cell has no template.
using CellPins = std::function<std::vector<std::string>(const std::string& cell)>;

// The system state of a phase in which the circuit has no supply.
inline const std::string off_state = "off";

struct Phase {
    double hours = 0.0;
    double temp_c = 0.0;
    double vdd = 0.0;
    std::string state;
    int line = 0;
};

// Signal probability of one pin, and its transitions per half clock period.
struct Activity {
    double sp = 0.0;
    double tp = 0.0;
};

// An entry names an instance, a cell, or every cell with "*". An instance entry may also name
// the cell of its instance.
struct PinEntry {
    std::string instance;
    std::string cell;
    std::string pin;
    std::string state;
    Activity activity;
    int line = 0;
};

struct FinalState {
    double hours = 0.0;
    double temp_c = 0.0;
    double vdd = 0.0;
    std::string process;
    std::string state;
    int line = 0;
};

// A shift given as is, in mV, either for one device by its kit name or for every device of a
// polarity, narrowed to the devices whose gate carries a signal when one is named ("CLK" or
// "!CLK"). The cell "*" stands for every cell and takes a polarity alone.
struct GivenShift {
    std::string cell;
    std::string device;
    std::optional<netlist::DeviceClass> polarity;
    std::string signal;
    double mv = 0.0;
    int line = 0;
};

// A relative path is taken from the scenario file's folder. Parameter values are passed to the
// plug-in as written.
struct Plugin {
    std::filesystem::path path;
    std::vector<std::pair<std::string, std::string>> parameters;
    int line = 0;
};

struct Scenario {
    std::filesystem::path file;
    std::string name;
    std::vector<Phase> phases;
    std::vector<PinEntry> pins;
    FinalState final_state;
    std::vector<GivenShift> shifts;
    std::optional<Plugin> plugin;

    double total_hours() const;

    // Hours in each system state over the mission's hours, with off as a state of its own.
    std::map<std::string, double> shares() const;

    // The activity of a pin in a state: the instance's entry, else the cell's, else that of "*".
    // An empty instance skips instance entries. An instance entry that names another cell
    // throws, since the scenario then describes another netlist.
    std::optional<Activity> activity(const std::string& instance, const std::string& cell,
                                     const std::string& pin, const std::string& state) const;

    // The given shift of a device: its own entry, else its polarity and gate signal in its cell,
    // else its polarity in its cell, else its polarity in "*".
    std::optional<double> given_shift_mv(const std::string& cell, const std::string& device,
                                         netlist::DeviceClass polarity, const std::string& signal) const;

    // The cells that given shifts name, without "*", in file order.
    std::vector<std::string> shifted_cells() const;
};

// The pins of every cell template by cell name. An entry of "*" or of an instance without a cell
// must name a pin of at least one of them.
Scenario read(const std::filesystem::path& file, const std::map<std::string, std::vector<std::string>>& templates);

// The same, with the pins of a named cell from pins and the cells that have a template listed.
Scenario read(const std::filesystem::path& file, const CellPins& pins, const std::vector<std::string>& cells);

// Without the list of cells, an entry of "*" or of an instance without a cell is refused, since
// its pin cannot be checked.
Scenario read(const std::filesystem::path& file, const CellPins& pins);

// The offset of the first byte that does not belong to well-formed UTF-8, or none.
std::optional<std::size_t> first_byte_outside_utf8(std::string_view text);

// The operating point of a state in the kit's manner of naming corners, as tt_125C_1v62 or
// ss_n40C_1v28. A value is written with as many decimals as it needs to read back unchanged, as
// tt_100p5C_1v625, so two operating points never share a name. Throws for a temperature or
// supply outside the limits above.
std::string kit_corner_name(const FinalState& state);

// Whether a temperature lies outside the models' range of -40 to 125 C.
bool extrapolated(double temp_c);

// Every phase and the final state whose temperature is extrapolated, one line each, as the
// report, the Liberty comment and the SDF header give them.
std::vector<std::string> extrapolated_states(const Scenario& scenario);

}
