#pragma once

#include "liberty/library.h"
#include "measure/cell.h"
#include "measure/constraint.h"
#include "measure/grid.h"
#include "measure/stimulus.h"
#include "spice/session.h"

#include <nlohmann/json.hpp>

#include <filesystem>
#include <iostream>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace ebbage::measure {

struct Corner {
    std::string name;
    std::string process;
    double vdd = 1.8;
    double temperature = 25.0;
};

// The final grids of one cell at a fresh corner and the values searched on them, from which an
// aged corner of the cell starts. Slews are in seconds and loads in farads.
struct Fresh {
    struct Axes {
        std::vector<double> axis1;
        std::vector<double> axis2;
    };
    // pass-fail and second criterion of one point
    struct Solved {
        double pass_fail = 0.0;
        double second = 0.0;
    };
    std::map<std::string, Axes> arcs;
    std::map<std::string, Axes> constraints;
    // by table name, then side, then grid point
    std::map<std::string, std::map<std::string, std::map<Coordinate, Solved>>> solved;
};

// A warm start for a point between known points on one grid line, by linear interpolation along
// the first axis that has a known point on each side of it.
std::optional<double> along_line(const std::map<Coordinate, double>& known, const Coordinate& at);

// Reads the final grids and grid point values of a characterisation report.
Fresh read_fresh(const nlohmann::json& report);

// A difference known at some points of a grid, at another point: bilinear where the known points
// form a whole grid around it, else that of the nearest known point, and 0 where none is known.
double drift_at(const std::map<Coordinate, double>& drift, const Coordinate& at);

// The slowest delay of the clock-to-output tables, in seconds and farads, at each slew of their
// first axis and the given load. It sizes every constraint bracket, and is 0 without a table.
double slowest_clock_to_output(const std::vector<liberty::Table>& tables, double load);

struct Plan {
    std::filesystem::path cell_template;
    std::filesystem::path netlist;
    // the kit's netlist of the cell, whose tracer names the storage nets of settled cases
    std::filesystem::path kit_netlist;
    std::filesystem::path models;
    std::filesystem::path lef;
    std::filesystem::path decks = "decks";
    std::string style;
    Corner corner;
    Conditions conditions;
    SearchLimits limits;
    RefineRule delay_rule{0.025, 1e-12, 12, 16, true};
    BoundRule constraint_rule{3e-12, 10, 24};
    std::size_t pulse_points = 12;
    // the slew interval to which a pulse table's onset of the ramp limit is bisected
    double onset_resolution = 0.5e-12;
    double capacitance_slew = 0.1e-9;
    double constraint_load = 2e-15;
    std::vector<double> delay_slews;
    std::vector<double> delay_loads;
    std::vector<double> constraint_slews;
    // When set, the constraint stage is not run and the cell's constraint tables are left out as
    // a class, for this reason.
    std::string constraints_left_out;
    // Timing types whose constraint tables are not measured, and are left out for this reason.
    std::vector<std::string> kinds_left_out;
    std::string kinds_left_out_reason;
    // An aged corner starts its grids and searches from the fresh corner's, and names its missing
    // items with the corner as well as the style.
    const Fresh* fresh = nullptr;
    bool aged = false;
    // where each stage prints its progress lines
    std::ostream* progress = &std::cerr;
};

// Reads [grid] of the cell template: index values in ns and pF.
void read_grid(const std::filesystem::path& cell_template, Plan& plan);

// The deck head of a cell, with a pick switch to each rail for every storage net given.
spice::Deck cell_deck(const Plan& plan, const CellTemplate& cell, const std::vector<std::string>& storage = {});

struct Characterised {
    liberty::Cell cell;
    nlohmann::json report;
};

// The cell as its template and the kit's LEF give it, with no tables.
liberty::Cell cell_outline(const Plan& plan, const CellTemplate& cell);

// The row key under which signoff/pending must list an item that a characterisation left out.
// It reads ebbage:KIND:CELL/STYLE/ITEM, as ebbage:table:CELL/extracted/RESET_B/recovery_rising/rise_constraint.
std::string missing_key(const std::string& kind, const std::string& cell, const std::string& style,
                        const std::string& item);

// Every table that fails to measure is left out of the cell and named in report["missing"] with
// its pending key.
Characterised characterise(const Plan& plan, spice::Runner& runner);

}
