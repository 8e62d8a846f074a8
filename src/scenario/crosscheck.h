#pragma once

#include "netlist/netlist.h"
#include "netlist/trace.h"
#include "scenario/scenario.h"
#include "spice/session.h"

#include <cstdint>
#include <filesystem>
#include <string>
#include <vector>

namespace ebbage::scenario {

// The seeded streams and the transient of one duty cross-check. The counts bound the run, and
// the times shape a waveform that the cell follows well within each half period. The step is
// prime to the 25 ps grid of the ramp corners. At 20 ps, ngspice walks a quiet stretch in whole
// steps onto a corner, arrives one rounding error short of it and stops, the timestep too small.
struct DutyCheckSettings {
    std::uint64_t seed = 1;
    int preamble = 8;
    int steps = 200;
    double half_period = 2e-9;
    double ramp = 50e-12;
    double time_step = 17e-12;
    double vdd = 1.8;
    double bound = 0.02;
    std::filesystem::path decks = "decks";
};

// Input patterns, one a half clock period step, bit i being pin i. patterns[0] holds the levels
// before the first step, and step k changes the clock pins to patterns[k] at its start and the
// other pins half a step later. The measured window is the steps after the preamble.
struct Stream {
    std::vector<std::string> pins;
    std::uint64_t clock_bits = 0;
    std::vector<std::uint64_t> patterns;
    int preamble = 0;

    int steps() const { return static_cast<int>(patterns.size()) - 1 - preamble; }
};

struct PinActivity {
    std::string pin;
    Activity activity;
};

struct NetDuty {
    std::string net;
    double expected = 0.0;
    double measured = 0.0;
};

struct DutyCheck {
    std::string state;
    std::vector<PinActivity> pins;
    std::vector<NetDuty> nets;
};

// Each pin follows the two-state chain of gate_stress. The first levels and the preamble follow
// the preceding state, and the first step of the window draws each pin afresh from the checked
// state's sp, as a phase starts. Activities are given in the order of pins.
Stream draw_stream(const std::vector<std::string>& pins, const std::vector<std::string>& clocks,
                   const std::vector<Activity>& preceding, const std::vector<Activity>& checked, std::uint64_t seed,
                   int preamble, int steps);

// The realised activity of each pin over the measured window: its time high, each half step
// weighing the same, and its changes a step.
std::vector<PinActivity> realised(const Stream& stream);

// The time high of each gate net over the measured window by the switch model, walked through
// the stream's changes from every reachable state at once. A gate net whose level still depends
// on the start inside the window throws, since the operating point of the transient would set it.
std::vector<double> switch_duty(const netlist::SwitchModel& model, const std::vector<std::string>& gates,
                                const Stream& stream, const std::string& state);

// Throws, naming the state and each net with both values, when the switch model and the
// transient differ by more than bound on any net, or a measured value is not a fraction.
void compare(const std::string& state, const std::vector<NetDuty>& nets, double bound);

// The largest difference between the switch model and the transient over the nets, 0 without a
// net. Throws, naming the net, on a value that is not a finite number.
double worst_difference(const std::vector<NetDuty>& nets);

// The cross-check of one system state of an instance. The deck head must hold the cell as xcell
// and one PWL source vin_PIN (pin in lower case) for each input, as cell_deck writes them. The
// preamble follows the preceding state, so that a node the checked state never enables holds
// what the preceding one stored. Throws as compare does, and on a point that failed.
DutyCheck check_duty(const Scenario& scenario, const std::string& instance, const netlist::Subckt& kit,
                     const std::vector<std::string>& clocks, const std::string& state, const std::string& preceding,
                     const spice::Deck& deck, spice::Runner& runner, const DutyCheckSettings& settings);

}
