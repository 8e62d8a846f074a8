#pragma once

#include "measure/cell.h"

#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace ebbage::measure {

// Electrical setting of one corner and the sizes that windows are cut to.
struct Conditions {
    double vdd = 1.8;
    double sharp_slew = 10e-12;
    double gap = 0.2e-9;
    double settle = 1.0e-9;
    double step = 5e-12;
    // Each trial of a constraint has a window sized to its own offset. Fixed windows give every
    // trial of a search the window of the widest offset that the search may reach, as trials had
    // before, so that the two can be compared.
    bool fixed_windows = false;
    // storage nets of the cell that the deck head can pick to a rail at the operating point, in
    // the simulated netlist's spelling
    std::vector<std::string> storage;
};

// Full rail-to-rail ramp of a straight input whose 20 % to 80 % slew is slew.
double ramp_of(double slew);

// Input breakpoints lie on a grid of 1 fs. ngspice stops with "Timestep too small" where two
// sources break a fraction of a femtosecond apart, which a searched edge can otherwise do.
double on_femtoseconds(double time);

struct PlacedStep {
    Step step;
    double time = 0.0;
    double ramp = 0.0;
    std::size_t order = 0;
};

// Input edges placed in time. The constrained edge has no fixed time: it lies at
// related + sign * x. Its ramp reaches overhang beyond the related ramp on either side at x = 0,
// and the slots around the related edge leave it room_before and room_after beyond that ramp.
struct Layout {
    std::vector<PlacedStep> steps;
    std::map<std::string, int> start;
    int related = -1;
    int constrained = -1;
    int sign = 0;
    double overhang = 0.0;
    double room_before = 0.0;
    double room_after = 0.0;
    double tstop = 0.0;
    double observe_from = 0.0;
    // the start of the first edge
    double lead = 0.0;
    // storage nets picked to a rail at the operating point, by level
    std::map<std::string, int> picks;
};

// A constrained edge gets room for every offset in range, and none without a range, where each
// trial makes its own room. quiet is time added before the first measured edge where steps come
// before it.
Layout lay_out(const Stimulus& stimulus, const Conditions& conditions, double related_slew,
               double constrained_slew, std::optional<std::pair<double, double>> range = std::nullopt,
               double quiet = 0.0);

// The control lines that set every pick source of the deck head: closed to the picked rail at the
// operating point and opened at the first time step for a picked net, open throughout for the rest.
std::string pick_sources(const Conditions& conditions, const std::map<std::string, int>& picks);

// The names of a storage net's two pick sources and switches, by its place in Conditions::storage.
std::string pick_source(std::size_t index, int level);

std::string source_name(const std::string& pin);

// The ngspice node of a pin: its name in lower case.
std::string node_name(const std::string& pin);

// Control lines that set every input source to its waveform, for a layout without a constrained
// edge.
std::string alter_sources(const Layout& layout, const Conditions& conditions);

// Control lines that set every input source for one trial of a constraint, whose window follows
// its offset. The edges from the related one on move later by the vector shift_before, and those
// after it by shift_after as well. The constrained edge runs from te0 to te1.
std::string trial_sources(const Layout& layout, const Conditions& conditions);

}
