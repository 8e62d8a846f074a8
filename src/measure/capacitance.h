#pragma once

#include "measure/cell.h"
#include "measure/stimulus.h"
#include "spice/session.h"

#include <filesystem>

namespace ebbage::measure {

struct CapacitancePoint {
    std::string key;
    const CapacitanceCase* entry = nullptr;
    double slew = 0.1e-9;
    // the load on the outputs, set by the point itself since an instance keeps the last one set
    double load = 2e-15;
};

// Fills the template capacitance.sp in decks for one point. The pin is ramped from its start
// level and back; each edge's charge over the swing is a capacitance.
spice::Point capacitance_point(const CapacitancePoint& point, const Conditions& conditions,
                               const std::filesystem::path& decks);

struct CapacitanceValue {
    double rise = 0.0;
    double fall = 0.0;
    double mean() const { return (rise + fall) / 2; }
};

// In farads.
CapacitanceValue read_capacitance(const CapacitancePoint& point, const spice::PointResult& result);

}
