#pragma once

#include "netlist/netlist.h"
#include "scenario/scenario.h"
#include "scenario/shift_plugin.h"

#include <filesystem>
#include <memory>
#include <mutex>
#include <string>
#include <utility>
#include <vector>

namespace ebbage::scenario {

// The stress on a device during one phase. The duty runs from 0 to 1, and the transitions are
// those of the gate signal per half clock period.
struct PhaseStress {
    double hours = 0.0;
    double temp_c = 0.0;
    double vdd = 0.0;
    std::string state;
    double duty = 0.0;
    double transitions = 0.0;
};

// One kit device of a cell, with its width and length in micrometres and its stress in each
// phase of the mission, in order.
struct DeviceStress {
    std::string cell;
    std::string device;
    netlist::DeviceClass polarity = netlist::DeviceClass::nmos;
    double w_um = 0.0;
    double l_um = 0.0;
    std::vector<PhaseStress> phases;
};

// A shift plug-in, a shared object that exports ebbage_shift as declared in shift_plugin.h. It is
// loaded when constructed and unloaded when destroyed. Calls are made one at a time, so several
// threads may share one plug-in.
class ShiftPlugin {
public:
    explicit ShiftPlugin(const Plugin& plugin);
    ~ShiftPlugin();

    ShiftPlugin(ShiftPlugin&& other) noexcept;
    ShiftPlugin& operator=(ShiftPlugin&& other) noexcept;
    ShiftPlugin(const ShiftPlugin&) = delete;
    ShiftPlugin& operator=(const ShiftPlugin&) = delete;

    // The shift in volts, as the plug-in returns it, where a positive value raises the threshold
    // magnitude. Throws naming the plug-in and the device when the value is not finite or lies
    // outside the shift limits, when the law text is missing, blank or not UTF-8, or when it
    // differs from the one of the first call.
    double shift_volts(const DeviceStress& stress);

    // The law text of the first call, empty before it.
    std::string law() const;
    const std::filesystem::path& path() const { return path_; }

private:
    std::filesystem::path path_;
    std::vector<std::pair<std::string, std::string>> parameters_;
    void* handle_ = nullptr;
    ebbage_shift_function* entry_ = nullptr;
    std::unique_ptr<std::mutex> mutex_;
    std::string law_;

    void close();
};

}
