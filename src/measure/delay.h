#pragma once

#include "measure/cell.h"
#include "measure/stimulus.h"
#include "spice/session.h"

#include <filesystem>
#include <string>

namespace ebbage::measure {

struct DelayPoint {
    std::string key;
    const Arc* arc = nullptr;
    const DelayCase* entry = nullptr;
    double slew = 0.0;
    double load = 0.0;
};

// Time allowed after the related edge for the output to settle at a load, in seconds.
double settle_for_load(double load_farad);

// Fills the template delay.sp in decks for one point.
spice::Point delay_point(const DelayPoint& point, const Conditions& conditions,
                         const std::filesystem::path& decks = "decks");

struct DelayValue {
    double delay = 0.0;
    double transition = 0.0;
};

DelayValue read_delay(const DelayPoint& point, const spice::PointResult& result);

// Of several side states, the slowest: the largest delay and the largest transition, each taken on
// its own so that a table does not jump where another state becomes the slowest.
DelayValue slowest(const std::vector<DelayValue>& values);

}
