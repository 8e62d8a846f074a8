#pragma once

#include "liberty/library.h"

#include <filesystem>
#include <map>
#include <string>
#include <tuple>
#include <vector>

namespace ebbage::measure {

enum class Edge { rise, fall };

// One input transition of a stimulus. The related edge carries the table's slew; the
// constrained edge is placed at the searched offset from it.
struct Step {
    std::string pin;
    Edge edge = Edge::rise;
    bool related = false;
    bool constrained = false;
};

// What a passing trial shows: an output edge, or an output that holds its level.
struct Outcome {
    std::string pin;
    bool held = false;
    Edge edge = Edge::rise;
    bool high = false;
};

struct Stimulus {
    std::map<std::string, int> start;
    std::vector<Step> steps;
};

struct DelayCase {
    Edge output_edge = Edge::rise;
    std::string side;
    Stimulus stimulus;
};

struct Arc {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string timing_sense;
    std::vector<DelayCase> cases;
};

struct ConstraintCase {
    std::string table;
    std::string side;
    Stimulus stimulus;
    Outcome outcome;
    bool delay_from_constrained = false;
    // A settled case holds the steps before its first measured edge at the operating point, with
    // the stored nets that those steps leave picked to their rails there, and runs from the first
    // measured edge on. picks names those nets in the simulated netlist's spelling.
    bool settled = false;
    // the leading steps held at the operating point, or all those before the first measured step
    int settled_steps = -1;
    std::map<std::string, int> picks;
    // time added before the first measured edge, where steps come before it
    double quiet = 0.0;
};

struct Constraint {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::vector<ConstraintCase> cases;
    bool pulse() const { return timing_type == "min_pulse_width"; }
};

struct CapacitanceCase {
    std::string pin;
    std::map<std::string, int> start;
};

struct CellTemplate {
    std::string name;
    liberty::Storage storage;
    std::vector<liberty::PgPin> pg_pins;
    std::vector<liberty::Pin> pins;
    std::vector<Arc> arcs;
    std::vector<Constraint> constraints;
    std::vector<CapacitanceCase> capacitance;
    std::vector<std::string> inputs() const;
    std::vector<std::string> outputs() const;
};

// Reads cells/CELL.toml. Every pin named by an arc, constraint or stimulus must be a pin of
// the cell, and each constraint case must hold exactly one related and one constrained step.
// Unknown keys, values of the wrong type and anything the Liberty writer would refuse are
// refused here, before any simulation, with the file and the key in the message. [grid] is
// optional here and checked when present.
CellTemplate read_cell_template(const std::filesystem::path& file);

// [grid] of the cell template as delay slews, delay loads and constraint slews, converted
// from ns and pF to seconds and farads.
std::tuple<std::vector<double>, std::vector<double>, std::vector<double>>
read_grid_values(const std::filesystem::path& file);

Edge parse_edge(const std::string& word);
std::string edge_name(Edge edge);

}
