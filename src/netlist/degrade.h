#pragma once

#include "netlist/netlist.h"

#include <map>
#include <string>

namespace ebbage::netlist {

std::string shift_source(const std::string& device);
std::string shift_parameter(const std::string& device);
std::string shifted_gate(const std::string& device);

// The subcircuit with a source vsh_NAME in series with the gate of every transistor, so that a
// shift ΔV > 0 raises the threshold magnitude of either class. The value of each source is the
// parameter sh_NAME, declared before the .subckt with the given shift or 0. A device name in
// shifts that the subcircuit lacks throws, and so does a model that classify() does not know.
std::string write_degraded(const Subckt& subckt);
std::string write_degraded(const Subckt& subckt, const std::map<std::string, double>& shifts);

// A shift of every transistor of one class, by kit name, for write_degraded.
std::map<std::string, double> class_shifts(const Subckt& subckt, DeviceClass kind, double shift);

// The control line that sets the shift of one device of the subcircuit instance `instance`
// within a session, e.g. alter @v.xcell.vsh_X7[dc]=0.025.
std::string alter_shift(const std::string& instance, const std::string& device, double shift);

}
