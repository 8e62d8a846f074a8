#pragma once

#include "measure/cell.h"
#include "measure/constraint.h"
#include "measure/grid.h"
#include "netlist/netlist.h"
#include "netlist/trace.h"

#include <map>
#include <string>
#include <vector>

namespace ebbage::measure {

// The stimulus of a settled case: the inputs start at the levels that the steps held at the
// operating point leave, and those steps are left out. The steps held are the first count, or all
// those before the first measured step where count is negative.
Stimulus settled_stimulus(const Stimulus& stimulus, int count = -1);

// The storage nets of a cell, as the netlist tracer names them: gate nets whose value depends on
// what the cell held before.
std::vector<std::string> storage_nets(const netlist::SwitchModel& model, const netlist::Subckt& kit);

// The rail of each storage net after the steps held at the operating point, applied to every
// state that the cell can reach. Throws, naming the net, where those steps leave a net's level to
// the state that the cell started in.
std::map<std::string, int> stored_levels(const netlist::SwitchModel& model, const std::vector<std::string>& storage,
                                         const Stimulus& stimulus, int count = -1);

// A net of the kit's netlist under its spelling in another netlist of the same cell, which may
// have dropped the '#' of the kit's names. Throws where the other netlist has no such net.
std::string spelled_in(const netlist::Subckt& simulated, const std::string& net);

bool has_settled_case(const CellTemplate& cell);

// Makes each settled case of the cell start at its settled stimulus with its storage nets picked,
// and returns every storage net in the simulated netlist's spelling, or none where no case is
// settled.
std::vector<std::string> settle_cases(CellTemplate& cell, const netlist::Subckt& kit, const netlist::Subckt& simulated);

// Of the values of one table point under several histories, the one whose written value, the
// larger of its two criteria, is the largest, by its place in the list.
std::size_t worst_history(const std::vector<ConstraintValue>& values);

// Histories whose written values lie within the resolution of the second criterion are tied.
constexpr double history_tie = 0.05e-12;

// Every history within tie of the worst, in the order given.
std::vector<std::size_t> worst_histories(const std::vector<ConstraintValue>& values, double tie);

// The fewest histories, taken greedily in the order given, that hold one of the worst at every
// slew pair, where worst lists the tied worst histories of each pair.
std::vector<std::string> covering_histories(const std::vector<std::string>& histories,
                                            const std::vector<std::vector<std::string>>& worst);

// One searched point of a history study: a case of a constraint table, named by its side label,
// at one slew pair.
struct HistoryPoint {
    std::string table;
    std::string history;
    Coordinate slews;
    ConstraintValue value;
};

// The study as Markdown: for each table, each history's two criteria and written value at each
// slew pair, its move from the table's first history, and the worst history at each pair.
std::string history_markdown(const std::vector<HistoryPoint>& points);

}
