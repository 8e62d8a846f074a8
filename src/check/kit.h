#pragma once

#include "liberty/library.h"

#include <map>
#include <set>
#include <string>

namespace ebbage::check {

// One cell's constraint entries in signoff's comparison with the kit.
struct KitMedian {
    std::size_t entries = 0;
    double median_pct = 0.0;
};

// Each cell's median of |own - kit| / |kit| over its rise_constraint and fall_constraint rows of
// signoff's reference CSV (cell,arc,timing_type,table,index,own_ps,kit_ps). A cell with no
// constraint row is absent. An entry whose kit value is 0 counts as infinitely far unless its own
// value is 0 too. A header other than signoff's, a row of another width or a value that is not a
// finite number throws naming the source and the line.
std::map<std::string, KitMedian> constraint_medians(const std::string& csv, const std::string& source);

// Cells whose own constraint median lies above the bound. Each cell is judged alone, so the
// order of the rows and of the cells does not matter.
std::set<std::string> cells_over(const std::map<std::string, KitMedian>& medians, double bound_pct);

// Removes every timing group of the cell that holds a rise_constraint or fall_constraint table,
// and returns how many it removed.
int drop_constraint_tables(liberty::Cell& cell);

}
