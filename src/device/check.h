#pragma once

#include "netlist/netlist.h"
#include "spice/session.h"

#include <filesystem>
#include <string>
#include <vector>

namespace ebbage::device {

struct Transistor {
    std::string model;
    double w = 0.0;
};

// nfet_01v8, special_nfet_01v8, pfet_01v8 and pfet_01v8_hvt, in that order.
const std::vector<std::string>& checked_models();

// Each checked model at every width the cells give it, in ascending order, and at W 0.42 when
// no cell uses it. A cell transistor of another model throws, since the check would not cover it.
std::vector<Transistor> transistors_of(const std::vector<netlist::Subckt>& cells);

struct CheckPlan {
    std::vector<Transistor> transistors;
    double l = 0.15;
    double vdd = 1.8;
    std::vector<double> vds = {0.05, 1.8};
    std::vector<double> temperatures = {-40.0, 25.0, 125.0, 150.0};
    // the first offset is the unshifted reference and must be 0
    std::vector<double> offsets = {0.0, 0.025, 0.05, 0.1};
    double tolerance = 2e-3;
    std::filesystem::path models;
    std::string process = "tt";
    std::filesystem::path output = "build/devices";
    // holds device.sp, the testbench, and device_sweep.sp, one sweep
    std::filesystem::path decks = "decks";
};

struct Row {
    Transistor transistor;
    double vds = 0.0;
    double temperature = 0.0;
    bool extrapolated = false;
    // Vgs at the threshold current, one for each offset of the plan
    std::vector<double> thresholds;
    double worst_error = 0.0;
    bool pass = false;
    std::string error;
};

struct CheckResult {
    std::vector<Row> rows;
    std::string ngspice;
    int sweeps = 0;
    int sessions = 0;
    double seconds = 0.0;
    bool passed() const;
};

// Sweeps every transistor of the plan through a one-device subcircuit from write_degraded, with
// the offsets set through its series gate source, and extracts the thresholds. The runner's cache
// is not used, because the sweep files are written by ngspice itself. A sweep that fails fails
// its rows, and they are kept with the error.
CheckResult run_check(const CheckPlan& plan, spice::RunOptions options);

// The error of the shift thresholds[i] − thresholds[0] against offsets[i], taken in the sense
// that raises the threshold magnitude of the class, largest in size and with its sign.
double worst_shift_error(netlist::DeviceClass kind, const std::vector<double>& thresholds,
                         const std::vector<double>& offsets);

bool extrapolated(double temperature);

std::string table_text(const CheckPlan& plan, const CheckResult& result);
std::string report_markdown(const CheckPlan& plan, const CheckResult& result, const std::vector<std::string>& cells);

}
