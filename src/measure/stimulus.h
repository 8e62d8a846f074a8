#pragma once

#include "measure/cell.h"

#include <string>
#include <vector>

namespace ebbage::measure {

// Electrical setting of one corner and the sizes that windows are cut to.
struct Conditions {
    double vdd = 1.8;
    double sharp_slew = 10e-12;
    double gap = 0.2e-9;
    double settle = 1.0e-9;
    double step = 5e-12;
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
// related + sign * x, and the slots around the related edge leave room for x in [lowest, highest].
struct Layout {
    std::vector<PlacedStep> steps;
    std::map<std::string, int> start;
    int related = -1;
    int constrained = -1;
    int sign = 0;
    double tstop = 0.0;
    double observe_from = 0.0;
};

Layout lay_out(const Stimulus& stimulus, const Conditions& conditions, double related_slew,
               double constrained_slew, double lowest = 0.0, double highest = 0.0);

std::string source_name(const std::string& pin);

// The ngspice node of a pin: its name in lower case.
std::string node_name(const std::string& pin);

// Control lines that set every input source to its waveform. With a constrained edge, the
// source of its pin takes its edge times from the vectors te0 and te1.
std::string alter_sources(const Layout& layout, const Conditions& conditions, bool constrained_only = false,
                          bool skip_constrained = false);

}
