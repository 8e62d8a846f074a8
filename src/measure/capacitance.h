#pragma once

#include "measure/cell.h"
#include "measure/stimulus.h"
#include "spice/session.h"

namespace ebbage::measure {

struct CapacitancePoint {
    std::string key;
    const CapacitanceCase* entry = nullptr;
    double slew = 0.1e-9;
};

// The pin is ramped up and then down; each edge's charge over the swing is a capacitance.
spice::Point capacitance_point(const CapacitancePoint& point, const Conditions& conditions);

struct CapacitanceValue {
    double rise = 0.0;
    double fall = 0.0;
    double mean() const { return (rise + fall) / 2; }
};

// In farads.
CapacitanceValue read_capacitance(const CapacitancePoint& point, const spice::PointResult& result);

}
