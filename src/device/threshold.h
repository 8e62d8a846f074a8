#pragma once

#include <filesystem>
#include <vector>

namespace ebbage::device {

// Drain current against gate-source voltage, in sweep order. The current keeps the sign it was
// simulated with; only its magnitude is used.
struct Sweep {
    std::vector<double> vgs;
    std::vector<double> current;
};

constexpr double sweep_step = 1e-3;

// 100 nA · W/L, the constant current that defines the threshold.
double threshold_current(double w, double l);

// The Vgs at which |Id| first reaches threshold_current(w, l), interpolating log|Id| linearly
// between the two sweep points around it. The sweep runs either way in steps of 1 mV. A
// crossing outside the sweep, or a sweep that is uneven, short or not finite, throws.
double threshold(const Sweep& sweep, double w, double l);

// A sweep file of two columns, Vgs and Id, as ngspice's wrdata writes it.
Sweep read_sweep(const std::filesystem::path& file);

}
